// ============================================================================
// phase_detect_tb.sv   Count selection, bubbles and phase error
// ============================================================================

`timescale 1ps/1ps

module phase_detect_tb #(
    parameter int PHI_CS_FIRST  = 2,
    parameter int PHI_CHS_FIRST = 6
);

    string NAME;

    initial NAME = (PHI_CS_FIRST == 2 && PHI_CHS_FIRST == 6) ? "phase_detect" : "phase_detect_moved";

    logic              clk = 1'b1;
    logic              reset_n;
    logic [7:0]        th;
    logic [4:0]        cs;
    logic [4:0]        chs;
    logic [5:0]        modulus;
    logic [4:0]        n_value;
    logic              restart;
    logic signed [7:0] restart_offset;
    logic [4:0]        count;
    logic [2:0]        phi;
    logic [7:0]        phase_word;
    logic [7:0]        reference;
    logic signed [8:0] phase_error;
    logic              code_invalid;

    phase_detect #(
        .PHI_CS_FIRST  (PHI_CS_FIRST),
        .PHI_CHS_FIRST (PHI_CHS_FIRST)
    ) dut (.*);

    integer cases    = 0;
    integer failures = 0;

    // ideal thermometer code: p(i) high for fractions i .. i+3
    function automatic logic [7:0] ideal(input integer fraction);
        for (int i = 0; i < 8; i++)
            ideal[i] = (((fraction - i + 8) % 8) < 4);
    endfunction

    // one sample through the falling-edge retime
    task automatic apply(input logic [7:0] code, input integer sample_cs, input integer sample_chs);
        th  = code;
        cs  = 5'(sample_cs);
        chs = 5'(sample_chs);
        #1000 clk = 1'b0;
        #1000;
    endtask

    task automatic finish_cycle();
        clk = 1'b1;
        #1000;
    endtask

    function automatic integer wrap(input integer value, input integer span);
        integer result;
        result = value % span;
        if (result < 0)
            result += span;
        return result;
    endfunction

    // decoded word must be one of the allowed words (both ends of a window)
    task automatic expect_word(input integer lowest, input integer highest, input integer span,
                               input string label);
        integer word;
        integer offset;
        cases++;
        word   = phase_word;
        offset = wrap(word - lowest, span);
        if (offset > wrap(highest - lowest, span) || code_invalid) begin
            failures++;
            if (failures < 20)
                $display("FAIL %s: M %0d th %b cs %0d chs %0d -> word %0d (K %0d phi %0d), expected %0d..%0d",
                         label, span / 8, th, cs, chs, word, count, phi, lowest, highest);
        end
    endtask

    initial begin
        integer m;
        integer k;
        integer f;
        integer previous;
        integer early_cs;
        integer early_chs;
        integer late_chs;
        integer bit_index;
        integer target;
        logic [7:0] code;

        reset_n        = 1'b0;
        th             = 8'h0f;
        cs             = '0;
        chs            = '0;
        modulus        = 6'd32;
        n_value        = 5'd16;
        restart        = 1'b0;
        restart_offset = '0;
        #10 reset_n = 1'b1;

        for (m = 24; m <= 32; m++) begin
            modulus = 6'(m);
            for (k = 0; k < m; k++) begin
                previous = wrap(k - 1, m);
                for (f = 0; f < 8; f++) begin
                    // Clean codes. cs may still be unsettled after p0 up to
                    // PHI_CS_FIRST, chs after p4 up to PHI_CHS_FIRST: both values
                    // are tried there.
                    for (int variant = 0; variant < 4; variant++) begin
                        early_cs  = (f < PHI_CS_FIRST && variant[0]) ? previous : k;
                        early_chs = (f < 4) ? previous : ((f < PHI_CHS_FIRST && variant[1]) ? previous : k);
                        apply(ideal(f), early_cs, early_chs);
                        expect_word(8 * k + f, 8 * k + f, 8 * m, "clean");
                        finish_cycle();
                    end

                    // Edge of p(f): p(f) and p(f+4) each caught either way. The
                    // word may be either side of the edge.
                    for (int variant = 0; variant < 4; variant++) begin
                        code = ideal(wrap(f - 1, 8));
                        if (variant[0])
                            code[f] = 1'b1;
                        if (variant[1])
                            code[(f + 4) % 8] = 1'b0;
                        // counts as seen at the edge of p(f)
                        early_cs = (f < PHI_CS_FIRST && variant[0]) ? previous : k;
                        late_chs = (f < 4 || (f == 4 && !variant[1]) ||
                                    (f > 4 && f < PHI_CHS_FIRST && variant[1])) ? previous : k;
                        if (f == 0) begin
                            apply(code, variant[0] ? k : previous, previous);
                            expect_word(wrap(8 * k - 1, 8 * m), 8 * k, 8 * m, "edge");
                        end else begin
                            apply(code, early_cs, late_chs);
                            expect_word(8 * k + f - 1, 8 * k + f, 8 * m, "edge");
                        end
                        finish_cycle();
                    end

                    // single bubbles away from the edges of the run
                    for (bit_index = 0; bit_index < 8; bit_index++) begin
                        code = ideal(f);
                        if (bit_index == f || bit_index == (f + 1) % 8 ||
                            bit_index == (f + 4) % 8 || bit_index == (f + 5) % 8)
                            continue;
                        code[bit_index] = ~code[bit_index];
                        early_chs = (f < PHI_CHS_FIRST) ? ((f < 4) ? previous : k) : k;
                        apply(code, (f < PHI_CS_FIRST) ? previous : k, early_chs);
                        expect_word(8 * k + f, 8 * k + f, 8 * m, "bubble");
                        finish_cycle();
                    end
                end
            end
        end
        $display("%s_word_cases = %0d", NAME, cases);
        $display("%s_word_failures = %0d", NAME, failures);

        // restart offset and wrapped error, M = 2N
        for (int n = 12; n <= 16; n++) begin
            modulus = 6'(2 * n);
            n_value = 5'(n);
            for (int offset = -128; offset < 128; offset += 7) begin
                target = wrap(offset + 4 * 2 * n, 8 * 2 * n) - 4 * 2 * n;
                restart_offset = 8'(offset);
                for (int cycle = 0; cycle < 4; cycle++) begin
                    // word advances 8N per cycle, as a ring at N x fref would
                    f = wrap(13 + 8 * n * cycle, 16 * n);
                    apply(ideal(f % 8), f / 8, (f % 8 < 4) ? wrap(f / 8 - 1, 2 * n) : f / 8);
                    restart = (cycle == 0);
                    #1;
                    cases++;
                    if (phase_error !== 9'(target)) begin
                        failures++;
                        if (failures < 40)
                            $display("FAIL error: N %0d offset %0d cycle %0d error %0d expected %0d",
                                     n, offset, cycle, phase_error, target);
                    end
                    finish_cycle();
                    restart = 1'b0;
                end
            end
        end

        $display("%s_cases = %0d", NAME, cases);
        $display("%s_failures = %0d", NAME, failures);
        if (failures == 0)
            $display("RESULT PASS %s", NAME);
        else
            $display("RESULT FAIL %s", NAME);
        $finish;
    end

endmodule
