* tdc_window bench: when the TDC samples are valid and when they are lost
* ============================================================================
* tdc_window_tb.sp   TDC sample window seen by the logic's retiming flops
* ============================================================================

.include corner.inc
.include ../spice/ref_rx.sp
.include ../spice/dtc.sp
.include ../spice/tdc.sp

* kit inverter at the dtc's code inputs, written with N devices for the OSDI models
.subckt INVx1_ASAP7_75t_R vss vdd a y
Nn    y    a    vss  vss  nmos_rvt  l=20n  nfin=3
Np    y    a    vdd  vdd  pmos_rvt  l=20n  nfin=3
.ends INVx1_ASAP7_75t_R

* ============================================================================
* Stimulus
* ============================================================================

Vdd   vdd   0     {vdd}

* reference through 100 ohm, 50 ps edges, rising at 1, 5, 9 and 13 ns
Vref  refs  0     pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Rref  refs  ref_in {100*rscale}
Xrx   ref_in ckref vdd 0 ref_rx

* every dither and span bit at code, 0 for the shortest delay, 1 for the longest
Vcode dcode 0     {vdd*code}
Xdtc  ckref dcode dcode dcode dcode dcode dcode dcode dcode cks vdd 0 dtc

* The count inputs toggle midway between samples, so cs0 changes at every
* sample. The ring phases are held low, because only the clock path matters.
Vcnt  cnt   0     pulse(0 {vdd} 3n 15p 15p 3.985n 8n)
Vph   ph    0     0
X1    cks ph ph ph ph ph ph ph ph cnt cnt cnt cnt cnt cnt cnt cnt cnt cnt
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vdd 0 tdc
Cff   cs0   0     0.56f

* ============================================================================
* Measurement
* ============================================================================

.control
tran 1p 12n 0 2p uic
let half = v(vdd)[0] / 2

* rising edge at 9 ns, sample after it
meas tran t_rise   when v(ckref)=$&half rise=1 td=8.5n
meas tran t_sample when v(cs0)=$&half cross=1 td=8.9n

* falling edge at 11 ns, the samplers' own clock after it
meas tran t_fall   when v(ckref)=$&half fall=1 td=10.5n
meas tran t_lost   when v(x1.ck)=$&half fall=1 td=10.5n

let sample_valid_ps = (t_sample - t_rise) * 1e12
let sample_lost_ps  = (t_lost - t_fall) * 1e12
echo tdc_sample_valid_ps = $&sample_valid_ps
echo tdc_sample_lost_ps = $&sample_lost_ps
.endc

.end
