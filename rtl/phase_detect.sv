// ============================================================================
// phase_detect.sv   TDC retiming, phase word and phase error
// ============================================================================

module phase_detect #(
    parameter int PHI_CS_FIRST  = 2,
    parameter int PHI_CHS_FIRST = 6
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic [7:0]        th,
    input  logic [4:0]        cs,
    input  logic [4:0]        chs,
    input  logic [5:0]        modulus,
    input  logic [4:0]        n_value,
    input  logic              restart,
    input  logic signed [7:0] restart_offset,
    output logic [4:0]        count,
    output logic [2:0]        phi,
    output logic [7:0]        phase_word,
    output logic [7:0]        reference,
    output logic signed [8:0] phase_error,
    output logic              code_invalid
);

    // second retiming stage
    // The TDC samples on the rising edge, so these flops take the falling
    // edge to give a full half cycle for its samplers to resolve.
    logic [7:0] th_q;
    logic [4:0] cs_q;
    logic [4:0] chs_q;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            th_q  <= 8'h0f;
            cs_q  <= '0;
            chs_q <= '0;
        end else begin
            th_q  <= th;
            cs_q  <= cs;
            chs_q <= chs;
        end
    end

    // fraction from the end of the run of ones
    logic [7:0] run_end;
    logic       single_run;
    logic [2:0] run_phi;

    function automatic logic [2:0] first_set(input logic [7:0] bits);
        for (int i = 7; i >= 0; i--)
            if (bits[i])
                first_set = 3'(i);
        if (bits == '0)
            first_set = 3'd0;
    endfunction

    assign run_end    = th_q & ~{th_q[0], th_q[7:1]};
    assign single_run = (run_end != '0) && ((run_end & (run_end - 8'd1)) == '0);
    assign run_phi    = first_set(run_end);

    // bubble correction
    // A code that is not one run is decoded to the nearest ideal code. A
    // majority filter is not used because it moves the fraction by one for
    // a bubble two phases beyond the end of the run.
    function automatic logic [7:0] ideal_code(input int fraction);
        for (int i = 0; i < 8; i++)
            ideal_code[i] = (((fraction - i + 8) % 8) < 4);
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] bits);
        ones = '0;
        for (int i = 0; i < 8; i++)
            ones = ones + 4'(bits[i]);
    endfunction

    logic [3:0] distance [8];
    logic [2:0] nearest_phi;
    logic [3:0] nearest_distance;

    always_comb begin
        for (int f = 0; f < 8; f++)
            distance[f] = ones(th_q ^ ideal_code(f));
    end

    always_comb begin
        nearest_phi      = 3'd0;
        nearest_distance = distance[0];
        for (int f = 1; f < 8; f++)
            if (distance[f] < nearest_distance) begin
                nearest_phi      = 3'(f);
                nearest_distance = distance[f];
            end
    end

    assign phi          = single_run ? run_phi : nearest_phi;
    assign code_invalid = !single_run && (nearest_distance > 4'd1);

    // count selection
    // Each count is read only in the fractions that lie away from its own
    // transition (cs moves just after p0 rises, chs just after p4 rises).
    logic [5:0] chs_plus;
    logic [5:0] count_raw;

    assign chs_plus  = {1'b0, chs_q} + 6'd1;
    assign count_raw = (int'(phi) < PHI_CS_FIRST)  ? chs_plus :
                       (int'(phi) < PHI_CHS_FIRST) ? {1'b0, cs_q} :
                                                     {1'b0, chs_q};
    assign count     = (count_raw >= modulus) ? 5'(count_raw - modulus) : count_raw[4:0];

    // phase word, eighths of a UI modulo 8M
    logic signed [10:0] span;
    logic signed [10:0] half_span;

    assign span       = $signed({2'b00, modulus, 3'b000});
    assign half_span  = $signed({3'b000, modulus, 2'b00});
    assign phase_word = {count, phi};

    // reference phase
    logic [7:0]         reference_q;
    logic signed [10:0] restart_sum;
    logic signed [10:0] advance_sum;
    logic [7:0]         restart_phase;
    logic [7:0]         advance_phase;

    assign restart_sum   = $signed({3'b000, phase_word}) + 11'(restart_offset);
    assign advance_sum   = $signed({3'b000, reference_q}) + $signed({3'b000, n_value, 3'b000});
    assign restart_phase = (restart_sum < 0)     ? 8'(restart_sum + span) :
                           (restart_sum >= span) ? 8'(restart_sum - span) : restart_sum[7:0];
    assign advance_phase = (advance_sum >= span) ? 8'(advance_sum - span) : advance_sum[7:0];
    assign reference     = restart ? restart_phase : advance_phase;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            reference_q <= '0;
        else
            reference_q <= reference;
    end

    // wrapped phase error, positive when the DCO lags
    logic signed [10:0] difference;

    assign difference  = $signed({3'b000, reference}) - $signed({3'b000, phase_word});
    assign phase_error = (difference >= half_span)  ? 9'(difference - span) :
                         (difference < -half_span)  ? 9'(difference + span) : difference[8:0];

endmodule
