// ============================================================================
// span_estimate_tb.sv   Known-answer test of the span trim's estimate
// ============================================================================

`timescale 1ps/1fs

module span_estimate_tb;

    localparam realtime REFERENCE = 4000.0;
    localparam int      JUDGEMENTS = 48;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        clear;
    logic        enable;
    logic        measure;
    logic [15:0] th;
    logic [4:0]  cs;
    logic [4:0]  chs;
    logic [4:0]  n_value;

    logic [4:0]  count;
    logic [3:0]  phi;
    logic [8:0]  phase_word;
    logic [8:0]  advance;
    logic [12:0] reference;
    logic signed [13:0] phase_error;
    logic [3:0]  sample_code;
    logic        code_invalid;
    logic        counting;
    logic        measured;
    logic [17:0] frequency;
    logic        slow;

    logic [3:0]  code;
    logic [3:0]  span;
    logic        trimming;
    logic        trimmed;
    logic [2:0]  cells;

    phase_detect u_detect (
        .clk, .reset_n, .th, .cs, .chs, .dtc(code), .modulus(6'd32), .n_value, .restart(1'b0),
        .restart_offset(8'sd0), .count, .phi, .phase_word, .advance, .reference, .phase_error, .sample_code,
        .code_invalid, .measure, .abort(clear), .window_log2(4'd7), .counting, .measured, .frequency, .slow);

    dither u_dither (
        .clk, .reset_n, .dither_off(1'b0), .span_hold(1'b0), .span_preset(4'd8), .clear, .enable,
        .steered(measured), .counting, .advance, .sample_code, .measured, .frequency, .window_log2(4'd7),
        .n_value, .code, .span, .trimming, .trimmed, .cells);

    // ------------------------------------------------------------------------
    // Ring and TDC
    // ------------------------------------------------------------------------
    // The ring's phase moves by (drift + walk) / 16 cycle each reference
    // cycle, the walk following the dither cells as the ring's load does.
    // The dtc's span is held whatever the trim's code, so that every count
    // reads the same known span, given in steps at N x fref.
    real     drift;
    real     walk_step;
    real     theta;
    real     span_steps;
    real     edges [16];
    integer  failures = 0;
    integer  cases    = 0;
    real     all_bias = 0.0;

    function automatic int ones(input logic [2:0] bits);
        return int'(bits[0]) + int'(bits[1]) + int'(bits[2]);
    endfunction

    function automatic logic [15:0] thermometer(input real position);
        real    fraction;
        integer last;
        fraction = position - $floor(position);
        last     = 0;
        for (int k = 1; k < 16; k++)
            if (edges[k] <= fraction)
                last = k;
        for (int i = 0; i < 16; i++)
            thermometer[i] = (((last - i + 16) % 16) < 8);
    endfunction

    // the sample taken at the dtc's delay, in ring cycles
    always @(posedge clk) begin
        real sample;
        sample = theta + span_steps * drift / (256.0 * int'(n_value)) * int'(code) / 16.0;
        #100;
        th    = thermometer(sample);
        cs    = 5'($rtoi($floor(sample)) % 32);
        chs   = 5'($rtoi($floor(sample - 0.5)) % 32);
        theta = theta + (drift + walk_step * (ones(cells) - 1)) / 16.0;
    end

    always #(REFERENCE / 2) clk = ~clk;

    // a new count window each time one ends
    logic requested = 1'b0;

    always @(posedge clk) begin
        measure   <= enable && !requested;
        requested <= enable && (requested || measure) && !measured && !clear;
    end

    // ------------------------------------------------------------------------
    // Judgements
    // ------------------------------------------------------------------------
    // Each judgement's estimate 256 N S / 15 C is compared with the span, and
    // its code with 31 - round(D r) from the same sums.
    task automatic run_case(input string name, input int n, input real ratio, input real drift_steps,
                            input real walk, input bit unequal_steps);
        real    estimate;
        real    total;
        real    total_squares;
        real    bias;
        real    spread;
        integer judged;
        integer code_errors;
        integer start_span;
        integer expected;
        integer distance;
        integer waited;
        longint sum;
        longint cycles_count;

        // unequal steps from 0.83 to 1.06 of the mean, repeating every four
        for (int k = 0; k < 16; k++)
            edges[k] = unequal_steps ? k / 16.0 + 0.0035 * ((k % 4) - 1.5) * ((k == 0) ? 0.0 : 1.0) : k / 16.0;
        n_value    = 5'(n);
        span_steps = ratio;
        drift      = 16.0 * n + drift_steps;
        walk_step  = walk;
        theta      = 0.377;
        clear      = 1'b1;
        enable     = 1'b0;
        repeat (4) @(posedge clk);
        clear  <= 1'b0;
        enable <= 1'b1;

        judged        = 0;
        code_errors   = 0;
        total         = 0.0;
        total_squares = 0.0;
        waited        = 0;
        while (judged < JUDGEMENTS && waited < 20000) begin
            @(posedge clk);
            #1;
            waited++;
            if (int'(u_dither.trim_q) == 2 && u_dither.threshold_q == '0) begin  // JUDGE
                sum          = u_dither.sum_q;
                cycles_count = u_dither.count_q;
                start_span   = u_dither.span_q;
                distance     = 31 - start_span;
                estimate     = 256.0 * n * sum / (15.0 * cycles_count);
                expected     = 31 - $rtoi($floor(distance * estimate + 0.5));
                expected     = (expected < 0) ? 0 : (expected > 15) ? 15 : expected;
                while (int'(u_dither.trim_q) == 2) begin
                    @(posedge clk);
                    #1;
                end
                if (u_dither.span_q != expected) begin
                    code_errors++;
                    $display("FAIL %s: span %0d, S %0d, C %0d: code %0d, expected %0d", name, start_span, sum,
                             cycles_count, u_dither.span_q, expected);
                end
                total         += estimate / ratio - 1.0;
                total_squares += (estimate / ratio - 1.0) ** 2;
                judged++;
                waited = 0;
            end
            if (trimmed) begin
                clear <= 1'b1;
                @(posedge clk);
                clear <= 1'b0;
            end
        end
        enable <= 1'b0;
        if (judged < JUDGEMENTS) begin
            failures++;
            $display("FAIL %s: no judgement in 20000 cycles after %0d", name, judged);
            return;
        end

        bias   = total / judged;
        spread = $sqrt(total_squares / judged - bias * bias);
        $display("%s_bias_pct = %0.2f", name, 100.0 * bias);
        $display("%s_spread_pct = %0.2f", name, 100.0 * spread);
        if (code_errors != 0)
            failures++;
        all_bias += bias;
        cases++;

        // Consecutive counts at one drift retrace nearly the same sample
        // phases, so a single case keeps up to about 1.5 % of its own.
        if (bias > 0.02 || bias < -0.02) begin
            failures++;
            $display("FAIL %s: estimate %0.2f %% off the span on average", name, 100.0 * bias);
        end
    endtask

    initial begin
        reset_n = 1'b0;
        clear   = 1'b1;
        enable  = 1'b0;
        measure = 1'b0;
        n_value = 5'd12;
        for (int k = 0; k < 16; k++)
            edges[k] = k / 16.0;
        drift      = 192.0;
        walk_step  = 0.0;
        theta      = 0.0;
        span_steps = 1.0;
        th         = 16'h00ff;
        cs         = '0;
        chs        = '0;
        #10 reset_n = 1'b1;

        run_case("n12_one_step",        12, 1.000,  2.06, 0.06, 1'b0);
        run_case("n12_short_span",      12, 0.949,  2.06, 0.06, 1'b0);
        run_case("n16_long_span",       16, 1.040, -1.10, 0.06, 1'b0);
        run_case("n12_drift_low",       12, 0.987,  3.03, 0.06, 1'b0);
        run_case("n12_drift_high",      12, 0.987,  1.14, 0.06, 1'b0);
        run_case("n12_unequal_bins",    12, 0.987,  2.06, 0.06, 1'b1);
        run_case("n16_unequal_bins",    16, 0.949, -2.09, 0.06, 1'b1);

        // mean over the cases, whose drifts and phases differ
        $display("span_estimate_bias_pct = %0.2f", 100.0 * all_bias / cases);
        if (all_bias / cases > 0.005 || all_bias / cases < -0.005) begin
            failures++;
            $display("FAIL estimate %0.2f %% off the span over every case", 100.0 * all_bias / cases);
        end

        if (failures == 0)
            $display("RESULT PASS span_estimate");
        else
            $display("RESULT FAIL span_estimate");
        $finish;
    end

endmodule
