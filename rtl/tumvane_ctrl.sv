// ============================================================================
// tumvane_ctrl.sv   Tumvane loop controller top level
// ============================================================================

module tumvane_ctrl #(
    parameter int          PHI_CS_FIRST   = 4,
    parameter int          PHI_CHS_FIRST  = 12,
    parameter int          RESTART_WAIT   = 8,
    parameter int          BIAS_CYCLES    = 250,
    parameter int          ENGAGE_CYCLES  = 32,
    parameter int          ACQUIRE_CYCLES = 1024,

    // register values after reset
    parameter logic [15:0] CONTROL_RESET  = 16'h00a2,
    parameter logic [4:0]  N_RESET        = 5'd14,
    parameter logic [10:0] BAND_RESET     = {4'd8, 4'd8, 3'd4},
    parameter logic [10:0] FINE_RESET     = {6'd32, 5'd0},
    parameter logic [4:0]  GAIN_RESET     = 5'd16,
    parameter logic [15:0] ALPHA_RESET    = 16'd4352,
    parameter logic [15:0] RHO_RESET      = 16'd77,
    parameter logic [7:0]  RESTART_RESET  = 8'd0,
    parameter logic [15:0] KDCO_RESET     = 16'd2000,
    parameter logic [15:0] WINDOW_RESET   = 16'h0607,
    parameter logic [15:0] DTC_RESET      = 16'h0080
) (
    input  logic        ckref,
    input  logic        reset_n,
    input  logic [15:0] th,
    input  logic [4:0]  cs,
    input  logic [4:0]  chs,

    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic [2:0]  wide,
    output logic [3:0]  mid,
    output logic [3:0]  narrow,
    output logic [29:0] fctl,
    output logic [14:0] dctl,
    output logic [4:0]  md,
    output logic        div_rst,
    output logic        bias_en,
    output logic        dco_en,
    output logic        bias_bypass,
    output logic        locked,
    output logic [3:0]  dtc,
    output logic [3:0]  span
);

    // reset synchroniser, asserted at once and released on ckref
    logic [1:0] reset_sync_q;
    logic       rst_n;

    always_ff @(posedge ckref or negedge reset_n) begin
        if (!reset_n)
            reset_sync_q <= 2'b00;
        else
            reset_sync_q <= {reset_sync_q[0], 1'b1};
    end

    assign rst_n = reset_sync_q[1];

    // ------------------------------------------------------------------------
    // Signals
    // ------------------------------------------------------------------------
    logic               dco_enable;
    logic               divider_reset;
    logic               lock_modulus;
    logic               loop_close;
    logic               dither_override;
    logic [1:0]         dither_count;
    logic               start;
    logic               begin_sequence;
    logic [4:0]         n_value;
    logic [2:0]         wide_preset;
    logic [3:0]         mid_preset;
    logic [3:0]         narrow_preset;
    logic [10:0]        fine_preset;
    logic [4:0]         gain_preset;
    logic [15:0]        alpha;
    logic [15:0]        rho;
    logic signed [7:0]  restart_offset;
    logic [15:0]        kdco_target;
    logic [3:0]         window_log2;
    logic [3:0]         tolerance;
    logic               dither_off;
    logic               span_hold;
    logic [3:0]         span_preset;

    logic [5:0]         modulus;
    logic               closed;
    logic               restart;
    logic               waiting;
    logic [3:0]         state;
    logic               ring_dead;
    logic               out_of_range;
    logic               calibration_failed;
    logic               acquire_failed;
    logic               clear;
    logic               trim_enable;
    logic               steered;
    logic               trimming;
    logic               trimmed;
    logic [2:0]         trim_cells;
    logic [10:0]        narrow_step;
    logic [11:0]        mid_step;
    logic [3:0]         mid_codes;
    logic [9:0]         lock_count;

    logic [4:0]         count;
    logic [3:0]         phi;
    logic [8:0]         phase_word;
    logic [8:0]         advance;
    logic [12:0]        reference;
    logic signed [13:0] phase_error;
    logic [3:0]         sample_code;
    logic               code_invalid;
    logic               measure;
    logic               counting;
    logic [3:0]         count_window;
    logic               measured;
    logic [17:0]        frequency;
    logic               slow;

    logic               track;
    logic signed [13:0] offset;
    logic               track_up;
    logic               track_down;
    logic               lost;
    logic [4:0]         gain;
    logic [10:0]        fine_code;
    logic [10:0]        code_next;
    logic [10:0]        code;
    logic [2:0]         dith_mash;
    logic [2:0]         dith;

    // The drive outputs start at the codes that the reset values give, so a
    // bench that presets the registers sees no step when reset is released.
    localparam logic [4:0] MD_RESET = CONTROL_RESET[2] ? {N_RESET[3:0], 1'b0} : 5'd0;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    regs #(
        .CONTROL_RESET (CONTROL_RESET),
        .N_RESET       (N_RESET),
        .BAND_RESET    (BAND_RESET),
        .FINE_RESET    (FINE_RESET),
        .GAIN_RESET    (GAIN_RESET),
        .ALPHA_RESET   (ALPHA_RESET),
        .RHO_RESET     (RHO_RESET),
        .RESTART_RESET (RESTART_RESET),
        .KDCO_RESET    (KDCO_RESET),
        .WINDOW_RESET  (WINDOW_RESET),
        .DTC_RESET     (DTC_RESET)
    ) u_regs (
        .clk                (ckref),
        .reset_n            (rst_n),
        .write              (reg_write),
        .address            (reg_address),
        .write_data         (reg_write_data),
        .read_data          (reg_read_data),
        .dco_enable         (dco_enable),
        .divider_reset      (divider_reset),
        .lock_modulus       (lock_modulus),
        .loop_close         (loop_close),
        .dither_override    (dither_override),
        .dither_count       (dither_count),
        .start              (start),
        .begin_sequence     (begin_sequence),
        .n_value            (n_value),
        .wide_preset        (wide_preset),
        .mid_preset         (mid_preset),
        .narrow_preset      (narrow_preset),
        .fine_preset        (fine_preset),
        .gain_preset        (gain_preset),
        .alpha              (alpha),
        .rho                (rho),
        .restart_offset     (restart_offset),
        .kdco_target        (kdco_target),
        .window_log2        (window_log2),
        .tolerance          (tolerance),
        .dither_off         (dither_off),
        .span_hold          (span_hold),
        .span_preset        (span_preset),
        .locked             (locked),
        .ring_dead          (ring_dead),
        .out_of_range       (out_of_range),
        .calibration_failed (calibration_failed),
        .acquire_failed     (acquire_failed),
        .closed             (closed),
        .waiting            (waiting),
        .code_invalid       (code_invalid),
        .state              (state),
        .modulus            (modulus),
        .phase_error        (phase_error),
        .code               (code),
        .phase_word         (phase_word),
        .reference          (reference),
        .dtc                (dtc),
        .span               (span),
        .wide               (wide),
        .mid                (mid),
        .narrow             (narrow),
        .gain               (gain),
        .frequency          (frequency),
        .narrow_step        (narrow_step),
        .mid_step           (mid_step),
        .mid_codes          (mid_codes),
        .lock_count         (lock_count)
    );

    // ------------------------------------------------------------------------
    // Sequencer, band search and gain calibration
    // ------------------------------------------------------------------------
    sequencer #(
        .RESTART_WAIT   (RESTART_WAIT),
        .BIAS_CYCLES    (BIAS_CYCLES),
        .ENGAGE_CYCLES  (ENGAGE_CYCLES),
        .ACQUIRE_CYCLES (ACQUIRE_CYCLES),
        .MD_RESET       (MD_RESET),
        .DIV_RST_RESET  (CONTROL_RESET[1]),
        .DCO_EN_RESET   (CONTROL_RESET[0]),
        .START_RESET    (CONTROL_RESET[7]),
        .GAIN_RESET     (GAIN_RESET)
    ) u_sequencer (
        .clk                (ckref),
        .reset_n            (rst_n),
        .start              (start),
        .begin_sequence     (begin_sequence),
        .dco_enable         (dco_enable),
        .divider_reset      (divider_reset),
        .lock_modulus       (lock_modulus),
        .loop_close         (loop_close),
        .n_value            (n_value),
        .wide_preset        (wide_preset),
        .mid_preset         (mid_preset),
        .narrow_preset      (narrow_preset),
        .fine_preset        (fine_preset),
        .gain_preset        (gain_preset),
        .kdco_target        (kdco_target),
        .window_log2        (window_log2),
        .tolerance          (tolerance),
        .measure            (measure),
        .count_window       (count_window),
        .measured           (measured),
        .frequency          (frequency),
        .slow               (slow),
        .locked             (locked),
        .lost               (lost),
        .track_up           (track_up),
        .track_down         (track_down),
        .track              (track),
        .offset             (offset),
        .trim_done          (trimmed),
        .trim_enable        (trim_enable),
        .steered            (steered),
        .clear              (clear),
        .wide               (wide),
        .mid                (mid),
        .narrow             (narrow),
        .gain               (gain),
        .fine_code          (fine_code),
        .md                 (md),
        .div_rst            (div_rst),
        .bias_en            (bias_en),
        .dco_en             (dco_en),
        .bias_bypass        (bias_bypass),
        .modulus            (modulus),
        .closed             (closed),
        .restart            (restart),
        .waiting            (waiting),
        .state              (state),
        .ring_dead          (ring_dead),
        .out_of_range       (out_of_range),
        .calibration_failed (calibration_failed),
        .acquire_failed     (acquire_failed),
        .narrow_step        (narrow_step),
        .mid_step           (mid_step),
        .mid_codes          (mid_codes),
        .lock_count         (lock_count)
    );

    // ------------------------------------------------------------------------
    // Phase detector and frequency count
    // ------------------------------------------------------------------------
    phase_detect #(
        .PHI_CS_FIRST  (PHI_CS_FIRST),
        .PHI_CHS_FIRST (PHI_CHS_FIRST)
    ) u_phase_detect (
        .clk            (ckref),
        .reset_n        (rst_n),
        .th             (th),
        .cs             (cs),
        .chs            (chs),
        .dtc            (dtc),
        .modulus        (modulus),
        .n_value        (n_value),
        .restart        (restart),
        .restart_offset (restart_offset),
        .count          (count),
        .phi            (phi),
        .phase_word     (phase_word),
        .advance        (advance),
        .reference      (reference),
        .phase_error    (phase_error),
        .sample_code    (sample_code),
        .code_invalid   (code_invalid),
        .measure        (measure),
        .abort          (clear),
        .window_log2    (count_window),
        .counting       (counting),
        .measured       (measured),
        .frequency      (frequency),
        .slow           (slow)
    );

    // ------------------------------------------------------------------------
    // dtc code and span
    // ------------------------------------------------------------------------
    dither #(
        .SPAN_RESET (DTC_RESET[7:4])
    ) u_dither (
        .clk         (ckref),
        .reset_n     (rst_n),
        .dither_off  (dither_off),
        .span_hold   (span_hold),
        .span_preset (span_preset),
        .clear       (clear),
        .enable      (trim_enable),
        .steered     (steered),
        .counting    (counting),
        .advance     (advance),
        .sample_code (sample_code),
        .measured    (measured),
        .frequency   (frequency),
        .window_log2 (count_window),
        .n_value     (n_value),
        .code        (dtc),
        .span        (span),
        .trimming    (trimming),
        .trimmed     (trimmed),
        .cells       (trim_cells)
    );

    // ------------------------------------------------------------------------
    // Loop filter, lock detect and cell dither
    // ------------------------------------------------------------------------
    loop_filter #(
        .RESET_CODE (FINE_RESET)
    ) u_loop_filter (
        .clk         (ckref),
        .reset_n     (rst_n),
        .closed      (closed),
        .preset_code (fine_code),
        .phase_error (phase_error),
        .alpha       (alpha),
        .rho         (rho),
        .track       (track),
        .offset      (offset),
        .track_up    (track_up),
        .track_down  (track_down),
        .code_next   (code_next),
        .code        (code)
    );

    lock_detect u_lock_detect (
        .clk             (ckref),
        .reset_n         (rst_n),
        .closed          (closed),
        .phase_error     (phase_error),
        .advance         (advance),
        .n_value         (n_value),
        .count_tolerance (lock_count),
        .fine            (code[10:5]),
        .locked          (locked),
        .lost            (lost)
    );

    mash11 u_mash11 (
        .clk      (ckref),
        .reset_n  (rst_n),
        .fraction (code_next[4:0]),
        .dith     (dith_mash)
    );

    always_comb begin
        if (dither_override)
            dith = {dither_count >= 2'd3, dither_count >= 2'd2, dither_count >= 2'd1};
        else if (trimming)
            dith = trim_cells;
        else
            dith = dith_mash;
    end

    // ------------------------------------------------------------------------
    // Cell drive
    // ------------------------------------------------------------------------
    gain_decode u_gain_decode (
        .fine (code[10:5]),
        .dith (dith),
        .gain (gain),
        .fctl (fctl),
        .dctl (dctl)
    );

endmodule
