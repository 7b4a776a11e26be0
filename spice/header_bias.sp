* ============================================================================
* header_bias.sp   Supply-independent gate bias of the DCO header
* ============================================================================

.subckt header_bias en vbp vdd vss

* enable
Xinv_en    vss    vdd    en     enb    INVx1_ASAP7_75t_R
Nenp       enx    enb    vdd    vdd    pmos_lvt   l=20n   nfin=1
Nenn       enx    enb    vss    vss    nmos_lvt   l=20n   nfin=1

* beta multiplier
Nref1      g1     g1     vss    vss    nmos_lvt   l=200n  nfin=8
Nref2      pc     g1     s2     vss    nmos_lvt   l=200n  nfin=32
Nref3      pc     pc     vdd    vdd    pmos_lvt   l=200n  nfin=16
Nref4      g1     pc     vdd    vdd    pmos_lvt   l=200n  nfin=16
Rref       s2     vss    {10k*rscale}

* output diode, a copy of the header device
Nout1      vbp    g1     vss    vss    nmos_lvt   l=200n  nfin=64
Nout2      vbp    vbp    vdd    vdd    pmos_lvt   l=60n   nfin=32

* disable
Noff1      pc     enx    vdd    vdd    pmos_lvt   l=20n   nfin=1
Noff2      vbp    enx    vdd    vdd    pmos_lvt   l=20n   nfin=2
Noff3      g1     enb    vss    vss    nmos_lvt   l=20n   nfin=1

* start-up
Nstart1    sx     pc     vdd    vdd    pmos_lvt   l=20n   nfin=4
Nstart2    sx     vdd    vss    vss    nmos_rvt   l=400n  nfin=1
Nstart3    g1     sx     enx    vdd    pmos_lvt   l=20n   nfin=1

* output filter
Cfilt      vbp    vdd    {0.2p*cscale}

Cw_enb     enb    vss    {cwire*cscale}
Cw_enx     enx    vss    {cwire*cscale}
Cw_g1      g1     vss    {cwire*cscale}
Cw_pc      pc     vss    {cwire*cscale}
Cw_s2      s2     vss    {cwire*cscale}
Cw_sx      sx     vss    {cwire*cscale}
Cw_vbp     vbp    vss    {cwire*cscale}

.ends header_bias
