// ============================================================================
// filter_mash_tb.sv   Loop filter and dither known answers
// ============================================================================

`timescale 1ps/1ps

module filter_mash_tb;

    logic               clk = 1'b0;
    logic               reset_n;
    logic               closed;
    logic [10:0]        preset_code;
    logic signed [13:0] phase_error;
    logic [15:0]        alpha;
    logic [15:0]        rho;
    logic               track;
    logic signed [13:0] offset;
    logic               track_up;
    logic               track_down;
    logic [10:0]        code_next;
    logic [10:0]        code;
    logic [4:0]         fraction;
    logic [2:0]         dith;

    loop_filter filter (.clk, .reset_n, .closed, .preset_code, .phase_error, .alpha, .rho,
                        .track, .offset, .track_up, .track_down, .code_next, .code);

    // a narrow step of 5 LSB given back, as the sequencer does
    assign offset = track_up ? 14'sd160 : track_down ? -14'sd160 : 14'sd0;
    mash11      mash   (.clk, .reset_n, .fraction, .dith);

    integer failures = 0;
    integer checks   = 0;

    task automatic tick();
        #1000 clk = 1'b1;
        #1000 clk = 1'b0;
    endtask

    // code as fine and 1/32 fraction
    task automatic expect_code(input integer fine, input integer frac, input string label);
        checks++;
        if (code !== 11'(fine * 32 + frac)) begin
            failures++;
            $display("FAIL %s: code %0d + %0d/32, expected %0d + %0d/32",
                     label, code[10:5], code[4:0], fine, frac);
        end else begin
            $display("%-34s fine %2d fraction %2d", label, fine, frac);
        end
    endtask

    task automatic reopen();
        closed      = 1'b0;
        phase_error = '0;
        tick();
        closed = 1'b1;
    endtask

    function automatic integer dither_value(input logic [2:0] cells);
        case (cells)
            3'b000:  return -1;
            3'b001:  return 0;
            3'b011:  return 1;
            3'b111:  return 2;
            default: return 99;
        endcase
    endfunction

    initial begin
        integer sum;
        integer value;
        integer input_sum;
        integer worst_window;
        integer lowest;
        integer highest;
        integer seed;
        integer error_sum;
        integer error_double_sum;
        integer double_sum_worst;

        reset_n     = 1'b0;
        closed      = 1'b0;
        preset_code = 11'(32 * 32);
        track       = 1'b0;
        phase_error = '0;
        alpha       = 16'd4352;          // 17 LSB/UI
        rho         = 16'd77;            // 0.301 LSB/UI per cycle
        fraction    = '0;
        #10 reset_n = 1'b1;

        // ------------------------------------------------------------------
        // Loop filter
        // ------------------------------------------------------------------
        tick();
        expect_code(32, 0, "open loop holds the preset");

        // 1 UI of lag for one cycle: 32 + 17 + 0.30 = 49.30
        closed = 1'b1;
        phase_error = 14'sd256;
        tick();
        expect_code(49, 9, "one UI lag, proportional step");
        phase_error = 14'sd0;
        tick();
        expect_code(32, 9, "then integral step 0.30 kept");

        // 1 UI of lead: 32 - 17 - 0.30 = 14.70
        reopen();
        phase_error = -14'sd256;
        tick();
        expect_code(14, 22, "one UI lead");

        // integral alone: ten cycles of 1/8 UI, 32 + 10 x 0.0376 = 32.376
        reopen();
        alpha = 16'd0;
        phase_error = 14'sd32;
        repeat (10) tick();
        expect_code(32, 12, "integral ramp, ten cycles");
        alpha = 16'd4352;

        // saturation high, with the integrator held at the rail
        reopen();
        phase_error = 14'sd4080;
        repeat (50) tick();
        expect_code(63, 31, "saturated high");
        phase_error = 14'sd0;
        tick();
        expect_code(63, 31, "integrator at the high rail");
        phase_error = -14'sd256;
        tick();
        expect_code(46, 22, "off the high rail, no windup");

        // saturation low
        reopen();
        phase_error = -14'sd4096;
        repeat (50) tick();
        expect_code(0, 0, "saturated low");
        phase_error = 14'sd256;
        tick();
        expect_code(17, 9, "off the low rail, no windup");

        // recentre: past 48 LSB the integral gives back one narrow step
        reopen();
        track       = 1'b1;
        alpha       = 16'd0;
        rho         = 16'd2048;          // 8 LSB/UI per cycle
        phase_error = 14'sd256;
        tick();
        tick();
        expect_code(48, 0, "integral at 48 LSB, no step");
        tick();
        expect_code(51, 0, "past 48 LSB, one step given back");
        phase_error = 14'sd0;
        tick();
        expect_code(46, 0, "still past, a second step");
        tick();
        expect_code(46, 0, "inside 16 to 48 LSB, held");
        phase_error = -14'sd256;
        repeat (4) tick();
        expect_code(19, 0, "under 16 LSB, one step taken");
        track = 1'b0;
        tick();
        expect_code(11, 0, "no step with tracking off");
        alpha = 16'd4352;
        rho   = 16'd77;

        // ------------------------------------------------------------------
        // MASH
        // ------------------------------------------------------------------
        // The twice-summed error of a 1-1 MASH is its second accumulator,
        // under one LSB (32 in these units) for any input. A first-order
        // accumulator's grows without bound.
        lowest           = 99;
        highest          = -99;
        worst_window     = 0;
        double_sum_worst = 0;
        for (int f = 0; f < 32; f++) begin
            reset_n          = 1'b0;
            fraction         = 5'(f);
            error_sum        = 0;
            error_double_sum = 0;
            #10 reset_n = 1'b1;
            for (int window = 0; window < 4; window++) begin
                sum = 0;
                for (int cycle = 0; cycle < 32; cycle++) begin
                    tick();
                    value = dither_value(dith);
                    error_sum        += 32 * value - f;
                    error_double_sum += error_sum;
                    if (error_double_sum > double_sum_worst || -error_double_sum > double_sum_worst)
                        double_sum_worst = (error_double_sum < 0) ? -error_double_sum : error_double_sum;
                    if (value < lowest)
                        lowest = value;
                    if (value > highest)
                        highest = value;
                    sum += value;
                end
                checks++;
                if (sum != f) begin
                    failures++;
                    $display("FAIL mash: fraction %0d, window %0d sums to %0d", f, window, sum);
                end
                if ((sum - f) * (sum - f) > worst_window * worst_window)
                    worst_window = sum - f;
            end
        end

        // changing input
        seed             = 7;
        sum              = 0;
        input_sum        = 0;
        error_sum        = 0;
        error_double_sum = 0;
        reset_n          = 1'b0;
        #10 reset_n = 1'b1;
        for (int cycle = 0; cycle < 4096; cycle++) begin
            fraction = 5'($unsigned($random(seed)) % 32);
            input_sum += fraction;
            tick();
            value = dither_value(dith);
            error_sum        += 32 * value - fraction;
            error_double_sum += error_sum;
            if (error_double_sum > double_sum_worst || -error_double_sum > double_sum_worst)
                double_sum_worst = (error_double_sum < 0) ? -error_double_sum : error_double_sum;
            if (value < lowest)
                lowest = value;
            if (value > highest)
                highest = value;
            sum += value;
        end
        checks++;
        $display("mash_output_lowest = %0d", lowest);
        $display("mash_output_highest = %0d", highest);
        $display("mash_window_error_worst = %0d", worst_window);
        $display("mash_random_mean_error_lsb = %0.5f", (sum * 32.0 - input_sum) / 32.0 / 4096.0);
        $display("mash_double_sum_worst_32nds = %0d", double_sum_worst);
        if (double_sum_worst >= 32) begin
            failures++;
            $display("FAIL mash error not shaped to second order");
        end
        if (lowest < -1 || highest > 2) begin
            failures++;
            $display("FAIL mash output outside -1..2");
        end
        if (sum * 32 - input_sum > 3 * 32 || input_sum - sum * 32 > 3 * 32) begin
            failures++;
            $display("FAIL mash mean does not follow a changing input");
        end

        $display("filter_mash_checks = %0d", checks);
        $display("filter_mash_failures = %0d", failures);
        if (failures == 0)
            $display("RESULT PASS filter_mash");
        else
            $display("RESULT FAIL filter_mash");
        $finish;
    end

endmodule
