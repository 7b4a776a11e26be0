* tdc_steps bench: sixteen TDC steps on the ring with its real loads, sampled through the dtc
* ============================================================================
* tdc_steps_tb.sp   TDC steps and phase positions near 4 GHz
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/divider.sp
.include ../spice/tdc.sp
.include ../spice/outbuf.sp
.include ../spice/ref_rx.sp
.include ../spice/dtc.sp

* ============================================================================
* Stimulus
* ============================================================================

* Codes near 4.0 GHz at each corner, from the DCO fits of tt, ss and ff,
* chosen by the corner's supply (0.700, 0.665 and 0.735 V).
.param wide    = {vdd < 0.68 ? 5 : (vdd > 0.72 ? 3 : 4)}
.param mid     = {vdd < 0.68 ? 7 : (vdd > 0.72 ? 8 : 7)}
.param narrow  = {vdd < 0.68 ? 4 : (vdd > 0.72 ? 4 : 5)}
.param fine    = 32
.param gain    = {vdd < 0.68 ? 18 : (vdd > 0.72 ? 12 : 16)}
.param dith    = 1
.param dtc_code  = 8
.param dtc_span  = 8

Vdd   vdd   0     {vdd}
Vtdc  vtdc  0     {vdd}

* reference through 100 ohm, 50 ps edges, rising at 3.7 ns inside the window
Vref  refs  0     pulse(0 {vdd} 3.7n 50p 50p 1.95n 4n)
Rref  refs  ref_in {100*rscale}

* ring enabled from the start, divider reset released at 1 ns
Vbias enbias 0    {vdd}
Vbyp  bypass 0    {vdd}
Ven   en    0     {vdd}
Vrst  rst   0     pwl(0 {vdd} 1n {vdd} 1.02n 0)
Vmd   md    0     0

* dtc codes, static
Vdc0  dc0   0     {vdd*(floor(dtc_code/1) - 2*floor(dtc_code/2))}
Vdc1  dc1   0     {vdd*(floor(dtc_code/2) - 2*floor(dtc_code/4))}
Vdc2  dc2   0     {vdd*(floor(dtc_code/4) - 2*floor(dtc_code/8))}
Vdc3  dc3   0     {vdd*(floor(dtc_code/8) - 2*floor(dtc_code/16))}
Vsc0  sc0   0     {vdd*(floor(dtc_span/1) - 2*floor(dtc_span/2))}
Vsc1  sc1   0     {vdd*(floor(dtc_span/2) - 2*floor(dtc_span/4))}
Vsc2  sc2   0     {vdd*(floor(dtc_span/4) - 2*floor(dtc_span/8))}
Vsc3  sc3   0     {vdd*(floor(dtc_span/8) - 2*floor(dtc_span/16))}

* logic outputs to the ring, decoded as the logic decodes them
Vw0    w0    0  {vdd*(floor((wide)/1) - 2*floor((wide)/2))}
Vw1    w1    0  {vdd*(floor((wide)/2) - 2*floor((wide)/4))}
Vw2    w2    0  {vdd*(floor((wide)/4) - 2*floor((wide)/8))}
Vm0    m0    0  {vdd*(floor((mid)/1) - 2*floor((mid)/2))}
Vm1    m1    0  {vdd*(floor((mid)/2) - 2*floor((mid)/4))}
Vm2    m2    0  {vdd*(floor((mid)/4) - 2*floor((mid)/8))}
Vm3    m3    0  {vdd*(floor((mid)/8) - 2*floor((mid)/16))}
Vn0    n0    0  {vdd*(floor((narrow)/1) - 2*floor((narrow)/2))}
Vn1    n1    0  {vdd*(floor((narrow)/2) - 2*floor((narrow)/4))}
Vn2    n2    0  {vdd*(floor((narrow)/4) - 2*floor((narrow)/8))}
Vn3    n3    0  {vdd*(floor((narrow)/8) - 2*floor((narrow)/16))}
Vf0    f0    0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((fine)/1) - 2*floor((fine)/2)) : 0)}
Vf1    f1    0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((fine)/1) - 2*floor((fine)/2)) : 0)}
Vf2    f2    0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((fine)/1) - 2*floor((fine)/2)) : 0)}
Vf3    f3    0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((fine)/1) - 2*floor((fine)/2)) : 0)}
Vf4    f4    0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((fine)/1) - 2*floor((fine)/2)) : 0)}
Vf5    f5    0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((fine)/2) - 2*floor((fine)/4)) : 0)}
Vf6    f6    0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((fine)/2) - 2*floor((fine)/4)) : 0)}
Vf7    f7    0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((fine)/2) - 2*floor((fine)/4)) : 0)}
Vf8    f8    0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((fine)/2) - 2*floor((fine)/4)) : 0)}
Vf9    f9    0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((fine)/2) - 2*floor((fine)/4)) : 0)}
Vf10   f10   0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((fine)/4) - 2*floor((fine)/8)) : 0)}
Vf11   f11   0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((fine)/4) - 2*floor((fine)/8)) : 0)}
Vf12   f12   0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((fine)/4) - 2*floor((fine)/8)) : 0)}
Vf13   f13   0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((fine)/4) - 2*floor((fine)/8)) : 0)}
Vf14   f14   0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((fine)/4) - 2*floor((fine)/8)) : 0)}
Vf15   f15   0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((fine)/8) - 2*floor((fine)/16)) : 0)}
Vf16   f16   0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((fine)/8) - 2*floor((fine)/16)) : 0)}
Vf17   f17   0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((fine)/8) - 2*floor((fine)/16)) : 0)}
Vf18   f18   0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((fine)/8) - 2*floor((fine)/16)) : 0)}
Vf19   f19   0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((fine)/8) - 2*floor((fine)/16)) : 0)}
Vf20   f20   0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((fine)/16) - 2*floor((fine)/32)) : 0)}
Vf21   f21   0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((fine)/16) - 2*floor((fine)/32)) : 0)}
Vf22   f22   0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((fine)/16) - 2*floor((fine)/32)) : 0)}
Vf23   f23   0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((fine)/16) - 2*floor((fine)/32)) : 0)}
Vf24   f24   0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((fine)/16) - 2*floor((fine)/32)) : 0)}
Vf25   f25   0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((fine)/32) - 2*floor((fine)/64)) : 1)}
Vf26   f26   0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((fine)/32) - 2*floor((fine)/64)) : 1)}
Vf27   f27   0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((fine)/32) - 2*floor((fine)/64)) : 1)}
Vf28   f28   0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((fine)/32) - 2*floor((fine)/64)) : 1)}
Vf29   f29   0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((fine)/32) - 2*floor((fine)/64)) : 1)}
Vd0    d0    0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((dith)/1) - 2*floor((dith)/2)) : 1)}
Vd1    d1    0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((dith)/1) - 2*floor((dith)/2)) : 1)}
Vd2    d2    0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((dith)/1) - 2*floor((dith)/2)) : 1)}
Vd3    d3    0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((dith)/1) - 2*floor((dith)/2)) : 1)}
Vd4    d4    0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((dith)/1) - 2*floor((dith)/2)) : 1)}
Vd5    d5    0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((dith)/2) - 2*floor((dith)/4)) : 0)}
Vd6    d6    0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((dith)/2) - 2*floor((dith)/4)) : 0)}
Vd7    d7    0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((dith)/2) - 2*floor((dith)/4)) : 0)}
Vd8    d8    0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((dith)/2) - 2*floor((dith)/4)) : 0)}
Vd9    d9    0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((dith)/2) - 2*floor((dith)/4)) : 0)}
Vd10   d10   0  {vdd*((floor((gain)/1) - 2*floor((gain)/2)) > 0.5 ? (floor((dith)/4) - 2*floor((dith)/8)) : 0)}
Vd11   d11   0  {vdd*((floor((gain)/2) - 2*floor((gain)/4)) > 0.5 ? (floor((dith)/4) - 2*floor((dith)/8)) : 0)}
Vd12   d12   0  {vdd*((floor((gain)/4) - 2*floor((gain)/8)) > 0.5 ? (floor((dith)/4) - 2*floor((dith)/8)) : 0)}
Vd13   d13   0  {vdd*((floor((gain)/8) - 2*floor((gain)/16)) > 0.5 ? (floor((dith)/4) - 2*floor((dith)/8)) : 0)}
Vd14   d14   0  {vdd*((floor((gain)/16) - 2*floor((gain)/32)) > 0.5 ? (floor((dith)/4) - 2*floor((dith)/8)) : 0)}

* ============================================================================
* Ring, TDC and the ring's other loads
* ============================================================================

* The first analysis solves the header bias alone (bias_alone = 1), because
* the operating point of the whole deck fails on a singular matrix.
.param bias_alone = 0

X2    enbias bypass vbp vdd 0 header_bias

* Maximum step, 1.5 ps at ff, where 2 ps collapsed at 0.9 ns, and 2 ps
* elsewhere, read by the control section as a voltage in ps.
.param step_ps = {vdd > 0.72 ? 1.5 : 2}
Vstep stepv 0     {step_ps}

.if (bias_alone > 0.5)

* One sampler alone with its clock low, for the input level at which its
* master turns (0.38 V at tt, against 0.35 V for half the supply).
Vsd   sd    0     {vdd/2}
Xsth  sd 0 sq vdd 0 tdc_sampler

.endif

.if (bias_alone < 0.5)

Xrx   ref_in ckref vdd 0 ref_rx
Xdtc  ckref dc0 dc1 dc2 dc3 sc0 sc1 sc2 sc3 cks vdd 0 dtc
X1    cks p0 p1 p2 p3 p4 p5 p6 p7 dcnt0 dcnt1 dcnt2 dcnt3 dcnt4
+     dcnth0 dcnth1 dcnth2 dcnth3 dcnth4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+     cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vtdc 0 tdc
X3    en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+     p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco
X4    p0 p4 md md md md md rst dcnt0 dcnt1 dcnt2 dcnt3 dcnt4
+     dcnth0 dcnth1 dcnth2 dcnth3 dcnth4 ckdiv vdd 0 divider
X5    p0 p4 clk_out vdd 0 outbuf
Cspine clk_out 0  {30f*cscale}

* logic clock pin and the retiming flops' D pins (DFFHQNx1_ASAP7_75t_R, 0.56 fF)
Clck   ckref  0     {1f*cscale}
Clth0  th0    0     {0.56e-15*cscale}
Clth1  th1    0     {0.56e-15*cscale}
Clth2  th2    0     {0.56e-15*cscale}
Clth3  th3    0     {0.56e-15*cscale}
Clth4  th4    0     {0.56e-15*cscale}
Clth5  th5    0     {0.56e-15*cscale}
Clth6  th6    0     {0.56e-15*cscale}
Clth7  th7    0     {0.56e-15*cscale}
Clth8  th8    0     {0.56e-15*cscale}
Clth9  th9    0     {0.56e-15*cscale}
Clth10 th10   0     {0.56e-15*cscale}
Clth11 th11   0     {0.56e-15*cscale}
Clth12 th12   0     {0.56e-15*cscale}
Clth13 th13   0     {0.56e-15*cscale}
Clth14 th14   0     {0.56e-15*cscale}
Clth15 th15   0     {0.56e-15*cscale}
Clcs0  cs0    0     {0.56e-15*cscale}
Clcs1  cs1    0     {0.56e-15*cscale}
Clcs2  cs2    0     {0.56e-15*cscale}
Clcs3  cs3    0     {0.56e-15*cscale}
Clcs4  cs4    0     {0.56e-15*cscale}
Clchs0 chs0   0     {0.56e-15*cscale}
Clchs1 chs1   0     {0.56e-15*cscale}
Clchs2 chs2   0     {0.56e-15*cscale}
Clchs3 chs3   0     {0.56e-15*cscale}
Clchs4 chs4   0     {0.56e-15*cscale}
Cdv    ckdiv  0     {0.56e-15*cscale}

.endif

* bias at its operating point, replaced before the transient
.param bias_vbp = 0
.param bias_vbd = 0
.param bias_g1  = 0
.param bias_pc  = 0
.param bias_s2  = 0
.param bias_hd  = 0
.param bias_sx  = 0
.param bias_cd  = 0
.param bias_cf  = 0
.param bias_cg  = 0
.param bias_cn  = 0
.param bias_enx = 0
.param bias_byx = 0
.ic v(vdd)={vdd} v(vbp)={bias_vbp} v(x2.vbd)={bias_vbd} v(x2.g1)={bias_g1}
+   v(x2.pc)={bias_pc} v(x2.s2)={bias_s2} v(x2.hd)={bias_hd} v(x2.sx)={bias_sx}
+   v(x2.cd)={bias_cd} v(x2.cf)={bias_cf} v(x2.cg)={bias_cg} v(x2.cn)={bias_cn}
+   v(x2.enx)={bias_enx} v(x2.byx)={bias_byx}

.if (bias_alone < 0.5)
* ring started unbalanced, one node of each inverting pair high
.ic v(x3.x0)={0.7*vdd} v(x3.xb1)={0.7*vdd} v(x3.x2)={0.7*vdd} v(x3.xb3)={0.7*vdd}
.endif

* KLU and trap with light damping; steps of 2 ps or less, as on every ring deck
.option klu xmu=0.4

.control
set num_threads=1

* ============================================================================
* Header bias operating point
* ============================================================================

alterparam bias_alone = 1
reset
op
let step_max = v(stepv) * 1e-12
set step_max = "$&step_max"
let level = v(vbp)
alterparam bias_vbp = $&level
foreach node vbd g1 pc s2 hd sx cd cf cg cn enx byx
  let level = v(x2.$node)
  alterparam bias_$node = $&level
end
dc vsd 0 0.7 1m
let vhalf = v(vdd)[0] / 2
meas dc vth when v(xsth.x)=$&vhalf
set sampler_threshold = "$&vth"
alterparam bias_alone = 0

* ============================================================================
* Ring near 4 GHz, steps over four cycles from 3.5 ns
* ============================================================================

* 5.0 ns leaves room for the period count (eight rises from 2.5 ns) at a ring
* a little under 4 GHz that starts late
rusage time
reset
tran $step_max 5.0n 0 $step_max uic
let vh = v(vdd)[length(time)-1] / 2
meas tran tfirst when v(p0)=$&vh rise=1 td=2.5n
meas tran tlast when v(p0)=$&vh rise=9 td=2.5n
let period = (tlast - tfirst) / 8
let ring_ghz = 1e-9 / period

* Each interpolated phase is timed where the samplers' masters turn, and
* again at half the supply for comparison.
let tphase = vector(64)
let thalf = vector(64)
let c = 0
while c lt 4
  let r = c + 1
  let k = 0
  while k lt 16
    meas tran tk when v(x1.phase$&k)=$sampler_threshold rise=$&r td=3.5n
    let tphase[16*c+k] = tk
    meas tran tk when v(x1.phase$&k)=$&vh rise=$&r td=3.5n
    let thalf[16*c+k] = tk
    let k = k + 1
  end
  let c = c + 1
end

* step from each phase to the next and position against phase 0, folded into
* one ring period and averaged over the four cycles
let steps = vector(16)
let halves = vector(16)
let k = 0
while k lt 16
  let step = 0
  let half = 0
  let position = 0
  let c = 0
  while c lt 4
    let kn = k + 1 - 16 * floor((k + 1) / 16)
    let d = tphase[16*c+kn] - tphase[16*c+k]
    let step = step + d - period * floor(d / period)
    let d = thalf[16*c+kn] - thalf[16*c+k]
    let half = half + d - period * floor(d / period)
    let d = tphase[16*c+k] - tphase[16*c]
    let position = position + d - period * floor(d / period)
    let c = c + 1
  end
  let steps[k] = step / 4
  let halves[k] = half / 4
  let step_ps = steps[k] * 1e12
  let ui = position / 4 / period
  echo tdc_step_ps_$&k = $&step_ps
  echo tdc_phase_ui_$&k = $&ui
  let k = k + 1
end
let largest = steps[0]
let smallest = steps[0]
let k = 1
while k lt 16
  if steps[k] gt largest
    let largest = steps[k]
  end
  if steps[k] lt smallest
    let smallest = steps[k]
  end
  let k = k + 1
end
* ring steps, p(k) to p(k+1), for comparison with the sixteen
let k = 0
while k lt 8
  let kn = k + 1 - 8 * floor((k + 1) / 8)
  let step = 0
  let c = 0
  while c lt 4
    let r = c + 1
    meas tran ta when v(p$&k)=$&vh rise=$&r td=3.5n
    meas tran tb when v(p$&kn)=$&vh rise=$&r td=3.5n
    let d = tb - ta
    let step = step + d - period * floor(d / period)
    let c = c + 1
  end
  let step_ps = step / 4 * 1e12
  echo tdc_ring_step_ps_$&k = $&step_ps
  let k = k + 1
end

let half_spread_pct = 100 * (vecmax(halves) - vecmin(halves)) / mean(halves)
let mean_step = mean(steps)
let spread_pct = 100 * (largest - smallest) / mean_step
let largest_ps = largest * 1e12
let smallest_ps = smallest * 1e12
let mean_ps = mean_step * 1e12

* the code sampled at the reference edge through the dtc, read 0.9 ns after it
meas tran tcks when v(cks)=$&vh rise=1 td=3.6n
meas tran tck when v(ckref)=$&vh rise=1 td=3.6n
let dtc_ps = (tcks - tck) * 1e12
let edges = 0
let fraction = -1
let word = 0
let k = 0
while k lt 16
  let kn = k + 1 - 16 * floor((k + 1) / 16)
  meas tran bk find v(th$&k) at=4.6n
  meas tran bn find v(th$&kn) at=4.6n
  if bk gt vh
    let word = word + 2^k
    if bn lt vh
      let edges = edges + 1
      let fraction = k
    end
  end
  let k = k + 1
end

* ============================================================================
* Figures
* ============================================================================

echo tdc_ring_ghz = $&ring_ghz
echo tdc_ring_ghz_hand = 4.0
echo tdc_step_mean_ps = $&mean_ps
echo tdc_step_mean_ps_hand = 15.6
echo tdc_step_largest_ps = $&largest_ps
echo tdc_step_smallest_ps = $&smallest_ps
echo tdc_step_spread_pct = $&spread_pct
echo tdc_step_spread_pct_hand = 6
echo tdc_step_spread_half_supply_pct = $&half_spread_pct
echo tdc_sampler_threshold_v = $sampler_threshold
echo tdc_dtc_delay_ps = $&dtc_ps
echo tdc_sampled_word = $&word
echo tdc_sampled_fraction = $&fraction
echo tdc_sampled_edges = $&edges
echo tdc_sampled_edges_hand = 1
rusage time
.endc

.end
