* ============================================================================
* header_bias.sp   Filtered, supply-independent gate bias of the DCO header
* ============================================================================

.subckt header_bias en bypass vbp vdd vss

* ----------------------------------------------------------------------------
* Enable and bypass drive
* ----------------------------------------------------------------------------
Xinv_en    vss    vdd    en     enb    INVx1_ASAP7_75t_R
Nenp       enx    enb    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nenn       enx    enb    vss    vss    nmos_lvt   l=20n   nfin=1

Xinv_by    vss    vdd    bypass byb    INVx1_ASAP7_75t_R
Nbyp       byx    byb    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nbyn       byx    byb    vss    vss    nmos_lvt   l=20n   nfin=1

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The core runs in weak inversion (0.8 uA a fin), so its two gate-source drops
* fit under 0.665 V with 0.15 V left for each drain, and its current follows
* n kT ln(4) / R rather than the supply.
Nref1      g1     g1     vss    vss    nmos_lvt   l=200n  nfin=32   $ 200n for output resistance
Nref2      pc     g1     s2     vss    nmos_lvt   l=200n  nfin=128  $ K = 4
Nref3      pc     pc     vdd    vdd    pmos_lvt   l=200n  nfin=64
Nref4      g1     pc     vdd    vdd    pmos_lvt   l=200n  nfin=64
Rref       s2     vss    {2.5k*rscale}                            $ 26 uA a branch at tt, set by the noise budget

* ----------------------------------------------------------------------------
* Output replica
* ----------------------------------------------------------------------------
* Nout2 is the header device of the dco (pmos_lvt, l=60n) and takes the
* output current through Ncas. Ncas holds the drain of Nout2 at a level set
* from vss, as the ring supply is, so Nout2 loses headroom with the supply
* just as the header does and vbd moves to keep the current.
Nout1      vbd    g1     vss    vss    nmos_lvt   l=200n  nfin=192  $ 6 x Nref1, 156 uA
Nout2      hd     vbd    vdd    vdd    pmos_lvt   l=60n   nfin=96   $ 1.6 uA a fin, as in the header
Ncas       hd     s2     vbd    vdd    pmos_lvt   l=100n  nfin=48   $ gate on the Rref drop

* ----------------------------------------------------------------------------
* Filter and bypass
* ----------------------------------------------------------------------------
* Rfilt carries only the leakage into vbp, the header gates and the off
* switches of the dco, so vbp moves by little more than 1 mV when the bypass
* opens. Cfilt is then set by the thermal noise of Rfilt at 0.7 MHz.
Rfilt      vbd    vbp    {200k*rscale}                            $ 5 nA at ss moves vbp 1.2 mV
Cfilt      vbp    vdd    {90p*cscale}                             $ 9 kHz corner, noise at 0.7 MHz under 3e-8 at ff
Nbpn       vbd    byx    vbp    vss    nmos_slvt  l=20n   nfin=64   $ with Nbpp well under 1/gm of Nout2 at ss
Nbpp       vbd    byb    vbp    vdd    pmos_slvt  l=20n   nfin=32

* ----------------------------------------------------------------------------
* Disable and start-up
* ----------------------------------------------------------------------------
Noff1      pc     enx    vdd    vdd    pmos_lvt   l=20n   nfin=1
Noff2      vbp    enx    vdd    vdd    pmos_rvt   l=40n   nfin=2    $ rvt, its leakage flows through Rfilt
Noff3      g1     enb    vss    vss    nmos_lvt   l=20n   nfin=1
Noff4      vbd    enx    vdd    vdd    pmos_rvt   l=20n   nfin=1

* The multiplier also rests with no current. While pc sits at vdd, sx is low
* and Nstart3 lifts g1; its source is enx, so it is dead when disabled.
Nstart1    sx     pc     vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart2    sx     vdd    vss    vss    nmos_rvt   l=400n  nfin=1    $ weak pull-down, 4 uA
Nstart3    g1     sx     enx    vdd    pmos_lvt   l=20n   nfin=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_enb     enb    vss    {cwire*cscale}
Cw_enx     enx    vss    {cwire*cscale}
Cw_byb     byb    vss    {cwire*cscale}
Cw_byx     byx    vss    {cwire*cscale}
Cw_g1      g1     vss    {cwire*cscale}
Cw_pc      pc     vss    {cwire*cscale}
Cw_s2      s2     vss    {cwire*cscale}
Cw_sx      sx     vss    {cwire*cscale}
Cw_vbd     vbd    vss    {cwire*cscale}
Cw_vbp     vbp    vss    {cwire*cscale}
Cw_hd      hd     vss    {cwire*cscale}

.ends header_bias
