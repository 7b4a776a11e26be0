* ============================================================================
* tdc.sp   Phase and count samplers on the reference edge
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
* TDC
* ----------------------------------------------------------------------------

.subckt tdc ckref p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
+ cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2 th3 th4 th5 th6 th7
+ cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vdd vss

* reference clock buffer
Nb1   ckb  ckref vdd vdd  pmos_lvt  l=20n  nfin=2    $ sharpens a slow reference edge
Nb2   ckb  ckref vss vss  nmos_lvt  l=20n  nfin=2    $ as Nb1
Nb3   ck   ckb  vdd  vdd  pmos_lvt  l=20n  nfin=8    $ 18 samplers, 4 clock gates each, 10 ps edge
Nb4   ck   ckb  vss  vss  nmos_lvt  l=20n  nfin=8    $ as Nb3

* phase samplers
Xt0   p0   ck   th0  vdd  vss  tdc_sampler
Xt1   p1   ck   th1  vdd  vss  tdc_sampler
Xt2   p2   ck   th2  vdd  vss  tdc_sampler
Xt3   p3   ck   th3  vdd  vss  tdc_sampler
Xt4   p4   ck   th4  vdd  vss  tdc_sampler
Xt5   p5   ck   th5  vdd  vss  tdc_sampler
Xt6   p6   ck   th6  vdd  vss  tdc_sampler
Xt7   p7   ck   th7  vdd  vss  tdc_sampler

* count samplers
Xs0   cnt0 ck   cs0  vdd  vss  tdc_sampler
Xs1   cnt1 ck   cs1  vdd  vss  tdc_sampler
Xs2   cnt2 ck   cs2  vdd  vss  tdc_sampler
Xs3   cnt3 ck   cs3  vdd  vss  tdc_sampler
Xs4   cnt4 ck   cs4  vdd  vss  tdc_sampler
Xh0   cnth0 ck  chs0 vdd  vss  tdc_sampler
Xh1   cnth1 ck  chs1 vdd  vss  tdc_sampler
Xh2   cnth2 ck  chs2 vdd  vss  tdc_sampler
Xh3   cnth3 ck  chs3 vdd  vss  tdc_sampler
Xh4   cnth4 ck  chs4 vdd  vss  tdc_sampler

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
Cw11  cs0  vss  {cwire*cscale}
Cw12  cs1  vss  {cwire*cscale}
Cw13  cs2  vss  {cwire*cscale}
Cw14  cs3  vss  {cwire*cscale}
Cw15  cs4  vss  {cwire*cscale}
Cw16  chs0 vss  {cwire*cscale}
Cw17  chs1 vss  {cwire*cscale}
Cw18  chs2 vss  {cwire*cscale}
Cw19  chs3 vss  {cwire*cscale}
Cw20  chs4 vss  {cwire*cscale}

.ends tdc
