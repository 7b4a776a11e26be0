// ============================================================================
// tumvane_cosim.sv   tumvane_ctrl wrapped for ngspice d_cosim
// ============================================================================

// Node order
//
// d_cosim joins the first XSPICE node of a port to its most significant bit,
// so the vectors below are packed to make the node lists read in bus order,
// LSB first within each bus.
//
//   inputs  (28 nodes)   ckref reset_n th0 .. th15 cs0 .. cs4 chs0 .. chs4
//   outputs (74 nodes)   w0 w1 w2 m0 .. m3 n0 .. n3 f0 .. f29 d0 .. d14
//                        md0 .. md4 div_rst dco_en bias_bypass locked
//                        dtc0 .. dtc3 span0 .. span3 bias_en
//
// The Icarus shim passes one 32-bit word per port and drops the rest, so
// the outputs are split over three ports (w0 .. f20, f21 .. bias_bypass,
// then locked .. bias_en). The XSPICE output list runs on across them
// unchanged.
//
// d_cosim delays its outputs by 1 ns unless the model card says otherwise,
// which would add a quarter cycle to the loop latency. Use
//   .model ctrl d_cosim simulation="ivlng" sim_args=["tumvane.vvp"] delay=1e-12
//
// reset_n may be tied high: the wrapper asserts its own reset from 1 ps to
// 500 ps. The presets are the register values after reset, so
// the ring runs at the preset codes with M = 2N from time zero and the
// start-up sequencer stays off. They are written again through the register
// port on cycles 0 to 7 (cycle 0 is the first edge out of the reset
// synchroniser), which changes nothing. The loop closes at the first edge
// after PRESET_CLOSE_CYCLE that the restart wait allows, cycle 10 at the
// earliest. PRESET_CLOSE_CYCLE 0 sets loop close from reset, and the loop
// closes at cycle PRESET_RESTART_WAIT. bias_bypass is 1 until the close and
// 0 from the close on. The log gives the phase error rounded to sixteenths
// of a UI and the integer part of the reference phase.
// PRESET_FILTER_ENGAGED 1 holds the wrapper's bias_bypass node at 0 from
// time zero, for runs that start in lock with vbp preset on the filter.
// PRESET_SYNC_RELEASED 1 starts the reset synchroniser released when the
// power-on reset ends, so cycle 0 is the first ckref edge (at 1 ns in the
// loop deck) rather than the third.
//
// Presets come from preset.vh in the compile folder. Every define is
// optional, with the default below.
//
//   PRESET_N                N, 12..16                     14
//   PRESET_WIDE             wide code                      4
//   PRESET_MID              mid code                       8
//   PRESET_NARROW           narrow code                    8
//   PRESET_FINE             fine code                     32
//   PRESET_FRAC             fine fraction, 1/32 LSB        0
//   PRESET_GAIN             gain columns                  16
//   PRESET_ALPHA            Q8.8 LSB/UI                 4352
//   PRESET_RHO              Q8.8 LSB/UI per cycle         77
//   PRESET_RESTART_OFFSET   sixteenths of a UI, signed     0
//   PRESET_CLOSE_CYCLE      cycle that sets loop close,    9
//                           0 from reset, negative open
//   PRESET_DITHER_OVERRIDE  1 holds the dither count       0
//   PRESET_DITHER_COUNT     held dither ones, 0..3         1
//   PRESET_PHI_CS_FIRST     first fraction read from cs    4
//   PRESET_PHI_CHS_FIRST    first fraction read from chs  12
//   PRESET_RESTART_WAIT     cycles before a restart        8
//   PRESET_DITHER_OFF       1 holds the dtc code at 0      0
//   PRESET_SPAN             dtc span code, held        8
//   PRESET_FILTER_ENGAGED   1 holds bias_bypass at 0       0
//   PRESET_SYNC_RELEASED    1 skips the synchroniser       0
//   PRESET_LOG              log file           "loop_log.txt"
//

`timescale 1ps/1ps

`include "preset.vh"

`ifndef PRESET_N
`define PRESET_N 14
`endif
`ifndef PRESET_WIDE
`define PRESET_WIDE 4
`endif
`ifndef PRESET_MID
`define PRESET_MID 8
`endif
`ifndef PRESET_NARROW
`define PRESET_NARROW 8
`endif
`ifndef PRESET_FINE
`define PRESET_FINE 32
`endif
`ifndef PRESET_FRAC
`define PRESET_FRAC 0
`endif
`ifndef PRESET_GAIN
`define PRESET_GAIN 16
`endif
`ifndef PRESET_ALPHA
`define PRESET_ALPHA 4352
`endif
`ifndef PRESET_RHO
`define PRESET_RHO 77
`endif
`ifndef PRESET_RESTART_OFFSET
`define PRESET_RESTART_OFFSET 0
`endif
`ifndef PRESET_CLOSE_CYCLE
`define PRESET_CLOSE_CYCLE 9
`endif
`ifndef PRESET_DITHER_OVERRIDE
`define PRESET_DITHER_OVERRIDE 0
`endif
`ifndef PRESET_DITHER_COUNT
`define PRESET_DITHER_COUNT 1
`endif
`ifndef PRESET_PHI_CS_FIRST
`define PRESET_PHI_CS_FIRST 4
`endif
`ifndef PRESET_PHI_CHS_FIRST
`define PRESET_PHI_CHS_FIRST 12
`endif
`ifndef PRESET_RESTART_WAIT
`define PRESET_RESTART_WAIT 8
`endif
`ifndef PRESET_DITHER_OFF
`define PRESET_DITHER_OFF 0
`endif
`ifndef PRESET_SPAN
`define PRESET_SPAN 8
`endif
`ifndef PRESET_FILTER_ENGAGED
`define PRESET_FILTER_ENGAGED 0
`endif
`ifndef PRESET_SYNC_RELEASED
`define PRESET_SYNC_RELEASED 0
`endif
`ifndef PRESET_LOG
`define PRESET_LOG "loop_log.txt"
`endif

module tumvane_cosim (
    input  logic [27:0] din,
    output logic [31:0] dout_first,
    output logic [31:0] dout_second,
    output logic [9:0]  dout_third
);

    // ------------------------------------------------------------------------
    // Node mapping
    // ------------------------------------------------------------------------
    logic       ckref;
    logic       reset_node_n;
    logic [15:0] th;
    logic [4:0]  cs;
    logic [4:0]  chs;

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

    assign ckref        = din[27];
    assign reset_node_n = din[26];

    for (genvar i = 0; i < 16; i++) begin : g_th
        assign th[i] = din[25 - i];
    end

    for (genvar i = 0; i < 5; i++) begin : g_counts
        assign cs[i]  = din[9 - i];
        assign chs[i] = din[4 - i];
    end

    logic [73:0] out_bus;

    // A run started in lock keeps the filter engaged from time zero, so the
    // bias core's own start does not reach vbp through the bypass.
    logic bias_bypass_node;

    assign bias_bypass_node = (`PRESET_FILTER_ENGAGED != 0) ? 1'b0 : bias_bypass;
    assign out_bus = {bias_en, span, dtc, locked, bias_bypass_node, dco_en, div_rst, md, dctl, fctl, narrow, mid, wide};

    for (genvar k = 0; k < 32; k++) begin : g_out_first
        assign dout_first[31 - k] = out_bus[k];
    end

    for (genvar k = 32; k < 64; k++) begin : g_out_second
        assign dout_second[63 - k] = out_bus[k];
    end

    for (genvar k = 64; k < 74; k++) begin : g_out_third
        assign dout_third[73 - k] = out_bus[k];
    end

    // ------------------------------------------------------------------------
    // Power-on reset
    // ------------------------------------------------------------------------
    // Reset is asserted 1 ps after time zero and released at 500 ps, before
    // the loop benches' first reference edge at 1 ns, so the synchroniser
    // lets the controller out on the second edge. An edge at time zero can
    // race the flops' sensitivity and be missed, and outputs settled at time
    // zero are not passed to ngspice, so the codes would read 0 until the
    // first ckref edge.
    logic [1:0] power_on_q = 2'd0;
    logic       reset_n;

    initial begin
        #1   power_on_q = 2'd1;
        #499 power_on_q = 2'd2;
        if (`PRESET_SYNC_RELEASED != 0) begin
            #1 force u_ctrl.reset_sync_q = 2'b11;
            @(posedge ckref) release u_ctrl.reset_sync_q;
        end
    end

    assign reset_n = (power_on_q == 2'd0) ? 1'b1 :
                     (power_on_q == 2'd1) ? 1'b0 : (reset_node_n !== 1'b0);

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------
    localparam logic [15:0] CONTROL_RUN  = 16'h0005 | (16'(`PRESET_DITHER_OVERRIDE) << 4)
                                                    | (16'(`PRESET_DITHER_COUNT) << 5);
    localparam logic [15:0] CONTROL_LOOP = CONTROL_RUN | 16'h0008;

    // a close cycle of 0 closes the loop from reset, at the first edge that
    // the restart wait allows
    localparam logic [15:0] CONTROL_START = (`PRESET_CLOSE_CYCLE == 0) ? CONTROL_LOOP : CONTROL_RUN;
    localparam logic [15:0] BAND         = 16'(`PRESET_WIDE) | (16'(`PRESET_MID) << 3)
                                                          | (16'(`PRESET_NARROW) << 7);
    localparam logic [15:0] FINE         = (16'(`PRESET_FINE) << 5) | 16'(`PRESET_FRAC);

    // The sequencer is off in these runs, so nothing trims the span and it
    // is held at the preset.
    localparam logic [15:0] DTC          = 16'h0002 | 16'(`PRESET_DITHER_OFF) | (16'(`PRESET_SPAN) << 4);

    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;

    tumvane_ctrl #(
        .PHI_CS_FIRST  (`PRESET_PHI_CS_FIRST),
        .PHI_CHS_FIRST (`PRESET_PHI_CHS_FIRST),
        .RESTART_WAIT  (`PRESET_RESTART_WAIT),
        .CONTROL_RESET (CONTROL_START),
        .N_RESET       (5'(`PRESET_N)),
        .BAND_RESET    (BAND[10:0]),
        .FINE_RESET    (FINE[10:0]),
        .GAIN_RESET    (5'(`PRESET_GAIN)),
        .ALPHA_RESET   (16'(`PRESET_ALPHA)),
        .RHO_RESET     (16'(`PRESET_RHO)),
        .RESTART_RESET (8'(`PRESET_RESTART_OFFSET)),
        .DTC_RESET     (DTC)
    ) u_ctrl (
        .ckref          (ckref),
        .reset_n        (reset_n),
        .th             (th),
        .cs             (cs),
        .chs            (chs),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .wide           (wide),
        .mid            (mid),
        .narrow         (narrow),
        .fctl           (fctl),
        .dctl           (dctl),
        .md             (md),
        .div_rst        (div_rst),
        .bias_en        (bias_en),
        .dco_en         (dco_en),
        .bias_bypass    (bias_bypass),
        .locked         (locked),
        .dtc            (dtc),
        .span           (span)
    );

    // ------------------------------------------------------------------------
    // Preset writes
    // ------------------------------------------------------------------------
    // a negative close cycle leaves the loop open, and 0 closes it from reset
    localparam int CLOSE_WRITE = (`PRESET_CLOSE_CYCLE <= 0) ? -1 :
                                 (`PRESET_CLOSE_CYCLE > 9) ? `PRESET_CLOSE_CYCLE - 1 : 8;

    integer cycle = -1;

    // Cycle 0 is the first ckref edge with the controller out of reset.
    // Writes are driven on the falling edge and taken on the next rising one.
    always @(posedge ckref)
        if (u_ctrl.rst_n === 1'b1)
            cycle <= cycle + 1;

    task automatic drive(input logic [4:0] address, input logic [15:0] data);
        reg_write      <= 1'b1;
        reg_address    <= address;
        reg_write_data <= data;
    endtask

    initial begin
        reg_write      = 1'b0;
        reg_address    = 5'd0;
        reg_write_data = 16'd0;
    end

    always @(negedge ckref) begin
        reg_write <= 1'b0;
        case (cycle)
            0:  drive(5'h01, 16'(`PRESET_N));
            1:  drive(5'h02, BAND);
            2:  drive(5'h03, FINE);
            3:  drive(5'h04, 16'(`PRESET_GAIN));
            4:  drive(5'h05, 16'(`PRESET_ALPHA));
            5:  drive(5'h06, 16'(`PRESET_RHO));
            6:  drive(5'h07, 16'(`PRESET_RESTART_OFFSET) & 16'h00ff);
            7:  drive(5'h00, CONTROL_START);
            default:
                if (CLOSE_WRITE >= 0 && cycle == CLOSE_WRITE)
                    drive(5'h00, CONTROL_LOOP);
        endcase
    end

    // ------------------------------------------------------------------------
    // Cycle log
    // ------------------------------------------------------------------------
    // One line per reference cycle: the sample retimed before this edge, its
    // error, and the code that this edge registers from it.
    integer log_file;

    initial begin
        log_file = $fopen(`PRESET_LOG, "w");
        $fdisplay(log_file, "# cycle time_ps K phi phase_word reference error_sixteenths fine fraction dither_ones closed");
    end

    longint log_time;
    integer log_count;
    integer log_phi;
    integer log_word;
    integer log_reference;
    integer log_error;
    integer log_closed;

    always @(posedge ckref) begin
        if (u_ctrl.rst_n === 1'b1) begin
            log_time      = $time;
            log_count     = u_ctrl.count;
            log_phi       = u_ctrl.phi;
            log_word      = u_ctrl.phase_word;
            log_reference = u_ctrl.reference[12:4];
            log_error     = (u_ctrl.phase_error + 8) >>> 4;
            log_closed    = u_ctrl.closed;
            #1;
            $fdisplay(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                      cycle, log_time, log_count, log_phi, log_word, log_reference, log_error,
                      u_ctrl.code[10:5], u_ctrl.code[4:0],
                      32'(u_ctrl.dith[0]) + 32'(u_ctrl.dith[1]) + 32'(u_ctrl.dith[2]),
                      log_closed);
            $fflush(log_file);
        end
    end

endmodule
