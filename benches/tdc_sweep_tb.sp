* tdc sweep bench: reference edges sliding 5 ps an edge across the ring period

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/divider.sp
.include ../spice/tdc.sp
.include ../spice/outbuf.sp

* ============================================================================
* Ring codes and reference
* ============================================================================

* codes near 4 GHz at tt; the period is measured first, then the reference
* period is set to exactly four ring cycles plus tslide. The bias starts at
* its operating point and the ring runs from the start, so the period is
* taken from 6 ns and the reference starts at 8 ns. Over the sweep the period
* averages about 0.15 ps more than that reading, as the bias settles, so 66
* edges at a nominal 5 ps cover a little more than one ring cycle.
.param wide   = 4
.param mid    = 8
.param narrow = 8
.param fine   = 32
.param gain   = 16
.param dith   = 1
.param tring  = 250p
.param tslide = 5p
.param tref   = {4*tring + tslide}
.param tstart = 8n

Vdd   vdd   0     {vdd}
Vbias enbias 0    {vdd}
Vbyp  bypass 0    {vdd}
Ven   en    0     {vdd}
Vrst  rst   0     pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vmd   md    0     0

* reference through 100 ohm, 50 ps edges
Vref  refs  0     pulse(0 {vdd} {tstart} 50p 50p {tref/2-50p} {tref})
Rref  refs  ckref 100

* logic outputs to the ring, fine x gain matrix and dithered cells decoded
* as the logic decodes them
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
* Ring, divider, TDC and output buffer
* ============================================================================

X1    enbias bypass vbp vdd 0 header_bias
X2    en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+     p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco
X3    p0 p4 md md md md md rst cnt0 cnt1 cnt2 cnt3 cnt4
+     cnth0 cnth1 cnth2 cnth3 cnth4 ckdiv vdd 0 divider
X4    ckref p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
+     cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2 th3 th4 th5 th6 th7
+     th8 th9 th10 th11 th12 th13 th14 th15
+     cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vdd 0 tdc

X5    p0 p4 clk_out vdd 0 outbuf
Cspine clk_out 0  {30f*cscale}

* retiming flop D pins (DFFHQNx1_ASAP7_75t_R, 0.56 fF in its TT Liberty)
Clth0  th0   0     {0.56e-15*cscale}
Clth1  th1   0     {0.56e-15*cscale}
Clth2  th2   0     {0.56e-15*cscale}
Clth3  th3   0     {0.56e-15*cscale}
Clth4  th4   0     {0.56e-15*cscale}
Clth5  th5   0     {0.56e-15*cscale}
Clth6  th6   0     {0.56e-15*cscale}
Clth7  th7   0     {0.56e-15*cscale}
Clth8  th8   0     {0.56e-15*cscale}
Clth9  th9   0     {0.56e-15*cscale}
Clth10 th10  0     {0.56e-15*cscale}
Clth11 th11  0     {0.56e-15*cscale}
Clth12 th12  0     {0.56e-15*cscale}
Clth13 th13  0     {0.56e-15*cscale}
Clth14 th14  0     {0.56e-15*cscale}
Clth15 th15  0     {0.56e-15*cscale}
Clcs0  cs0   0     {0.56e-15*cscale}
Clcs1  cs1   0     {0.56e-15*cscale}
Clcs2  cs2   0     {0.56e-15*cscale}
Clcs3  cs3   0     {0.56e-15*cscale}
Clcs4  cs4   0     {0.56e-15*cscale}
Clchs0 chs0  0     {0.56e-15*cscale}
Clchs1 chs1  0     {0.56e-15*cscale}
Clchs2 chs2  0     {0.56e-15*cscale}
Clchs3 chs3  0     {0.56e-15*cscale}
Clchs4 chs4  0     {0.56e-15*cscale}
Cdv   ckdiv 0     {0.56e-15*cscale}

* bias at its operating point
* The header bias holds vbp on a 70 pF filter, which takes 0.3 to 1.2 us to
* charge from zero, so its nodes start at the operating point of header_bias
* alone (schematic, op runs of 2026-12-21 at tt, ss, ff and ff at 0.665 V
* and 125 C). The corner is told apart by vdd and cscale.
.param bias_vbp  = {cscale < 0.9 ? (vdd < 0.7 ? 0.28365 : 0.38252) : (cscale > 1.1 ? 0.24131 : 0.34734)}
.param bias_g1   = {cscale < 0.9 ? (vdd < 0.7 ? 0.33172 : 0.33022) : (cscale > 1.1 ? 0.34958 : 0.33843)}
.param bias_pc   = {cscale < 0.9 ? (vdd < 0.7 ? 0.35678 : 0.39973) : (cscale > 1.1 ? 0.34973 : 0.3738)}
.param bias_s2   = {cscale < 0.9 ? (vdd < 0.7 ? 0.084515 : 0.051359) : (cscale > 1.1 ? 0.086035 : 0.064966)}
.param bias_hd   = {cscale < 0.9 ? (vdd < 0.7 ? 0.56651 : 0.49997) : (cscale > 1.1 ? 0.58281 : 0.53337)}
.param bias_sx   = {cscale < 0.9 ? (vdd < 0.7 ? 0.63652 : 0.66318) : (cscale > 1.1 ? 0.63991 : 0.66265)}
.ic v(vdd)={vdd} v(vbp)={bias_vbp} v(x1.vbd)={bias_vbp} v(x1.g1)={bias_g1}
+   v(x1.pc)={bias_pc} v(x1.s2)={bias_s2} v(x1.hd)={bias_hd} v(x1.sx)={bias_sx}
+   v(x1.enx)={vdd} v(x1.byx)={vdd}

* ring started unbalanced
* Released from its disabled state at ff, 0.665 V and 125 C, with the bias
* already settled, the ring stayed in its common-mode latch state (schematic,
* divider_ring at the highest code, 2026-12-21). It is enabled from the start
* with one node of each inverting pair set high.
.ic v(x2.x0)={0.7*vdd} v(x2.xb1)={0.7*vdd} v(x2.x2)={0.7*vdd} v(x2.xb3)={0.7*vdd}

* KLU and trap with light damping, set here because reset drops options given
* in .control. Steps are held to 2 ps or less: at 4 and 5 ps the transient
* stalls now and then with a timestep of 1e-23 s, at ff and on the ring decks.
.option klu xmu=0.4

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* ============================================================================
* Ring period, over 16 cycles from 6 ns
* ============================================================================

tran 2p 12n 0 2p uic
let vh = v(vdd)[length(time)-1] / 2
meas tran tfirst when v(p0)=$&vh rise=1 td=6n
meas tran tlast when v(p0)=$&vh rise=17 td=6n
let period = (tlast - tfirst) / 16
let fring_ghz = 1e-9 / period
set tring = "$&period"
set fring = "$&fring_ghz"

* count delay against the phase that clocks it, at the divider inputs, and
* the path from a ring phase to the sampled phase
meas tran tp0 when v(p0)=$&vh rise=1 td=8n
meas tran tc0 when v(cnt0)=$&vh cross=1 td=tp0
meas tran tp4 when v(p4)=$&vh rise=1 td=8n
meas tran th0 when v(cnth0)=$&vh cross=1 td=tp4
meas tran tph0 when v(x4.phase0)=$&vh rise=1 td=tp0
let cnt_delay_ps = (tc0 - tp0) * 1e12
let cnth_delay_ps = (th0 - tp4) * 1e12
let phase_path_ps = (tph0 - tp0) * 1e12
let cnt_offset_ps = cnt_delay_ps - phase_path_ps
let cnth_offset_ps = cnth_delay_ps - phase_path_ps
set cnt_delay = "$&cnt_delay_ps"
set cnth_delay = "$&cnth_delay_ps"
set phase_path = "$&phase_path_ps"
set cnt_offset = "$&cnt_offset_ps"
set cnth_offset = "$&cnth_offset_ps"

* ============================================================================
* Sweep, 66 reference edges
* ============================================================================

setplot const
alterparam tring = $tring
reset
let tref = 4 * $tring + 5e-12
let tstop = 8e-9 + 66 * tref
tran 2p $&tstop 0 2p uic
linearize v(vdd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(th15) v(cs0) v(cs1) v(cs2) v(cs3) v(cs4) v(chs0) v(chs1) v(chs2) v(chs3) v(chs4)
let vh = v(vdd)[length(time)-1] / 2
let thc = (v(th0) gt vh) + 2*(v(th1) gt vh) + 4*(v(th2) gt vh) + 8*(v(th3) gt vh)
let thc = thc + 16*(v(th4) gt vh) + 32*(v(th5) gt vh) + 64*(v(th6) gt vh) + 128*(v(th7) gt vh)
let thc = thc + 256*(v(th8) gt vh) + 512*(v(th9) gt vh) + 1024*(v(th10) gt vh) + 2048*(v(th11) gt vh)
let thc = thc + 4096*(v(th12) gt vh) + 8192*(v(th13) gt vh) + 16384*(v(th14) gt vh) + 32768*(v(th15) gt vh)
let csc = (v(cs0) gt vh) + 2*(v(cs1) gt vh) + 4*(v(cs2) gt vh) + 8*(v(cs3) gt vh) + 16*(v(cs4) gt vh)
let chc = (v(chs0) gt vh) + 2*(v(chs1) gt vh) + 4*(v(chs2) gt vh) + 8*(v(chs3) gt vh) + 16*(v(chs4) gt vh)

* codes 25 ps before the reference falls, where the logic retimes them
let e = 0
while e lt 66
  let idx = floor((8e-9 + e * tref + tref / 2 - 25e-12) / 2e-12 + 0.5)
  let a1 = thc[idx]
  let a2 = csc[idx]
  let a3 = chc[idx]
  echo sweep $&e $&a1 $&a2 $&a3
  let e = e + 1
end

echo ring_ghz = $fring
echo ring_ghz_hand = 4
echo cnt_delay_ps = $cnt_delay
echo cnth_delay_ps = $cnth_delay
echo phase_path_ps = $phase_path
echo cnt_offset_ps = $cnt_offset
echo cnth_offset_ps = $cnth_offset
echo count_offset_ps_limit = 47
rusage all
.endc

.end
