// ============================================================================
// modulus_tb.sv   Phase restart after the modulus moves to 2N
// ============================================================================

`timescale 1ps/1fs

module modulus_tb;

    localparam realtime REFERENCE = 4000.0;

    logic        ckref = 1'b0;
    logic        reset_n;
    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;

    // ------------------------------------------------------------------------
    // Controller with the normal wait, and one with a wait of one cycle
    // ------------------------------------------------------------------------
    logic [15:0] th       [2];
    logic [4:0]  cs       [2];
    logic [4:0]  chs      [2];
    logic [15:0] read_data[2];
    logic [2:0]  wide     [2];
    logic [3:0]  mid      [2];
    logic [3:0]  narrow   [2];
    logic [29:0] fctl     [2];
    logic [14:0] dctl     [2];
    logic [4:0]  md       [2];
    logic        div_rst  [2];
    logic        bias_en  [2];
    logic        dco_en   [2];
    logic        bypass   [2];
    logic        locked   [2];
    logic [3:0]  dtc      [2];
    logic [3:0]  span     [2];

    tumvane_ctrl #(.RESTART_WAIT(8)) dut_normal (
        .ckref, .reset_n, .th(th[0]), .cs(cs[0]), .chs(chs[0]),
        .reg_write, .reg_address, .reg_write_data, .reg_read_data(read_data[0]),
        .wide(wide[0]), .mid(mid[0]), .narrow(narrow[0]), .fctl(fctl[0]), .dctl(dctl[0]),
        .md(md[0]), .div_rst(div_rst[0]), .bias_en(bias_en[0]), .dco_en(dco_en[0]), .bias_bypass(bypass[0]), .locked(locked[0]),
        .dtc(dtc[0]), .span(span[0]));
    ring_model ring_normal (.ckref, .dco_en(dco_en[0]), .md(md[0]), .div_rst(div_rst[0]), .dtc(dtc[0]), .span(span[0]),
                           .th(th[0]), .cs(cs[0]), .chs(chs[0]));

    tumvane_ctrl #(.RESTART_WAIT(1)) dut_short (
        .ckref, .reset_n, .th(th[1]), .cs(cs[1]), .chs(chs[1]),
        .reg_write, .reg_address, .reg_write_data, .reg_read_data(read_data[1]),
        .wide(wide[1]), .mid(mid[1]), .narrow(narrow[1]), .fctl(fctl[1]), .dctl(dctl[1]),
        .md(md[1]), .div_rst(div_rst[1]), .bias_en(bias_en[1]), .dco_en(dco_en[1]), .bias_bypass(bypass[1]), .locked(locked[1]),
        .dtc(dtc[1]), .span(span[1]));
    ring_model ring_short (.ckref, .dco_en(dco_en[1]), .md(md[1]), .div_rst(div_rst[1]), .dtc(dtc[1]), .span(span[1]),
                           .th(th[1]), .cs(cs[1]), .chs(chs[1]));

    always #(REFERENCE / 2) ckref = ~ckref;

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge ckref);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge ckref);
        reg_write = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Error watch
    // ------------------------------------------------------------------------
    integer cycle;
    integer md_change_cycle;
    integer restart_cycle [2];
    integer worst         [2];

    always @(posedge ckref) begin
        if (reset_n) begin
            cycle = cycle + 1;
            if (dut_normal.restart)
                restart_cycle[0] = cycle;
            if (dut_short.restart)
                restart_cycle[1] = cycle;
            if (dut_normal.closed && (dut_normal.phase_error > worst[0] || -dut_normal.phase_error > worst[0]))
                worst[0] = (dut_normal.phase_error < 0) ? -dut_normal.phase_error : dut_normal.phase_error;
            if (dut_short.closed && (dut_short.phase_error > worst[1] || -dut_short.phase_error > worst[1]))
                worst[1] = (dut_short.phase_error < 0) ? -dut_short.phase_error : dut_short.phase_error;
        end
    end

    always @(md[0])
        if (reset_n && md[0] != 5'd0)
            md_change_cycle = cycle;

    initial begin
        integer failures;
        integer cases;
        integer worst_normal;
        integer worst_short;
        integer worst_n;
        integer worst_start;
        integer shortest_wait;

        failures      = 0;
        cases         = 0;
        worst_normal  = 0;
        worst_short   = 0;
        worst_n       = 0;
        worst_start   = 0;
        shortest_wait = 99;
        reg_write      = 1'b0;
        reg_address    = '0;
        reg_write_data = '0;

        for (int n = 12; n <= 16; n++) begin
            for (int start = 0; start < 32; start++) begin
                reset_n          = 1'b0;
                cycle            = 0;
                md_change_cycle  = -1;
                restart_cycle[0] = -1;
                restart_cycle[1] = -1;
                worst[0]         = 0;
                worst[1]         = 0;

                // ring at N x fref, its phase moved through every fraction
                ring_normal.period     = REFERENCE / n;
                ring_normal.start_time = $realtime - ((start * 5) % 16 + 0.4) * ring_normal.period / 16.0
                                         + REFERENCE / 2.0;
                ring_short.period      = ring_normal.period;
                ring_short.start_time  = ring_normal.start_time;
                @(negedge ckref);
                reset_n = 1'b1;
                repeat (2) @(posedge ckref);

                // ring running, divider counting modulo 32 from the swept count
                write_register(5'h01, 16'(n));
                write_register(5'h00, 16'h0001);
                @(posedge ckref);
                #100;
                ring_normal.start_count = start;
                ring_short.start_count  = start;
                ring_normal.restart_divider();
                ring_short.restart_divider();
                repeat (3) @(posedge ckref);

                // modulus to 2N and loop close in one write
                write_register(5'h00, 16'h000d);
                repeat (40) @(posedge ckref);

                cases++;
                if (restart_cycle[0] < 0 || restart_cycle[0] - md_change_cycle < 9) begin
                    failures++;
                    $display("FAIL N %0d start %0d: restart at cycle %0d, modulus changed at %0d",
                             n, start, restart_cycle[0], md_change_cycle);
                end
                if (restart_cycle[0] - md_change_cycle < shortest_wait)
                    shortest_wait = restart_cycle[0] - md_change_cycle;
                if (worst[0] > worst_normal) begin
                    worst_normal = worst[0];
                    worst_n      = n;
                    worst_start  = start;
                end
                if (worst[1] > worst_short)
                    worst_short = worst[1];
                // The dithered sample leaves less than one TDC step of error.
                if (worst[0] >= 16) begin
                    failures++;
                    $display("FAIL N %0d start %0d: false phase error of %0d/256 UI after the restart",
                             n, start, worst[0]);
                end
            end
        end

        $display("modulus_cases = %0d", cases);
        $display("modulus_restart_wait_cycles_min = %0d", shortest_wait);
        $display("modulus_error_worst_256ths = %0d", worst_normal);
        if (worst_normal != 0)
            $display("worst case at N %0d, start count %0d", worst_n, worst_start);
        $display("modulus_error_short_wait_256ths = %0d", worst_short);

        // The one-cycle wait must show the false error, or the bench is blind.
        if (worst_short < 256) begin
            failures++;
            $display("FAIL bench does not see the false error with a one-cycle wait");
        end
        if (failures == 0)
            $display("RESULT PASS modulus");
        else
            $display("RESULT FAIL modulus");
        $finish;
    end

endmodule
