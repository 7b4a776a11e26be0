// ============================================================================
// latency_tb.sv   One reference cycle from sampling edge to code
// ============================================================================

`timescale 1ps/1fs

module latency_tb;

    localparam realtime REFERENCE = 4000.0;
    localparam int      N         = 14;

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
    logic        bias_en;
    logic        dco_en;
    logic        bias_bypass;
    logic        locked;
    logic [3:0]  dtc;
    logic [3:0]  span;

    tumvane_ctrl dut (.*);
    ring_model   ring (.ckref, .dco_en, .md, .div_rst, .dtc, .span, .th, .cs, .chs);

    always #(REFERENCE / 2) ckref = ~ckref;

    integer  failures     = 0;
    logic    watch        = 1'b0;
    realtime first_change = -1.0;

    // first change of the cell drive after the step
    always @(fctl)
        if (watch && first_change < 0.0)
            first_change = $realtime;

    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge ckref);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge ckref);
        reg_write = 1'b0;
    endtask

    function automatic integer fine_from_cells(input logic [29:0] cells);
        // every gain column on, so column 0 carries the fine code
        integer value = 0;
        for (int i = 0; i < 6; i++)
            value += cells[5 * i] << i;
        return value;
    endfunction

    initial begin
        integer step_edge;
        integer code_before;
        integer code_at_half;
        integer code_at_edge;
        integer code_after_edge;
        integer sample_error;
        realtime step_time;

        ring.period     = REFERENCE / N;
        ring.start_time = 0.3 * REFERENCE / N / 16.0 + 1.0;

        reset_n        = 1'b0;
        reg_write      = 1'b0;
        reg_address    = '0;
        reg_write_data = '0;
        #100 reset_n = 1'b1;
        repeat (2) @(posedge ckref);

        // dither off, so that the error reads the step alone
        write_register(5'h01, 16'(N));
        write_register(5'h0a, 16'h0081);
        write_register(5'h04, 16'd31);
        write_register(5'h00, 16'h0005);
        write_register(5'h00, 16'h000d);
        repeat (20) @(posedge ckref);
        if (dut.closed !== 1'b1) begin
            $display("FAIL loop did not close");
            failures++;
        end

        // Delay the ring by four sixteenths of a UI just after one sampling edge.
        @(posedge ckref);
        #1000;
        ring.start_time = ring.start_time + 4.0 * ring.period / 16.0;
        code_before = fine_from_cells(fctl);

        // sampling edge of the delayed ring
        @(posedge ckref);
        step_time = $realtime;
        watch     = 1'b1;
        #(REFERENCE / 2 + 100.0);
        sample_error = dut.phase_error;
        code_at_half = fine_from_cells(fctl);
        @(posedge ckref);
        #0;
        code_at_edge = fine_from_cells(fctl);
        #1;
        code_after_edge = fine_from_cells(fctl);
        #100;
        $display("latency_sampling_edge_ps = %0.0f", step_time);
        $display("latency_first_change_ps = %0.0f", first_change);
        $display("latency_cycles = %0.4f", (first_change - step_time) / REFERENCE);
        $display("latency_error_256ths = %0d", sample_error);
        $display("fine before %0d, half cycle later %0d, at next edge %0d, just after %0d",
                 code_before, code_at_half, code_at_edge, code_after_edge);

        if (first_change < step_time + REFERENCE || first_change > step_time + REFERENCE + 10.0) begin
            $display("FAIL first change not one reference cycle after the sampling edge");
            failures++;
        end
        if (sample_error != 64) begin
            $display("FAIL error of a four-sixteenth lag read as %0d", sample_error);
            failures++;
        end
        if (code_at_half != code_before || code_at_edge != code_before) begin
            $display("FAIL code moved code_before the next reference edge");
            failures++;
        end
        if (code_after_edge <= code_before) begin
            $display("FAIL code did not rise one cycle after a lagging sample");
            failures++;
        end
        if (dut.closed !== 1'b1) begin
            $display("FAIL loop opened");
            failures++;
        end

        if (failures == 0)
            $display("RESULT PASS latency");
        else
            $display("RESULT FAIL latency");
        $finish;
    end

endmodule
