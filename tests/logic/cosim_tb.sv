// ============================================================================
// cosim_tb.sv   Co-simulation wrapper node order, presets and log
// ============================================================================

`timescale 1ps/1ps

module cosim_tb;

    logic [27:0] din;
    logic [31:0] dout_first;
    logic [31:0] dout_second;
    logic [9:0]  dout_third;

    tumvane_cosim dut (.din, .dout_first, .dout_second, .dout_third);

    // Preset written by run.sh: N 12, wide 6, mid 3, narrow 1, fine 40,
    // fraction 8, gain 17, span 5, so the cells read w1 w2 m0 m1 n0, f15 f19
    // f25..f29, d0..d4, md3 md4, dco_en, bias_bypass, then dtc code 0,
    // span0 span2 and bias_en in node order.
    localparam string EXPECTED = "01111001000000000000000000100010000011111111110000000000000110110000010101";

    logic ckref = 1'b0;
    logic [15:0] th = 16'h00ff;
    logic [4:0] cs = 5'd5;
    logic [4:0] chs = 5'd6;

    // nodes in list order, LSB first within each bus
    always_comb begin
        din[27] = ckref;
        din[26] = 1'b1;
        for (int i = 0; i < 16; i++)
            din[25 - i] = th[i];
        for (int i = 0; i < 5; i++) begin
            din[9 - i] = cs[i];
            din[4 - i] = chs[i];
        end
    end

    function automatic string node_string();
        string text = "";
        for (int k = 0; k < 74; k++) begin
            logic value;
            value = (k < 32) ? dout_first[31 - k] : (k < 64) ? dout_second[63 - k] : dout_third[73 - k];
            text = {text, (value === 1'b1) ? "1" : (value === 1'b0) ? "0" : "x"};
        end
        return text;
    endfunction

    // the dtc nodes carry the code in force, which moves every cycle
    integer code_mismatches = 0;
    integer code_moves      = 0;
    logic [3:0] code_seen = '0;

    always @(negedge ckref) begin
        logic [3:0] code_nodes;
        #1;
        for (int i = 0; i < 4; i++)
            code_nodes[i] = dout_third[8 - i];
        if (code_nodes !== dut.u_ctrl.dtc)
            code_mismatches++;
        if (code_nodes !== code_seen)
            code_moves++;
        code_seen = code_nodes;
    end

    initial begin
        integer failures;
        integer file;
        integer lines;
        string  line;
        string  nodes;
        string  expected;

        failures = 0;
        expected = EXPECTED;
        #20;
        nodes = node_string();
        $display("nodes at 20 ps  %s", nodes);
        if (nodes != EXPECTED) begin
            failures++;
            $display("FAIL presets or node order before the first ckref edge, expected %s", EXPECTED);
        end

        repeat (30) begin
            #2000 ckref = 1'b1;
            #2000 ckref = 1'b0;
        end
        nodes = node_string();
        $display("nodes at %0d ps %s", $time, nodes);
        if (nodes.substr(0, 40) != expected.substr(0, 40) || nodes.substr(56, 64) != expected.substr(56, 64) ||
            nodes.substr(69, 73) != expected.substr(69, 73)) begin
            failures++;
            $display("FAIL codes moved with the loop open");
        end
        $display("cosim_dtc_code_moves = %0d", code_moves);
        if (code_mismatches != 0 || code_moves < 20) begin
            failures++;
            $display("FAIL dtc nodes: %0d cycles off the code in force, %0d moves in 30 cycles",
                     code_mismatches, code_moves);
        end

        $fflush();
        file  = $fopen("loop_log.txt", "r");
        lines = 0;
        if (file != 0) begin
            while ($fgets(line, file) != 0)
                lines++;
            $fclose(file);
        end
        $display("cosim_log_lines = %0d", lines);
        if (lines < 25) begin
            failures++;
            $display("FAIL log has %0d lines", lines);
        end

        if (failures == 0)
            $display("RESULT PASS cosim");
        else
            $display("RESULT FAIL cosim");
        $finish;
    end

endmodule
