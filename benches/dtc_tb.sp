* dtc bench: delay of every code, span against the TDC step, trim, power, noise
* ============================================================================
* dtc_tb.sp   dtc codes, span trim, power and noise
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ref_rx.sp
.include ../spice/dtc.sp

* ============================================================================
* Stimulus
* ============================================================================

* Mode 1 sweeps the span trim: cycles 0 and 1 hold s = 0 and d = 0, cycles 2
* and 3 d = 15, then each span code j takes two cycles, d = 0 at cycle 4 + 2j
* and d = 15 at cycle 5 + 2j. Every code is thus measured straight after a
* full-scale jump, and cycles 1 and 3 give the settled values for cycles 4 and
* 5. Mode 2 holds the two trim codes in turn and steps d through 0, 15, 1,
* 14, ... 7, 8. Mode 3 leaves the transient out and solves the noise decks.
.param mode   = 1
.param thigh  = 0.3n
.param tlow   = 0.8n
.param tref   = {thigh + tlow}
.param tchg   = {200p + thigh + 100p}
.param slow   = 8
.param shigh  = 8

Vdd   vdd   0     {vdd}
Vdtc  vdtc  0     {vdd}

.if (mode < 2.5)

* Reference through 100 ohm, 50 ps edges, first rising edge at 0.2 ns. Both
* halves are cut from the 2 ns of the 250 MHz reference to save time points:
* the high half to 0.3 ns, because nothing moves in it once cks has risen,
* and the low half, in which the codes change and settle, to 0.8 ns, which
* tests the settling in 40 % of the time that the product gives it.
Vref  refs  0     pulse(0 {vdd} 200p 50p 50p {thigh-50p} {tref})
Rref  refs  ref_in {100*rscale}
Xrx   ref_in ckref vdd 0 ref_rx
Ccl   ckref 0     {8f*cscale}                        $ logic clock pins and spine

* Codes change 100 ps after the falling reference edge, as from the logic's
* falling-edge flops. Every floor takes an offset of 0.5, because a B source
* can deliver 2 - 1e-12 for 2, and a bare floor then picks the wrong code.
Bk    k     0     v = (time < tchg) ? 0 : floor((time - tchg)/tref) + 1
Bs    sc    0     v = mode < 1.5 ? (v(k) < 3.5 ? 0 : floor((v(k) - 3.5)/2)) : (v(k) < 16.5 ? slow : shigh)
Bm    m     0     v = v(k) - 1 - 16*floor((v(k) - 0.5)/16)
Bp    par   0     v = mode < 1.5 ? v(k) - 2*floor((v(k) + 0.5)/2) : v(m) - 2*floor((v(m) + 0.5)/2)
Bd    dc    0     v = mode < 1.5 ? (v(k) < 1.5 ? 0 : (v(k) < 3.5 ? 15 : 15*v(par))) : (v(k) < 0.5 ? 0 : (v(par) < 0.5 ? floor((v(m) + 0.5)/2) : 15 - floor((v(m) + 0.5)/2)))
Bs0   s0r   0     v = vdd*(floor((v(sc) + 0.5)/1) - 2*floor((v(sc) + 0.5)/2))
Bs1   s1r   0     v = vdd*(floor((v(sc) + 0.5)/2) - 2*floor((v(sc) + 0.5)/4))
Bs2   s2r   0     v = vdd*(floor((v(sc) + 0.5)/4) - 2*floor((v(sc) + 0.5)/8))
Bs3   s3r   0     v = vdd*(floor((v(sc) + 0.5)/8) - 2*floor((v(sc) + 0.5)/16))
Bd0   d0r   0     v = vdd*(floor((v(dc) + 0.5)/1) - 2*floor((v(dc) + 0.5)/2))
Bd1   d1r   0     v = vdd*(floor((v(dc) + 0.5)/2) - 2*floor((v(dc) + 0.5)/4))
Bd2   d2r   0     v = vdd*(floor((v(dc) + 0.5)/4) - 2*floor((v(dc) + 0.5)/8))
Bd3   d3r   0     v = vdd*(floor((v(dc) + 0.5)/8) - 2*floor((v(dc) + 0.5)/16))

* logic outputs, 20 ps edges
Rs0   s0r   s0    {1k*rscale}
Rs1   s1r   s1    {1k*rscale}
Rs2   s2r   s2    {1k*rscale}
Rs3   s3r   s3    {1k*rscale}
Rd0   d0r   d0    {1k*rscale}
Rd1   d1r   d1    {1k*rscale}
Rd2   d2r   d2    {1k*rscale}
Rd3   d3r   d3    {1k*rscale}
Cs0   s0    0     {20f*cscale}
Cs1   s1    0     {20f*cscale}
Cs2   s2    0     {20f*cscale}
Cs3   s3    0     {20f*cscale}
Cd0   d0    0     {20f*cscale}
Cd1   d1    0     {20f*cscale}
Cd2   d2    0     {20f*cscale}
Cd3   d3    0     {20f*cscale}

* ============================================================================
* dtc and the TDC's clock buffer
* ============================================================================

* The buffer is a copy of the one in the TDC. Its 26 samplers hang 234
* clocked fins on ck, given here as gate-only devices.
X1    ckref d0 d1 d2 d3 s0 s1 s2 s3 cks vdtc 0 dtc
Nb1   ckb   cks  vdd  vdd  pmos_lvt  l=20n  nfin=2    $ tdc Nb1
Nb2   ckb   cks  0    0    nmos_lvt  l=20n  nfin=2    $ tdc Nb2
Nb3   ck    ckb  vdd  vdd  pmos_lvt  l=20n  nfin=12   $ tdc Nb3
Nb4   ck    ckb  0    0    nmos_lvt  l=20n  nfin=12   $ tdc Nb4
Nckp  vdd   ck   vdd  vdd  pmos_lvt  l=20n  nfin=104  $ sampler PMOS clock fins, 4 of 9 in each
Nckn  0     ck   0    0    nmos_lvt  l=20n  nfin=130  $ sampler NMOS clock fins, 5 of 9 in each
Cw1   ckb   0     {cwire*cscale}
Cw2   ck    0     {cwire*cscale}

.else

* ============================================================================
* Noise decks
* ============================================================================

* Input buffer at its trip point, its noise referred to ckref.
Vtrip tripin 0    dc 0 ac 1
Vdn1  vdn1  0     {vdd}
Xn1   tripin 0 0 0 0 0 0 0 0 ckn1 vdn1 0 dtc

* Delay node held at the receiver's threshold by a noiseless 10 ohm source,
* joined to the subcircuit's node x by its flattened name, with ckref high,
* code 8 and the 3.0 GHz trim code applied. The noise current of Nx and the
* footers flows into the source, and the receiver's input noise is read at its
* output.
Vhold hold  0     dc 0.35 ac 1
Rhold hold  xn2.x 10 noisy=0
Vdn2  vdn2  0     {vdd}
Vsn0  sn0   0     {vdd*(floor(slow/1) - 2*floor(slow/2))}
Vsn1  sn1   0     {vdd*(floor(slow/2) - 2*floor(slow/4))}
Vsn2  sn2   0     {vdd*(floor(slow/4) - 2*floor(slow/8))}
Vsn3  sn3   0     {vdd*(floor(slow/8) - 2*floor(slow/16))}
Xn2   vdn2 0 0 0 vdn2 sn0 sn1 sn2 sn3 ckn2 vdn2 0 dtc

.endif

* ============================================================================
* Control
* ============================================================================

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Span trim sweep
* ----------------------------------------------------------------------------

tran 0.5p 39.1n 0 1p
let vh = v(vdd)[0] / 2
set half = "$&vh"
let delay = vector(36)
let glitches = 0
let k = 0
while k lt 36
  let r = k + 1
  meas tran ta when v(ckref)=$&vh rise=$&r
  meas tran tb when v(cks)=$&vh rise=$&r
  let delay[k] = tb - ta
  if delay[k] lt 0
    let glitches = glitches + 1
  end
  if delay[k] gt 200e-12
    let glitches = glitches + 1
  end
  let k = k + 1
end
set glitches = "$&glitches"
let settle = abs(delay[4] - delay[1])
if abs(delay[5] - delay[3]) gt settle
  let settle = abs(delay[5] - delay[3])
end
let settle_ps = floor(settle * 1e15 + 0.5) / 1000
set settle_ps = "$&settle_ps"

* ckref slew at its crossing, for the noise run
let v40 = 0.4 * v(vdd)[0]
let v60 = 0.6 * v(vdd)[0]
meas tran tr40 when v(ckref)=$&v40 rise=2
meas tran tr60 when v(ckref)=$&v60 rise=2
let slew = 0.2 * v(vdd)[0] / (tr60 - tr40)
set ckref_slew = "$&slew"

let span = vector(16)
let j = 0
while j lt 16
  let span[j] = (delay[5+2*j] - delay[4+2*j]) * 16 / 15
  let span_ps = span[j] * 1e12
  echo dtc_span_ps_$&j = $&span_ps
  let j = j + 1
end

* best trim code at 3.0 and 4.0 GHz, one TDC step being 1/(16 f)
let step_low = 1 / (16 * 3.0e9)
let step_high = 1 / (16 * 4.0e9)
let best_low = 0
let best_high = 0
let error_low = 1e9
let error_high = 1e9
let span_errors = 0
let j = 0
while j lt 16
  if abs(span[j] / step_low - 1) lt error_low
    let error_low = abs(span[j] / step_low - 1)
    let best_low = j
  end
  if abs(span[j] / step_high - 1) lt error_high
    let error_high = abs(span[j] / step_high - 1)
    let best_high = j
  end
  if j gt 0
    if span[j] le span[j-1]
      let span_errors = span_errors + 1
    end
  end
  let j = j + 1
end
let signed_low = 100 * (span[best_low] / step_low - 1)
let signed_high = 100 * (span[best_high] / step_high - 1)
let span_error_pct = 100 * error_low
if error_high gt error_low
  let span_error_pct = 100 * error_high
end
let span_lowest_ps = span[0] * 1e12
let span_highest_ps = span[15] * 1e12
* hand: the largest trim step is one footer fin in 12 (s = 14 to 15), so the
* best code is within half of it, 4.2 %
echo dtc_trim_low = $&best_low
echo dtc_trim_high = $&best_high
echo dtc_span_error_low_pct = $&signed_low
echo dtc_span_error_high_pct = $&signed_high
echo dtc_span_error_pct = $&span_error_pct
echo dtc_span_error_pct_hand = 4.2
echo dtc_span_lowest_ps = $&span_lowest_ps
echo dtc_span_highest_ps = $&span_highest_ps
set best_low = "$&best_low"
set best_high = "$&best_high"
set span_errors = "$&span_errors"

* ----------------------------------------------------------------------------
* Every code at the two trim codes
* ----------------------------------------------------------------------------

setplot const
alterparam mode = 2
alterparam slow = $best_low
alterparam shigh = $best_high
rusage time
reset
tran 0.5p 36.5n 0 1p
let order = vector(16)
let i = 0
while i lt 16
  if i - 2 * floor(i / 2) lt 0.5
    let order[i] = floor(i / 2)
  else
    let order[i] = 15 - floor(i / 2)
  end
  let i = i + 1
end
let code_low = vector(16)
let code_high = vector(16)
let glitches = $glitches
let i = 0
while i lt 32
  let r = i + 2
  meas tran ta when v(ckref)=$half rise=$&r
  meas tran tb when v(cks)=$half rise=$&r
  let c = order[i - 16 * floor(i / 16)]
  if tb - ta lt 0
    let glitches = glitches + 1
  end
  if tb - ta gt 200e-12
    let glitches = glitches + 1
  end
  if i lt 16
    let code_low[c] = tb - ta
  else
    let code_high[c] = tb - ta
  end
  let i = i + 1
end
* Power at 250 MHz: the charge of the 32 measured cycles, and the current at
* rest for the time that the bench cuts from each half (1.7 and 1.2 ns).
meas tran idtc avg i(vdtc) from=1.3n to=36.5n
meas tran ihigh avg i(vdtc) from=13.55n to=13.65n
meas tran ilow avg i(vdtc) from=14.3n to=14.4n
let power_mw = -v(vdd)[0] * (idtc * 1.1e-9 + ihigh * 1.7e-9 + ilow * 1.2e-9) / 4e-9 * 1e3

* Delay node at code 7 of the 3.0 GHz trim (cycle 15): its level when cks
* crosses half the supply, its slew there and its fall from n2's edge.
meas tran tc when v(cks)=$half rise=16
meas tran vx find v(x1.x) at=tc
let vx1 = vx + 0.025
let vx2 = vx - 0.025
meas tran tx1 when v(x1.x)=$&vx1 fall=16
meas tran tx2 when v(x1.x)=$&vx2 fall=16
meas tran tn2 when v(x1.n2)=$half rise=16
let x_slew = 0.05 / (tx2 - tx1)
let fall_time = tc - tn2
set x_slew = "$&x_slew"
set fall_time = "$&fall_time"

* linearity against the line through codes 0 and 15
let monotonic_errors = $span_errors
let inl_low = 0
let inl_high = 0
let dnl = 0
let lsb_low = (code_low[15] - code_low[0]) / 15
let lsb_high = (code_high[15] - code_high[0]) / 15
let c = 0
while c lt 16
  let delay_ps = code_low[c] * 1e12
  echo dtc_low_delay_ps_$&c = $&delay_ps
  let c = c + 1
end
let c = 0
while c lt 16
  let delay_ps = code_high[c] * 1e12
  echo dtc_high_delay_ps_$&c = $&delay_ps
  let c = c + 1
end
let c = 0
while c lt 16
  let e = abs(code_low[c] - code_low[0] - c * lsb_low) / lsb_low
  if e gt inl_low
    let inl_low = e
  end
  let e = abs(code_high[c] - code_high[0] - c * lsb_high) / lsb_high
  if e gt inl_high
    let inl_high = e
  end
  if c gt 0
    if code_low[c] le code_low[c-1]
      let monotonic_errors = monotonic_errors + 1
    end
    if code_high[c] le code_high[c-1]
      let monotonic_errors = monotonic_errors + 1
    end
    let e = abs((code_low[c] - code_low[c-1]) / lsb_low - 1)
    if e gt dnl
      let dnl = e
    end
    let e = abs((code_high[c] - code_high[c-1]) / lsb_high - 1)
    if e gt dnl
      let dnl = e
    end
  end
  let c = c + 1
end
let span_low_codes_ps = lsb_low * 16 * 1e12
let span_high_codes_ps = lsb_high * 16 * 1e12
let lsb_ps = lsb_high * 1e12
let lsb_low_ps = lsb_low * 1e12
let fall_ps = fall_time * 1e12
let slew_mv_ps = x_slew * 1e-9
* hand: one LSB is a sixteenth of a TDC step, 0.98 ps at 4.0 GHz and 1.30 ps at
* 3.0 GHz. The code change settles within 0.3 ns, so no delay moves after a
* full-scale jump. Power: about 14 fF on x swung by vdd at 250 MHz, 1.7 uW,
* and as much again in the buffers and code inverters.
echo dtc_span_low_codes_ps = $&span_low_codes_ps
echo dtc_span_high_codes_ps = $&span_high_codes_ps
echo dtc_lsb_ps = $&lsb_ps
echo dtc_lsb_ps_hand = 0.98
echo dtc_lsb_low_ps = $&lsb_low_ps
echo dtc_lsb_low_ps_hand = 1.30
echo dtc_inl_low_lsb = $&inl_low
echo dtc_inl_high_lsb = $&inl_high
echo dtc_dnl_lsb = $&dnl
echo dtc_monotonic_errors = $&monotonic_errors
echo dtc_glitches = $&glitches
echo dtc_glitches_hand = 0
echo dtc_settle_ps = $settle_ps
echo dtc_settle_ps_hand = 0
echo dtc_power_mw = $&power_mw
echo dtc_power_mw_hand = 0.003
echo dtc_power_budget_mw = 0.2
echo dtc_fall_ps = $&fall_ps
echo dtc_x_slew_mv_per_ps = $&slew_mv_ps

* ----------------------------------------------------------------------------
* Noise of the delay path
* ----------------------------------------------------------------------------

setplot const
alterparam mode = 3
alterparam slow = $best_low
rusage time
reset

* input buffer at its trip point, input noise over the ckref slew
dc vtrip 0.2 0.5 0.5m
meas dc v_trip when v(xn1.n1)=$half
alter vtrip dc = $&v_trip
noise v(xn1.n2) vtrip dec 20 10k 10g
let buffer_s = inoise_total / $ckref_slew
set buffer_s = "$&buffer_s"

* delay node held at the receiver's threshold, receiver noise at its input
setplot const
dc vhold 0.2 0.5 0.5m
meas dc v_hold when v(ckn2)=$half
alter vhold dc = $&v_hold
op
let hold_current = (v(hold) - v(xn2.x)) / 10
set hold_current = "$&hold_current"
noise v(ckn2) vhold dec 20 10k 10g
let receiver_s = inoise_total / $x_slew
set receiver_s = "$&receiver_s"

* Discharge current noise into the source, one-sided, weighted by the fall
* window T: the crossing moves by T/I times the noise current's mean over T.
setplot const
noise v(xn2.x) vhold dec 20 10k 10g
setplot previous
let weight = (sin(pi * frequency * $fall_time) / (pi * frequency))^2
let integrand = onoise_spectrum^2 / 100 * weight
let integral = integ(integrand)
let node_s = sqrt(integral[length(integral) - 1]) / $hold_current
let jitter_fs = sqrt($buffer_s^2 + node_s^2 + $receiver_s^2) * 1e15
let buffer_fs = $buffer_s * 1e15
let node_fs = node_s * 1e15
let receiver_fs = $receiver_s * 1e15
let hold_ua = $hold_current * 1e6
* hand: Nx and the footers carry 0.45 mA with gm near 2 mS, so 4kT gm is
* 3.3e-23 A^2/Hz and sqrt(S T / 2) / I over a 17 ps fall is 23 fs; each
* inverter stage about 20 to 30 fs at its trip point; 45 fs in all
echo dtc_node_current_ua = $&hold_ua
echo dtc_jitter_buffer_fs = $&buffer_fs
echo dtc_jitter_node_fs = $&node_fs
echo dtc_jitter_receiver_fs = $&receiver_fs
echo dtc_jitter_fs = $&jitter_fs
echo dtc_jitter_fs_hand = 45
rusage time
.endc

.end
