* tdc bench: sampled codes, aperture, clock-to-q, resolution and power

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/tdc.sp

* ============================================================================
* Stimulus
* ============================================================================

* Mode 1 puts one data edge on each sampler at a set offset from the second
* reference edge, rising on p0 to p7 and cnt0 and falling on the rest. Mode 0
* runs eight phases whose sampling point slides one eighth per reference edge,
* with counts 24 + j and 7 - j at edge j.
.param mode    = 1
.param tref    = {mode > 0.5 ? 2n : 4n}
.param tphase  = {4n/16.125}
.param tcenter = 40p
.param tfirst  = {225p + tcenter - tphase/16 - 7.5p}
.param rstart  = -60p
.param rstep   = 15p
.param fstart  = -60p
.param fstep   = 15p

* reference through 100 ohm, 50 ps edges, first edge at 0.2 ns
Vdd   vdd   0     {vdd}
Vref  refs  0     pulse(0 {vdd} 200p 50p 50p {tref/2-50p} {tref})
Rref  refs  ckref 100

* phases and counts through 100 ohm, 15 ps edges
Vp0    p0s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+0*rstep-7.5p : tfirst} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp0    p0s     p0    100
Vp1    p1s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+1*rstep-7.5p : tfirst+1*tphase/8} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp1    p1s     p1    100
Vp2    p2s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+2*rstep-7.5p : tfirst+2*tphase/8} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp2    p2s     p2    100
Vp3    p3s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+3*rstep-7.5p : tfirst+3*tphase/8} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp3    p3s     p3    100
Vp4    p4s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+4*rstep-7.5p : tfirst+4*tphase/8} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp4    p4s     p4    100
Vp5    p5s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+5*rstep-7.5p : tfirst+5*tphase/8} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp5    p5s     p5    100
Vp6    p6s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+6*rstep-7.5p : tfirst+6*tphase/8} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp6    p6s     p6    100
Vp7    p7s     0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+7*rstep-7.5p : tfirst+7*tphase/8} 15p 15p {mode > 0.5 ? 1u : tphase/2-15p} {mode > 0.5 ? 2u : tphase})
Rp7    p7s     p7    100
Vcnt0  cnt0s   0     pulse(0 {vdd} {mode > 0.5 ? 2225p+rstart+8*rstep-7.5p : 200p+0.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 1*tref-15p} {mode > 0.5 ? 2u : 2*tref})
Rcnt0  cnt0s   cnt0  100
Vcnt1  cnt1s   0     pulse({mode > 0.5 ? vdd : 0} {mode > 0.5 ? 0 : vdd} {mode > 0.5 ? 2225p+fstart+0*fstep-7.5p : 200p+1.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 2*tref-15p} {mode > 0.5 ? 2u : 4*tref})
Rcnt1  cnt1s   cnt1  100
Vcnt2  cnt2s   0     pulse({mode > 0.5 ? vdd : 0} {mode > 0.5 ? 0 : vdd} {mode > 0.5 ? 2225p+fstart+1*fstep-7.5p : 200p+3.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 4*tref-15p} {mode > 0.5 ? 2u : 8*tref})
Rcnt2  cnt2s   cnt2  100
Vcnt3  cnt3s   0     pulse({vdd} {mode > 0.5 ? 0 : vdd} {mode > 0.5 ? 2225p+fstart+2*fstep-7.5p : 1u} 15p 15p {mode > 0.5 ? 1u : 1u} {mode > 0.5 ? 2u : 2u})
Rcnt3  cnt3s   cnt3  100
Vcnt4  cnt4s   0     pulse({vdd} {mode > 0.5 ? 0 : vdd} {mode > 0.5 ? 2225p+fstart+3*fstep-7.5p : 1u} 15p 15p {mode > 0.5 ? 1u : 1u} {mode > 0.5 ? 2u : 2u})
Rcnt4  cnt4s   cnt4  100
Vcnth0 cnth0s  0     pulse({vdd} 0 {mode > 0.5 ? 2225p+fstart+4*fstep-7.5p : 200p+0.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 1*tref-15p} {mode > 0.5 ? 2u : 2*tref})
Rcnth0 cnth0s  cnth0 100
Vcnth1 cnth1s  0     pulse({vdd} 0 {mode > 0.5 ? 2225p+fstart+5*fstep-7.5p : 200p+1.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 2*tref-15p} {mode > 0.5 ? 2u : 4*tref})
Rcnth1 cnth1s  cnth1 100
Vcnth2 cnth2s  0     pulse({vdd} 0 {mode > 0.5 ? 2225p+fstart+6*fstep-7.5p : 200p+3.5*tref-7.5p} 15p 15p {mode > 0.5 ? 1u : 4*tref-15p} {mode > 0.5 ? 2u : 8*tref})
Rcnth2 cnth2s  cnth2 100
Vcnth3 cnth3s  0     pulse({mode > 0.5 ? vdd : 0} 0 {mode > 0.5 ? 2225p+fstart+7*fstep-7.5p : 1u} 15p 15p {mode > 0.5 ? 1u : 1u} {mode > 0.5 ? 2u : 2u})
Rcnth3 cnth3s  cnth3 100
Vcnth4 cnth4s  0     pulse({mode > 0.5 ? vdd : 0} 0 {mode > 0.5 ? 2225p+fstart+8*fstep-7.5p : 1u} 15p 15p {mode > 0.5 ? 1u : 1u} {mode > 0.5 ? 2u : 2u})
Rcnth4 cnth4s  cnth4 100

* ============================================================================
* TDC and its loads
* ============================================================================

X1    ckref p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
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

* KLU and trap with light damping, set here because reset drops options given
* in .control. Steps are held to 2 ps or less: at 4 and 5 ps the transient
* stalls now and then with a timestep of 1e-23 s, at ff and on the ring decks.
.option klu xmu=0.4

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* ============================================================================
* Aperture, three passes, each step 3/16 of the last
* ============================================================================

set rstart = -60e-12
set rstep = 15e-12
set fstart = -60e-12
set fstep = 15e-12
set bracket_errors = 0
foreach pass 1 2 3
  setplot const
  alterparam rstart = $rstart
  alterparam rstep = $rstep
  alterparam fstart = $fstart
  alterparam fstep = $fstep
  reset
  tran 1p 3.15n 0 2p uic
  let vh = v(vdd)[length(time)-1] / 2
  let kr = -1
  let kf = -1
  let slowest = 0
  let k = 0
  foreach out th0 th1 th2 th3 th4 th5 th6 th7 cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4
    let final = v($out)[length(time)-1]
    let changed = 0
    if k lt 9
      if final gt vh
        let kr = k
        let changed = 1
      end
    else
      if final lt vh
        let kf = k - 9
        let changed = 1
      end
    end

    * only an output that changed at the second edge has a crossing to time
    if changed eq 1
      meas tran tq when v($out)=$&vh cross=last
      let delay = tq - 2.225e-9
      if delay gt slowest
        let slowest = delay
      end
    end
    let k = k + 1
  end
  if kr lt 0
    set bracket_errors = 1
  end
  if kr gt 7
    set bracket_errors = 1
  end
  if kf lt 0
    set bracket_errors = 1
  end
  if kf gt 7
    set bracket_errors = 1
  end
  let rlow = $rstart + kr * $rstep
  let flow = $fstart + kf * $fstep
  let rlast = rlow - $rstep / 4
  let flast = flow - $fstep / 4
  let rnext = $rstep * 1.5 / 8
  let fnext = $fstep * 1.5 / 8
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

* ============================================================================
* Sliding phases, one eighth per reference edge
* ============================================================================

setplot const
alterparam mode = 0
alterparam tcenter = $flip_rise
reset
tran 2p 34.2n 0 2p uic
let vh = v(vdd)[length(time)-1] / 2
meas tran iavg avg i(vdd) from=4.2n to=34.2n
let power_uw = -iavg * 2 * vh * 1e6
meas tran tq_rise when v(th2)=$&vh rise=1 td=8.2n
meas tran tq_fall when v(cs0)=$&vh fall=1 td=8.2n
let tcq_rise_ps = (tq_rise - 8.225e-9) * 1e12
let tcq_fall_ps = (tq_fall - 8.225e-9) * 1e12
set tcq_rise = "$&tcq_rise_ps"
set tcq_fall = "$&tcq_fall_ps"
set power = "$&power_uw"

* codes 75 ps before the reference falls, where the logic retimes them; a
* thermometer code may hold five ones, because falling data is taken earlier
* than rising data, and is judged by the fraction that the logic decodes
linearize v(vdd) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7) v(cs0) v(cs1) v(cs2) v(cs3) v(cs4) v(chs0) v(chs1) v(chs2) v(chs3) v(chs4)
let vh = v(vdd)[length(time)-1] / 2
let thc = (v(th0) gt vh) + 2*(v(th1) gt vh) + 4*(v(th2) gt vh) + 8*(v(th3) gt vh)
let thc = thc + 16*(v(th4) gt vh) + 32*(v(th5) gt vh) + 64*(v(th6) gt vh) + 128*(v(th7) gt vh)
let csc = (v(cs0) gt vh) + 2*(v(cs1) gt vh) + 4*(v(cs2) gt vh) + 8*(v(cs3) gt vh) + 16*(v(cs4) gt vh)
let chc = (v(chs0) gt vh) + 2*(v(chs1) gt vh) + 4*(v(chs2) gt vh) + 8*(v(chs3) gt vh) + 16*(v(chs4) gt vh)
let code_errors = 0
let j = 1
while j lt 9
  let idx = (0.2e-9 + j * 4e-9 + 1.95e-9) / 2e-12
  let phase = j - 8 * floor(j / 8)
  let expect = 0
  let m = 0
  while m lt 4
    let bit = phase - m
    if bit lt 0
      let bit = bit + 8
    end
    let expect = expect + 2^bit
    let m = m + 1
  end

  * fraction by the logic's rule, th(i) = 1 and th(i+1) = 0, which must be unique
  let bits = vector(9)
  let bits[0] = v(th0)[idx] gt vh
  let bits[1] = v(th1)[idx] gt vh
  let bits[2] = v(th2)[idx] gt vh
  let bits[3] = v(th3)[idx] gt vh
  let bits[4] = v(th4)[idx] gt vh
  let bits[5] = v(th5)[idx] gt vh
  let bits[6] = v(th6)[idx] gt vh
  let bits[7] = v(th7)[idx] gt vh
  let bits[8] = bits[0]
  let fraction = -1
  let edges = 0
  let i = 0
  while i lt 8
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
  let got = thc[idx]
  let gotc = csc[idx]
  let goth = chc[idx]
  let expc = 24 + phase
  let exph = 7 - phase
  echo th_code_$&j = $&got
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

* ============================================================================
* Figures
* ============================================================================

let flip_rise_ps = $flip_rise * 1e12
let flip_fall_ps = $flip_fall * 1e12
let aperture_ps = abs(flip_rise_ps - flip_fall_ps) + $resolution * 1e12
echo code_errors = $&code_errors
echo code_errors_hand = 0
echo bracket_errors = $bracket_errors
echo flip_rise_ps = $&flip_rise_ps
echo flip_fall_ps = $&flip_fall_ps
echo flip_ps_hand = 25
echo aperture_ps = $&aperture_ps
echo aperture_ps_hand = 4
echo tcq_rise_ps = $tcq_rise
echo tcq_fall_ps = $tcq_fall
echo tcq_ps_hand = 45
echo resolve_ps_max = $resolve
echo resolve_ps_hand = 750
echo resolve_limit_ps = 2000
echo power_uw = $power
echo power_uw_hand = 5
echo power_budget_uw = 1000
echo finfets = 220
rusage all
.endc

.end
