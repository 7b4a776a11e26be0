* ============================================================================
* tdc.sp   Sixteen phase samplers and count samplers on cks
* ============================================================================

* ----------------------------------------------------------------------------
* Sampler, TSPC flip-flop with a keeper on the slave
* ----------------------------------------------------------------------------

.subckt tdc_sampler d ck q vdd vss

* master
Np1   n1   d    vdd  vdd  pmos_lvt  l=20n  nfin=3    $ 3 fins, falling data taken within 4 ps of rising data
Np2   x    ck   n1   vdd  pmos_lvt  l=20n  nfin=3    $ as Np1
Nn1   x    d    vss  vss  nmos_lvt  l=20n  nfin=1    $ minimum, unclocked, so rising data is taken late

* precharged middle stage
Np3   y    ck   vdd  vdd  pmos_lvt  l=20n  nfin=1    $ precharge in the low half cycle
Nn2   y    x    n2   vss  nmos_lvt  l=20n  nfin=3    $ 3 fins, ends the race with a late rising input sooner
Nn3   n2   ck   vss  vss  nmos_lvt  l=20n  nfin=3    $ as Nn2

* slave
Np4   s    y    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ drives one inverter
Nn4   s    y    n3   vss  nmos_lvt  l=20n  nfin=2    $ 2 fins, must overpower the keeper
Nn5   n3   ck   vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nn4

* output and keeper
Np6   q    s    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ drives one retiming flop D pin
Nn6   q    s    vss  vss  nmos_lvt  l=20n  nfin=1    $ as Np6
Np7   s    q    vdd  vdd  pmos_rvt  l=40n  nfin=1    $ weak keeper, closes a loop that resolves a level left on s

* wire load
Cw1   n1   vss  {cwire*cscale}
Cw2   x    vss  {cwire*cscale}
Cw3   y    vss  {cwire*cscale}
Cw4   n2   vss  {cwire*cscale}
Cw5   s    vss  {cwire*cscale}
Cw6   n3   vss  {cwire*cscale}

.ends tdc_sampler

* ----------------------------------------------------------------------------
* Ramp, a slow inverted copy of one ring phase
* ----------------------------------------------------------------------------

* Two inverters average their inputs only while both inputs are moving, so
* each ramp is made longer than the 31 ps between ring phases at 4 GHz.
.subckt tdc_ramp p ramp vdd vss

Nn1   ramp p    vss  vss  nmos_rvt  l=20n  nfin=1    $ rvt, rise and fall within 10 % of each other
Np1   ramp p    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ minimum, the ring phase sees 2 fins
Cr    ramp vss  {3f*cscale}                          $ 50 ps ramp (20 to 80 %) at tt
Cw1   ramp vss  {cwire*cscale}

.ends tdc_ramp

* ----------------------------------------------------------------------------
* Interpolators, two equal inverters joined at their output
* ----------------------------------------------------------------------------

* An odd phase takes one inverter from each of two adjacent ramps. An even
* phase takes both from one ramp, merged here into one inverter of 2 fins, so
* that every ramp drives the same gates. Driven by one ramp alone, an even
* phase rises 0.4 to 0.9 ps ahead of the midpoint between its odd
* neighbours, so it carries 1 fin of gate load more.
.subckt tdc_odd a b phase vdd vss

Nna   phase a    vss  vss  nmos_rvt  l=20n  nfin=1    $ rvt against the lvt PMOS, contention settles near vdd/2
Npa   phase a    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ minimum, drives one sampler input
Nnb   phase b    vss  vss  nmos_rvt  l=20n  nfin=1    $ as Nna
Npb   phase b    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Npa
Cw1   phase vss  {cwire*cscale}

.ends tdc_odd

.subckt tdc_even a phase vdd vss

Nn    phase a    vss  vss  nmos_rvt  l=20n  nfin=2    $ both halves of tdc_odd on one ramp
Np    phase a    vdd  vdd  pmos_lvt  l=20n  nfin=2    $ as Nn
Nl    vss   phase vss vss  nmos_lvt  l=20n  nfin=1    $ gate load, holds the even phase back to the midpoint
Cw1   phase vss  {cwire*cscale}

.ends tdc_even

* ----------------------------------------------------------------------------
* Dummy phase load, the divider's clock buffer and the output buffer's input
* ----------------------------------------------------------------------------

* p0 drives the divider's clock buffer (divider, Nck1n to Nck2p) and the output
* buffer's input inverter (outbuf, Nna to Npc), and p4 their twins. Each other
* phase carries copies of both stages with their outputs loaded, so that the
* Miller charge of a switching inverter output is matched as well as the gate
* fins. The far loads are gate-only devices, because they stand for gates and
* must follow the process corner. An inverter with an unloaded output is
* avoided, because its very fast edge collapsed the loop deck's time step.
.subckt tdc_dummy p vdd vss clock_fins=41

* copy of the divider's clock buffer
Nck1n ckb  p    vss  vss  nmos_lvt  l=20n  nfin=1    $ matches divider Nck1n
Nck1p ckb  p    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ matches divider Nck1p
Nck2n ckd  ckb  vss  vss  nmos_lvt  l=20n  nfin=4    $ matches divider Nck2n
Nck2p ckd  ckb  vdd  vdd  pmos_lvt  l=20n  nfin=4    $ matches divider Nck2p
Nckl  vss  ckd  vss  vss  nmos_lvt  l=20n  nfin={clock_fins}  $ counter clock gates, 41 fins on ckd (p0), 5 on ckhd (p4)

* copy of the output buffer's input
Nna   a    p    vss  vss  nmos_lvt  l=20n  nfin=2    $ matches outbuf Nna
Npa   a    p    vdd  vdd  pmos_lvt  l=20n  nfin=2    $ matches outbuf Npa
Nnc   c    a    vss  vss  nmos_lvt  l=20n  nfin=4    $ matches outbuf Nnc
Npc   c    a    vdd  vdd  pmos_lvt  l=20n  nfin=4    $ matches outbuf Npc
Nax   vss  a    vss  vss  nmos_lvt  l=20n  nfin=2    $ cross pair gates on a, outbuf Nnab and Npab
Ncl   vss  c    vss  vss  nmos_lvt  l=20n  nfin=20   $ driver gates on c, outbuf Nnd and Npd

* wire load
Cw1   ckb  vss  {cwire*cscale}
Cw2   ckd  vss  {cwire*cscale}
Cw3   a    vss  {cwire*cscale}
Cw4   c    vss  {cwire*cscale}

.ends tdc_dummy

* ----------------------------------------------------------------------------
* Load of one ring phase, for DCO benches
* ----------------------------------------------------------------------------

* One ramp with the gates of its three interpolator halves, and one dummy with
* the divider's load on p0.
.subckt tdc_phase_load p vdd vss

Xr    p    ramp vdd vss  tdc_ramp
Nin   vss  ramp vss vss  nmos_rvt  l=20n  nfin=4    $ interpolator NMOS gates on one ramp, 2 + 1 + 1
Nip   vdd  ramp vdd vdd  pmos_lvt  l=20n  nfin=4    $ interpolator PMOS gates on one ramp
Xd    p    vdd  vss      tdc_dummy  clock_fins=41

.ends tdc_phase_load

* ----------------------------------------------------------------------------
* TDC
* ----------------------------------------------------------------------------

.subckt tdc cks p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
+ cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2 th3 th4 th5 th6 th7
+ th8 th9 th10 th11 th12 th13 th14 th15
+ cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vdd vss

* sampling clock buffer
Nb1   ckb  cks  vdd  vdd  pmos_lvt  l=20n  nfin=2    $ sharpens the dtc's edge
Nb2   ckb  cks  vss  vss  nmos_lvt  l=20n  nfin=2    $ as Nb1
Nb3   ck   ckb  vdd  vdd  pmos_lvt  l=20n  nfin=12   $ 26 samplers, 9 clocked fins each, 10 ps edge
Nb4   ck   ckb  vss  vss  nmos_lvt  l=20n  nfin=12   $ as Nb3

* ramps
Xr0   p0   ramp0 vdd vss  tdc_ramp
Xr1   p1   ramp1 vdd vss  tdc_ramp
Xr2   p2   ramp2 vdd vss  tdc_ramp
Xr3   p3   ramp3 vdd vss  tdc_ramp
Xr4   p4   ramp4 vdd vss  tdc_ramp
Xr5   p5   ramp5 vdd vss  tdc_ramp
Xr6   p6   ramp6 vdd vss  tdc_ramp
Xr7   p7   ramp7 vdd vss  tdc_ramp

* phase k/16, even from one ramp, odd from two
Xi0   ramp0        phase0   vdd vss tdc_even
Xi1   ramp0 ramp1  phase1   vdd vss tdc_odd
Xi2   ramp1        phase2   vdd vss tdc_even
Xi3   ramp1 ramp2  phase3   vdd vss tdc_odd
Xi4   ramp2        phase4   vdd vss tdc_even
Xi5   ramp2 ramp3  phase5   vdd vss tdc_odd
Xi6   ramp3        phase6   vdd vss tdc_even
Xi7   ramp3 ramp4  phase7   vdd vss tdc_odd
Xi8   ramp4        phase8   vdd vss tdc_even
Xi9   ramp4 ramp5  phase9   vdd vss tdc_odd
Xi10  ramp5        phase10  vdd vss tdc_even
Xi11  ramp5 ramp6  phase11  vdd vss tdc_odd
Xi12  ramp6        phase12  vdd vss tdc_even
Xi13  ramp6 ramp7  phase13  vdd vss tdc_odd
Xi14  ramp7        phase14  vdd vss tdc_even
Xi15  ramp7 ramp0  phase15  vdd vss tdc_odd

* phase samplers
Xt0   phase0  ck  th0  vdd  vss  tdc_sampler
Xt1   phase1  ck  th1  vdd  vss  tdc_sampler
Xt2   phase2  ck  th2  vdd  vss  tdc_sampler
Xt3   phase3  ck  th3  vdd  vss  tdc_sampler
Xt4   phase4  ck  th4  vdd  vss  tdc_sampler
Xt5   phase5  ck  th5  vdd  vss  tdc_sampler
Xt6   phase6  ck  th6  vdd  vss  tdc_sampler
Xt7   phase7  ck  th7  vdd  vss  tdc_sampler
Xt8   phase8  ck  th8  vdd  vss  tdc_sampler
Xt9   phase9  ck  th9  vdd  vss  tdc_sampler
Xt10  phase10 ck  th10 vdd  vss  tdc_sampler
Xt11  phase11 ck  th11 vdd  vss  tdc_sampler
Xt12  phase12 ck  th12 vdd  vss  tdc_sampler
Xt13  phase13 ck  th13 vdd  vss  tdc_sampler
Xt14  phase14 ck  th14 vdd  vss  tdc_sampler
Xt15  phase15 ck  th15 vdd  vss  tdc_sampler

* count samplers
Xs0   cnt0  ck  cs0  vdd  vss  tdc_sampler
Xs1   cnt1  ck  cs1  vdd  vss  tdc_sampler
Xs2   cnt2  ck  cs2  vdd  vss  tdc_sampler
Xs3   cnt3  ck  cs3  vdd  vss  tdc_sampler
Xs4   cnt4  ck  cs4  vdd  vss  tdc_sampler
Xh0   cnth0 ck  chs0 vdd  vss  tdc_sampler
Xh1   cnth1 ck  chs1 vdd  vss  tdc_sampler
Xh2   cnth2 ck  chs2 vdd  vss  tdc_sampler
Xh3   cnth3 ck  chs3 vdd  vss  tdc_sampler
Xh4   cnth4 ck  chs4 vdd  vss  tdc_sampler

* dummy phase loads
Xd1   p1   vdd  vss  tdc_dummy  clock_fins=41
Xd2   p2   vdd  vss  tdc_dummy  clock_fins=41
Xd3   p3   vdd  vss  tdc_dummy  clock_fins=41
Xd5   p5   vdd  vss  tdc_dummy  clock_fins=5
Xd6   p6   vdd  vss  tdc_dummy  clock_fins=5
Xd7   p7   vdd  vss  tdc_dummy  clock_fins=5

* wire load
Cw1   ckb  vss  {cwire*cscale}
Cw2   ck   vss  {cwire*cscale}
Cw3   th0  vss  {cwire*cscale}
Cw4   th1  vss  {cwire*cscale}
Cw5   th2  vss  {cwire*cscale}
Cw6   th3  vss  {cwire*cscale}
Cw7   th4  vss  {cwire*cscale}
Cw8   th5  vss  {cwire*cscale}
Cw9   th6  vss  {cwire*cscale}
Cw10  th7  vss  {cwire*cscale}
Cw11  th8  vss  {cwire*cscale}
Cw12  th9  vss  {cwire*cscale}
Cw13  th10 vss  {cwire*cscale}
Cw14  th11 vss  {cwire*cscale}
Cw15  th12 vss  {cwire*cscale}
Cw16  th13 vss  {cwire*cscale}
Cw17  th14 vss  {cwire*cscale}
Cw18  th15 vss  {cwire*cscale}
Cw19  cs0  vss  {cwire*cscale}
Cw20  cs1  vss  {cwire*cscale}
Cw21  cs2  vss  {cwire*cscale}
Cw22  cs3  vss  {cwire*cscale}
Cw23  cs4  vss  {cwire*cscale}
Cw24  chs0 vss  {cwire*cscale}
Cw25  chs1 vss  {cwire*cscale}
Cw26  chs2 vss  {cwire*cscale}
Cw27  chs3 vss  {cwire*cscale}
Cw28  chs4 vss  {cwire*cscale}

.ends tdc
