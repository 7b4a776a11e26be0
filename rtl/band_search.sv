// ============================================================================
// band_search.sv   Successive approximation of one band code
// ============================================================================

module band_search (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,
    input  logic        check,
    input  logic [2:0]  bits,
    input  logic [17:0] target,
    input  logic [17:0] tolerance,
    output logic        measure,
    input  logic        measured,
    input  logic [17:0] frequency,
    output logic [3:0]  trial,
    output logic        done,
    output logic        in_range
);

    // A bit is kept only when its probe counts at or below the target, so
    // each probe adds one lower bit to a code already counted at or below it.
    logic [3:0] kept_q;
    logic [3:0] bit_q;
    logic       busy_q;
    logic       checking_q;

    logic        keep;
    logic [18:0] difference;

    assign keep       = (frequency <= target);
    assign difference = (frequency >= target) ? 19'(frequency - target) : 19'(target - frequency);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            kept_q     <= '0;
            bit_q      <= '0;
            busy_q     <= 1'b0;
            checking_q <= 1'b0;
            trial      <= '0;
            measure    <= 1'b0;
            done       <= 1'b0;
            in_range   <= 1'b0;
        end else begin
            measure <= 1'b0;
            done    <= 1'b0;

            // start a search from the top bit, or one check at the result
            if (clear) begin
                kept_q     <= '0;
                bit_q      <= '0;
                busy_q     <= 1'b0;
                checking_q <= 1'b0;
                trial      <= '0;
                in_range   <= 1'b0;
            end else if (start) begin
                busy_q     <= 1'b1;
                checking_q <= check;
                measure    <= 1'b1;
                if (!check) begin
                    kept_q <= '0;
                    bit_q  <= 4'd1 << (bits - 3'd1);
                    trial  <= 4'd1 << (bits - 3'd1);
                end

            // one probe counted
            end else if (busy_q && measured) begin
                if (checking_q) begin
                    busy_q   <= 1'b0;
                    done     <= 1'b1;
                    in_range <= (difference <= {1'b0, tolerance});
                end else begin
                    if (keep)
                        kept_q <= kept_q | bit_q;
                    if (bit_q == 4'd1) begin
                        busy_q <= 1'b0;
                        done   <= 1'b1;
                        trial  <= keep ? (kept_q | bit_q) : kept_q;
                    end else begin
                        bit_q   <= bit_q >> 1;
                        trial   <= (keep ? (kept_q | bit_q) : kept_q) | (bit_q >> 1);
                        measure <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
