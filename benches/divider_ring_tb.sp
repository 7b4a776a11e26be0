* divider and tdc driven by the ring, at its lowest wide code unless the codes are set
* ============================================================================
* divider_ring_tb.sp  Divider and TDC counting the running ring
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/divider.sp
.include ../spice/tdc.sp
.include ../spice/outbuf.sp

* ============================================================================
* Ring codes and reference
* ============================================================================

* lowest wide code, the lowest ring supply and the slowest phase edges; the
* reference steps two cycles, three sixteenths and 2 ps per edge, so twelve
* edges visit twelve sixteenths. The bias starts at its operating point and
* the ring is released from its disabled state at 1 ns, so the run starts at
* 8 ns.
.param wide   = 0
.param mid    = 8
.param narrow = 8
.param fine   = 32
.param gain   = 16
.param dith   = 1
.param tring  = 300p
.param tref   = {2*tring + 3*tring/16 + 2p}
.param tstart = 8n

Vdd   vdd   0     {vdd}
Vbias enbias 0    {vdd}
Vbyp  bypass 0    {vdd}
Ven   en    0     pwl(0 0 1n 0 1.02n {vdd})
Vrst  rst   0     pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vmd   md    0     0

* reference through 100 ohm, 50 ps edges
Vref  refs  0     pulse(0 {vdd} {tstart} 50p 50p {tref/2-50p} {tref})
Rref  refs  ckref {100*rscale}

* logic outputs to the ring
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

* The first analysis solves the header bias alone (bias_alone = 1), because
* the operating point of the whole deck fails on a singular matrix.
.param bias_alone = 0

X1    enbias bypass vbp vdd 0 header_bias

.if (bias_alone < 0.5)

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

.endif

* bias at its operating point
* The 90 pF filter on vbp takes 0.3 to 1.2 us to charge from zero, so every
* node of the header bias starts at the bias's own operating point, solved at
* the run's corner before the first transient. The values below are replaced.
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
.ic v(vdd)={vdd} v(vbp)={bias_vbp} v(x1.vbd)={bias_vbd} v(x1.g1)={bias_g1}
+   v(x1.pc)={bias_pc} v(x1.s2)={bias_s2} v(x1.hd)={bias_hd} v(x1.sx)={bias_sx}
+   v(x1.cd)={bias_cd} v(x1.cf)={bias_cf} v(x1.cg)={bias_cg} v(x1.cn)={bias_cn}
+   v(x1.enx)={bias_enx} v(x1.byx)={bias_byx}

* KLU and trap with light damping, set here because reset drops options given
* in .control. Steps are held to 2 ps or less: at 4 and 5 ps the transient
* stalls now and then with a timestep of 1e-23 s, at ff and on the ring decks.
.option klu xmu=0.4

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* ============================================================================
* Header bias operating point
* ============================================================================

alterparam bias_alone = 1
reset
op
let vsg_mv = (v(vdd) - v(vbp)) * 1e3
set bias_vsg = "$&vsg_mv"
let level = v(vbp)
alterparam bias_vbp = $&level
foreach node vbd g1 pc s2 hd sx cd cf cg cn enx byx
  let level = v(x1.$node)
  alterparam bias_$node = $&level
end
alterparam bias_alone = 0
reset

* ============================================================================
* Ring period, over 8 cycles from 6 ns, so that a ring down to 1 GHz fits
* ============================================================================

tran 2p 16n 0 2p uic
let vh = v(vdd)[length(time)-1] / 2
meas tran tfirst when v(p0)=$&vh rise=1 td=6n
meas tran tlast when v(p0)=$&vh rise=9 td=6n
meas tran swing_low min v(p0) from=6n to=16n
meas tran swing_high max v(p0) from=6n to=16n
let period = (tlast - tfirst) / 8
let fring_ghz = 1e-9 / period
let swing_pct = (swing_high - swing_low) / (2 * vh) * 100
set tring = "$&period"
set fring = "$&fring_ghz"
set swing = "$&swing_pct"

* ============================================================================
* Run, 12 reference edges and 42 ring cycles
* ============================================================================

setplot const
alterparam tring = $tring
reset
let tref = $tring * (2 + 3 / 16) + 2e-12
let tstop = 8e-9 + 42 * $tring
tran 2p $&tstop 0 2p uic
let vh = v(vdd)[length(time)-1] / 2

* divider, 40 ring cycles from 8 ns, cnt read at 0.6 and cnth at 0.1 of a
* cycle after p0 rises
let period = $tring
let count_errors = 0
let copy_errors = 0
let before = -1
let k = 1
while k le 40
  meas tran tk when v(p0)=$&vh rise=$&k td=8n
  let tc = tk + 0.6 * period
  let th = tk + 0.1 * period
  meas tran c0 find v(cnt0) at=$&tc
  meas tran c1 find v(cnt1) at=$&tc
  meas tran c2 find v(cnt2) at=$&tc
  meas tran c3 find v(cnt3) at=$&tc
  meas tran c4 find v(cnt4) at=$&tc
  meas tran h0 find v(cnth0) at=$&th
  meas tran h1 find v(cnth1) at=$&th
  meas tran h2 find v(cnth2) at=$&th
  meas tran h3 find v(cnth3) at=$&th
  meas tran h4 find v(cnth4) at=$&th
  let now = (c0 gt vh) + 2*(c1 gt vh) + 4*(c2 gt vh) + 8*(c3 gt vh) + 16*(c4 gt vh)
  let held = (h0 gt vh) + 2*(h1 gt vh) + 4*(h2 gt vh) + 8*(h3 gt vh) + 16*(h4 gt vh)
  if before ge 0
    let expect = before + 1 - 32 * floor((before + 1) / 32)
    if now ne expect
      let count_errors = count_errors + 1
    end
    if held ne before
      let copy_errors = copy_errors + 1
    end
  end
  let before = now
  let k = k + 1
end

* tdc codes 25 ps before the reference falls, judged by the post script
let e = 0
while e lt 12
  let ts = 8e-9 + e * tref + tref / 2 - 25e-12
  meas tran s0 find v(th0) at=$&ts
  meas tran s1 find v(th1) at=$&ts
  meas tran s2 find v(th2) at=$&ts
  meas tran s3 find v(th3) at=$&ts
  meas tran s4 find v(th4) at=$&ts
  meas tran s5 find v(th5) at=$&ts
  meas tran s6 find v(th6) at=$&ts
  meas tran s7 find v(th7) at=$&ts
  meas tran s8 find v(th8) at=$&ts
  meas tran s9 find v(th9) at=$&ts
  meas tran s10 find v(th10) at=$&ts
  meas tran s11 find v(th11) at=$&ts
  meas tran s12 find v(th12) at=$&ts
  meas tran s13 find v(th13) at=$&ts
  meas tran s14 find v(th14) at=$&ts
  meas tran s15 find v(th15) at=$&ts
  meas tran a0 find v(cs0) at=$&ts
  meas tran a1 find v(cs1) at=$&ts
  meas tran a2 find v(cs2) at=$&ts
  meas tran a3 find v(cs3) at=$&ts
  meas tran a4 find v(cs4) at=$&ts
  meas tran b0 find v(chs0) at=$&ts
  meas tran b1 find v(chs1) at=$&ts
  meas tran b2 find v(chs2) at=$&ts
  meas tran b3 find v(chs3) at=$&ts
  meas tran b4 find v(chs4) at=$&ts
  let thc = (s0 gt vh) + 2*(s1 gt vh) + 4*(s2 gt vh) + 8*(s3 gt vh) + 16*(s4 gt vh) + 32*(s5 gt vh) + 64*(s6 gt vh) + 128*(s7 gt vh)
  let thc = thc + 256*(s8 gt vh) + 512*(s9 gt vh) + 1024*(s10 gt vh) + 2048*(s11 gt vh)
  let thc = thc + 4096*(s12 gt vh) + 8192*(s13 gt vh) + 16384*(s14 gt vh) + 32768*(s15 gt vh)
  let csc = (a0 gt vh) + 2*(a1 gt vh) + 4*(a2 gt vh) + 8*(a3 gt vh) + 16*(a4 gt vh)
  let chc = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh)
  echo sweep $&e $&thc $&csc $&chc
  let e = e + 1
end

echo bias_vsg_mv = $bias_vsg
echo bias_vsg_mv_hand = 353
echo ring_ghz = $fring
echo phase_swing_pct = $swing
echo phase_swing_pct_hand = 100
echo count_errors = $&count_errors
echo count_errors_hand = 0
echo copy_errors = $&copy_errors
echo copy_errors_hand = 0
rusage all
.endc

.end
