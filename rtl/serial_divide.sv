// ============================================================================
// serial_divide.sv   Restoring division, one quotient bit a cycle
// ============================================================================

module serial_divide #(
    parameter int NUMERATOR_BITS   = 32,
    parameter int DENOMINATOR_BITS = 20
) (
    input  logic                        clk,
    input  logic                        reset_n,
    input  logic                        start,
    input  logic [NUMERATOR_BITS-1:0]   numerator,
    input  logic [DENOMINATOR_BITS-1:0] denominator,
    output logic                        done,
    output logic [NUMERATOR_BITS-1:0]   quotient
);

    localparam int STEP_BITS = $clog2(NUMERATOR_BITS + 1);

    logic [DENOMINATOR_BITS:0]   remainder_q;
    logic [DENOMINATOR_BITS-1:0] denominator_q;
    logic [STEP_BITS-1:0]        steps_q;
    logic                        busy_q;
    logic [DENOMINATOR_BITS:0]   shifted;
    logic [DENOMINATOR_BITS+1:0] trial;

    assign shifted = {remainder_q[DENOMINATOR_BITS-1:0], quotient[NUMERATOR_BITS-1]};
    assign trial   = {1'b0, shifted} - {2'b00, denominator_q};

    // A zero denominator gives an all-ones quotient, which every caller clamps.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            remainder_q   <= '0;
            denominator_q <= '0;
            steps_q       <= '0;
            busy_q        <= 1'b0;
            quotient      <= '0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder_q   <= '0;
                denominator_q <= denominator;
                quotient      <= numerator;
                steps_q       <= STEP_BITS'(NUMERATOR_BITS);
                busy_q        <= 1'b1;
            end else if (busy_q) begin
                if (trial[DENOMINATOR_BITS+1]) begin
                    remainder_q <= shifted;
                    quotient    <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
                end else begin
                    remainder_q <= trial[DENOMINATOR_BITS:0];
                    quotient    <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
                end
                steps_q <= steps_q - 1'b1;
                if (steps_q == STEP_BITS'(1)) begin
                    busy_q <= 1'b0;
                    done   <= 1'b1;
                end
            end
        end
    end

endmodule
