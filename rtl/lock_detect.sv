// ============================================================================
// lock_detect.sv   Lock and loss of lock from error and count
// ============================================================================

module lock_detect #(
    parameter int LOCK_CYCLES  = 64,
    parameter int LOSS_CYCLES  = 8,
    parameter int LOCK_ERROR   = 2,
    parameter int LOSS_ERROR   = 16
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               closed,
    input  logic signed [13:0] phase_error,
    input  logic [8:0]         advance,
    input  logic [4:0]         n_value,
    input  logic [9:0]         count_tolerance,
    input  logic [5:0]         fine,
    output logic               locked,
    output logic               lost
);

    localparam int WINDOW_BITS = $clog2(LOCK_CYCLES);
    localparam int SUM_BITS    = WINDOW_BITS + 10;

    logic [WINDOW_BITS:0]   quiet_q;
    logic [3:0]             loud_q;
    logic [WINDOW_BITS-1:0] window_q;
    logic [SUM_BITS-1:0]    sum_q;
    logic [SUM_BITS-1:0]    sum_next;
    logic                   count_good_q;
    logic                   count_seen_q;
    logic                   window_end;
    logic                   count_good;
    logic                   near;
    logic                   far;
    logic                   rail;
    logic signed [SUM_BITS:0] count_error;

    // thresholds in TDC steps, the error in sixteenths of a step
    assign near = (phase_error <= 14'(16 * LOCK_ERROR)) && (phase_error >= -14'(16 * LOCK_ERROR));
    assign far  = (phase_error > 14'(16 * LOSS_ERROR))  || (phase_error < -14'(16 * LOSS_ERROR));
    assign rail = (fine == 6'd0) || (fine == 6'd63);

    // count over the window against 16 N per cycle
    assign sum_next    = sum_q + SUM_BITS'(advance);
    assign window_end  = (window_q == WINDOW_BITS'(LOCK_CYCLES - 1));
    assign count_error = $signed({1'b0, sum_next}) - $signed((SUM_BITS + 1)'(n_value) << (WINDOW_BITS + 4));
    assign count_good  = (count_error <= $signed((SUM_BITS + 1)'(count_tolerance))) &&
                         (count_error >= -$signed((SUM_BITS + 1)'(count_tolerance)));

    // A loss is taken from the error run, from a window's count or from a
    // fine code at a rail, whichever comes first.
    assign lost = locked && ((loud_q == 4'(LOSS_CYCLES - 1) && far) ||
                             (window_end && !count_good) || rail);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            quiet_q      <= '0;
            loud_q       <= '0;
            window_q     <= '0;
            sum_q        <= '0;
            count_good_q <= 1'b0;
            count_seen_q <= 1'b0;
            locked       <= 1'b0;
        end else if (!closed) begin
            quiet_q      <= '0;
            loud_q       <= '0;
            window_q     <= '0;
            sum_q        <= '0;
            count_good_q <= 1'b0;
            count_seen_q <= 1'b0;
            locked       <= 1'b0;
        end else begin
            window_q <= window_q + 1'b1;
            sum_q    <= window_end ? '0 : sum_next;
            if (window_end) begin
                count_good_q <= count_good;
                count_seen_q <= 1'b1;
            end

            if (!near)
                quiet_q <= '0;
            else if (quiet_q != (WINDOW_BITS + 1)'(LOCK_CYCLES))
                quiet_q <= quiet_q + 1'b1;

            if (!far)
                loud_q <= '0;
            else if (loud_q != 4'(LOSS_CYCLES))
                loud_q <= loud_q + 1'b1;

            if (lost)
                locked <= 1'b0;
            else if (!locked && quiet_q == (WINDOW_BITS + 1)'(LOCK_CYCLES) && count_seen_q && count_good_q && !rail)
                locked <= 1'b1;
        end
    end

endmodule
