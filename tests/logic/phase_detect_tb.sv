// ============================================================================
// phase_detect_tb.sv   Count selection, bubbles and phase error
// ============================================================================

`timescale 1ps/1ps

module phase_detect_tb #(
    parameter int PHI_CS_FIRST  = 4,
    parameter int PHI_CHS_FIRST = 12
);

    string NAME;

    initial NAME = (PHI_CS_FIRST == 4 && PHI_CHS_FIRST == 12) ? "phase_detect" : "phase_detect_moved";

    logic               clk = 1'b1;
    logic               reset_n;
    logic [15:0]        th;
    logic [4:0]         cs;
    logic [4:0]         chs;
    logic [3:0]         dtc = 4'd0;
    logic [5:0]         modulus;
    logic [4:0]         n_value;
    logic               restart;
    logic signed [7:0]  restart_offset;
    logic [4:0]         count;
    logic [3:0]         phi;
    logic [8:0]         phase_word;
    logic [8:0]         advance;
    logic [12:0]        phase_fine;
    logic [12:0]        reference;
    logic signed [13:0] phase_error;
    logic [3:0]         sample_code;
    logic               code_invalid;
    logic               measure = 1'b0;
    logic               abort   = 1'b0;
    logic               counting;
    logic [3:0]         window_log2 = 4'd3;
    logic               measured;
    logic [17:0]        frequency;
    logic               slow;

    phase_detect #(
        .PHI_CS_FIRST  (PHI_CS_FIRST),
        .PHI_CHS_FIRST (PHI_CHS_FIRST)
    ) dut (.*);

    integer cases    = 0;
    integer failures = 0;

    // ideal thermometer code: phase i high for fractions i .. i+7
    function automatic logic [15:0] ideal(input integer fraction);
        for (int i = 0; i < 16; i++)
            ideal[i] = (((fraction - i + 16) % 16) < 8);
    endfunction

    // one sample through the falling-edge retime
    task automatic apply(input logic [15:0] code, input integer sample_cs, input integer sample_chs);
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
                         label, span / 16, th, cs, chs, word, count, phi, lowest, highest);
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
        logic [15:0] code;

        reset_n        = 1'b0;
        th             = 16'h00ff;
        cs             = '0;
        chs            = '0;
        modulus        = 6'd32;
        n_value        = 5'd16;
        restart        = 1'b0;
        restart_offset = '0;
        #10 reset_n = 1'b1;

        for (m = 24; m <= 32; m++) begin
            modulus = 6'(m);
            // counts at both wraps and one between
            for (int pick = 0; pick < 5; pick++) begin
                k        = (pick < 2) ? pick : (pick == 2) ? m / 2 : m - 5 + pick;
                previous = wrap(k - 1, m);
                for (f = 0; f < 16; f++) begin
                    // Clean codes. cs may still be unsettled after p0 up to
                    // PHI_CS_FIRST, chs after p4 up to PHI_CHS_FIRST: both values
                    // are tried there.
                    for (int variant = 0; variant < 4; variant++) begin
                        early_cs  = (f < PHI_CS_FIRST && variant[0]) ? previous : k;
                        early_chs = (f < 8) ? previous : ((f < PHI_CHS_FIRST && variant[1]) ? previous : k);
                        apply(ideal(f), early_cs, early_chs);
                        expect_word(16 * k + f, 16 * k + f, 16 * m, "clean");
                        finish_cycle();
                    end

                    // Edge of phase f: phases f and f+8 each caught either way.
                    // The word may be either side of the edge.
                    for (int variant = 0; variant < 4; variant++) begin
                        code = ideal(wrap(f - 1, 16));
                        if (variant[0])
                            code[f] = 1'b1;
                        if (variant[1])
                            code[(f + 8) % 16] = 1'b0;
                        // counts as seen at the edge of p(f)
                        early_cs = (f < PHI_CS_FIRST && variant[0]) ? previous : k;
                        late_chs = (f < 8 || (f == 8 && !variant[1]) ||
                                    (f > 8 && f < PHI_CHS_FIRST && variant[1])) ? previous : k;
                        if (f == 0) begin
                            apply(code, variant[0] ? k : previous, previous);
                            expect_word(wrap(16 * k - 1, 16 * m), 16 * k, 16 * m, "edge");
                        end else begin
                            apply(code, early_cs, late_chs);
                            expect_word(16 * k + f - 1, 16 * k + f, 16 * m, "edge");
                        end
                        finish_cycle();
                    end

                    // single bubbles away from the edges of the run
                    for (bit_index = 0; bit_index < 16; bit_index++) begin
                        code = ideal(f);
                        if (bit_index == f || bit_index == (f + 1) % 16 ||
                            bit_index == (f + 8) % 16 || bit_index == (f + 9) % 16)
                            continue;
                        code[bit_index] = ~code[bit_index];
                        early_chs = (f < PHI_CHS_FIRST) ? ((f < 8) ? previous : k) : k;
                        apply(code, (f < PHI_CS_FIRST) ? previous : k, early_chs);
                        expect_word(16 * k + f, 16 * k + f, 16 * m, "bubble");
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
                target = 16 * (wrap(offset + 8 * 2 * n, 16 * 2 * n) - 8 * 2 * n);
                restart_offset = 8'(offset);
                for (int cycle = 0; cycle < 4; cycle++) begin
                    // word advances 16N per cycle, as a ring at N x fref would
                    f = wrap(27 + 16 * n * cycle, 32 * n);
                    apply(ideal(f % 16), f / 16, (f % 16 < 8) ? wrap(f / 16 - 1, 2 * n) : f / 16);
                    restart = (cycle == 0);
                    #1;
                    cases++;
                    if (phase_error !== 14'(target)) begin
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

        // frequency count: 229 sixteenths a cycle over 8 cycles, M = 32
        modulus = 6'd32;
        f       = 0;
        for (int cycle = 0; cycle < 16; cycle++) begin
            apply(ideal(f % 16), f / 16, (f % 16 < 8) ? wrap(f / 16 - 1, 32) : f / 16);
            measure = (cycle == 0);
            finish_cycle();
            f = wrap(f + 229, 512);
            if (measured) begin
                cases++;
                if (frequency !== 18'(8 * 229) || slow) begin
                    failures++;
                    $display("FAIL frequency count %0d, expected %0d", frequency, 8 * 229);
                end
            end
        end
        measure = 1'b0;
        cases++;
        if (frequency !== 18'(8 * 229)) begin
            failures++;
            $display("FAIL no frequency count, reads %0d", frequency);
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
