// ============================================================================
// gain_cal.sv   K_DCO calibration by the gain columns
// ============================================================================

module gain_cal #(
    parameter logic [5:0] DTW1       = 6'd16,
    parameter logic [5:0] DTW2       = 6'd48,
    parameter int         ITERATIONS = 5
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,
    input  logic [4:0]  gain_start,
    input  logic [15:0] kdco_target,
    input  logic [3:0]  window_log2,
    input  logic [3:0]  tolerance,

    output logic        measure,
    input  logic        measured,
    input  logic [17:0] frequency,

    output logic [4:0]  gain,
    output logic [5:0]  fine,
    output logic        narrow_probe,
    output logic        mid_probe,
    output logic        done,
    output logic        failed,
    output logic [10:0] narrow_step,
    output logic [11:0] mid_step,
    output logic [3:0]  mid_codes,
    output logic [9:0]  lock_count
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    typedef enum logic [3:0] {
        IDLE,
        TARGET,
        LOW,
        HIGH,
        JUDGE,
        UPDATE,
        CENTRE,
        NARROW_PROBE,
        MID_PROBE,
        NARROW_DIVIDE,
        MID_DIVIDE,
        CODES_DIVIDE,
        FINISH
    } state_t;

    state_t state_q;

    localparam logic [4:0] GAIN_LOW  = 5'd8;
    localparam logic [4:0] GAIN_HIGH = 5'd31;
    localparam int         SPAN      = int'(DTW2) - int'(DTW1);

    logic [17:0] target_q;
    logic [17:0] low_q;
    logic [17:0] centre_q;
    logic [17:0] narrow_count_q;
    logic [17:0] mid_count_q;
    logic [2:0]  iteration_q;
    logic [4:0]  best_gain_q;
    logic [18:0] best_error_q;
    logic [17:0] best_slope_q;

    // divider
    logic        divide_start;
    logic [31:0] divide_numerator;
    logic [19:0] divide_denominator;
    logic        divide_done;
    logic [31:0] quotient;

    serial_divide #(
        .NUMERATOR_BITS   (32),
        .DENOMINATOR_BITS (20)
    ) u_divide (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (divide_start),
        .numerator   (divide_numerator),
        .denominator (divide_denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // ------------------------------------------------------------------------
    // Slope against the target
    // ------------------------------------------------------------------------
    // The target slope in counts over DTW2 - DTW1 codes is
    // K x 16 W x (DTW2 - DTW1) / fref, with K in kHz and fref 250 MHz.
    logic signed [18:0] slope;
    logic [18:0]        error;
    logic [25:0]        error_scaled;
    logic [25:0]        allowed;
    logic               in_window;
    logic [17:0]        slope_used;

    assign slope        = $signed({1'b0, frequency}) - $signed({1'b0, low_q});
    assign error        = (slope >= $signed({1'b0, target_q})) ? 19'(slope - $signed({1'b0, target_q}))
                                                              : 19'($signed({1'b0, target_q}) - slope);
    assign error_scaled = {1'b0, error, 6'd0};
    assign allowed      = 26'(target_q) * 26'(tolerance);
    assign in_window    = (slope > 0) && (error_scaled <= allowed);
    assign slope_used   = (slope > 0) ? slope[17:0] : 18'd1;

    logic [17:0] step_count;

    assign step_count = (frequency >= centre_q) ? frequency - centre_q : centre_q - frequency;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state_q        <= IDLE;
            target_q       <= '0;
            low_q          <= '0;
            centre_q       <= '0;
            narrow_count_q <= '0;
            mid_count_q    <= '0;
            iteration_q    <= '0;
            best_gain_q    <= 5'd16;
            best_error_q   <= '1;
            best_slope_q   <= 18'd1;
            measure        <= 1'b0;
            divide_start   <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= '0;
            gain           <= 5'd16;
            fine           <= 6'd32;
            narrow_probe   <= 1'b0;
            mid_probe      <= 1'b0;
            done           <= 1'b0;
            failed         <= 1'b0;
            narrow_step    <= 11'd160;
            mid_step       <= 12'd1600;
            mid_codes      <= 4'd10;
            lock_count     <= 10'd41;
        end else begin
            measure      <= 1'b0;
            divide_start <= 1'b0;
            done         <= 1'b0;

            if (clear) begin
                state_q      <= IDLE;
                gain         <= 5'd16;
                fine         <= 6'd32;
                narrow_probe <= 1'b0;
                mid_probe    <= 1'b0;
                failed       <= 1'b0;
            end else if (start) begin
                state_q            <= TARGET;
                gain               <= (gain_start < GAIN_LOW) ? GAIN_LOW : gain_start;
                fine               <= 6'd32;
                narrow_probe       <= 1'b0;
                mid_probe          <= 1'b0;
                failed             <= 1'b0;
                iteration_q        <= '0;
                best_error_q       <= '1;
                divide_start       <= 1'b1;
                divide_numerator   <= 32'(kdco_target) << (5'(window_log2) + 5'd4 + 5'($clog2(SPAN)));
                divide_denominator <= 20'd250000;
            end else begin
                case (state_q)
                    TARGET:
                        if (divide_done) begin
                            target_q <= (quotient > 32'h3ffff) ? 18'h3ffff : quotient[17:0];
                            state_q  <= LOW;
                            fine     <= DTW1;
                            measure  <= 1'b1;
                        end

                    LOW:
                        if (measured) begin
                            low_q   <= frequency;
                            state_q <= HIGH;
                            fine    <= DTW2;
                            measure <= 1'b1;
                        end

                    // keep the nearest G, then stop, or step G by T / S
                    HIGH:
                        if (measured) begin
                            if (error < best_error_q) begin
                                best_error_q <= error;
                                best_gain_q  <= gain;
                                best_slope_q <= slope_used;
                            end
                            if (in_window || iteration_q == 3'(ITERATIONS - 1)) begin
                                failed  <= !in_window;
                                state_q <= JUDGE;
                            end else begin
                                state_q            <= UPDATE;
                                divide_start       <= 1'b1;
                                divide_numerator   <= 32'(gain) * 32'(target_q) * 32'd2 + 32'(slope_used);
                                divide_denominator <= {1'b0, slope_used, 1'b0};
                            end
                        end

                    UPDATE:
                        if (divide_done) begin
                            if (quotient[31:5] != '0) begin
                                if (gain == GAIN_HIGH) begin
                                    failed  <= 1'b1;
                                    state_q <= JUDGE;
                                end else begin
                                    gain        <= GAIN_HIGH;
                                    iteration_q <= iteration_q + 1'b1;
                                    state_q     <= LOW;
                                    fine        <= DTW1;
                                    measure     <= 1'b1;
                                end
                            end else if (quotient[4:0] < GAIN_LOW && gain == GAIN_LOW) begin
                                failed  <= 1'b1;
                                state_q <= JUDGE;
                            end else if (quotient[4:0] == gain) begin
                                failed  <= 1'b1;
                                state_q <= JUDGE;
                            end else begin
                                gain        <= (quotient[4:0] < GAIN_LOW) ? GAIN_LOW : quotient[4:0];
                                iteration_q <= iteration_q + 1'b1;
                                state_q     <= LOW;
                                fine        <= DTW1;
                                measure     <= 1'b1;
                            end
                        end

                    // settle on the nearest G and count at mid fine code
                    JUDGE: begin
                        gain    <= best_gain_q;
                        fine    <= 6'd32;
                        state_q <= CENTRE;
                        measure <= 1'b1;
                    end

                    CENTRE:
                        if (measured) begin
                            centre_q     <= frequency;
                            narrow_probe <= 1'b1;
                            state_q      <= NARROW_PROBE;
                            measure      <= 1'b1;
                        end

                    NARROW_PROBE:
                        if (measured) begin
                            narrow_count_q <= step_count;
                            narrow_probe   <= 1'b0;
                            mid_probe      <= 1'b1;
                            state_q        <= MID_PROBE;
                            measure        <= 1'b1;
                        end

                    // steps in 1/32 LSB: count x 32 x (DTW2 - DTW1) / slope
                    MID_PROBE:
                        if (measured) begin
                            mid_count_q        <= step_count;
                            mid_probe          <= 1'b0;
                            state_q            <= NARROW_DIVIDE;
                            divide_start       <= 1'b1;
                            divide_numerator   <= 32'(narrow_count_q) * 32'(32 * SPAN);
                            divide_denominator <= 20'(best_slope_q);
                        end

                    NARROW_DIVIDE:
                        if (divide_done) begin
                            narrow_step        <= (quotient > 32'd2047) ? 11'd2047 : quotient[10:0];
                            state_q            <= MID_DIVIDE;
                            divide_start       <= 1'b1;
                            divide_numerator   <= 32'(mid_count_q) * 32'(32 * SPAN);
                            divide_denominator <= 20'(best_slope_q);
                        end

                    MID_DIVIDE:
                        if (divide_done) begin
                            mid_step           <= (quotient > 32'd4095) ? 12'd4095 : quotient[11:0];
                            state_q            <= CODES_DIVIDE;
                            divide_start       <= 1'b1;
                            divide_numerator   <= 32'(mid_count_q) * 32'd2 + 32'(narrow_count_q);
                            divide_denominator <= {1'b0, narrow_count_q, 1'b0};
                        end

                    CODES_DIVIDE:
                        if (divide_done) begin
                            mid_codes  <= (quotient > 32'd15) ? 4'd15 : (quotient == '0) ? 4'd1 : quotient[3:0];
                            lock_count <= (window_log2 >= 4'd6) ? 10'(narrow_count_q >> (window_log2 - 4'd6))
                                                                : 10'(narrow_count_q << (4'd6 - window_log2));
                            state_q    <= FINISH;
                        end

                    FINISH: begin
                        done    <= 1'b1;
                        state_q <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
