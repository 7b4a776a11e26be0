* ============================================================================
* outbuf_tb.sp   Output buffer swing, edges, duty, power at 4 GHz
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/outbuf.sp

* ----------------------------------------------------------------------------
* Phase pair, 4 GHz through 100 ohm, 15 ps edges
* ----------------------------------------------------------------------------

Vp0    s0     0    pulse(0 {vdd} 20p 15p 15p 110p 250p)
Vp4    s4     0    pulse({vdd} 0 20p 15p 15p 110p 250p)
Rp0    s0     p0   {100*rscale}
Rp4    s4     p4   {100*rscale}
Vdd    vdd    0    {vdd}

* ----------------------------------------------------------------------------
* Buffer and clock spine
* ----------------------------------------------------------------------------

Xbuf   p0     p4   clk_out  vdd  0  outbuf
Cspine clk_out 0   {30f*cscale}

* ----------------------------------------------------------------------------
* Transient, ten cycles, measured over the last four
* ----------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
tran 1p 2.52n 0 2p

let v50 = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
meas tran out_max max v(clk_out) from=1.52n to=2.52n
meas tran out_min min v(clk_out) from=1.52n to=2.52n
meas tran delay_rise trig v(p0) val=$&v50 rise=7 targ v(clk_out) val=$&v50 rise=7
meas tran delay_fall trig v(p0) val=$&v50 fall=7 targ v(clk_out) val=$&v50 fall=7
meas tran t_rise trig v(clk_out) val=$&v20 rise=7 targ v(clk_out) val=$&v80 rise=7
meas tran t_fall trig v(clk_out) val=$&v80 fall=7 targ v(clk_out) val=$&v20 fall=7
meas tran t_high trig v(clk_out) val=$&v50 rise=7 targ v(clk_out) val=$&v50 fall=7
meas tran t_period trig v(clk_out) val=$&v50 rise=7 targ v(clk_out) val=$&v50 rise=8
meas tran i_avg avg i(vdd) from=1.52n to=2.52n

* Charge drawn from the p0 source over its rising edges, per edge and volt,
* gives the switched input capacitance, Miller charge included
meas tran q_p0 integ i(vp0) from=1.52n to=1.645n

let swing_mv = (out_max-out_min)*1000
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let duty_pct = 100*t_high/t_period
let freq_ghz = 1e-9/t_period
let power_uw = -i_avg*v(vdd)[0]*1e6
let cin_ff = -q_p0/v(vdd)[0]*1e15
echo swing_mv = $&swing_mv
echo swing_mv_hand = 700
echo delay_rise_ps = $&delay_rise_ps
echo delay_rise_ps_hand = 32
echo delay_fall_ps = $&delay_fall_ps
echo delay_fall_ps_hand = 32
echo rise_ps = $&rise_ps
echo rise_ps_hand = 19
echo fall_ps = $&fall_ps
echo fall_ps_hand = 15
echo duty_pct = $&duty_pct
echo duty_pct_hand = 50
echo freq_ghz = $&freq_ghz
echo power_uw = $&power_uw
echo power_uw_hand = 75
echo power_budget_uw = 1000
echo cin_ff = $&cin_ff
echo cin_ff_hand = 0.22
rusage time
.endc

.end
