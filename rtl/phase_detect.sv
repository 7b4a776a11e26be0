// ============================================================================
// phase_detect.sv   TDC retiming, phase word and phase error
// ============================================================================

module phase_detect #(
    parameter int PHI_CS_FIRST  = 4,
    parameter int PHI_CHS_FIRST = 12,
    parameter int COUNT_SETTLE  = 3
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic [15:0]        th,
    input  logic [4:0]         cs,
    input  logic [4:0]         chs,
    input  logic [3:0]         dtc,
    input  logic [5:0]         modulus,
    input  logic [4:0]         n_value,
    input  logic               restart,
    input  logic signed [7:0]  restart_offset,
    output logic [4:0]         count,
    output logic [3:0]         phi,
    output logic [8:0]         phase_word,
    output logic [8:0]         advance,
    output logic [12:0]        reference,
    output logic signed [13:0] phase_error,
    output logic [3:0]         sample_code,
    output logic               code_invalid,

    // frequency count
    input  logic               measure,
    input  logic               abort,
    input  logic [3:0]         window_log2,
    output logic               counting,
    output logic               measured,
    output logic [17:0]        frequency,
    output logic               slow
);

    // second retiming stage
    // The TDC samples on the rising edge, so these flops take the falling
    // edge to give a full half cycle for its samplers to resolve.
    // The dtc code moves on this same edge, so the flop below keeps the code
    // that was in force at the rising edge, the one that delayed this sample.
    logic [15:0] th_q;
    logic [4:0]  cs_q;
    logic [4:0]  chs_q;
    logic [3:0]  code_q;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            th_q   <= 16'h00ff;
            cs_q   <= '0;
            chs_q  <= '0;
            code_q <= '0;
        end else begin
            th_q   <= th;
            cs_q   <= cs;
            chs_q  <= chs;
            code_q <= dtc;
        end
    end

    assign sample_code = code_q;

    // fraction from the end of the run of ones
    logic [15:0] run_end;
    logic        single_run;
    logic [3:0]  run_phi;

    function automatic logic [3:0] first_set(input logic [15:0] bits);
        first_set = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i])
                first_set = 4'(i);
    endfunction

    assign run_end    = th_q & ~{th_q[0], th_q[15:1]};
    assign single_run = (run_end != '0) && ((run_end & (run_end - 16'd1)) == '0);
    assign run_phi    = first_set(run_end);

    // bubble correction
    // A code that is not one run is decoded to the nearest ideal code. A
    // majority filter is not used because it moves the fraction by one for
    // a bubble two phases beyond the end of the run.

    // ideal code of each fraction, ones from phase f - 7 to phase f
    localparam logic [255:0] IDEAL = {
        16'hff00, 16'h7f80, 16'h3fc0, 16'h1fe0, 16'h0ff0, 16'h07f8, 16'h03fc, 16'h01fe,
        16'h00ff, 16'h807f, 16'hc03f, 16'he01f, 16'hf00f, 16'hf807, 16'hfc03, 16'hfe01
    };

    function automatic logic [4:0] ones(input logic [15:0] bits);
        ones = '0;
        for (int i = 0; i < 16; i++)
            ones = ones + 5'(bits[i]);
    endfunction

    logic [3:0] nearest_phi;
    logic [4:0] nearest_distance;

    always_comb begin
        logic [4:0] distance;
        nearest_phi      = 4'd0;
        nearest_distance = ones(th_q ^ IDEAL[15:0]);
        for (int f = 1; f < 16; f++) begin
            distance = ones(th_q ^ IDEAL[16 * f +: 16]);
            if (distance < nearest_distance) begin
                nearest_phi      = 4'(f);
                nearest_distance = distance;
            end
        end
    end

    assign phi          = single_run ? run_phi : nearest_phi;
    assign code_invalid = !single_run && (nearest_distance > 5'd1);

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

    // phase word, sixteenths of a UI modulo 16M
    logic signed [11:0] span;

    assign span       = $signed({2'b00, modulus, 4'b0000});
    assign phase_word = {count, phi};

    // dtc delay taken out, 1/256 UI modulo 256M
    logic signed [15:0] fine_span;
    logic signed [15:0] half_fine_span;
    logic signed [15:0] fine_sum;
    logic [12:0]        phase_fine;

    assign fine_span      = $signed({2'b00, modulus, 8'd0});
    assign half_fine_span = $signed({3'b000, modulus, 7'd0});
    assign fine_sum       = $signed({3'b000, phase_word, 4'd0}) - $signed({12'd0, code_q});
    assign phase_fine     = (fine_sum < 0) ? 13'(fine_sum + fine_span) : fine_sum[12:0];

    // advance since the last sample, for the frequency counts
    logic [8:0]         word_q;
    logic signed [11:0] advance_sum;

    assign advance_sum = $signed({3'b000, phase_word}) - $signed({3'b000, word_q});
    assign advance     = (advance_sum < 0) ? 9'(advance_sum + span) : advance_sum[8:0];

    // reference phase
    logic [12:0]        reference_q;
    logic signed [15:0] restart_sum;
    logic signed [15:0] step_sum;
    logic [12:0]        restart_phase;
    logic [12:0]        step_phase;

    assign restart_sum   = $signed({3'b000, phase_fine}) + (16'(restart_offset) <<< 4);
    assign step_sum      = $signed({3'b000, reference_q}) + $signed({3'b000, n_value, 8'd0});
    assign restart_phase = (restart_sum < 0)          ? 13'(restart_sum + fine_span) :
                           (restart_sum >= fine_span) ? 13'(restart_sum - fine_span) : restart_sum[12:0];
    assign step_phase    = (step_sum >= fine_span) ? 13'(step_sum - fine_span) : step_sum[12:0];
    assign reference     = restart ? restart_phase : step_phase;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reference_q <= '0;
            word_q      <= '0;
        end else begin
            reference_q <= reference;
            word_q      <= phase_word;
        end
    end

    // wrapped phase error, positive when the DCO lags
    logic signed [15:0] difference;

    assign difference  = $signed({3'b000, reference}) - $signed({3'b000, phase_fine});
    assign phase_error = (difference >= half_fine_span)  ? 14'(difference - fine_span) :
                         (difference < -half_fine_span)  ? 14'(difference + fine_span) : difference[13:0];

    // ------------------------------------------------------------------------
    // Frequency count over 2^window_log2 cycles
    // ------------------------------------------------------------------------
    // The count sums the advance of the phase word, 16 f / fref a cycle, and
    // starts COUNT_SETTLE cycles after the request. The first advance that
    // lies wholly under codes set at the request edge is read two edges on.
    localparam int SETTLE_BITS = $clog2(COUNT_SETTLE + 1);

    logic                   counting_q;
    logic [SETTLE_BITS-1:0] settle_q;
    logic [9:0]             cycles_q;
    logic [9:0]             window_cycles;

    assign window_cycles = 10'd1 << window_log2;
    assign counting      = counting_q;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            counting_q <= 1'b0;
            settle_q   <= '0;
            cycles_q   <= '0;
            frequency  <= '0;
            slow       <= 1'b0;
            measured   <= 1'b0;
        end else begin
            measured <= 1'b0;
            if (abort) begin
                counting_q <= 1'b0;
                settle_q   <= '0;
                cycles_q   <= '0;
            end else if (measure) begin
                counting_q <= 1'b0;
                settle_q   <= SETTLE_BITS'(COUNT_SETTLE);
                cycles_q   <= '0;
            end else if (settle_q != '0) begin
                settle_q <= settle_q - 1'b1;
                if (settle_q == SETTLE_BITS'(1)) begin
                    counting_q <= 1'b1;
                    frequency  <= '0;
                    slow       <= 1'b0;
                end
            end else if (counting_q) begin
                frequency <= frequency + 18'(advance);
                if (advance < 9'd32)
                    slow <= 1'b1;
                cycles_q <= cycles_q + 1'b1;
                if (cycles_q == window_cycles - 1'b1) begin
                    counting_q <= 1'b0;
                    measured   <= 1'b1;
                end
            end
        end
    end

endmodule
