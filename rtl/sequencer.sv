// ============================================================================
// sequencer.sv   Start-up, search, calibration, lock and relock
// ============================================================================

module sequencer #(
    parameter int          RESTART_WAIT   = 8,
    parameter int          BIAS_CYCLES    = 250,
    parameter int          ENGAGE_CYCLES  = 32,
    parameter int          ACQUIRE_CYCLES = 1024,
    parameter int          ACQUIRE_TRIES  = 4,
    parameter int          SPAN_WINDOWS   = 14,
    parameter logic [4:0]  MD_RESET       = 5'd0,
    parameter logic        DIV_RST_RESET  = 1'b1,
    parameter logic        DCO_EN_RESET   = 1'b0,
    parameter logic        START_RESET    = 1'b1,
    parameter logic [4:0]  GAIN_RESET     = 5'd16
) (
    input  logic               clk,
    input  logic               reset_n,

    // register controls
    input  logic               start,
    input  logic               begin_sequence,
    input  logic               dco_enable,
    input  logic               divider_reset,
    input  logic               lock_modulus,
    input  logic               loop_close,
    input  logic [4:0]         n_value,
    input  logic [2:0]         wide_preset,
    input  logic [3:0]         mid_preset,
    input  logic [3:0]         narrow_preset,
    input  logic [10:0]        fine_preset,
    input  logic [4:0]         gain_preset,
    input  logic [15:0]        kdco_target,
    input  logic [3:0]         window_log2,
    input  logic [3:0]         tolerance,

    // frequency count
    output logic               measure,
    output logic [3:0]         count_window,
    input  logic               measured,
    input  logic [17:0]        frequency,
    input  logic               slow,

    // loop
    input  logic               locked,
    input  logic               lost,
    input  logic               track_up,
    input  logic               track_down,
    output logic               track,
    output logic signed [13:0] offset,

    // span trim and the clear of every result
    input  logic               trim_done,
    output logic               trim_enable,
    output logic               steered,
    output logic               clear,

    // drive
    output logic [2:0]         wide,
    output logic [3:0]         mid,
    output logic [3:0]         narrow,
    output logic [4:0]         gain,
    output logic [10:0]        fine_code,
    output logic [4:0]         md,
    output logic               div_rst,
    output logic               bias_en,
    output logic               dco_en,
    output logic               bias_bypass,

    // status
    output logic [5:0]         modulus,
    output logic               closed,
    output logic               restart,
    output logic               waiting,
    output logic [3:0]         state,
    output logic               ring_dead,
    output logic               out_of_range,
    output logic               calibration_failed,
    output logic               acquire_failed,
    output logic [10:0]        narrow_step,
    output logic [11:0]        mid_step,
    output logic [3:0]         mid_codes,
    output logic [9:0]         lock_count
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    typedef enum logic [3:0] {
        OFF          = 4'd0,
        BIAS         = 4'd1,
        ALIVE        = 4'd2,
        WIDE         = 4'd3,
        MID          = 4'd4,
        NARROW       = 4'd5,
        CHECK        = 4'd6,
        CALIBRATE    = 4'd7,
        NARROW_AGAIN = 4'd8,
        CHECK_AGAIN  = 4'd9,
        ENGAGE       = 4'd10,
        ACQUIRE      = 4'd11,
        LOCKED       = 4'd12,
        RELOCK       = 4'd13,
        FAIL         = 4'd14,
        SPAN         = 4'd15
    } state_t;

    localparam int          WAIT_BITS    = $clog2(RESTART_WAIT + 1);
    localparam int          TRY_BITS     = $clog2(ACQUIRE_TRIES + 1);
    localparam int          TIMER_BITS   = $clog2(BIAS_CYCLES + ACQUIRE_CYCLES + ENGAGE_CYCLES + 1);
    localparam logic [3:0]  ALIVE_WINDOW = 4'd3;
    localparam logic [3:0]  WIDE_WINDOW  = 4'd5;
    localparam logic [3:0]  MID_WINDOW   = 4'd5;
    localparam logic [3:0]  BAND_WINDOW  = 4'd6;
    localparam logic [3:0]  SPAN_WINDOW  = 4'd7;
    localparam logic [3:0]  WIDE_MID     = 4'd5;
    localparam logic [3:0]  MID_NARROW   = 4'd3;

    state_t                state_q;
    logic [TIMER_BITS-1:0] timer_q;
    logic [2:0]            wide_q;
    logic [3:0]            mid_q;
    logic [3:0]            narrow_q;
    logic [4:0]            gain_q;
    logic                  bias_bypass_q;
    logic                  measure_q;
    logic                  requested_q;
    logic [TRY_BITS-1:0]   timeouts_q;
    logic [4:0]            span_windows_q;
    logic [5:0]            span_fine_q;

    assign state = state_q;

    // Every start of the sequence and every relock clears the search, the
    // calibration and the span trim, and ends any count in flight, so that
    // no result taken for the old target reaches the new one.
    assign clear       = !start || begin_sequence || state_q == OFF || state_q == RELOCK;
    assign trim_enable = start && (state_q == ALIVE || state_q == WIDE || state_q == MID ||
                                   state_q == NARROW || state_q == CHECK || state_q == CALIBRATE ||
                                   state_q == NARROW_AGAIN || state_q == CHECK_AGAIN || state_q == SPAN);

    // ------------------------------------------------------------------------
    // Divider modulus, bias and ring enables and loop close
    // ------------------------------------------------------------------------
    // The header bias is enabled on entry to BIAS and the ring only once BIAS
    // ends, so the ring starts from a settled vbp. Both follow the register's
    // dco_enable when the sequencer is off.
    logic       run_bias_enable;
    logic       run_dco_enable;
    logic       run_divider_reset;
    logic       run_lock_modulus;
    logic       run_loop_close;
    logic [5:0] modulus_next;
    logic [4:0] md_next;
    logic       setup_change;
    logic [WAIT_BITS-1:0] settle_q;
    logic       settled;
    logic       closed_q;

    assign run_bias_enable   = start ? (state_q != OFF) : dco_enable;
    assign run_dco_enable    = start ? (state_q != OFF && state_q != BIAS) : dco_enable;
    assign run_divider_reset = start ? (state_q == BIAS || state_q == OFF) : divider_reset;
    assign run_lock_modulus  = start ? (state_q == ENGAGE || state_q == ACQUIRE || state_q == LOCKED) : lock_modulus;
    assign run_loop_close    = start ? (state_q == ACQUIRE || state_q == LOCKED) : loop_close;

    assign modulus_next = run_lock_modulus ? {n_value, 1'b0} : 6'd32;
    assign md_next      = modulus_next[4:0];
    assign setup_change = (md_next != md) || (run_divider_reset != div_rst) || (run_dco_enable != dco_en);

    assign modulus = (md == 5'd0) ? 6'd32 : {1'b0, md};

    // The divider takes a new modulus only at its own wrap, up to 32 ring
    // cycles later, so a restart or a count waits RESTART_WAIT reference
    // cycles after any change of modulus, divider reset or ring enable.
    assign settled = (settle_q == WAIT_BITS'(RESTART_WAIT));
    assign closed  = run_loop_close && !setup_change && (closed_q || settled);
    assign restart = closed && !closed_q;
    assign waiting = run_loop_close && !closed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            md       <= MD_RESET;
            div_rst  <= DIV_RST_RESET;
            bias_en  <= DCO_EN_RESET;
            dco_en   <= DCO_EN_RESET;
            settle_q <= '0;
            closed_q <= 1'b0;
        end else begin
            md       <= md_next;
            div_rst  <= run_divider_reset;
            bias_en  <= run_bias_enable;
            dco_en   <= run_dco_enable;
            closed_q <= closed;
            if (setup_change)
                settle_q <= '0;
            else if (!settled)
                settle_q <= settle_q + 1'b1;
        end
    end

    // The filter bypass opens with the loop close when the codes are preset,
    // and before acquisition in the start-up sequence.
    assign bias_bypass = bias_bypass_q;

    // ------------------------------------------------------------------------
    // Band search and gain calibration
    // ------------------------------------------------------------------------
    logic        search_start;
    logic        search_check;
    logic [2:0]  search_bits;
    logic [3:0]  search_window;
    logic [17:0] search_target;
    logic        search_measure;
    logic [3:0]  trial;
    logic        search_done;
    logic        in_range;

    logic        calibration_start;
    logic        calibration_measure;
    logic [4:0]  calibration_gain;
    logic [5:0]  calibration_fine;
    logic        narrow_probe;
    logic        mid_probe;
    logic        calibration_done;
    logic        calibration_missed;

    assign search_bits   = (state_q == WIDE) ? 3'd3 : 3'd4;
    assign search_window = (state_q == WIDE) ? WIDE_WINDOW :
                           (state_q == MID)  ? MID_WINDOW : BAND_WINDOW;
    assign search_target = 18'(n_value) << (search_window + 4'd4);

    band_search u_band_search (
        .clk       (clk),
        .reset_n   (reset_n),
        .clear     (clear),
        .start     (search_start),
        .check     (search_check),
        .bits      (search_bits),
        .target    (search_target),
        .tolerance (18'd2 << BAND_WINDOW),
        .measure   (search_measure),
        .measured  (measured),
        .frequency (frequency),
        .trial     (trial),
        .done      (search_done),
        .in_range  (in_range)
    );

    gain_cal u_gain_cal (
        .clk          (clk),
        .reset_n      (reset_n),
        .clear        (clear),
        .start        (calibration_start),
        .gain_start   (gain_preset),
        .kdco_target  (kdco_target),
        .window_log2  (window_log2),
        .tolerance    (tolerance),
        .measure      (calibration_measure),
        .measured     (measured),
        .frequency    (frequency),
        .gain         (calibration_gain),
        .fine         (calibration_fine),
        .narrow_probe (narrow_probe),
        .mid_probe    (mid_probe),
        .done         (calibration_done),
        .failed       (calibration_missed),
        .narrow_step  (narrow_step),
        .mid_step     (mid_step),
        .mid_codes    (mid_codes),
        .lock_count   (lock_count)
    );

    assign measure      = measure_q || search_measure || calibration_measure;
    assign count_window = (state_q == ALIVE)     ? ALIVE_WINDOW :
                          (state_q == CALIBRATE) ? window_log2 :
                          (state_q == SPAN)      ? SPAN_WINDOW : search_window;

    // ------------------------------------------------------------------------
    // Codes in force
    // ------------------------------------------------------------------------
    // The span state steers the ring's drift against the reference to 0.02
    // to 0.15 of a TDC step a cycle past a whole number of steps, from
    // about two steps a cycle at fine code 48. A sample pair then spans one
    // step edge nearly every time, and its count scatters far less than at a
    // drift met at random. The drift is read from each window's count (the
    // low 7 bits of C over 128 cycles, in 1/128 step a cycle), and the fine
    // code moves by (10 - drift) / 16.4, a code being about 0.128 step a
    // cycle at the calibrated K_DCO.
    logic signed [7:0] span_drift;
    logic signed [7:0] span_move;
    logic              span_steered;
    logic signed [7:0] span_next;

    assign span_drift   = frequency[6] ? $signed({1'b1, frequency[6:0]}) : $signed({1'b0, frequency[6:0]});
    assign span_steered = (span_drift >= 8'sd3 && span_drift <= 8'sd19) ||
                          (span_drift <= -8'sd3 && span_drift >= -8'sd19);
    assign span_move    = 8'((9'sd10 - 9'(span_drift) + 9'sd8) >>> 4);
    assign span_next    = $signed({2'b00, span_fine_q}) + span_move;
    assign steered      = (state_q == SPAN) && measured && span_steered;

    // A probe above the first one is never more than a wide or mid step
    // above a code already counted at or below N x fref, so no probe can
    // reach 8 GHz, where a count modulo 32 aliases. The wide search probes
    // at mid 5 and the mid search at narrow 3, so that the search ends near
    // the middle of both ranges.
    logic [2:0] wide_trial;
    logic [3:0] mid_probed;
    logic [3:0] narrow_probed;

    assign wide_trial    = trial[2:0];

    assign mid_probed    = !mid_probe ? mid_q : (mid_q == 4'd15) ? 4'd14 : mid_q + 4'd1;
    assign narrow_probed = !narrow_probe ? narrow_q : (narrow_q == 4'd15) ? 4'd14 : narrow_q + 4'd1;

    always_comb begin
        if (!start) begin
            wide      = wide_preset;
            mid       = mid_preset;
            narrow    = narrow_preset;
            gain      = gain_preset;
            fine_code = fine_preset;
        end else if (state_q == ALIVE) begin
            wide      = '0;
            mid       = '0;
            narrow    = '0;
            gain      = gain_q;
            fine_code = {6'd32, 5'd0};
        end else begin
            wide      = (state_q == WIDE) ? wide_trial : wide_q;
            mid       = (state_q == WIDE) ? WIDE_MID : (state_q == MID) ? trial : mid_probed;
            narrow    = (state_q == WIDE || state_q == MID) ? MID_NARROW :
                        (state_q == NARROW || state_q == NARROW_AGAIN) ? trial : narrow_probed;
            gain      = (state_q == CALIBRATE) ? calibration_gain : gain_q;
            fine_code = (state_q == CALIBRATE) ? {calibration_fine, 5'd0} :
                        (state_q == SPAN)      ? {span_fine_q, 5'd0} : {6'd32, 5'd0};
        end
    end

    // ------------------------------------------------------------------------
    // Tracking in lock
    // ------------------------------------------------------------------------
    // A narrow step gives back the narrow step in fine LSBs. At a narrow rail
    // the mid code steps, narrow moves the other way by the mid step counted
    // in narrow codes, and the integral gives back only the remainder.
    logic signed [17:0] remainder_full;
    logic signed [13:0] remainder;
    logic               narrow_room_up;
    logic               narrow_room_down;
    logic               mid_room_up;
    logic               mid_room_down;

    assign remainder_full   = $signed({6'd0, mid_step}) - $signed({1'b0, 17'(mid_codes) * 17'(narrow_step)});
    assign remainder        = (remainder_full > 18'sd8191)  ? 14'sd8191 :
                              (remainder_full < -18'sd8191) ? -14'sd8191 : 14'(remainder_full);
    assign narrow_room_up   = (narrow_q != 4'd15);
    assign narrow_room_down = (narrow_q != 4'd0);
    assign mid_room_up      = (mid_q != 4'd15);
    assign mid_room_down    = (mid_q != 4'd0);
    assign track            = start && (state_q == ACQUIRE || state_q == LOCKED);

    always_comb begin
        offset = '0;
        if (track_up)
            offset = narrow_room_up ? $signed({3'b000, narrow_step}) : mid_room_up ? remainder : '0;
        else if (track_down)
            offset = narrow_room_down ? -$signed({3'b000, narrow_step}) : mid_room_down ? -remainder : '0;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state_q            <= START_RESET ? BIAS : OFF;
            timer_q            <= '0;
            wide_q             <= '0;
            mid_q              <= '0;
            narrow_q           <= '0;
            gain_q             <= GAIN_RESET;
            bias_bypass_q      <= 1'b1;
            measure_q          <= 1'b0;
            requested_q        <= 1'b0;
            timeouts_q         <= '0;
            span_windows_q     <= '0;
            span_fine_q        <= 6'd48;
            acquire_failed     <= 1'b0;
            search_start       <= 1'b0;
            search_check       <= 1'b0;
            calibration_start  <= 1'b0;
            ring_dead          <= 1'b0;
            out_of_range       <= 1'b0;
            calibration_failed <= 1'b0;
        end else begin
            measure_q         <= 1'b0;
            search_start      <= 1'b0;
            search_check      <= 1'b0;
            calibration_start <= 1'b0;
            timer_q           <= timer_q + 1'b1;

            if (!start) begin
                state_q       <= OFF;
                bias_bypass_q <= !closed;
            end else if (begin_sequence || state_q == OFF) begin
                state_q            <= BIAS;
                timer_q            <= '0;
                wide_q             <= '0;
                mid_q              <= '0;
                narrow_q           <= '0;
                gain_q             <= gain_preset;
                bias_bypass_q      <= 1'b1;
                ring_dead          <= 1'b0;
                out_of_range       <= 1'b0;
                calibration_failed <= 1'b0;
                acquire_failed     <= 1'b0;
                timeouts_q         <= '0;
            end else begin
                case (state_q)
                    // header bias settles through the bypassed filter
                    BIAS:
                        if (timer_q == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                            state_q     <= ALIVE;
                            requested_q <= 1'b0;
                        end

                    // ring counted at the lowest codes once the divider runs
                    ALIVE:
                        if (measured) begin
                            if (slow) begin
                                ring_dead <= 1'b1;
                                state_q   <= FAIL;
                            end else begin
                                state_q      <= WIDE;
                                search_start <= 1'b1;
                            end
                        end else if (settled && !setup_change && !requested_q) begin
                            measure_q   <= 1'b1;
                            requested_q <= 1'b1;
                        end

                    WIDE:
                        if (search_done) begin
                            wide_q       <= trial[2:0];
                            state_q      <= MID;
                            search_start <= 1'b1;
                        end

                    MID:
                        if (search_done) begin
                            mid_q        <= trial;
                            state_q      <= NARROW;
                            search_start <= 1'b1;
                        end

                    NARROW:
                        if (search_done) begin
                            narrow_q     <= trial;
                            state_q      <= CHECK;
                            search_start <= 1'b1;
                            search_check <= 1'b1;
                        end

                    NARROW_AGAIN:
                        if (search_done) begin
                            narrow_q     <= trial;
                            state_q      <= CHECK_AGAIN;
                            search_start <= 1'b1;
                            search_check <= 1'b1;
                        end

                    CHECK, CHECK_AGAIN:
                        if (search_done) begin
                            if (!in_range) begin
                                out_of_range <= 1'b1;
                                state_q      <= FAIL;
                            end else if (state_q == CHECK) begin
                                state_q           <= CALIBRATE;
                                calibration_start <= 1'b1;
                            end else if (trim_done) begin
                                state_q       <= ENGAGE;
                                bias_bypass_q <= 1'b0;
                                timer_q       <= '0;
                            end else begin
                                state_q        <= SPAN;
                                measure_q      <= 1'b1;
                                span_windows_q <= '0;
                                span_fine_q    <= 6'd48;
                            end
                        end

                    // counts at the span trim's fine codes until it is done
                    SPAN:
                        if (trim_done || span_windows_q == 5'(SPAN_WINDOWS)) begin
                            state_q       <= ENGAGE;
                            bias_bypass_q <= 1'b0;
                            timer_q       <= '0;
                        end else if (measured) begin
                            span_windows_q <= span_windows_q + 1'b1;
                            measure_q      <= 1'b1;
                            if (!span_steered)
                                span_fine_q <= (span_next < 8'sd8)  ? 6'd8 :
                                               (span_next > 8'sd56) ? 6'd56 : span_next[5:0];
                        end

                    CALIBRATE:
                        if (calibration_done) begin
                            gain_q             <= calibration_gain;
                            calibration_failed <= calibration_missed;
                            state_q            <= NARROW_AGAIN;
                            search_start       <= 1'b1;
                        end

                    // filter engaged and M = 2N before the loop closes
                    ENGAGE:
                        if (settled && timer_q > TIMER_BITS'(RESTART_WAIT) && timer_q >= TIMER_BITS'(ENGAGE_CYCLES)) begin
                            state_q <= ACQUIRE;
                            timer_q <= '0;
                        end

                    ACQUIRE:
                        if (locked) begin
                            state_q    <= LOCKED;
                            timeouts_q <= '0;
                        end else if (timer_q == TIMER_BITS'(ACQUIRE_CYCLES - 1)) begin
                            if (timeouts_q == TRY_BITS'(ACQUIRE_TRIES - 1)) begin
                                acquire_failed <= 1'b1;
                                state_q        <= FAIL;
                            end else begin
                                timeouts_q <= timeouts_q + 1'b1;
                                state_q    <= RELOCK;
                            end
                        end

                    LOCKED:
                        if (lost)
                            state_q <= RELOCK;

                    // back to M = 32 and the bypassed filter, then search again
                    // from the lowest codes
                    RELOCK: begin
                        state_q       <= ALIVE;
                        bias_bypass_q <= 1'b1;
                        requested_q   <= 1'b0;
                        wide_q        <= '0;
                        mid_q         <= '0;
                        narrow_q      <= '0;
                        gain_q        <= gain_preset;
                    end

                    default: ;
                endcase

                // band codes follow the loop in lock
                if (track && track_up) begin
                    if (narrow_room_up) begin
                        narrow_q <= narrow_q + 4'd1;
                    end else if (mid_room_up) begin
                        mid_q    <= mid_q + 4'd1;
                        narrow_q <= narrow_q - mid_codes;
                    end
                end else if (track && track_down) begin
                    if (narrow_room_down) begin
                        narrow_q <= narrow_q - 4'd1;
                    end else if (mid_room_down) begin
                        mid_q    <= mid_q - 4'd1;
                        narrow_q <= narrow_q + mid_codes;
                    end
                end
            end
        end
    end

endmodule
