* ============================================================================
* header_bias.sp   Filtered, supply-independent gate bias of the DCO header
* ============================================================================

.subckt header_bias en bypass vbp vdd vss

* ----------------------------------------------------------------------------
* Enable and bypass drive
* ----------------------------------------------------------------------------
Xinv_en    vss    vdd    en     enb    INVx1_ASAP7_75t_R            $ smallest kit inverter, light load
Nenp       enx    enb    vdd    vdd    pmos_lvt   l=20n   nfin=1    $ drives switch gates only
Nenn       enx    enb    vss    vss    nmos_lvt   l=20n   nfin=1    $ pair of Nenp

Xinv_by    vss    vdd    bypass byb    INVx1_ASAP7_75t_R            $ smallest kit inverter, light load
Nbyp       byx    byb    vdd    vdd    pmos_lvt   l=20n   nfin=1    $ drives the bypass gates only
Nbyn       byx    byb    vss    vss    nmos_lvt   l=20n   nfin=1    $ pair of Nbyp

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The core runs in weak inversion (0.8 uA a fin), so its two gate-source drops
* fit under 0.665 V with 0.15 V left for each drain, and its current follows
* n kT ln(4) / R rather than the supply.
Nref1      g1     g1     vss    vss    nmos_lvt   l=200n  nfin=8    $ 200n for output resistance
Nref2      pc     g1     s2     vss    nmos_lvt   l=200n  nfin=32   $ K = 4
Nref3      pc     pc     vdd    vdd    pmos_lvt   l=200n  nfin=16   $ 0.4 uA a fin, weak inversion
Nref4      g1     pc     vdd    vdd    pmos_lvt   l=200n  nfin=16   $ 1:1 with Nref3
Rref       s2     vss    {10k*rscale}                             $ 6.5 uA a branch, the drop on s2 biases Ncas

* ----------------------------------------------------------------------------
* CTAT reference
* ----------------------------------------------------------------------------
* Nctf holds the gate-source drop of Nctd across Rct, so the loop current is
* Vgs/R and falls with temperature. The share is turned round through Nctn,
* whose drain sits near vbd, so that Noutc keeps its ratio over temperature.
* Nctst feeds cd from the PTAT core, so the loop cannot rest with no current,
* and it stops with the core when disabled.
Nctd       cd     cg     vss    vss    nmos_lvt   l=200n  nfin=32   $ 0.25 uA a fin, weak inversion
Nctf       cf     cd     cg     vss    nmos_lvt   l=200n  nfin=32   $ follower, same density as Nctd
Rct        cg     vss    {35k*rscale}                             $ 8 uA a branch at tt
Nctm1      cd     cf     vdd    vdd    pmos_lvt   l=200n  nfin=64   $ 0.13 uA a fin, weak inversion
Nctm2      cf     cf     vdd    vdd    pmos_lvt   l=200n  nfin=64   $ 1:1 with Nctm1
Nctm3      cn     cf     vdd    vdd    pmos_lvt   l=200n  nfin=64   $ 1:1 copy into the turn-round diode
Nctn       cn     cn     vss    vss    nmos_lvt   l=200n  nfin=32   $ density of Noutc
Nctst      cd     pc     vdd    vdd    pmos_lvt   l=200n  nfin=1    $ one fin of the core mirror, 3 to 7 % of the loop

* ----------------------------------------------------------------------------
* Output replica
* ----------------------------------------------------------------------------
* The PTAT and CTAT shares are summed at vbd, about 1:4.9, which leaves the
* least drift at fixed codes over -40 to 125 C.
* Nout2 is the header device of the dco (pmos_lvt, l=60n) and takes the
* output current through Ncas. Ncas holds the drain of Nout2 at a level set
* from vss, as the ring supply is, so Nout2 loses headroom with the supply
* just as the header does and vbd moves to keep the current. Ncas is slvt,
* so hd sits within about 0.1 V of the ring supply and the header keeps its
* ratio to Nout2 over temperature.
Nout1      vbd    g1     vss    vss    nmos_lvt   l=200n  nfin=33   $ PTAT share, 4.1 x Nref1, 28 uA
Noutc      vbd    cn     vss    vss    nmos_lvt   l=200n  nfin=530  $ CTAT share, 16.6 x Nctn, 137 uA
Nout2      hd     vbd    vdd    vdd    pmos_lvt   l=60n   nfin=96   $ 1.6 uA a fin, as in the header
Ncas       hd     s2     vbd    vdd    pmos_slvt  l=100n  nfin=48   $ gate on the Rref drop, 3.4 uA a fin

* ----------------------------------------------------------------------------
* Filter and bypass
* ----------------------------------------------------------------------------
* Rfilt carries only the leakage into vbp, the header gates and the off
* switches of the dco, so vbp moves by little more than 1 mV when the bypass
* opens. Cfilt is then set by the thermal noise of Rfilt at 0.7 MHz.
Rfilt      vbd    vbp    {200k*rscale}                            $ 5 nA at ss moves vbp 1.2 mV
Cfilt      vbp    vdd    {90p*cscale}                             $ 9 kHz corner, noise at 0.7 MHz under 3e-8 at ff
Nbpn       vbd    byx    vbp    vss    nmos_slvt  l=20n   nfin=64   $ with Nbpp well under 1/gm of Nout2 at ss
Nbpp       vbd    byb    vbp    vdd    pmos_slvt  l=20n   nfin=32   $ complement of Nbpn, half its fins

* ----------------------------------------------------------------------------
* Disable and start-up
* ----------------------------------------------------------------------------
Noff1      pc     enx    vdd    vdd    pmos_lvt   l=20n   nfin=1    $ off switches carry no current, so minimum
Noff2      vbp    enx    vdd    vdd    pmos_rvt   l=40n   nfin=2    $ rvt, its leakage flows through Rfilt
Noff3      g1     enb    vss    vss    nmos_lvt   l=20n   nfin=1    $ minimum, as Noff1
Noff4      vbd    enx    vdd    vdd    pmos_rvt   l=20n   nfin=1    $ rvt, its leakage loads vbd
Noff5      cd     enb    vss    vss    nmos_lvt   l=20n   nfin=1    $ kills Nctf, so no loop current
Noff6      cg     enb    vss    vss    nmos_lvt   l=20n   nfin=1    $ minimum, as Noff1
Noff7      cn     enb    vss    vss    nmos_lvt   l=20n   nfin=1    $ minimum, as Noff1

* The multiplier also rests with no current. While pc sits at vdd, sx is low
* and Nstart3 lifts g1; its source is enx, so it is dead when disabled.
Nstart1    sx     pc     vdd    vdd    pmos_lvt   l=20n   nfin=4    $ overpowers Nstart2 once pc falls
Nstart2    sx     vdd    vss    vss    nmos_rvt   l=400n  nfin=1    $ weak pull-down, 4 uA
Nstart3    g1     sx     enx    vdd    pmos_lvt   l=20n   nfin=1    $ a kick only, minimum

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
Cw_cd      cd     vss    {cwire*cscale}
Cw_cf      cf     vss    {cwire*cscale}
Cw_cg      cg     vss    {cwire*cscale}
Cw_cn      cn     vss    {cwire*cscale}

.ends header_bias
