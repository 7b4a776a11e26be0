// ============================================================================
// loop_filter.sv   Proportional-integral filter to the fine code
// ============================================================================

module loop_filter #(
    parameter logic [10:0] RESET_CODE = {6'd32, 5'd0}
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               closed,
    input  logic [10:0]        preset_code,
    input  logic signed [13:0] phase_error,
    input  logic [15:0]        alpha,
    input  logic [15:0]        rho,

    // tracking by the narrow and mid codes
    input  logic               track,
    input  logic signed [13:0] offset,
    output logic               track_up,
    output logic               track_down,

    output logic [10:0]        code_next,
    output logic [10:0]        code
);

    // Arithmetic is in 2^-16 of a fine LSB. alpha and rho are Q8.8 LSB/UI
    // and the error is in 1/256 UI, so alpha x error lands in 2^-16 LSB.
    localparam int          SHIFT      = 11;
    localparam logic [21:0] FULL_SCALE = 22'h3fffff;
    localparam logic [21:0] UPPER      = 22'd3145728;   // 48 LSB
    localparam logic [21:0] LOWER      = 22'd1048576;   // 16 LSB

    logic [21:0]        integral_q;
    logic signed [30:0] integral_step;
    logic signed [30:0] proportional;
    logic signed [31:0] integral_sum;
    logic signed [31:0] tracked_sum;
    logic signed [31:0] output_sum;
    logic [21:0]        integral_next;
    logic [21:0]        integral_tracked;
    logic [21:0]        output_value;

    function automatic logic [21:0] clamp(input logic signed [31:0] value);
        if (value < 0)
            return '0;
        else if (value > $signed({10'd0, FULL_SCALE}))
            return FULL_SCALE;
        else
            return 22'(value);
    endfunction

    // integral and proportional paths
    assign integral_step = $signed({1'b0, rho})   * phase_error;
    assign proportional  = $signed({1'b0, alpha}) * phase_error;
    assign integral_sum  = $signed({10'd0, integral_q}) + 32'(integral_step);
    assign integral_next = clamp(integral_sum);

    // recentre
    // When the integral leaves 32 +-16 LSB, the band codes step and the
    // integral gives back what they moved, in 1/32 LSB.
    assign track_up         = closed && track && (integral_next > UPPER);
    assign track_down       = closed && track && (integral_next < LOWER);
    assign tracked_sum      = $signed({10'd0, integral_next}) - (32'(offset) <<< SHIFT);
    assign integral_tracked = clamp(tracked_sum);

    assign output_sum    = $signed({10'd0, integral_tracked}) + 32'(proportional);
    assign output_value  = clamp(output_sum);
    assign code_next     = closed ? output_value[21:SHIFT] : preset_code;

    // The integrator follows the preset while the loop is open, so a close
    // starts from the preset code with no step.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integral_q <= {RESET_CODE, {SHIFT{1'b0}}};
            code       <= RESET_CODE;
        end else begin
            integral_q <= closed ? integral_tracked : {preset_code, {SHIFT{1'b0}}};
            code       <= code_next;
        end
    end

endmodule
