// ============================================================================
// regs.sv   Control and status register file
// ============================================================================

module regs #(
    parameter logic [15:0] CONTROL_RESET = 16'h0022,
    parameter logic [4:0]  N_RESET       = 5'd14,
    parameter logic [10:0] BAND_RESET    = {4'd8, 4'd8, 3'd4},
    parameter logic [10:0] FINE_RESET    = {6'd32, 5'd0},
    parameter logic [4:0]  GAIN_RESET    = 5'd16,
    parameter logic [15:0] ALPHA_RESET   = 16'd4352,   // 17.0 LSB/UI
    parameter logic [15:0] RHO_RESET     = 16'd77,     // 0.301 LSB/UI per cycle
    parameter logic [7:0]  RESTART_RESET = 8'd0,
    parameter logic [15:0] KDCO_RESET    = 16'd2000    // kHz per LSB
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              write,
    input  logic [4:0]        address,
    input  logic [15:0]       write_data,
    output logic [15:0]       read_data,

    // control
    output logic              dco_enable,
    output logic              divider_reset,
    output logic              lock_modulus,
    output logic              loop_close,
    output logic              dither_override,
    output logic [1:0]        dither_count,
    output logic [4:0]        n_value,
    output logic [2:0]        wide,
    output logic [3:0]        mid,
    output logic [3:0]        narrow,
    output logic [10:0]       fine_preset,
    output logic [4:0]        gain,
    output logic [15:0]       alpha,
    output logic [15:0]       rho,
    output logic signed [7:0] restart_offset,
    output logic [15:0]       kdco_target,

    // status
    input  logic              closed,
    input  logic              waiting,
    input  logic              code_invalid,
    input  logic [5:0]        modulus,
    input  logic signed [8:0] phase_error,
    input  logic [10:0]       code,
    input  logic [7:0]        phase_word,
    input  logic [7:0]        reference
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
    localparam logic [4:0] STATUS      = 5'h10;
    localparam logic [4:0] ERROR       = 5'h11;
    localparam logic [4:0] CODE        = 5'h12;
    localparam logic [4:0] PHASE       = 5'h13;

    logic n_refused;
    logic n_valid;

    assign n_valid = (write_data[4:0] >= 5'd12) && (write_data[4:0] <= 5'd16);

    // writes
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dco_enable      <= CONTROL_RESET[0];
            divider_reset   <= CONTROL_RESET[1];
            lock_modulus    <= CONTROL_RESET[2];
            loop_close      <= CONTROL_RESET[3];
            dither_override <= CONTROL_RESET[4];
            dither_count    <= CONTROL_RESET[6:5];
            n_value         <= N_RESET;
            n_refused       <= 1'b0;
            {narrow, mid, wide} <= BAND_RESET;
            fine_preset     <= FINE_RESET;
            gain            <= GAIN_RESET;
            alpha           <= ALPHA_RESET;
            rho             <= RHO_RESET;
            restart_offset  <= RESTART_RESET;
            kdco_target     <= KDCO_RESET;
        end else if (write) begin
            case (address)
                CONTROL: begin
                    dco_enable      <= write_data[0];
                    divider_reset   <= write_data[1];
                    lock_modulus    <= write_data[2];
                    loop_close      <= write_data[3];
                    dither_override <= write_data[4];
                    dither_count    <= write_data[6:5];
                end
                DIVIDE: begin
                    // An N outside 12..16 is refused and flagged, and the
                    // old N stays in force.
                    if (n_valid && write_data[15:5] == '0)
                        n_value <= write_data[4:0];
                    n_refused <= !(n_valid && write_data[15:5] == '0);
                end
                BAND: begin
                    wide   <= write_data[2:0];
                    mid    <= write_data[6:3];
                    narrow <= write_data[10:7];
                end
                FINE:        fine_preset    <= write_data[10:0];
                GAIN:        gain           <= write_data[4:0];
                ALPHA:       alpha          <= write_data;
                RHO:         rho            <= write_data;
                RESTART:     restart_offset <= write_data[7:0];
                KDCO_TARGET: kdco_target    <= write_data;
                default: ;
            endcase
        end
    end

    // reads
    always_comb begin
        read_data = '0;
        case (address)
            CONTROL:     read_data = {9'd0, dither_count, dither_override, loop_close,
                                      lock_modulus, divider_reset, dco_enable};
            DIVIDE:      read_data = {11'd0, n_value};
            BAND:        read_data = {5'd0, narrow, mid, wide};
            FINE:        read_data = {5'd0, fine_preset};
            GAIN:        read_data = {11'd0, gain};
            ALPHA:       read_data = alpha;
            RHO:         read_data = rho;
            RESTART:     read_data = 16'(restart_offset);
            KDCO_TARGET: read_data = kdco_target;
            STATUS:      read_data = {4'd0, modulus, 2'd0, code_invalid, n_refused, waiting, closed};
            ERROR:       read_data = 16'(phase_error);
            CODE:        read_data = {5'd0, code};
            PHASE:       read_data = {reference, phase_word};
            default:     read_data = '0;
        endcase
    end

endmodule
