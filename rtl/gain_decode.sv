// ============================================================================
// gain_decode.sv   Fine and dither cells gated by the gain columns
// ============================================================================

module gain_decode (
    input  logic [5:0]  fine,
    input  logic [2:0]  dith,
    input  logic [4:0]  gain,
    output logic [29:0] fctl,
    output logic [14:0] dctl
);

    // A disabled column holds the load of mid fine code (32) and of one
    // dithered cell, so the frequency at mid code does not move with gain.
    always_comb begin
        for (int i = 0; i < 6; i++)
            for (int j = 0; j < 5; j++)
                fctl[5 * i + j] = gain[j] ? fine[i] : (i == 5);
        for (int k = 0; k < 3; k++)
            for (int j = 0; j < 5; j++)
                dctl[5 * k + j] = gain[j] ? dith[k] : (k == 0);
    end

endmodule
