* ============================================================================
* ref_rx_tb.sp   Reference receiver delay, edges, duty, power, jitter
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ref_rx.sp

* ----------------------------------------------------------------------------
* Stimulus, 250 MHz through 100 ohm, 50 ps edges
* ----------------------------------------------------------------------------

Vsrc   src    0    pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
Rsrc   src    ref_in  {100*rscale}
Vdd    vdd    0    {vdd}

* ----------------------------------------------------------------------------
* Receiver and load
* ----------------------------------------------------------------------------

* Load: 18 sampler clock pins of 6 fins at 60 aF (6.5 fF), the logic clock
* pin (1 fF) and the spine wire (2.5 fF). The tdc block buffers ckref with a
* 2-fin inverter of its own, so 10 fF is the bound for an unbuffered spine.
Xrx    ref_in  ckref  vdd  0  ref_rx
Cload  ckref   0      {10f*cscale}

* Second copy for the noise run. It sits at 0 V during the transient,
* because held at its trip point it costs 20 Newton iterations a step at ss.
Vtrip  trip   0    dc 0 ac 1
Rtrip  trip   nin  {100*rscale}
Vddn   vddn   0    {vdd}
Xnoise nin    nout  vddn  0  ref_rx
Cnoise nout   0     {10f*cscale}

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
tran 1p 12.5n 0 2p

let v50 = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
meas tran delay_rise trig v(src) val=$&v50 rise=2 targ v(ckref) val=$&v50 rise=2
meas tran delay_fall trig v(src) val=$&v50 fall=2 targ v(ckref) val=$&v50 fall=2
meas tran t_rise trig v(ckref) val=$&v20 rise=2 targ v(ckref) val=$&v80 rise=2
meas tran t_fall trig v(ckref) val=$&v80 fall=2 targ v(ckref) val=$&v20 fall=2
meas tran t_high trig v(ckref) val=$&v50 rise=2 targ v(ckref) val=$&v50 fall=2
meas tran t_period trig v(ckref) val=$&v50 rise=2 targ v(ckref) val=$&v50 rise=3
meas tran i_avg avg i(vdd) from=4.5n to=12.5n
let v40 = 0.4*v(vdd)[0]
let v60 = 0.6*v(vdd)[0]
meas tran t_slew trig v(ref_in) val=$&v40 rise=2 targ v(ref_in) val=$&v60 rise=2

let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let duty_pct = 100*t_high/t_period
let power_uw = -i_avg*v(vdd)[0]*1e6
echo delay_rise_ps = $&delay_rise_ps
echo delay_rise_ps_hand = 20
echo delay_fall_ps = $&delay_fall_ps
echo delay_fall_ps_hand = 20
echo rise_ps = $&rise_ps
echo rise_ps_hand = 13
echo fall_ps = $&fall_ps
echo fall_ps_hand = 11
echo duty_pct = $&duty_pct
echo duty_pct_hand = 50
echo power_uw = $&power_uw
echo power_uw_hand = 1.6
echo power_budget_uw = 300

* ----------------------------------------------------------------------------
* Noise at the trip point (estimate)
* ----------------------------------------------------------------------------

* The input stage is biased at its trip point, and its input-referred noise
* (source resistor included) from 1 kHz to 10 GHz, the noise bandwidth of a
* 50 ps edge, is divided by the input slew. Time jitter passes the loop
* unchanged in band, and the N-fold product is printed as the worst reading.

* KLU is not used here because it breaks .noise
let slew = 0.2*v(vdd)[0]/t_slew
set slew_v_per_s = $&slew
set half = $&v50
dc vtrip 0.2 0.5 0.5m
meas dc v_trip when v(xnoise.mid)=$half
alter vtrip dc = $&v_trip
noise v(xnoise.mid) vtrip dec 20 1k 10g
setplot noise2
let in_uv = inoise_total*1e6
let jitter_fs = inoise_total/$slew_v_per_s*1e15
let jitter_n_fs = 16*jitter_fs
echo noise_in_uv_est = $&in_uv
echo noise_in_uv_est_hand = 575
echo jitter_fs_est = $&jitter_fs
echo jitter_fs_est_hand = 41
echo jitter_n16_fs_est = $&jitter_n_fs
echo jitter_budget_fs = 1000

rusage time
.endc

.end
