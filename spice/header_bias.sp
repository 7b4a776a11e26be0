* ============================================================================
* header_bias.sp   Supply-independent gate bias of the DCO header
* ============================================================================

.subckt header_bias en vbp vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
Xinv_en    vss    vdd    en     enb    INVx1_ASAP7_75t_R
Nenp       enx    enb    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nenn       enx    enb    vss    vss    nmos_lvt   l=20n   nfin=1

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The core runs in weak inversion (0.8 uA a fin), so its two gate-source drops
* fit under 0.665 V with 0.15 V left for each drain, and its current follows
* n kT ln(4) / R rather than the supply.
Nref1      g1     g1     vss    vss    nmos_lvt   l=200n  nfin=8    $ 200n for output resistance
Nref2      pc     g1     s2     vss    nmos_lvt   l=200n  nfin=32   $ K = 4
Nref3      pc     pc     vdd    vdd    pmos_lvt   l=200n  nfin=16
Nref4      g1     pc     vdd    vdd    pmos_lvt   l=200n  nfin=16
Rref       s2     vss    {10k*rscale}                             $ 6.5 uA a branch at tt

* ----------------------------------------------------------------------------
* Output replica
* ----------------------------------------------------------------------------
* Nout2 is the header device of the dco (pmos_lvt, l=60n) and takes the
* output current through Ncas. Ncas holds the drain of Nout2 at a level set
* from vss, as the ring supply is, so Nout2 loses headroom with the supply
* just as the header does and vbp moves to keep the current. Ncas is sized so
* that the ring frequency moves least with the supply over the three corners.
Nout1      vbp    g1     vss    vss    nmos_lvt   l=200n  nfin=64   $ 8 x Nref1, 52 uA
Nout2      hd     vbp    vdd    vdd    pmos_lvt   l=60n   nfin=32   $ 1.6 uA a fin, as in the header
Ncas       hd     s2     vbp    vdd    pmos_lvt   l=100n  nfin=16   $ gate on the Rref drop

* ----------------------------------------------------------------------------
* Disable and start-up
* ----------------------------------------------------------------------------
Noff1      pc     enx    vdd    vdd    pmos_lvt   l=20n   nfin=1
Noff2      vbp    enx    vdd    vdd    pmos_lvt   l=20n   nfin=2    $ header off when disabled
Noff3      g1     enb    vss    vss    nmos_lvt   l=20n   nfin=1

* The multiplier also rests with no current. While pc sits at vdd, sx is low
* and Nstart3 lifts g1; its source is enx, so it is dead when disabled.
Nstart1    sx     pc     vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart2    sx     vdd    vss    vss    nmos_rvt   l=400n  nfin=1    $ weak pull-down, 4 uA
Nstart3    g1     sx     enx    vdd    pmos_lvt   l=20n   nfin=1

* ----------------------------------------------------------------------------
* Output capacitor and wire loads
* ----------------------------------------------------------------------------
Cfilt      vbp    vdd    {0.2p*cscale}                            $ holds vbp through wide steps

Cw_enb     enb    vss    {cwire*cscale}
Cw_enx     enx    vss    {cwire*cscale}
Cw_g1      g1     vss    {cwire*cscale}
Cw_pc      pc     vss    {cwire*cscale}
Cw_s2      s2     vss    {cwire*cscale}
Cw_sx      sx     vss    {cwire*cscale}
Cw_vbp     vbp    vss    {cwire*cscale}
Cw_hd      hd     vss    {cwire*cscale}

.ends header_bias
