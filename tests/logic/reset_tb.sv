// ============================================================================
// reset_tb.sv   Every controller output known after reset
// ============================================================================

`timescale 1ps/1ps

module reset_tb;

    logic        ckref = 1'b0;
    logic        reset_n;
    logic [15:0] th;
    logic [4:0]  cs;
    logic [4:0]  chs;
    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;
    logic [2:0]  wide;
    logic [3:0]  mid;
    logic [3:0]  narrow;
    logic [29:0] fctl;
    logic [14:0] dctl;
    logic [4:0]  md;
    logic        div_rst;
    logic        dco_en;
    logic        bias_bypass;
    logic        locked;

    tumvane_ctrl dut (.*);

    always #2000 ckref = ~ckref;

    integer unknown_bits   = 0;
    integer checks         = 0;
    integer release_errors = 0;

    // drive outputs
    function automatic integer unknown_count(input logic [64:0] bits);
        integer total = 0;
        for (int i = 0; i < 65; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                total++;
        return total;
    endfunction

    task automatic check_outputs(input string when);
        integer found;
        found = unknown_count({wide, mid, narrow, fctl, dctl, md, div_rst, dco_en, bias_bypass, locked});
        checks++;
        if (found != 0)
            $display("unknown drive outputs %s: %0d", when, found);
        unknown_bits += found;
    endtask

    task automatic check_registers(input string when);
        integer found;
        for (int address = 0; address < 32; address++) begin
            reg_address = 5'(address);
            #1;
            found = unknown_count({49'd0, reg_read_data});
            checks++;
            if (found != 0)
                $display("unknown register read %s at 0x%02h: %0d", when, address, found);
            unknown_bits += found;
        end
    endtask

    initial begin
        // unknown TDC inputs through reset and the open loop
        th             = 'x;
        cs             = 'x;
        chs            = 'x;
        reg_write      = 1'b0;
        reg_address    = 5'd0;
        reg_write_data = 16'd0;
        reset_n        = 1'b0;
        #100;
        check_outputs("in reset");

        repeat (3) @(posedge ckref);
        #100 reset_n = 1'b1;
        repeat (20) begin
            @(posedge ckref);
            #100 check_outputs("after reset, unknown samples");
        end

        // valid samples, every register readable
        th  = 16'h00ff;
        cs  = 5'd3;
        chs = 5'd3;
        repeat (4) @(posedge ckref);
        #100 check_registers("after reset");
        check_outputs("after reset, valid samples");

        // through the start-up sequence as far as a stopped ring lets it go
        repeat (400) begin
            @(posedge ckref);
            #100 check_outputs("in the start-up sequence");
        end

        // Reset released between edges must take effect at the second
        // ckref edge: writes on the first two edges are lost, the third lands.
        reset_n = 1'b0;
        #100 check_outputs("in a second reset");
        @(posedge ckref);
        #1000 reset_n = 1'b1;
        reg_address    = 5'h04;
        reg_write_data = 16'd9;
        reg_write      = 1'b1;
        for (int edge_number = 1; edge_number <= 3; edge_number++) begin
            @(posedge ckref);
            #100;
            checks++;
            if (reg_read_data !== ((edge_number < 3) ? 16'd16 : 16'd9)) begin
                release_errors++;
                $display("gain reads %0d after edge %0d of the release", reg_read_data, edge_number);
            end
        end
        reg_write = 1'b0;
        check_outputs("after the second release");

        $display("reset_checks = %0d", checks);
        $display("reset_release_errors = %0d", release_errors);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        if (unknown_bits == 0 && release_errors == 0)
            $display("RESULT PASS reset");
        else
            $display("RESULT FAIL reset");
        $finish;
    end

endmodule
