// ============================================================================
// cosim_close_tb.sv   Preset loop close through the co-simulation wrapper
// ============================================================================

`timescale 1ps/1fs

module cosim_close_tb;

    localparam realtime REFERENCE = 4000.0;

    logic [27:0] din;
    logic [31:0] dout_first;
    logic [31:0] dout_second;
    logic [9:0]  dout_third;

    tumvane_cosim dut (.din, .dout_first, .dout_second, .dout_third);

    // ------------------------------------------------------------------------
    // Nodes back to buses, ring model on the codes
    // ------------------------------------------------------------------------
    logic        ckref = 1'b0;
    logic [73:0] nodes;
    logic [15:0] th;
    logic [4:0]  cs;
    logic [4:0]  chs;

    always_comb begin
        for (int k = 0; k < 74; k++)
            nodes[k] = (k < 32) ? dout_first[31 - k] : (k < 64) ? dout_second[63 - k] : dout_third[73 - k];
        din[27] = ckref;
        din[26] = 1'b1;
        for (int i = 0; i < 16; i++)
            din[25 - i] = th[i];
        for (int i = 0; i < 5; i++) begin
            din[9 - i] = cs[i];
            din[4 - i] = chs[i];
        end
    end

    logic bias_bypass;
    logic locked;

    assign bias_bypass = nodes[63];
    assign locked      = nodes[64];

    dco_model dco (
        .ckref   (ckref),
        .bias_en (nodes[73]),
        .dco_en  (nodes[62]),
        .wide    (nodes[2:0]),
        .mid     (nodes[6:3]),
        .narrow  (nodes[10:7]),
        .fctl    (nodes[40:11]),
        .dctl    (nodes[55:41]),
        .md      (nodes[60:56]),
        .div_rst (nodes[61]),
        .dtc     (nodes[68:65]),
        .span    (nodes[72:69]),
        .th      (th),
        .cs      (cs),
        .chs     (chs)
    );

    always #(REFERENCE / 2) ckref = ~ckref;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    initial begin
        integer failures;
        integer file;
        integer fields;
        integer row [11];
        integer first_closed;
        integer first_error;
        integer bypass_open_cycle;
        real    start_phase;
        real    ghz;
        string  line;

        failures          = 0;
        first_closed      = -1;
        first_error       = 0;
        bypass_open_cycle = -1;

        #20;
        if (nodes[60:56] !== 5'd28 || bias_bypass !== 1'b1 || locked !== 1'b0) begin
            failures++;
            $display("FAIL at 20 ps: md %0d, bias_bypass %b, locked %b", nodes[60:56], bias_bypass, locked);
        end

        // bias_bypass must open on the cycle that the log first shows closed
        for (int k = 0; k < 300; k++) begin
            @(posedge ckref);
            #10;
            if (bias_bypass === 1'b0 && bypass_open_cycle < 0)
                bypass_open_cycle = dut.cycle;
            if (bypass_open_cycle >= 0 && bias_bypass !== 1'b0) begin
                failures++;
                $display("FAIL bias_bypass closed again at cycle %0d", dut.cycle);
                break;
            end
        end

        start_phase = dco.phase;
        repeat (256) @(posedge ckref);
        #10;
        ghz = (dco.phase - start_phase) / (256 * REFERENCE * 1.0e-3);
        $fflush();

        file = $fopen("loop_log.txt", "r");
        if (file != 0) begin
            while ($fgets(line, file) != 0) begin
                if (line[0] == "#")
                    continue;
                fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d", row[0], row[1], row[2], row[3],
                                 row[4], row[5], row[6], row[7], row[8], row[9], row[10]);
                if (fields == 11 && row[10] == 1 && first_closed < 0) begin
                    first_closed = row[0];
                    first_error  = row[6];
                end
            end
            $fclose(file);
        end

        $display("cosim_close_first_closed_cycle = %0d", first_closed);
        $display("cosim_close_start_error_sixteenths = %0d", first_error);
        $display("cosim_close_bypass_open_cycle = %0d", bypass_open_cycle);
        $display("cosim_close_locked = %0d", locked);
        $display("cosim_close_frequency_ghz = %0.4f", ghz);

        if (first_closed != 8 || bypass_open_cycle != first_closed) begin
            failures++;
            $display("FAIL closed at cycle %0d, bypass opened at %0d, expected both at 8", first_closed,
                     bypass_open_cycle);
        end
        if (first_error != 20) begin
            failures++;
            $display("FAIL start error %0d sixteenths, expected the offset of 20", first_error);
        end
        if (locked !== 1'b1 || ghz < 3.499 || ghz > 3.501) begin
            failures++;
            $display("FAIL not locked at 3.5 GHz");
        end
        if (failures == 0)
            $display("RESULT PASS cosim_close");
        else
            $display("RESULT FAIL cosim_close");
        $finish;
    end

endmodule
