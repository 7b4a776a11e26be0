// ============================================================================
// reset_tb.sv   Every controller output known after reset
// ============================================================================

`timescale 1ps/1fs

module reset_tb;

    logic        ckref = 1'b0;
    logic        reset_n;
    wire  [15:0] th;
    wire  [4:0]  cs;
    wire  [4:0]  chs;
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
    logic        bias_en;
    logic        dco_en;
    logic        bias_bypass;
    logic        locked;
    logic [3:0]  dtc;
    logic [3:0]  span;

    tumvane_ctrl dut (.*);

    // the behavioural ring drives the TDC inputs once use_model is set
    logic [15:0] model_th;
    logic [4:0]  model_cs;
    logic [4:0]  model_chs;
    logic        use_model = 1'b0;
    logic [15:0] bench_th;
    logic [4:0]  bench_cs;
    logic [4:0]  bench_chs;

    dco_model dco (.ckref, .bias_en, .dco_en, .wide, .mid, .narrow, .fctl, .dctl, .md, .div_rst, .dtc, .span,
                   .th(model_th), .cs(model_cs), .chs(model_chs));

    assign th  = use_model ? model_th  : bench_th;
    assign cs  = use_model ? model_cs  : bench_cs;
    assign chs = use_model ? model_chs : bench_chs;

    always #2000 ckref = ~ckref;

    integer unknown_bits   = 0;
    integer checks         = 0;
    integer release_errors = 0;

    // drive outputs
    function automatic integer unknown_count(input logic [72:0] bits);
        integer total = 0;
        for (int i = 0; i < 73; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                total++;
        return total;
    endfunction

    task automatic check_outputs(input string when);
        integer found;
        found = unknown_count({wide, mid, narrow, fctl, dctl, md, div_rst, bias_en, dco_en, bias_bypass, locked, dtc, span});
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
            found = unknown_count({57'd0, reg_read_data});
            checks++;
            if (found != 0)
                $display("unknown register read %s at 0x%02h: %0d", when, address, found);
            unknown_bits += found;
        end
    endtask

    integer lock_failures = 0;

    task automatic run_to_lock(input integer n, input string label);
        integer  cycles;
        real     start_phase;
        real     ghz;
        integer  expected_n;
        reset_n   = 1'b0;
        use_model = 1'b1;
        repeat (2) @(posedge ckref);
        #100 reset_n = 1'b1;
        expected_n = (n == 0) ? 14 : n;
        if (n != 0) begin
            repeat (2) @(posedge ckref);
            @(negedge ckref);
            reg_address    = 5'h01;
            reg_write_data = 16'(n);
            reg_write      = 1'b1;
            @(negedge ckref);
            reg_write = 1'b0;
        end
        cycles = 0;
        while (locked !== 1'b1 && cycles < 7500) begin
            @(posedge ckref);
            #100 check_outputs({"in the start-up sequence ", label});
            if (cycles % 64 == 0)
                check_registers({"in the start-up sequence ", label});
            cycles++;
        end
        // in lock, and the frequency counted on the ring
        start_phase = dco.phase;
        repeat (256) begin
            @(posedge ckref);
            #100 check_outputs({"in lock ", label});
        end
        ghz = (dco.phase - start_phase) / (256 * 4.0);
        check_registers({"in lock ", label});
        $display("reset run %s: lock after %0d cycles, %0.4f GHz", label, cycles, ghz);
        if (locked !== 1'b1 || ghz < expected_n * 0.25 - 0.001 || ghz > expected_n * 0.25 + 0.001) begin
            lock_failures++;
            $display("FAIL reset run %s: no lock at %0d x fref", label, expected_n);
        end
    endtask

    initial begin
        // unknown TDC inputs through reset and the open loop
        bench_th       = 'x;
        bench_cs       = 'x;
        bench_chs      = 'x;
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
        bench_th  = 16'h00ff;
        bench_cs  = 5'd3;
        bench_chs = 5'd3;
        repeat (4) @(posedge ckref);
        #100 check_registers("after reset");
        check_outputs("after reset, valid samples");

        // From the reset values, with no register write, the sequence runs
        // on the behavioural ring to lock at N = 14. Every output is checked
        // on every cycle and the registers every 64.
        run_to_lock(0, "from the reset values");

        // and again after a write of N = 16
        run_to_lock(16, "after a write of N = 16");
        use_model = 1'b0;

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
        $display("reset_lock_failures = %0d", lock_failures);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        if (unknown_bits == 0 && release_errors == 0 && lock_failures == 0)
            $display("RESULT PASS reset");
        else
            $display("RESULT FAIL reset");
        $finish;
    end

endmodule
