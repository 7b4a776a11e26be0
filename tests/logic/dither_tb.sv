// ============================================================================
// dither_tb.sv   dtc code statistics, period and subtraction
// ============================================================================

`timescale 1ps/1fs

module dither_tb;

    localparam realtime REFERENCE = 4000.0;
    localparam int      SAMPLES   = 65536;

    // ------------------------------------------------------------------------
    // Code generator alone
    // ------------------------------------------------------------------------
    logic        clk = 1'b1;
    logic        reset_n;
    logic        dither_off = 1'b0;
    logic [3:0]  code;
    logic [3:0]  span;
    logic        trimming;
    logic        trimmed;
    logic [2:0]  cells;

    dither u_dither (
        .clk         (clk),
        .reset_n     (reset_n),
        .dither_off  (dither_off),
        .span_hold   (1'b1),
        .span_preset (4'd8),
        .clear       (1'b0),
        .enable      (1'b0),
        .counting    (1'b0),
        .advance     (9'd0),
        .sample_code (4'd0),
        .measured    (1'b0),
        .frequency   (18'd0),
        .window_log2 (4'd7),
        .n_value     (5'd14),
        .code        (code),
        .span        (span),
        .trimming    (trimming),
        .trimmed     (trimmed),
        .cells       (cells)
    );

    // ------------------------------------------------------------------------
    // Controller on a ring at exactly N x fref with a dtc of one TDC step
    // ------------------------------------------------------------------------
    logic        ckref = 1'b0;
    logic        ctrl_reset_n;
    logic [15:0] th;
    logic [4:0]  cs;
    logic [4:0]  chs;
    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;
    logic [2:0]  wide;
    logic [3:0]  mid;
    logic [3:0]  narrow;
    logic [29:0] fctl;
    logic [14:0] dctl;
    logic [4:0]  md;
    logic        div_rst;
    logic        bias_en;
    logic        dco_en;
    logic        bias_bypass;
    logic        locked;
    logic [3:0]  dtc;
    logic [3:0]  dtc_span;

    tumvane_ctrl dut (
        .ckref, .reset_n(ctrl_reset_n), .th, .cs, .chs, .reg_write, .reg_address, .reg_write_data,
        .reg_read_data, .wide, .mid, .narrow, .fctl, .dctl, .md, .div_rst, .bias_en, .dco_en, .bias_bypass,
        .locked, .dtc, .span(dtc_span));
    ring_model ring (.ckref, .dco_en, .md, .div_rst, .dtc, .span(dtc_span), .th, .cs, .chs);

    integer failures = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge ckref);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge ckref);
        reg_write = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Period of the generator
    // ------------------------------------------------------------------------
    // The state update is a linear map over GF(2). Its matrix is read from
    // the design by forcing each unit state, and the period follows from its
    // powers: M^(2^31 - 1) = I with M != I, and 2^31 - 1 is prime, so every
    // nonzero state returns after exactly 2^31 - 1 cycles.
    typedef logic [31 * 31 - 1:0] matrix_t;   // column j in bits 31 j + 30 .. 31 j

    logic [30:0] unit_state;

    function automatic matrix_t multiply(input matrix_t a, input matrix_t b);
        // column j of a x b is a applied to column j of b
        matrix_t result;
        result = '0;
        for (int j = 0; j < 31; j++)
            for (int k = 0; k < 31; k++)
                if (b[31 * j + k])
                    result[31 * j +: 31] = result[31 * j +: 31] ^ a[31 * k +: 31];
        return result;
    endfunction

    function automatic bit is_identity(input matrix_t a);
        for (int j = 0; j < 31; j++)
            if (a[31 * j +: 31] != (31'd1 << j))
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic check_period();
        matrix_t step;
        matrix_t power;
        matrix_t base;
        for (int j = 0; j < 31; j++) begin
            unit_state = 31'd1 << j;
            force u_dither.lfsr_q = unit_state;
            #1;
            step[31 * j +: 31] = u_dither.lfsr_next;
            release u_dither.lfsr_q;
        end
        // 2^31 - 1 is 31 ones: power = M^1 x M^2 x M^4 ... x M^(2^30)
        base  = step;
        power = step;
        for (int bit_index = 1; bit_index < 31; bit_index++) begin
            base  = multiply(base, base);
            power = multiply(power, base);
        end
        $display("dither_period_cycles = 2147483647, %s",
                 is_identity(power) && !is_identity(step) ? "from M^(2^31 - 1) = I" : "NOT SHOWN");
        if (!is_identity(power) || is_identity(step))
            fail("the code generator's state map has no period of 2^31 - 1");
    endtask

    // ------------------------------------------------------------------------
    // Statistics of the codes
    // ------------------------------------------------------------------------
    integer histogram [16];
    integer pairs     [256];

    task automatic check_statistics();
        real    chi_codes;
        real    chi_pairs;
        real    expected;
        integer previous;
        integer repeats;
        logic [30:0] first_state;

        for (int k = 0; k < 16; k++)
            histogram[k] = 0;
        for (int k = 0; k < 256; k++)
            pairs[k] = 0;
        previous    = -1;
        repeats     = 0;
        first_state = u_dither.lfsr_q;
        for (int k = 0; k < SAMPLES; k++) begin
            #1000 clk = 1'b0;
            #1000 clk = 1'b1;
            histogram[code]++;
            if (previous >= 0)
                pairs[16 * previous + code]++;
            previous = code;
            if (u_dither.lfsr_q == first_state)
                repeats++;
        end

        // chi-square against uniform: 15 and 255 degrees of freedom, the
        // limits at a probability of 1e-4 of a false failure
        expected  = SAMPLES / 16.0;
        chi_codes = 0.0;
        for (int k = 0; k < 16; k++)
            chi_codes += (histogram[k] - expected) ** 2 / expected;
        expected  = (SAMPLES - 1) / 256.0;
        chi_pairs = 0.0;
        for (int k = 0; k < 256; k++)
            chi_pairs += (pairs[k] - expected) ** 2 / expected;
        $display("dither_codes = %0d", SAMPLES);
        $display("dither_chi_square_codes = %0.1f (15 degrees, limit 44.3)", chi_codes);
        $display("dither_chi_square_pairs = %0.1f (255 degrees, limit 348.1)", chi_pairs);
        $display("dither_state_repeats = %0d", repeats);
        if (chi_codes > 44.3)
            fail("codes not uniform over 16");
        if (chi_pairs > 348.1)
            fail("successive codes not independent and uniform over 256 pairs");
        if (repeats != 0)
            fail("the generator's state came back within the run");
    endtask

    // ------------------------------------------------------------------------
    // The phase word less the code of its own sample
    // ------------------------------------------------------------------------
    // On a ring at exactly N x fref and a dtc of one TDC step, the word less
    // d/16 of a step spans 15/256 UI over the codes wherever the ring's phase
    // lies. The code of the next or the last sample, or the code added,
    // spreads it up to 31/256 UI.
    task automatic check_subtraction(input integer n);
        integer lowest;
        integer highest;
        integer worst;
        integer error;
        worst = 0;
        for (int offset = 0; offset < 16; offset++) begin
            ctrl_reset_n = 1'b0;
            ring.period     = REFERENCE / n;
            ring.start_time = $realtime - (offset + 0.37) * ring.period / 16.0;
            ring.restart_divider();
            repeat (2) @(posedge ckref);
            #100 ctrl_reset_n = 1'b1;
            repeat (2) @(posedge ckref);
            write_register(5'h01, 16'(n));
            write_register(5'h00, 16'h0005);
            repeat (40) @(posedge ckref);
            lowest  = 1 << 20;
            highest = -(1 << 20);
            repeat (400) begin
                @(posedge ckref);
                #1;
                error   = dut.phase_error;
                lowest  = (error < lowest) ? error : lowest;
                highest = (error > highest) ? error : highest;
            end
            if (highest - lowest > worst)
                worst = highest - lowest;
        end
        $display("dither_error_spread_n%0d_256ths = %0d", n, worst);
        if (worst >= 16)
            fail($sformatf("N %0d: error spread %0d/256 UI, the code of another sample or the wrong sign", n, worst));
        if (worst < 8)
            fail($sformatf("N %0d: error spread %0d/256 UI, the dither did not move the sample", n, worst));
    endtask

    always #(REFERENCE / 2) ckref = ~ckref;

    initial begin
        reset_n        = 1'b0;
        ctrl_reset_n   = 1'b0;
        reg_write      = 1'b0;
        reg_address    = '0;
        reg_write_data = '0;
        #10 reset_n = 1'b1;
        #10;

        // The period check leaves the generator in a unit state, from which a
        // sparse trinomial takes many cycles to look random, so the
        // statistics are taken from the reset seed first.
        check_statistics();
        check_period();
        for (int n = 12; n <= 16; n += 2)
            check_subtraction(n);

        if (failures == 0)
            $display("RESULT PASS dither");
        else
            $display("RESULT FAIL dither");
        $finish;
    end

endmodule
