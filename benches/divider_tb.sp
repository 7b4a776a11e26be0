* divider bench: count sequence, modulus switch, copy delay, speed and power

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/divider.sp

* ============================================================================
* Stimulus
* ============================================================================

* fck and tsw are changed by alterparam below; tsw is the modulus switch,
* 32 to 24
.param fck = 4e9
.param tck = {1/fck}
.param tsw = {40.5*tck}

* ring phases p0 and p4, full swing through 100 ohm, 20 ps edges, with 1 fF
* of driver drain on each
Vdd   vdd   0     {vdd}
Vck   cks   0     pulse(0 {vdd} 0 20p 20p {tck/2-20p} {tck})
Rck   cks   ck    {100*rscale}
Cck   ck    0     {1e-15*cscale}
Vckh  ckhs  0     pulse({vdd} 0 0 20p 20p {tck/2-20p} {tck})
Rckh  ckhs  ckh   {100*rscale}
Cckh  ckh   0     {1e-15*cscale}

* logic outputs, reset released after 3.5 cycles
Vrst  rst   0     pwl(0 {vdd} {3.5*tck} {vdd} {3.5*tck+20p} 0)
Vmd0  md0   0     0
Vmd1  md1   0     0
Vmd2  md2   0     0
Vmd3  md3   0     pwl(0 0 {tsw} 0 {tsw+20p} {vdd})
Vmd4  md4   0     pwl(0 0 {tsw} 0 {tsw+20p} {vdd})

* ============================================================================
* Divider and its loads
* ============================================================================

X1    ck ckh md0 md1 md2 md3 md4 rst cnt0 cnt1 cnt2 cnt3 cnt4
+     cnth0 cnth1 cnth2 cnth3 cnth4 ckdiv vdd 0 divider

* count sampler D input, 0.22 fF at tt (measured on tdc_sampler)
Cc0   cnt0  0     {0.22e-15*cscale}
Cc1   cnt1  0     {0.22e-15*cscale}
Cc2   cnt2  0     {0.22e-15*cscale}
Cc3   cnt3  0     {0.22e-15*cscale}
Cc4   cnt4  0     {0.22e-15*cscale}
Ch0   cnth0 0     {0.22e-15*cscale}
Ch1   cnth1 0     {0.22e-15*cscale}
Ch2   cnth2 0     {0.22e-15*cscale}
Ch3   cnth3 0     {0.22e-15*cscale}
Ch4   cnth4 0     {0.22e-15*cscale}

* ckdiv, one kit flip-flop D pin (DFFHQNx1_ASAP7_75t_R, 0.56 fF in its TT Liberty)
Cdv   ckdiv 0     {0.56e-15*cscale}

* KLU and trap with light damping, set here because reset drops options given
* in .control. Steps are held to 2 ps or less: at 4 and 5 ps the transient
* stalls now and then with a timestep of 1e-23 s, at ff and on the ring decks.
.option klu xmu=0.4

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* ============================================================================
* One run per clock frequency
* ============================================================================

* The runs at 4 and 8 GHz switch the modulus; the others count modulo 32. The
* sweep stops at the first frequency that fails, which bounds the working range.
set fmax = 0
set nrun = 0
foreach fghz 4 5 6 7 8 10 12 14 16
  setplot const
  set full = 0
  if $fghz eq 4
    set full = 1
  end
  if $fghz eq 8
    set full = 1
  end
  let fck = $fghz * 1e9
  let tck = 1 / fck
  let npc = ceil(tck / 2e-12)
  if npc lt 50
    let npc = 50
  end
  let tstep = tck / npc
  let late = floor(0.75 * npc)
  let early = floor(0.25 * npc)
  if $full eq 1
    let ncyc = 86
    let switch = 40.5 * tck
  else
    let ncyc = 40
    let switch = 1
  end
  alterparam tsw = $&switch
  alterparam fck = $&fck
  reset
  let tstop = ncyc * tck
  tran $&tstep $&tstop 0 $&tstep uic

  let vh = v(vdd)[length(time)-1] / 2
  if $nrun eq 0
    meas tran pavg avg i(vdd) from=$&tck to=$&tstop
    let power_uw = -pavg * 2 * vh * 1e6
    meas tran tcka when v(ck)=$&vh rise=36
    meas tran tc0 when v(cnt0)=$&vh fall=1 td=tcka
    meas tran tc4 when v(cnt4)=$&vh fall=1 td=tcka
    meas tran tckh when v(ckh)=$&vh rise=1 td=tcka
    meas tran th0 when v(cnth0)=$&vh fall=1 td=tckh
    meas tran th4 when v(cnth4)=$&vh fall=1 td=tckh
    let cnt_delay_ps = (max(tc0, tc4) - tcka) * 1e12
    let cnth_delay_ps = (max(th0, th4) - tckh) * 1e12
    let cnth_after_cnt_ps = (max(th0, th4) - max(tc0, tc4)) * 1e12
    set cnt_delay = "$&cnt_delay_ps"
    set cnth_delay = "$&cnth_delay_ps"
    set cnth_after = "$&cnth_after_cnt_ps"
    set power = "$&power_uw"
  end

  * digital samples, cnt at 3/4 and cnth at 1/4 of each cycle
  linearize v(vdd) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnth0) v(cnth1) v(cnth2) v(cnth3) v(cnth4) v(ckdiv)
  let vh = v(vdd)[length(time)-1] / 2
  let cn = (v(cnt0) gt vh) + 2*(v(cnt1) gt vh) + 4*(v(cnt2) gt vh) + 8*(v(cnt3) gt vh) + 16*(v(cnt4) gt vh)
  let hn = (v(cnth0) gt vh) + 2*(v(cnth1) gt vh) + 4*(v(cnth2) gt vh) + 8*(v(cnth3) gt vh) + 16*(v(cnth4) gt vh)
  let dv = v(ckdiv) gt vh

  * check every sample against the one before it
  let errors = 0
  let copy_errors = 0
  let ckdiv_errors = 0
  let lens = vector(4) * 0
  let nlen = 0
  let lastwrap = 3
  let modulus = 32
  let k = 4
  while k lt ncyc - 1
    let now = cn[k*npc+late]
    let before = cn[(k-1)*npc+late]
    let later = hn[(k+1)*npc+early]
    let half = dv[k*npc+late]
    if now eq 0
      if nlen lt 4
        let lens[nlen] = k - lastwrap
      end
      let nlen = nlen + 1
      let lastwrap = k
      if before lt 23
        let errors = errors + 1
      end
    else
      let step = now - before
      if step ne 1
        let errors = errors + 1
      end
    end
    if later ne now
      let copy_errors = copy_errors + 1
    end
    if nlen eq 0
      let modulus = 32
    end
    if nlen eq 2
      let modulus = 24
    end
    if nlen ne 1
      let expect = now ge (modulus / 2)
      if half ne expect
        let ckdiv_errors = ckdiv_errors + 1
      end
    end
    let k = k + 1
  end

  * modulus switch at 4 GHz and at 8 GHz
  if $full eq 1
    if lens[0] ne 32
      let errors = errors + 1
    end
    if lens[1] ne 24
      let errors = errors + 1
    end
    if lens[2] ne 24
      let errors = errors + 1
    end
  else
    if lens[0] ne 32
      let errors = errors + 1
    end
  end
  let bad = errors + copy_errors + ckdiv_errors
  echo f_ghz = $fghz
  echo count_errors_$fghz = $&errors
  echo copy_errors_$fghz = $&copy_errors
  echo ckdiv_errors_$fghz = $&ckdiv_errors
  if $full eq 1
    let len0 = lens[0]
    let len1 = lens[1]
    let len2 = lens[2]
    echo modulus_before_$fghz = $&len0
    echo modulus_before_hand_$fghz = 32
    echo modulus_switch_cycle_$fghz = $&len1
    echo modulus_switch_cycle_hand_$fghz = 24
    echo modulus_after_$fghz = $&len2
    echo modulus_after_hand_$fghz = 24
  end
  if bad eq 0
    set fmax = $fghz
  end
  let nextrun = $nrun + 1
  set nrun = "$&nextrun"
  if bad ne 0
    break
  end
end

* ============================================================================
* Figures
* ============================================================================

echo cnt_delay_ps = $cnt_delay
echo cnt_delay_ps_hand = 35
echo cnth_delay_ps = $cnth_delay
echo cnth_delay_ps_hand = 35
echo cnth_after_cnt_ps = $cnth_after
echo cnth_after_cnt_ps_hand = 125
echo fmax_ghz = $fmax
echo fmax_ghz_hand = 8
echo power_uw = $power
echo power_uw_hand = 24
echo power_budget_uw = 1000
echo finfets = 250
rusage all
.endc

.end
