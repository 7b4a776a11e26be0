// ============================================================================
// dco_model.sv   Code-driven ring, divider and TDC for logic benches
// ============================================================================

`timescale 1ps/1fs

module dco_model (
    input  logic        ckref,
    input  logic        bias_en,
    input  logic        dco_en,
    input  logic [2:0]  wide,
    input  logic [3:0]  mid,
    input  logic [3:0]  narrow,
    input  logic [29:0] fctl,
    input  logic [14:0] dctl,
    input  logic [4:0]  md,
    input  logic        div_rst,
    input  logic [3:0]  dtc,
    input  logic [3:0]  span,
    output logic [15:0] th,
    output logic [4:0]  cs,
    output logic [4:0]  chs
);

    // frequency law of the behavioural oscillator, GHz, set by the bench
    real     f_wide0     = 2.2;
    real     wide_ratio  = 1.15;
    real     mid_step    = 0.03;
    real     narrow_step = 0.010;
    real     k_unit      = 0.125e-3;
    real     drift       = 0.0;     // added to every code, GHz
    real     fixed       = 0.0;     // frequency for every code when above 0, GHz
    bit      stopped     = 1'b0;

    realtime count_delay = 20.0;    // p0 rise to cnt change, ps
    realtime copy_delay  = 20.0;    // p4 rise to cnth change, ps
    realtime tdc_delay   = 40.0;    // ckref rise to TDC outputs, ps

    // dtc delay per code, ps: span_ps[span] / 16 when span_ps is set,
    // unit_first x ratio^span when unit_first is set, else one TDC step over
    // sixteen at the frequency in force
    realtime dtc_unit_first = 0.0;
    real     dtc_ratio      = 1.04;
    real     dtc_span_ps[16];
    bit      dtc_by_table   = 1'b0;

    // what the bench reads back
    real     frequency     = 0.0;   // GHz in force
    real     highest_m32   = 0.0;   // highest frequency while counting modulo 32
    real     highest       = 0.0;

    real     phase         = 0.37;  // cycles since time zero
    realtime last_time     = 0.0;
    longint  rises_done    = 0;
    integer  count         = 0;
    integer  modulus       = 32;

    function automatic integer decode_md(input logic [4:0] value);
        return (value === 5'd0 || $isunknown(value)) ? 32 : int'(value);
    endfunction

    function automatic integer loads();
        integer total;
        total = 0;
        for (int i = 0; i < 6; i++)
            for (int j = 0; j < 5; j++)
                total += (fctl[5 * i + j] === 1'b1) ? (1 << (i + j)) : 0;
        for (int k = 0; k < 3; k++)
            for (int j = 0; j < 5; j++)
                total += (dctl[5 * k + j] === 1'b1) ? (1 << j) : 0;
        return total;
    endfunction

    function automatic real law();
        if (stopped || dco_en !== 1'b1 || bias_en !== 1'b1)
            return 0.0;
        if (fixed > 0.0)
            return fixed;
        return f_wide0 * (wide_ratio ** int'(wide)) * (1.0 + mid_step * (int'(mid) - 8))
               + narrow_step * (int'(narrow) - 8) + k_unit * (loads() - 1023) + drift;
    endfunction

    // divider: every p0 rise up to a phase, modulus taken at the wrap
    task automatic rise_to(input real limit);
        while (rises_done + 1 <= limit) begin
            rises_done = rises_done + 1;
            if (div_rst === 1'b1) begin
                count = 0;
            end else if (count + 1 >= modulus) begin
                count   = 0;
                modulus = decode_md(md);
            end else begin
                count = count + 1;
            end
        end
    endtask

    function automatic logic [15:0] phases_at(input real position);
        integer sixteenth;
        position  = position - $floor(position);
        sixteenth = $rtoi($floor(position * 16.0));
        for (int i = 0; i < 16; i++)
            phases_at[i] = (((sixteenth - i + 16) % 16) < 8);
    endfunction

    initial begin
        th  = 16'h00ff;
        cs  = '0;
        chs = '0;
        rises_done = longint'($floor(phase));
    end

    function automatic real dtc_delay();
        real unit;
        if ($isunknown(dtc))
            return 0.0;
        if (dtc_by_table)
            unit = dtc_span_ps[span] / 16.0;
        else if (dtc_unit_first != 0.0)
            unit = dtc_unit_first * (dtc_ratio ** int'(span));
        else
            unit = (frequency > 0.0) ? 1.0e3 / (256.0 * frequency) : 0.0;
        return unit * int'(dtc);
    endfunction

    // sample, then take the codes that the same edge sets
    always @(posedge ckref) begin
        realtime     now;
        real         sample_phase;
        real         copy_limit;
        real         count_limit;
        logic [15:0] sample_th;
        integer      sample_cs;
        integer      sample_chs;

        now          = $realtime;
        phase        = phase + frequency * (now - last_time) * 1.0e-3;
        last_time    = now;
        sample_phase = phase + frequency * dtc_delay() * 1.0e-3;

        copy_limit  = $floor(sample_phase - frequency * copy_delay * 1.0e-3 - 0.5);
        count_limit = sample_phase - frequency * count_delay * 1.0e-3;
        if (copy_limit <= count_limit) begin
            rise_to(copy_limit);
            sample_chs = count;
            rise_to(count_limit);
            sample_cs = count;
        end else begin
            rise_to(count_limit);
            sample_cs  = count;
            sample_chs = count;
        end
        if (div_rst === 1'b1) begin
            count      = 0;
            sample_cs  = 0;
            sample_chs = 0;
        end
        sample_th = phases_at(sample_phase);

        #1;
        phase     = phase + frequency * ($realtime - last_time) * 1.0e-3;
        last_time = $realtime;
        frequency = law();
        if (frequency > highest)
            highest = frequency;
        if (decode_md(md) == 32 && frequency > highest_m32)
            highest_m32 = frequency;

        #(tdc_delay - 1.0);
        th  = sample_th;
        cs  = 5'(sample_cs);
        chs = 5'(sample_chs);
    end

endmodule
