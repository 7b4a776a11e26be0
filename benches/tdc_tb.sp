* tdc bench: aperture, codes of sixteen sliding phases, phase steps on the ring, power
* ============================================================================
* tdc_tb.sp           TDC aperture, sliding codes and ring steps
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/divider.sp
.include ../spice/tdc.sp
.include ../spice/outbuf.sp

* ============================================================================
* Stimulus
* ============================================================================

* Mode 1 puts one data edge on each count sampler at a set offset from the
* second reference edge, rising on cnt0 to cnt4 and falling on cnth0 to cnth4.
* Mode 0 slides the phases one sixteenth of a cycle per reference edge, with
* counts j and 31 - j at edge j. Both drive the phases from sources with the
* ring off. Mode 2 runs the ring near 4 GHz, loaded by the TDC, the divider and
* the output buffer, and lifts the sources.
.param mode    = 1
.param tref    = {mode > 0.5 ? 1n : 0.75n}
.param tphase  = {0.75n/3.0625}
.param tcenter = 70p
.param tfirst  = {225p + tcenter - tphase/32 - 7.5p}
.param rstart  = -15p
.param rstep   = 15p
.param fstart  = -15p
.param fstep   = 15p
.param rsource = {mode > 1.5 ? 1e12 : 100*rscale}
.param ring    = {mode > 1.5 ? 1 : 0}
.param wide    = 4
.param mid     = 8
.param narrow  = 8
.param fine    = 32
.param gain    = 16
.param dith    = 1

Vdd   vdd   0     {vdd}
Vtdc  vtdc  0     {vdd}

* reference through 100 ohm, 50 ps edges, first edge at 0.2 ns
Vref  refs  0     pulse(0 {vdd} 200p 50p 50p {tref/2-50p} {tref})
Rref  refs  ckref {100*rscale}

* phases through 100 ohm, 15 ps edges
Vp0    p0s    0     pulse(0 {vdd} {tfirst+0*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp0    p0s    p0    {rsource}
Vp1    p1s    0     pulse(0 {vdd} {tfirst+1*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp1    p1s    p1    {rsource}
Vp2    p2s    0     pulse(0 {vdd} {tfirst+2*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp2    p2s    p2    {rsource}
Vp3    p3s    0     pulse(0 {vdd} {tfirst+3*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp3    p3s    p3    {rsource}
Vp4    p4s    0     pulse(0 {vdd} {tfirst+4*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp4    p4s    p4    {rsource}
Vp5    p5s    0     pulse(0 {vdd} {tfirst+5*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp5    p5s    p5    {rsource}
Vp6    p6s    0     pulse(0 {vdd} {tfirst+6*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp6    p6s    p6    {rsource}
Vp7    p7s    0     pulse(0 {vdd} {tfirst+7*tphase/8} 15p 15p {tphase/2-15p} {tphase})
Rp7    p7s    p7    {rsource}

* counts through 100 ohm, 15 ps edges
Vcnt0  cnt0s  0     pulse(0 {vdd} {mode > 0.5 ? 1225p+rstart+0*rstep-7.5p : 200p+0.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 1*tref-15p} {mode > 0.5 ? 2u : 2*tref})
Rcnt0  cnt0s  cnt0  {100*rscale}
Vcnt1  cnt1s  0     pulse(0 {vdd} {mode > 0.5 ? 1225p+rstart+1*rstep-7.5p : 200p+1.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 2*tref-15p} {mode > 0.5 ? 2u : 4*tref})
Rcnt1  cnt1s  cnt1  {100*rscale}
Vcnt2  cnt2s  0     pulse(0 {vdd} {mode > 0.5 ? 1225p+rstart+2*rstep-7.5p : 200p+3.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 4*tref-15p} {mode > 0.5 ? 2u : 8*tref})
Rcnt2  cnt2s  cnt2  {100*rscale}
Vcnt3  cnt3s  0     pulse(0 {vdd} {mode > 0.5 ? 1225p+rstart+3*rstep-7.5p : 200p+7.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 8*tref-15p} {mode > 0.5 ? 2u : 16*tref})
Rcnt3  cnt3s  cnt3  {100*rscale}
Vcnt4  cnt4s  0     pulse(0 {vdd} {mode > 0.5 ? 1225p+rstart+4*rstep-7.5p : 200p+15.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 16*tref-15p} {mode > 0.5 ? 2u : 32*tref})
Rcnt4  cnt4s  cnt4  {100*rscale}
Vcnth0 cnth0s 0     pulse({vdd} 0 {mode > 0.5 ? 1225p+fstart+0*fstep-7.5p : 200p+0.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 1*tref-15p} {mode > 0.5 ? 2u : 2*tref})
Rcnth0 cnth0s cnth0 {100*rscale}
Vcnth1 cnth1s 0     pulse({vdd} 0 {mode > 0.5 ? 1225p+fstart+1*fstep-7.5p : 200p+1.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 2*tref-15p} {mode > 0.5 ? 2u : 4*tref})
Rcnth1 cnth1s cnth1 {100*rscale}
Vcnth2 cnth2s 0     pulse({vdd} 0 {mode > 0.5 ? 1225p+fstart+2*fstep-7.5p : 200p+3.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 4*tref-15p} {mode > 0.5 ? 2u : 8*tref})
Rcnth2 cnth2s cnth2 {100*rscale}
Vcnth3 cnth3s 0     pulse({vdd} 0 {mode > 0.5 ? 1225p+fstart+3*fstep-7.5p : 200p+7.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 8*tref-15p} {mode > 0.5 ? 2u : 16*tref})
Rcnth3 cnth3s cnth3 {100*rscale}
Vcnth4 cnth4s 0     pulse({vdd} 0 {mode > 0.5 ? 1225p+fstart+4*fstep-7.5p : 200p+15.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 16*tref-15p} {mode > 0.5 ? 2u : 32*tref})
Rcnth4 cnth4s cnth4 {100*rscale}

* ring enabled in mode 2, divider reset released at 3 ns
Vbias enbias 0    {vdd}
Vbyp  bypass 0    {vdd}
Ven   en    0     {vdd*ring}
Vrst  rst   0     pwl(0 {vdd} 3n {vdd} 3.02n 0)
Vmd   md    0     0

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
* TDC and the ring's other loads
* ============================================================================

* The first analysis solves the header bias alone (bias_alone = 1), because
* the operating point of the whole deck fails on a singular matrix.
.param bias_alone = 0

X2    enbias bypass vbp vdd 0 header_bias

.if (bias_alone < 0.5)

X1    ckref p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
+     cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+     cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vtdc 0 tdc
X3    en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+     p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco
X4    p0 p4 md md md md md rst dcnt0 dcnt1 dcnt2 dcnt3 dcnt4
+     dcnth0 dcnth1 dcnth2 dcnth3 dcnth4 ckdiv vdd 0 divider
X5    p0 p4 clk_out vdd 0 outbuf
Cspine clk_out 0  {30f*cscale}

* retiming flop D pins (DFFHQNx1_ASAP7_75t_R, 0.56 fF in its TT Liberty)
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
.ic v(vdd)={vdd} v(vbp)={bias_vbp} v(x2.vbd)={bias_vbd} v(x2.g1)={bias_g1}
+   v(x2.pc)={bias_pc} v(x2.s2)={bias_s2} v(x2.hd)={bias_hd} v(x2.sx)={bias_sx}
+   v(x2.cd)={bias_cd} v(x2.cf)={bias_cf} v(x2.cg)={bias_cg} v(x2.cn)={bias_cn}
+   v(x2.enx)={bias_enx} v(x2.byx)={bias_byx}

.if (bias_alone < 0.5)
* ring started unbalanced
* Released from its disabled state at ff, 0.665 V and 125 C, with the bias
* already settled, the ring stayed in its common-mode latch state (schematic,
* divider_ring at the highest code, 2026-12-21). It is enabled from the start
* with one node of each inverting pair set high.
.ic v(x3.x0)={0.7*vdd} v(x3.xb1)={0.7*vdd} v(x3.x2)={0.7*vdd} v(x3.xb3)={0.7*vdd}
.endif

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
  let level = v(x2.$node)
  alterparam bias_$node = $&level
end
alterparam bias_alone = 0

* ============================================================================
* Aperture, four passes, each step 3/8 of the last
* ============================================================================

set rstart = -15e-12
set rstep = 15e-12
set fstart = -15e-12
set fstep = 15e-12
set bracket_errors = 0
foreach pass 1 2 3 4
  setplot const
  alterparam rstart = $rstart
  alterparam rstep = $rstep
  alterparam fstart = $fstart
  alterparam fstep = $fstep
  reset
  tran 1p 2.15n 0 2p uic
  let vh = v(vdd)[length(time)-1] / 2
  let kr = -1
  let kf = -1
  let slowest = 0
  let k = 0
  foreach out cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4
    let final = v($out)[length(time)-1]
    let changed = 0
    if k lt 5
      if final gt vh
        let kr = k
        let changed = 1
      end
    else
      if final lt vh
        let kf = k - 5
        let changed = 1
      end
    end

    * only an output that changed at the second edge has a crossing to time
    if changed eq 1
      meas tran tq when v($out)=$&vh cross=last
      let delay = tq - 1.225e-9
      if delay gt slowest
        let slowest = delay
      end
    end
    let k = k + 1
  end
  if kr lt 0
    set bracket_errors = 1
  end
  if kr gt 3
    set bracket_errors = 1
  end
  if kf lt 0
    set bracket_errors = 1
  end
  if kf gt 3
    set bracket_errors = 1
  end
  let rlow = $rstart + kr * $rstep
  let flow = $fstart + kf * $fstep
  let rlast = rlow - $rstep / 4
  let flast = flow - $fstep / 4
  let rnext = $rstep * 1.5 / 4
  let fnext = $fstep * 1.5 / 4
  let rflip = rlow + $rstep / 2
  let fflip = flow + $fstep / 2
  let rres = $rstep
  set flip_rise = "$&rflip"
  set flip_fall = "$&fflip"
  set resolution = "$&rres"
  set rstart = "$&rlast"
  set fstart = "$&flast"
  set rstep = "$&rnext"
  set fstep = "$&fnext"
  let slowest_ps = slowest * 1e12
  set resolve = "$&slowest_ps"
end

* phase path, ring phase to interpolated phase, from the last pass
meas tran tpa when v(p0)=$&vh rise=2 td=0.9n
meas tran tpb when v(x1.phase0)=$&vh rise=1 td=tpa
let path = tpb - tpa
let path_ps = path * 1e12
set phase_path = "$&path"
set phase_path_ps = "$&path_ps"

* ============================================================================
* Sliding phases, one sixteenth per reference edge
* ============================================================================

* The sampling instant is centred in each sixteenth, from the rising flip and
* the phase path.
setplot const
alterparam mode = 0
let centre = $flip_rise - $phase_path
alterparam tcenter = $&centre
reset
tran 2p 12.7n 0 2p uic
let vh = v(vdd)[length(time)-1] / 2
meas tran tq_rise when v(th2)=$&vh rise=1 td=1.6n
meas tran tq_fall when v(cs0)=$&vh fall=1 td=1.6n
let tcq_rise_ps = (tq_rise - 1.725e-9) * 1e12
let tcq_fall_ps = (tq_fall - 1.725e-9) * 1e12
set tcq_rise = "$&tcq_rise_ps"
set tcq_fall = "$&tcq_fall_ps"

* codes 75 ps before the reference falls, where the logic retimes them, the
* fraction judged as the logic decodes it
linearize v(vdd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(th8) v(th9) v(th10) v(th11) v(th12) v(th13) v(th14) v(th15) v(cs0) v(cs1) v(cs2) v(cs3) v(cs4) v(chs0) v(chs1) v(chs2) v(chs3) v(chs4)
let vh = v(vdd)[length(time)-1] / 2
let thc = (v(th0) gt vh) + 2*(v(th1) gt vh) + 4*(v(th2) gt vh) + 8*(v(th3) gt vh)
let thc = thc + 16*(v(th4) gt vh) + 32*(v(th5) gt vh) + 64*(v(th6) gt vh) + 128*(v(th7) gt vh)
let thc = thc + 256*(v(th8) gt vh) + 512*(v(th9) gt vh) + 1024*(v(th10) gt vh) + 2048*(v(th11) gt vh)
let thc = thc + 4096*(v(th12) gt vh) + 8192*(v(th13) gt vh) + 16384*(v(th14) gt vh) + 32768*(v(th15) gt vh)
let csc = (v(cs0) gt vh) + 2*(v(cs1) gt vh) + 4*(v(cs2) gt vh) + 8*(v(cs3) gt vh) + 16*(v(cs4) gt vh)
let chc = (v(chs0) gt vh) + 2*(v(chs1) gt vh) + 4*(v(chs2) gt vh) + 8*(v(chs3) gt vh) + 16*(v(chs4) gt vh)
let code_errors = 0
let j = 1
while j lt 17
  let idx = (0.2e-9 + j * 0.75e-9 + 0.375e-9 - 75e-12) / 2e-12
  let phase = j - 16 * floor(j / 16)
  let expect = 0
  let m = 0
  while m lt 8
    let bit = phase - m
    if bit lt 0
      let bit = bit + 16
    end
    let expect = expect + 2^bit
    let m = m + 1
  end

  * th(i) = 1 and th(i+1) = 0 must be unique
  let word = thc[idx]
  let bits = vector(17)
  let i = 0
  while i lt 16
    let bits[i] = floor(word / 2^i) - 2 * floor(word / 2^(i+1))
    let i = i + 1
  end
  let bits[16] = bits[0]
  let fraction = -1
  let edges = 0
  let i = 0
  while i lt 16
    if bits[i] gt bits[i+1]
      let fraction = i
      let edges = edges + 1
    end
    let i = i + 1
  end
  if edges ne 1
    let fraction = -1
  end
  echo fraction_$&j = $&fraction
  echo fraction_hand_$&j = $&phase
  if fraction ne phase
    let code_errors = code_errors + 1
  end
  let gotc = csc[idx]
  let goth = chc[idx]
  let expc = j
  let exph = 31 - j
  echo th_code_$&j = $&word
  echo th_code_hand_$&j = $&expect
  echo cs_code_$&j = $&gotc
  echo cs_code_hand_$&j = $&expc
  echo chs_code_$&j = $&goth
  echo chs_code_hand_$&j = $&exph
  if gotc ne expc
    let code_errors = code_errors + 1
  end
  if goth ne exph
    let code_errors = code_errors + 1
  end
  let j = j + 1
end
set codes_wrong = "$&code_errors"

* ============================================================================
* Ring near 4 GHz with its real loads
* ============================================================================

* Every phase drives its ramp in the TDC, p0 and p4 also the divider's clock
* buffers and the output buffer, the others the dummies. The ring is steady
* 4 ns after its enable, and the steps are averaged over four cycles from 7 ns.
setplot const
alterparam mode = 2
reset
tran 2p 9n 0 2p uic
let vh = v(vdd)[length(time)-1] / 2
meas tran tfirst when v(p0)=$&vh rise=1 td=5n
meas tran tlast when v(p0)=$&vh rise=9 td=5n
let period = (tlast - tfirst) / 8
let ring_ghz = 1e-9 / period
meas tran itdc avg i(vtdc) from=7n to=9n
let power_uw = -itdc * 2 * vh * 1e6

let tring = vector(32)
let tphase = vector(64)
let c = 0
while c lt 4
  let r = c + 1
  meas tran t0 when v(p0)=$&vh rise=$&r td=7n
  meas tran t1 when v(p1)=$&vh rise=$&r td=7n
  meas tran t2 when v(p2)=$&vh rise=$&r td=7n
  meas tran t3 when v(p3)=$&vh rise=$&r td=7n
  meas tran t4 when v(p4)=$&vh rise=$&r td=7n
  meas tran t5 when v(p5)=$&vh rise=$&r td=7n
  meas tran t6 when v(p6)=$&vh rise=$&r td=7n
  meas tran t7 when v(p7)=$&vh rise=$&r td=7n
  let tring[8*c] = t0
  let tring[8*c+1] = t1
  let tring[8*c+2] = t2
  let tring[8*c+3] = t3
  let tring[8*c+4] = t4
  let tring[8*c+5] = t5
  let tring[8*c+6] = t6
  let tring[8*c+7] = t7
  let k = 0
  while k lt 16
    meas tran tk when v(x1.phase$&k)=$&vh rise=$&r td=7n
    let tphase[16*c+k] = tk
    let k = k + 1
  end
  let c = c + 1
end

* step from each phase to the next, folded into one ring period
let ring_error = 0
let k = 0
while k lt 8
  let step = 0
  let c = 0
  while c lt 4
    let kn = k + 1 - 8 * floor((k + 1) / 8)
    let d = tring[8*c+kn] - tring[8*c+k]
    let step = step + d - period * floor(d / period)
    let c = c + 1
  end
  let step_ps = step / 4 * 1e12
  echo ring_step_ps_$&k = $&step_ps
  let error = abs(step_ps - period * 1e12 / 8)
  if error gt ring_error
    let ring_error = error
  end
  let k = k + 1
end
let phase_error = 0
let phase_largest = 0
let k = 0
while k lt 16
  let step = 0
  let c = 0
  while c lt 4
    let kn = k + 1 - 16 * floor((k + 1) / 16)
    let d = tphase[16*c+kn] - tphase[16*c+k]
    let step = step + d - period * floor(d / period)
    let c = c + 1
  end
  let step_ps = step / 4 * 1e12
  echo phase_step_ps_$&k = $&step_ps
  let error = abs(step_ps - period * 1e12 / 16)
  if error gt phase_error
    let phase_error = error
  end
  if step_ps gt phase_largest
    let phase_largest = step_ps
  end
  let k = k + 1
end
let ring_ideal_ps = period * 1e12 / 8
let phase_ideal_ps = period * 1e12 / 16

* ============================================================================
* Figures
* ============================================================================

let flip_rise_ps = $flip_rise * 1e12
let flip_fall_ps = $flip_fall * 1e12
let aperture_ps = abs(flip_rise_ps - flip_fall_ps) + $resolution * 1e12
echo code_errors = $codes_wrong
echo code_errors_hand = 0
echo bracket_errors = $bracket_errors
echo flip_rise_ps = $&flip_rise_ps
echo flip_fall_ps = $&flip_fall_ps
echo flip_ps_hand = 25
echo aperture_ps = $&aperture_ps
echo aperture_ps_hand = 4
echo phase_path_ps = $phase_path_ps
echo phase_path_ps_hand = 47
echo tcq_rise_ps = $tcq_rise
echo tcq_fall_ps = $tcq_fall
echo tcq_ps_hand = 45
echo resolve_ps_max = $resolve
echo resolve_ps_hand = 750
echo resolve_limit_ps = 2000
echo ring_ghz = $&ring_ghz
echo ring_ghz_hand = 4
echo ring_step_ps_ideal = $&ring_ideal_ps
echo ring_step_ps_hand = 31.25
echo ring_step_error_ps = $&ring_error
echo phase_step_ps_ideal = $&phase_ideal_ps
echo phase_step_ps_hand = 15.6
echo phase_step_error_ps = $&phase_error
echo phase_step_largest_ps = $&phase_largest
* hand: 120 uW for the samplers, ramps and interpolators, and about 4 fF
* swung by vdd at 4 GHz in each of the six dummies, 45 uW
echo power_uw = $&power_uw
echo power_uw_hand = 165
echo power_budget_uw = 1000
echo bias_vsg_mv = $bias_vsg
echo bias_vsg_mv_hand = 353
echo finfets = 454
rusage all
.endc

.end
