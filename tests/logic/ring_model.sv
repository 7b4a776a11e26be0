// ============================================================================
// ring_model.sv   Behavioural ring, divider and TDC for logic benches
// ============================================================================

`timescale 1ps/1fs

module ring_model (
    input  logic       ckref,
    input  logic       dco_en,
    input  logic [4:0] md,
    input  logic       div_rst,
    input  logic [3:0] dtc,
    input  logic [3:0] span,
    output logic [15:0] th,
    output logic [4:0] cs,
    output logic [4:0] chs
);

    // ring and divider settings, set by the bench
    realtime period      = 250.0;   // ring period, ps
    realtime start_time  = 0.0;     // a rising edge of p0, ps
    realtime count_delay = 20.0;    // p0 rise to cnt change, ps
    realtime copy_delay  = 20.0;    // p4 rise to cnth change, ps
    realtime tdc_delay   = 40.0;    // ckref rise to TDC outputs, ps
    integer  start_count = 0;

    // dtc delay per code, ps: unit_first x ratio^span, or one TDC step over
    // sixteen when unit_first is 0
    realtime dtc_unit_first = 0.0;
    real     dtc_ratio      = 1.04;

    integer  count;
    integer  copy;
    integer  modulus;
    integer  count_index;
    integer  copy_index;

    function automatic integer decode_md(input logic [4:0] value);
        return (value === 5'd0 || $isunknown(value)) ? 32 : int'(value);
    endfunction

    // divider state set to start_count from the next ring edge on
    task automatic restart_divider();
        realtime now;
        now         = $realtime;
        count       = start_count;
        copy        = start_count;
        modulus     = decode_md(md);
        count_index = 0;
        copy_index  = 0;
        while (start_time + count_index * period + count_delay <= now)
            count_index = count_index + 1;
        while (start_time + (copy_index + 0.5) * period + copy_delay <= now)
            copy_index = copy_index + 1;
    endtask

    initial restart_divider();

    // A stopped ring makes no edges, so the divider and its copy hold while
    // the edges the bench placed pass by.
    task automatic skip_to(input realtime now);
        while (start_time + count_index * period + count_delay <= now)
            count_index = count_index + 1;
        while (start_time + (copy_index + 0.5) * period + copy_delay <= now)
            copy_index = copy_index + 1;
    endtask

    // ring events replayed in time order up to the sampling instant
    task automatic advance_to(input realtime now);
        realtime count_time;
        realtime copy_time;
        forever begin
            count_time = start_time + count_index * period + count_delay;
            copy_time  = start_time + (copy_index + 0.5) * period + copy_delay;
            if (count_time > now && copy_time > now)
                break;
            if (count_time <= copy_time) begin
                if (div_rst) begin
                    count = 0;
                end else if (count + 1 >= modulus) begin
                    count   = 0;
                    modulus = decode_md(md);
                end else begin
                    count = count + 1;
                end
                count_index = count_index + 1;
            end else begin
                copy       = count;
                copy_index = copy_index + 1;
            end
        end
    endtask

    function automatic logic [15:0] phases_at(input realtime now);
        real position;
        integer sixteenth;
        position  = (now - start_time) / period;
        position  = position - $floor(position);
        sixteenth = $rtoi($floor(position * 16.0));
        for (int i = 0; i < 16; i++)
            phases_at[i] = (((sixteenth - i + 16) % 16) < 8);
    endfunction

    initial begin
        th  = 16'h00ff;
        cs  = '0;
        chs = '0;
    end

    function automatic realtime dtc_delay();
        realtime unit;
        unit = (dtc_unit_first == 0.0) ? period / 256.0 : dtc_unit_first * (dtc_ratio ** int'(span));
        return $isunknown(dtc) ? 0.0 : unit * int'(dtc);
    endfunction

    always @(posedge ckref) begin
        realtime now;
        logic [15:0] sample_th;
        integer     sample_cs;
        integer     sample_chs;
        now = $realtime + dtc_delay();
        if (dco_en !== 1'b1) begin
            skip_to(now);
            sample_th = th;
        end else begin
            advance_to(now);
            sample_th = phases_at(now);
        end
        sample_cs  = count;
        sample_chs = copy;
        #(tdc_delay);
        th  = sample_th;
        cs  = 5'(sample_cs);
        chs = 5'(sample_chs);
    end

endmodule
