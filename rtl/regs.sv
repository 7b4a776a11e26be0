// ============================================================================
// regs.sv   Control and status register file
// ============================================================================

module regs #(
    parameter logic [15:0] CONTROL_RESET = 16'h00a2,
    parameter logic [4:0]  N_RESET       = 5'd14,
    parameter logic [10:0] BAND_RESET    = {4'd8, 4'd8, 3'd4},
    parameter logic [10:0] FINE_RESET    = {6'd32, 5'd0},
    parameter logic [4:0]  GAIN_RESET    = 5'd16,
    parameter logic [15:0] ALPHA_RESET   = 16'd4352,   // 17.0 LSB/UI
    parameter logic [15:0] RHO_RESET     = 16'd77,     // 0.301 LSB/UI per cycle
    parameter logic [7:0]  RESTART_RESET = 8'd0,
    parameter logic [15:0] KDCO_RESET    = 16'd2000,   // kHz per LSB
    parameter logic [15:0] WINDOW_RESET  = 16'h0607,   // 128 cycles, 6/64 of K
    parameter logic [15:0] DTC_RESET     = 16'h0080    // dither on, span trimmed from 8
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               write,
    input  logic [4:0]         address,
    input  logic [15:0]        write_data,
    output logic [15:0]        read_data,

    // control
    output logic               dco_enable,
    output logic               divider_reset,
    output logic               lock_modulus,
    output logic               loop_close,
    output logic               dither_override,
    output logic [1:0]         dither_count,
    output logic               start,
    output logic               begin_sequence,
    output logic [4:0]         n_value,
    output logic [2:0]         wide_preset,
    output logic [3:0]         mid_preset,
    output logic [3:0]         narrow_preset,
    output logic [10:0]        fine_preset,
    output logic [4:0]         gain_preset,
    output logic [15:0]        alpha,
    output logic [15:0]        rho,
    output logic signed [7:0]  restart_offset,
    output logic [15:0]        kdco_target,
    output logic [3:0]         window_log2,
    output logic [3:0]         tolerance,
    output logic               dither_off,
    output logic               span_hold,
    output logic [3:0]         span_preset,

    // status
    input  logic               locked,
    input  logic               ring_dead,
    input  logic               out_of_range,
    input  logic               calibration_failed,
    input  logic               acquire_failed,
    input  logic               closed,
    input  logic               waiting,
    input  logic               code_invalid,
    input  logic [3:0]         state,
    input  logic [5:0]         modulus,
    input  logic signed [13:0] phase_error,
    input  logic [10:0]        code,
    input  logic [8:0]         phase_word,
    input  logic [12:0]        reference,
    input  logic [3:0]         dtc,
    input  logic [3:0]         span,
    input  logic [2:0]         wide,
    input  logic [3:0]         mid,
    input  logic [3:0]         narrow,
    input  logic [4:0]         gain,
    input  logic [17:0]        frequency,
    input  logic [10:0]        narrow_step,
    input  logic [11:0]        mid_step,
    input  logic [3:0]         mid_codes,
    input  logic [9:0]         lock_count
);

    // ------------------------------------------------------------------------
    // Register map
    // ------------------------------------------------------------------------
    localparam logic [4:0] CONTROL     = 5'h00;
    localparam logic [4:0] DIVIDE      = 5'h01;
    localparam logic [4:0] BAND        = 5'h02;
    localparam logic [4:0] FINE        = 5'h03;
    localparam logic [4:0] GAIN        = 5'h04;
    localparam logic [4:0] ALPHA       = 5'h05;
    localparam logic [4:0] RHO         = 5'h06;
    localparam logic [4:0] RESTART     = 5'h07;
    localparam logic [4:0] KDCO_TARGET = 5'h08;
    localparam logic [4:0] WINDOW      = 5'h09;
    localparam logic [4:0] DTC         = 5'h0a;
    localparam logic [4:0] STATUS      = 5'h10;
    localparam logic [4:0] ERROR       = 5'h11;
    localparam logic [4:0] CODE        = 5'h12;
    localparam logic [4:0] PHASE       = 5'h13;
    localparam logic [4:0] REFERENCE   = 5'h14;
    localparam logic [4:0] CODES       = 5'h15;
    localparam logic [4:0] COUNT       = 5'h16;
    localparam logic [4:0] STEPS       = 5'h17;
    localparam logic [4:0] MID_STEP    = 5'h18;
    localparam logic [4:0] LOCK_COUNT  = 5'h19;

    logic n_refused;
    logic n_valid;

    assign n_valid = (write_data[4:0] >= 5'd12) && (write_data[4:0] <= 5'd16) && (write_data[15:5] == '0);

    // writes
    // An accepted N, or a write of CONTROL with start set, runs the start-up
    // sequence again from the bias settle.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dco_enable      <= CONTROL_RESET[0];
            divider_reset   <= CONTROL_RESET[1];
            lock_modulus    <= CONTROL_RESET[2];
            loop_close      <= CONTROL_RESET[3];
            dither_override <= CONTROL_RESET[4];
            dither_count    <= CONTROL_RESET[6:5];
            start           <= CONTROL_RESET[7];
            begin_sequence  <= 1'b0;
            n_value         <= N_RESET;
            n_refused       <= 1'b0;
            {narrow_preset, mid_preset, wide_preset} <= BAND_RESET;
            fine_preset     <= FINE_RESET;
            gain_preset     <= GAIN_RESET;
            alpha           <= ALPHA_RESET;
            rho             <= RHO_RESET;
            restart_offset  <= RESTART_RESET;
            kdco_target     <= KDCO_RESET;
            window_log2     <= WINDOW_RESET[3:0];
            tolerance       <= WINDOW_RESET[11:8];
            dither_off      <= DTC_RESET[0];
            span_hold       <= DTC_RESET[1];
            span_preset     <= DTC_RESET[7:4];
        end else begin
            begin_sequence <= 1'b0;
            if (write) begin
                case (address)
                    CONTROL: begin
                        dco_enable      <= write_data[0];
                        divider_reset   <= write_data[1];
                        lock_modulus    <= write_data[2];
                        loop_close      <= write_data[3];
                        dither_override <= write_data[4];
                        dither_count    <= write_data[6:5];
                        start           <= write_data[7];
                        begin_sequence  <= write_data[7];
                    end
                    // an N outside 12..16 is refused and flagged, and the old N stays
                    DIVIDE: begin
                        if (n_valid) begin
                            n_value        <= write_data[4:0];
                            begin_sequence <= start;
                        end
                        n_refused <= !n_valid;
                    end
                    BAND: begin
                        wide_preset   <= write_data[2:0];
                        mid_preset    <= write_data[6:3];
                        narrow_preset <= write_data[10:7];
                    end
                    FINE:        fine_preset    <= write_data[10:0];
                    GAIN:        gain_preset    <= write_data[4:0];
                    ALPHA:       alpha          <= write_data;
                    RHO:         rho            <= write_data;
                    RESTART:     restart_offset <= write_data[7:0];
                    KDCO_TARGET: kdco_target    <= write_data;
                    // windows below 8 cycles or above 512 are held at those ends
                    WINDOW: begin
                        window_log2 <= (write_data[3:0] < 4'd3) ? 4'd3 :
                                       (write_data[3:0] > 4'd9) ? 4'd9 : write_data[3:0];
                        tolerance   <= write_data[11:8];
                    end
                    DTC: begin
                        dither_off  <= write_data[0];
                        span_hold   <= write_data[1];
                        span_preset <= write_data[7:4];
                    end
                    default: ;
                endcase
            end
        end
    end

    // reads
    logic [15:0]       count_read;
    logic signed [9:0] error_read;
    logic [8:0]        reference_read;

    // error and reference read in sixteenths of a UI, the error rounded
    assign count_read     = (frequency > 18'hffff) ? 16'hffff : frequency[15:0];
    assign error_read     = 10'((phase_error + 14'sd8) >>> 4);
    assign reference_read = reference[12:4];

    always_comb begin
        read_data = '0;
        case (address)
            CONTROL:     read_data = {8'd0, start, dither_count, dither_override, loop_close,
                                      lock_modulus, divider_reset, dco_enable};
            DIVIDE:      read_data = {2'd0, modulus, 3'd0, n_value};
            BAND:        read_data = {5'd0, narrow_preset, mid_preset, wide_preset};
            FINE:        read_data = {5'd0, fine_preset};
            GAIN:        read_data = {11'd0, gain_preset};
            ALPHA:       read_data = alpha;
            RHO:         read_data = rho;
            RESTART:     read_data = 16'(restart_offset);
            KDCO_TARGET: read_data = kdco_target;
            WINDOW:      read_data = {4'd0, tolerance, 4'd0, window_log2};
            DTC:         read_data = {dtc, span, span_preset, 2'd0, span_hold, dither_off};
            STATUS:      read_data = {3'd0, acquire_failed, state, code_invalid, waiting, closed, n_refused,
                                      calibration_failed, out_of_range, ring_dead, locked};
            ERROR:       read_data = 16'(error_read);
            CODE:        read_data = {5'd0, code};
            PHASE:       read_data = {7'd0, phase_word};
            REFERENCE:   read_data = {7'd0, reference_read};
            CODES:       read_data = {gain, narrow, mid, wide};
            COUNT:       read_data = count_read;
            STEPS:       read_data = {1'b0, mid_codes, narrow_step};
            MID_STEP:    read_data = {4'd0, mid_step};
            LOCK_COUNT:  read_data = {6'd0, lock_count};
            default:     read_data = '0;
        endcase
    end

endmodule
