// ============================================================================
// sequencer.sv   Divider modulus, ring enable, loop close and restart
// ============================================================================

module sequencer #(
    parameter int         RESTART_WAIT  = 8,
    parameter logic [4:0] MD_RESET      = 5'd0,
    parameter logic       DIV_RST_RESET = 1'b1,
    parameter logic       DCO_EN_RESET  = 1'b0
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       dco_enable,
    input  logic       divider_reset,
    input  logic       lock_modulus,
    input  logic       loop_close,
    input  logic [4:0] n_value,
    output logic [4:0] md,
    output logic       div_rst,
    output logic       dco_en,
    output logic [5:0] modulus,
    output logic       closed,
    output logic       restart,
    output logic       waiting
);

    localparam int WAIT_BITS = $clog2(RESTART_WAIT + 1);

    logic [5:0]           modulus_next;
    logic [4:0]           md_next;
    logic                 setup_change;
    logic [WAIT_BITS-1:0] settle_q;
    logic                 settled;
    logic                 closed_q;

    // modulus: 2N in lock, 32 (coded 0) otherwise
    assign modulus_next = lock_modulus ? {n_value, 1'b0} : 6'd32;
    assign md_next      = modulus_next[4:0];
    assign setup_change = (md_next != md) || (divider_reset != div_rst) || (dco_enable != dco_en);

    assign modulus = (md == 5'd0) ? 6'd32 : {1'b0, md};

    // The divider takes a new modulus only at its own wrap, up to 32 ring
    // cycles later, so a restart waits RESTART_WAIT reference cycles after
    // any change of modulus, divider reset or ring enable.
    assign settled = (settle_q == WAIT_BITS'(RESTART_WAIT));
    assign closed  = loop_close && !setup_change && (closed_q || settled);
    assign restart = closed && !closed_q;
    assign waiting = loop_close && !closed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            md       <= MD_RESET;
            div_rst  <= DIV_RST_RESET;
            dco_en   <= DCO_EN_RESET;
            settle_q <= '0;
            closed_q <= 1'b0;
        end else begin
            md       <= md_next;
            div_rst  <= divider_reset;
            dco_en   <= dco_enable;
            closed_q <= closed;
            if (setup_change)
                settle_q <= '0;
            else if (!settled)
                settle_q <= settle_q + 1'b1;
        end
    end

endmodule
