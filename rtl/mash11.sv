// ============================================================================
// mash11.sv   First-order cascade dither of the fine fraction
// ============================================================================

module mash11 (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [4:0] fraction,
    output logic [2:0] dith
);

    logic [4:0] first_q;
    logic [4:0] second_q;
    logic       second_carry_q;
    logic [5:0] first_sum;
    logic [5:0] second_sum;
    logic [1:0] ones;

    // output y = c1 + c2 - c2(n-1) in -1..2, sent as y + 1 ones
    assign first_sum  = {1'b0, first_q} + {1'b0, fraction};
    assign second_sum = {1'b0, second_q} + {1'b0, first_sum[4:0]};
    assign ones       = 2'd1 + {1'b0, first_sum[5]} + {1'b0, second_sum[5]} - {1'b0, second_carry_q};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first_q        <= '0;
            second_q       <= '0;
            second_carry_q <= 1'b0;
            dith           <= 3'b001;
        end else begin
            first_q        <= first_sum[4:0];
            second_q       <= second_sum[4:0];
            second_carry_q <= second_sum[5];
            dith           <= {ones >= 2'd3, ones >= 2'd2, ones >= 2'd1};
        end
    end

endmodule
