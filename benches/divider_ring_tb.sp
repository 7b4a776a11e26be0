* divider and tdc driven by the ring at its lowest wide code

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/divider.sp
.include ../spice/tdc.sp

* ============================================================================
* Ring codes and reference
* ============================================================================

* lowest wide code, the lowest ring supply and the slowest phase edges; the
* reference steps three eighths and 2 ps of a ring cycle per edge, so twelve
* edges visit every eighth
.param wide   = 0
.param mid    = 8
.param narrow = 8
.param fine   = 32
.param gain   = 16
.param dith   = 1
.param tring  = 300p
.param tref   = {4*tring + 3*tring/8 + 2p}
.param tstart = 14n

Vdd   vdd   0     {vdd}
Vbias enbias 0    {vdd}
Ven   en    0     pwl(0 0 1.5n 0 1.52n {vdd})
Vrst  rst   0     pwl(0 {vdd} 6n {vdd} 6.02n 0)
Vmd   md    0     0

* reference through 100 ohm, 50 ps edges
Vref  refs  0     pulse(0 {vdd} {tstart} 50p 50p {tref/2-50p} {tref})
Rref  refs  ckref 100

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
* Ring, divider and TDC
* ============================================================================

X1    enbias vbp vdd 0 header_bias
X2    en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+     p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco
X3    p0 p4 md md md md md rst cnt0 cnt1 cnt2 cnt3 cnt4
+     cnth0 cnth1 cnth2 cnth3 cnth4 ckdiv vdd 0 divider
X4    ckref p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
+     cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2 th3 th4 th5 th6 th7
+     cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vdd 0 tdc

* retiming flop D pins (DFFHQNx1_ASAP7_75t_R, 0.56 fF in its TT Liberty)
Clth0  th0   0     {0.56e-15*cscale}
Clth1  th1   0     {0.56e-15*cscale}
Clth2  th2   0     {0.56e-15*cscale}
Clth3  th3   0     {0.56e-15*cscale}
Clth4  th4   0     {0.56e-15*cscale}
Clth5  th5   0     {0.56e-15*cscale}
Clth6  th6   0     {0.56e-15*cscale}
Clth7  th7   0     {0.56e-15*cscale}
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

* KLU and trap with light damping, set here because reset drops options given
* in .control. Steps are held to 2 ps or less: at 4 and 5 ps the transient
* stalls now and then with a timestep of 1e-23 s, at ff and on the ring decks.
.option klu xmu=0.4

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* ============================================================================
* Ring period, over 8 cycles from 12 ns, so that a ring down to 1 GHz fits
* ============================================================================

tran 2p 22n 0 2p uic
let vh = v(vdd)[length(time)-1] / 2
meas tran tfirst when v(p0)=$&vh rise=1 td=12n
meas tran tlast when v(p0)=$&vh rise=9 td=12n
meas tran swing_low min v(p0) from=12n to=22n
meas tran swing_high max v(p0) from=12n to=22n
let period = (tlast - tfirst) / 8
let fring_ghz = 1e-9 / period
let swing_pct = (swing_high - swing_low) / (2 * vh) * 100
set tring = "$&period"
set fring = "$&fring_ghz"
set swing = "$&swing_pct"

* ============================================================================
* Run, 12 reference edges
* ============================================================================

setplot const
alterparam tring = $tring
reset
let tref = 4 * $tring * (1 + 3 / 32) + 2e-12
let tstop = 14e-9 + 12 * tref
tran 2p $&tstop 0 2p uic
let vh = v(vdd)[length(time)-1] / 2

* divider, 40 ring cycles from 14 ns, cnt read at 0.6 and cnth at 0.1 of a
* cycle after p0 rises
let period = $tring
let count_errors = 0
let copy_errors = 0
let before = -1
let k = 1
while k le 40
  meas tran tk when v(p0)=$&vh rise=$&k td=14n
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
  let ts = 14e-9 + e * tref + tref / 2 - 25e-12
  meas tran s0 find v(th0) at=$&ts
  meas tran s1 find v(th1) at=$&ts
  meas tran s2 find v(th2) at=$&ts
  meas tran s3 find v(th3) at=$&ts
  meas tran s4 find v(th4) at=$&ts
  meas tran s5 find v(th5) at=$&ts
  meas tran s6 find v(th6) at=$&ts
  meas tran s7 find v(th7) at=$&ts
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
  let csc = (a0 gt vh) + 2*(a1 gt vh) + 4*(a2 gt vh) + 8*(a3 gt vh) + 16*(a4 gt vh)
  let chc = (b0 gt vh) + 2*(b1 gt vh) + 4*(b2 gt vh) + 8*(b3 gt vh) + 16*(b4 gt vh)
  echo sweep $&e $&thc $&csc $&chc
  let e = e + 1
end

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
