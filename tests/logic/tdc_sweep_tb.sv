// ============================================================================
// tdc_sweep_tb.sv   Count selection on sampled TDC words
// ============================================================================

`timescale 1ps/1ps

module tdc_sweep_tb;

    logic               clk = 1'b1;
    logic               reset_n;
    logic [15:0]        th;
    logic [4:0]         cs;
    logic [4:0]         chs;
    logic [3:0]         dtc = 4'd0;
    logic [5:0]         modulus;
    logic [4:0]         n_value;
    logic               restart;
    logic signed [7:0]  restart_offset;
    logic [4:0]         count;
    logic [3:0]         phi;
    logic [8:0]         phase_word;
    logic [8:0]         advance;
    logic [12:0]        phase_fine;
    logic [12:0]        reference;
    logic signed [13:0] phase_error;
    logic [3:0]         sample_code;
    logic               code_invalid;
    logic               measure = 1'b0;
    logic               abort   = 1'b0;
    logic               counting;
    logic [3:0]         window_log2 = 4'd3;
    logic               measured;
    logic [17:0]        frequency;
    logic               slow;

    phase_detect dut (.*);

    // Lines are "edge th cs chs" in decimal, th bit k being the sampler of
    // phase k/16. Lines starting with # or * are comments, and one of them
    // may give the modulus as "M = 32".
    string file_name = "tests/cases/tdc_sweep16_tt.txt";

    // +words prints each edge's phase word, for the sweep script
    bit print_words = 1'b0;

    initial begin
        integer file;
        integer status;
        integer edges;
        integer bad_lines;
        integer failures;
        integer previous_word;
        integer step;
        integer step_lowest;
        integer step_highest;
        integer advance_total;
        integer invalid_codes;
        integer edge_number;
        integer sample_cs;
        integer sample_chs;
        integer sample_th;
        integer span;
        integer m;
        string  line;
        logic [15:0] code;

        void'($value$plusargs("sweep=%s", file_name));
        print_words = $test$plusargs("words");
        reset_n        = 1'b0;
        th             = 16'h00ff;
        cs             = '0;
        chs            = '0;
        modulus        = 6'd32;
        n_value        = 5'd16;
        restart        = 1'b0;
        restart_offset = '0;
        #10 reset_n = 1'b1;

        file = $fopen(file_name, "r");
        if (file == 0) begin
            $display("FAIL sweep file %s not found", file_name);
            $display("RESULT FAIL tdc_sweep");
            $finish;
        end

        edges         = 0;
        bad_lines     = 0;
        failures      = 0;
        previous_word = -1;
        step_lowest   = 999;
        step_highest  = -999;
        advance_total = 0;
        invalid_codes = 0;

        while (!$feof(file)) begin
            line = "";
            status = $fgets(line, file);
            if (status == 0 || line.len() == 0)
                continue;
            if (line[0] == "#" || line[0] == "*") begin
                for (int i = 0; i + 1 < line.len(); i++)
                    if (line[i] == "M" && (line[i + 1] == "=" || line[i + 1] == " ")) begin
                        m = 0;
                        if ($sscanf(line.substr(i + 1, line.len() - 1), " = %d", m) == 1 ||
                            $sscanf(line.substr(i + 1, line.len() - 1), "=%d", m) == 1)
                            if (m >= 2 && m <= 32)
                                modulus = 6'(m);
                    end
                continue;
            end
            if (line == "\n")
                continue;
            status = $sscanf(line, "%d %d %d %d", edge_number, sample_th, sample_cs, sample_chs);
            if (status != 4 || sample_th < 0 || sample_th > 65535) begin
                bad_lines++;
                $display("FAIL unparsed line: %s", line);
                continue;
            end
            code = 16'(sample_th);

            // retime, then read the word
            th  = code;
            cs  = 5'(sample_cs);
            chs = 5'(sample_chs);
            #1000 clk = 1'b0;
            #1000;
            span = 16 * modulus;
            if (print_words)
                $display("word %0d %0d %0d", edge_number, phase_word, code_invalid);
            if (code_invalid)
                invalid_codes++;
            if (previous_word >= 0) begin
                step = (phase_word - previous_word + span) % span;
                advance_total += step;
                if (step < step_lowest)
                    step_lowest = step;
                if (step > step_highest)
                    step_highest = step;
                // 64 sixteenths a step and a little more, never back, never a slip
                if (step < 64 || step > 70) begin
                    failures++;
                    if (failures < 20)
                        $display("FAIL edge %0d: word %0d after %0d, step %0d (th %b cs %0d chs %0d)",
                                 edge_number, phase_word, previous_word, step, code, sample_cs, sample_chs);
                end
            end
            previous_word = phase_word;
            edges++;
            clk = 1'b1;
            #1000;
        end
        $fclose(file);

        $display("tdc_sweep_modulus = %0d", modulus);
        $display("tdc_sweep_edges = %0d", edges);
        $display("tdc_sweep_unparsed_lines = %0d", bad_lines);
        $display("tdc_sweep_invalid_codes = %0d", invalid_codes);
        $display("tdc_sweep_step_lowest_sixteenths = %0d", step_lowest);
        $display("tdc_sweep_step_highest_sixteenths = %0d", step_highest);
        $display("tdc_sweep_extra_advance_sixteenths = %0d", advance_total - 64 * (edges - 1));
        $display("tdc_sweep_failures = %0d", failures);
        if (edges < 2 || bad_lines != 0 || failures != 0 || advance_total <= 64 * (edges - 1))
            $display("RESULT FAIL tdc_sweep");
        else
            $display("RESULT PASS tdc_sweep");
        $finish;
    end

endmodule
