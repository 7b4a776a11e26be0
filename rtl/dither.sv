// ============================================================================
// dither.sv   dtc dither code and span trim
// ============================================================================

module dither #(
    parameter logic [30:0] SEED          = 31'h2545_f491,
    parameter logic [3:0]  SPAN_RESET    = 4'd8,
    parameter int          SHORT_SAMPLES = 256,
    parameter int          LONG_SAMPLES  = 768
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        dither_off,
    input  logic        span_hold,
    input  logic [3:0]  span_preset,

    // trim control from the sequencer
    input  logic        clear,
    input  logic        enable,
    input  logic        steered,

    // frequency counts of the phase detector
    input  logic        counting,
    input  logic [8:0]  advance,
    input  logic [3:0]  sample_code,
    input  logic        measured,
    input  logic [17:0] frequency,
    input  logic [3:0]  window_log2,
    input  logic [4:0]  n_value,

    output logic [3:0]  code,
    output logic [3:0]  span,
    output logic        trimming,
    output logic        trimmed,
    output logic [2:0]  cells
);

    // ------------------------------------------------------------------------
    // Code
    // ------------------------------------------------------------------------
    // x^31 + x^28 + 1 stepped four times a cycle. The period, 2^31 - 1
    // cycles, is prime to four, so every 4-bit window of the sequence comes
    // out as a code, each nonzero one 2^27 times a period.
    logic [30:0] lfsr_q;
    logic [30:0] lfsr_next;

    assign lfsr_next = {lfsr_q[26:0], lfsr_q[30:27] ^ lfsr_q[27:24]};

    // The code moves on the falling edge, after the TDC has sampled, and
    // settles in the dtc before the next rising edge. While the span is
    // trimmed it alternates between 0 and 15.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lfsr_q <= SEED;
            code   <= '0;
        end else begin
            lfsr_q <= lfsr_next;
            if (dither_off)
                code <= 4'd0;
            else if (trimming)
                code <= (code == 4'd0) ? 4'd15 : 4'd0;
            else
                code <= lfsr_next[3:0];
        end
    end

    // ------------------------------------------------------------------------
    // Ring phase scramble
    // ------------------------------------------------------------------------
    // While the span is trimmed the three dither cells take 0 or 2 ones, each
    // an eighth of the cycles at random, and 1 otherwise, instead of the MASH
    // output, which holds one. The mean load is unchanged, and the ring phase
    // walks about 0.06 TDC step a cycle at random. Without the walk a drift
    // near a ratio of small whole numbers of steps a cycle samples a few
    // points of the step again and again, and a window reads up to 20 % off.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            cells <= 3'b001;
        else
            case (lfsr_q[11:9])
                3'b000:  cells <= 3'b000;
                3'b111:  cells <= 3'b011;
                default: cells <= 3'b001;
            endcase
    end

    // ------------------------------------------------------------------------
    // Span trim
    // ------------------------------------------------------------------------
    // Each sample taken with code 15 after one with code 0 reads the ring
    // advance plus the dtc span over codes 0 to 15, and the next one the
    // advance less it, so the signed sum S over a count window is the span
    // of 15 codes times the samples. With the count C over the same window,
    // S / C = 15 x delay per code x fref, whatever the ring frequency, and
    // the span is one TDC step at N x fref when 256 N S = 15 C.
    typedef enum logic [1:0] {
        IDLE,
        COLLECT,
        JUDGE,
        DONE
    } trim_t;

    trim_t              trim_q;
    logic [3:0]         span_q;
    logic               short_q;
    logic signed [15:0] window_sum_q;
    logic [9:0]         window_samples_q;
    logic               window_clean_q;
    logic signed [15:0] sum_q;
    logic [23:0]        count_q;
    logic [12:0]        samples_q;
    logic [4:0]         threshold_q;
    logic [4:0]         above_q;
    logic [3:0]         previous_code_q;

    assign trimming = enable && (trim_q == COLLECT || trim_q == JUDGE);
    assign trimmed  = (trim_q == DONE) || span_hold || dither_off;
    assign span     = span_hold ? span_preset : span_q;

    // sign of this sample against the one before it
    logic       step_up;
    logic       step_down;

    assign step_up   = (sample_code == 4'd15) && (previous_code_q == 4'd0);
    assign step_down = (sample_code == 4'd0) && (previous_code_q == 4'd15);

    // A window counts only if every sample alternated, the span did not
    // move during it, and the ring drifted far enough against the reference
    // to meet every part of the step and of the UI. The drift of a pair of
    // cycles, 2C / W steps, must lie 4 / W or more from a whole step, and the
    // drift of a cycle, C / 16W UI, 2 / W or more from a whole UI. The TDC's
    // steps differ by up to 9 %, so a ring that keeps to a few parts of the
    // UI reads their span, not the mean step.
    logic [9:0]  window_cycles;
    logic [7:0]  pair_drift;
    logic [7:0]  cycle_drift;
    logic [8:0]  pair_distance;
    logic [8:0]  cycle_distance;
    logic [11:0] pair_least;
    logic [11:0] cycle_least;
    logic        drift_good;

    assign window_cycles  = 10'd1 << window_log2;
    assign pair_drift     = 8'({frequency, 9'd0} >> window_log2);
    assign cycle_drift    = 8'({frequency, 8'd0} >> (window_log2 + 4'd4));
    assign pair_distance  = pair_drift[7] ? 9'd256 - 9'(pair_drift) : 9'(pair_drift);
    assign cycle_distance = cycle_drift[7] ? 9'd256 - 9'(cycle_drift) : 9'(cycle_drift);
    assign pair_least     = 12'd1024 >> window_log2;
    assign cycle_least    = 12'd512 >> window_log2;
    assign drift_good     = ({3'd0, pair_distance} >= pair_least) && ({3'd0, cycle_distance} >= cycle_least);

    // The dtc's span grows faster at the top of the trim than at the bottom,
    // from 2.5 % a code at span 0 to 4 % at span 7 and 7 % at span 15, and
    // 1 / (31 - s) follows it to within about 1 % a code. The code that
    // brings the span to one step is then 31 - D r, with D = 31 - s and r
    // the span over the step. The code moves by m when D r lies between
    // D - m - 1/2 and D - m + 1/2, and with r = 512 N S / 15 C this is found
    // by counting the thresholds 15 C (2D - 31 + 2a), a = 1 .. 30, that
    // 512 D N S passes.
    localparam logic [4:0] LAST_THRESHOLD = 5'd29;
    localparam logic [4:0] LAW_POLE       = 5'd31;

    logic [4:0]         distance;
    logic signed [41:0] span_product;
    logic signed [41:0] count_times_15;
    logic signed [41:0] first_threshold;
    logic signed [41:0] threshold_now;
    logic signed [41:0] threshold_next;
    logic signed [41:0] threshold_count_q;
    logic [4:0]         above_next;
    logic signed [5:0]  move;
    logic signed [5:0]  target;
    logic [3:0]         target_code;
    logic signed [5:0]  moved;
    logic               small_move;

    assign distance        = LAW_POLE - {1'b0, span_q};
    assign span_product    = (42'(sum_q) * 42'($signed({1'b0, n_value})) * 42'($signed({1'b0, distance}))) <<< 9;
    assign count_times_15  = $signed({18'd0, count_q}) * 42'sd15;
    assign first_threshold = count_times_15 * (42'($signed({1'b0, distance, 1'b0})) - 42'sd29);
    assign threshold_now   = (threshold_q == '0) ? first_threshold : threshold_count_q;
    assign threshold_next  = threshold_now + (count_times_15 <<< 1);
    assign above_next      = above_q + 5'(span_product >= threshold_now);
    assign move            = 6'sd15 - $signed({1'b0, above_next});
    assign target          = $signed({2'b00, span_q}) + move;
    assign target_code     = (target < 0) ? 4'd0 : (target > 6'sd15) ? 4'd15 : target[3:0];
    assign moved           = $signed({2'b00, target_code}) - $signed({2'b00, span_q});
    assign small_move      = (moved >= -6'sd1) && (moved <= 6'sd1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim_q            <= IDLE;
            span_q            <= SPAN_RESET;
            short_q           <= 1'b1;
            window_sum_q      <= '0;
            window_samples_q  <= '0;
            window_clean_q    <= 1'b1;
            sum_q             <= '0;
            count_q           <= '0;
            samples_q         <= '0;
            threshold_q       <= '0;
            threshold_count_q <= '0;
            above_q           <= '0;
            previous_code_q   <= '0;
        end else begin
            previous_code_q <= sample_code;

            if (clear || span_hold || dither_off) begin
                trim_q           <= IDLE;
                span_q           <= span_preset;
                short_q          <= 1'b1;
                window_sum_q     <= '0;
                window_samples_q <= '0;
                window_clean_q   <= 1'b0;
                sum_q            <= '0;
                count_q          <= '0;
                samples_q        <= '0;
            end else begin
                case (trim_q)
                    IDLE: begin
                        span_q <= span_preset;
                        if (enable) begin
                            trim_q         <= COLLECT;
                            window_clean_q <= 1'b0;
                        end
                    end

                    COLLECT: begin
                        if (counting) begin
                            window_samples_q <= window_samples_q + 1'b1;
                            if (step_up)
                                window_sum_q <= window_sum_q + $signed({7'd0, advance});
                            else if (step_down)
                                window_sum_q <= window_sum_q - $signed({7'd0, advance});
                            else
                                window_clean_q <= 1'b0;
                        end
                        if (measured) begin
                            if (window_clean_q && drift_good && window_samples_q == window_cycles &&
                                    (short_q || steered)) begin
                                sum_q     <= sum_q + window_sum_q;
                                count_q   <= count_q + 24'(frequency);
                                samples_q <= samples_q + 13'(window_samples_q);
                                if (samples_q + 13'(window_samples_q) >=
                                        13'(short_q ? SHORT_SAMPLES : LONG_SAMPLES)) begin
                                    trim_q      <= JUDGE;
                                    threshold_q <= '0;
                                    above_q     <= '0;
                                end
                            end
                            window_sum_q     <= '0;
                            window_samples_q <= '0;
                            window_clean_q   <= 1'b1;
                        end
                    end

                    // count the thresholds that 512 D N S passes, one a cycle
                    // A short count that moves the code by two or more is
                    // followed by another short one, and one that moves it
                    // by one or none by a long one. A long count that moves
                    // the code by one or none is final. A long count takes
                    // only the span state's steered windows, whose samples
                    // scatter about half as much as those of other counts.
                    JUDGE: begin
                        window_clean_q    <= 1'b0;
                        above_q           <= above_next;
                        threshold_q       <= threshold_q + 1'b1;
                        threshold_count_q <= threshold_next;
                        if (threshold_q == LAST_THRESHOLD) begin
                            span_q    <= target_code;
                            sum_q     <= '0;
                            count_q   <= '0;
                            samples_q <= '0;
                            short_q   <= !small_move;
                            trim_q    <= trim_t'((!short_q && small_move) ? DONE : COLLECT);
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
