* header_bias noise bench: header current noise, settling with the bypass closed and after it opens

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp

* ----------------------------------------------------------------------------
* Supply, enable and bypass
* ----------------------------------------------------------------------------
* The DC values set the operating point of .noise: enabled, bypass open, as in
* lock. The transient starts disabled, enables at 2 ns with the bypass closed
* and opens the bypass at 2.5 us.
Vdd      vdd      0        dc {vdd}
Ven      en_s     0        dc {vdd} ac 1 pwl(0 0 2n 0 2.02n {vdd})
Ren      en_s     en       {100*rscale}
Vby      by_s     0        dc 0 pwl(0 {vdd} 2.5u {vdd} 2.50002u 0)
Rby      by_s     bypass   {100*rscale}

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
Xbias    en       bypass   vbp      vdd      0        header_bias

* ----------------------------------------------------------------------------
* DCO header bank at wide code 3
* ----------------------------------------------------------------------------
* The devices and switches of the dco at wide 3: base and two segments on,
* the largest segment off. The drains sit on the ring supply measured in the
* dco bench at wide 3, mid 8, and Hsense turns the header current into a node
* voltage for .noise.
Nhead0   vr       vbp      vdd      vdd      pmos_lvt   l=60n   nfin=468
Nhead1   vr       hg0      vdd      vdd      pmos_lvt   l=60n   nfin=198
Nhead2   vr       hg1      vdd      vdd      pmos_lvt   l=60n   nfin=396
Nhead3   vr       hg2      vdd      vdd      pmos_lvt   l=60n   nfin=792
Nwgate0n hg0      vdd      vbp      0        nmos_slvt  l=20n   nfin=32
Nwgate0u hg0      vdd      vdd      vdd      pmos_rvt   l=40n   nfin=2
Nwgate1n hg1      vdd      vbp      0        nmos_slvt  l=20n   nfin=32
Nwgate1u hg1      vdd      vdd      vdd      pmos_rvt   l=40n   nfin=2
Nwgate2n hg2      0        vbp      0        nmos_slvt  l=20n   nfin=32
Nwgate2u hg2      0        vdd      vdd      pmos_rvt   l=40n   nfin=2
Vring    vr       0        dc {vring}
Hsense   isense   0        Vring    1

Cw_hg0   hg0      0        {cwire*cscale}
Cw_hg1   hg1      0        {cwire*cscale}
Cw_hg2   hg2      0        {cwire*cscale}

.param vring = 0.43

.control
set num_threads=1
option itl1=500

* ----------------------------------------------------------------------------
* Noise in lock, relative to the header current
* ----------------------------------------------------------------------------
op
let ihead = i(vring)
set ihead = "$&ihead"
let vlock = v(vbp)
set vlock = "$&vlock"

noise v(isense) Ven dec 10 1k 100Meg
setplot noise1
let rel = onoise_spectrum/$ihead
let rel_1k = rel[0]
let rel_10k = rel[10]
let rel_1m = rel[30]
let rel_100m = rel[50]
echo "header_bias_noise_rel_1m = $&rel_1m"
echo "header_bias_noise_rel_white = $&rel_100m"
echo "header_bias_noise_rel_flicker_1k = $&rel_1k"
echo "header_bias_noise_rel_flicker_10k = $&rel_10k"
noise v(isense) Ven lin 2 700k 1Meg
setplot noise3
let rel = onoise_spectrum/$ihead
let rel_700k = rel[0]
echo "header_bias_noise_rel_700k = $&rel_700k"
echo "header_bias_noise_rel_budget = 3e-8"
let ima = $ihead*1e3
echo "header_bias_noise_header_ma = $&ima"

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------
* With the bypass closed vbp is judged against its value just before the
* bypass opens, and after it opens against the operating point above. The
* filter's time constant is 11 to 26 us, so a step under 1 mV counts as settled
* at once and a larger one is timed to its 1 mV crossing. KLU is set only
* here, because it breaks .noise.
option klu
tran 10p 14u 0 200p
meas tran vclosed find v(vbp) at=2.49u
let vth = vclosed + 1e-3
meas tran tup when v(vbp)=$&vth fall=last from=2n to=2.49u
let settle = (tup - 2e-9)*1e9
let step = ($vlock - vclosed)*1e3
let settle_open = 0
if abs(step) > 1
  let vnear = $vlock - 1e-3*step/abs(step)
  meas tran topen when v(vbp)=$&vnear cross=last from=2.5u to=14u
  let settle_open = (topen - 2.5e-6)*1e9
end
echo "header_bias_settle_closed_ns = $&settle"
echo "header_bias_bypass_step_mv = $&step"
echo "header_bias_bypass_step_mv_limit = 5"
echo "header_bias_settle_open_ns = $&settle_open"
rusage all
.endc
.end
