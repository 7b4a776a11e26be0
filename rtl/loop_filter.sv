// ============================================================================
// loop_filter.sv   Proportional-integral filter to the fine code
// ============================================================================

module loop_filter #(
    parameter logic [10:0] RESET_CODE = {6'd32, 5'd0}
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              closed,
    input  logic [10:0]       preset_code,
    input  logic signed [8:0] phase_error,
    input  logic [15:0]       alpha,
    input  logic [15:0]       rho,
    output logic [10:0]       code_next,
    output logic [10:0]       code
);

    // Arithmetic is in 1/2048 of a fine LSB. alpha and rho are Q8.8 LSB/UI
    // and the error is in eighths, so alpha x error lands in 2^-11 LSB.
    localparam int          SHIFT      = 6;
    localparam logic [16:0] FULL_SCALE = 17'h1ffff;

    logic [16:0]        integral_q;
    logic signed [25:0] integral_step;
    logic signed [25:0] proportional;
    logic signed [26:0] integral_sum;
    logic signed [26:0] output_sum;
    logic [16:0]        integral_next;
    logic [16:0]        output_value;

    function automatic logic [16:0] clamp(input logic signed [26:0] value);
        if (value < 0)
            return '0;
        else if (value > $signed({10'd0, FULL_SCALE}))
            return FULL_SCALE;
        else
            return 17'(value);
    endfunction

    // integral and proportional paths
    assign integral_step = $signed({1'b0, rho})   * phase_error;
    assign proportional  = $signed({1'b0, alpha}) * phase_error;
    assign integral_sum  = $signed({10'd0, integral_q}) + 27'(integral_step);
    assign integral_next = clamp(integral_sum);
    assign output_sum    = $signed({10'd0, integral_next}) + 27'(proportional);
    assign output_value  = clamp(output_sum);
    assign code_next     = closed ? output_value[16:SHIFT] : preset_code;

    // The integrator follows the preset while the loop is open, so a close
    // starts from the preset code with no step.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integral_q <= {RESET_CODE, {SHIFT{1'b0}}};
            code       <= RESET_CODE;
        end else begin
            integral_q <= closed ? integral_next : {preset_code, {SHIFT{1'b0}}};
            code       <= code_next;
        end
    end

endmodule
