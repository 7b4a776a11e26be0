* ============================================================================
* gmid_tb.sp   Per-fin gm/ID, gds and Cgg of the kit FinFETs
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* PMOS gates and drains are mirrored below ground so one sweep serves both
Vg     g    0    0.35
Egp    gp   0    g    0    -1
Vdn1   dn1  0    0.35
Vdn2   dn2  0    0.70
Vdp1   dp1  0    -0.35
Vdp2   dp2  0    -0.70

* ----------------------------------------------------------------------------
* Devices, four fins each (columns a: |VDS| = 0.35 V, b: 0.70 V)
* ----------------------------------------------------------------------------

* lvt
Nnlvt20a    dn1  g   0    0    nmos_lvt   l=20n  nfin=4
Nnlvt20b    dn2  g   0    0    nmos_lvt   l=20n  nfin=4
Nnlvt40a    dn1  g   0    0    nmos_lvt   l=40n  nfin=4
Nnlvt40b    dn2  g   0    0    nmos_lvt   l=40n  nfin=4
Nplvt20a    dp1  gp  0    0    pmos_lvt   l=20n  nfin=4
Nplvt20b    dp2  gp  0    0    pmos_lvt   l=20n  nfin=4
Nplvt40a    dp1  gp  0    0    pmos_lvt   l=40n  nfin=4
Nplvt40b    dp2  gp  0    0    pmos_lvt   l=40n  nfin=4

* rvt
Nnrvt20a    dn1  g   0    0    nmos_rvt   l=20n  nfin=4
Nnrvt20b    dn2  g   0    0    nmos_rvt   l=20n  nfin=4
Nnrvt40a    dn1  g   0    0    nmos_rvt   l=40n  nfin=4
Nnrvt40b    dn2  g   0    0    nmos_rvt   l=40n  nfin=4
Nprvt20a    dp1  gp  0    0    pmos_rvt   l=20n  nfin=4
Nprvt20b    dp2  gp  0    0    pmos_rvt   l=20n  nfin=4
Nprvt40a    dp1  gp  0    0    pmos_rvt   l=40n  nfin=4
Nprvt40b    dp2  gp  0    0    pmos_rvt   l=40n  nfin=4

* slvt
Nnslvt20a   dn1  g   0    0    nmos_slvt  l=20n  nfin=4
Nnslvt20b   dn2  g   0    0    nmos_slvt  l=20n  nfin=4
Nnslvt40a   dn1  g   0    0    nmos_slvt  l=40n  nfin=4
Nnslvt40b   dn2  g   0    0    nmos_slvt  l=40n  nfin=4
Npslvt20a   dp1  gp  0    0    pmos_slvt  l=20n  nfin=4
Npslvt20b   dp2  gp  0    0    pmos_slvt  l=20n  nfin=4
Npslvt40a   dp1  gp  0    0    pmos_slvt  l=40n  nfin=4
Npslvt40b   dp2  gp  0    0    pmos_slvt  l=40n  nfin=4

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save @nnlvt20a[ids] @nnlvt20a[gm] @nnlvt20a[gds] @nnlvt20a[cgg]
save @nnlvt20b[ids] @nnlvt20b[gm] @nnlvt20b[gds] @nnlvt20b[cgg]
save @nnlvt40a[ids] @nnlvt40a[gm] @nnlvt40a[gds] @nnlvt40a[cgg]
save @nnlvt40b[ids] @nnlvt40b[gm] @nnlvt40b[gds] @nnlvt40b[cgg]
save @nplvt20a[ids] @nplvt20a[gm] @nplvt20a[gds] @nplvt20a[cgg]
save @nplvt20b[ids] @nplvt20b[gm] @nplvt20b[gds] @nplvt20b[cgg]
save @nplvt40a[ids] @nplvt40a[gm] @nplvt40a[gds] @nplvt40a[cgg]
save @nplvt40b[ids] @nplvt40b[gm] @nplvt40b[gds] @nplvt40b[cgg]
save @nnrvt20a[ids] @nnrvt20a[gm] @nnrvt20a[gds] @nnrvt20a[cgg]
save @nnrvt20b[ids] @nnrvt20b[gm] @nnrvt20b[gds] @nnrvt20b[cgg]
save @nnrvt40a[ids] @nnrvt40a[gm] @nnrvt40a[gds] @nnrvt40a[cgg]
save @nnrvt40b[ids] @nnrvt40b[gm] @nnrvt40b[gds] @nnrvt40b[cgg]
save @nprvt20a[ids] @nprvt20a[gm] @nprvt20a[gds] @nprvt20a[cgg]
save @nprvt20b[ids] @nprvt20b[gm] @nprvt20b[gds] @nprvt20b[cgg]
save @nprvt40a[ids] @nprvt40a[gm] @nprvt40a[gds] @nprvt40a[cgg]
save @nprvt40b[ids] @nprvt40b[gm] @nprvt40b[gds] @nprvt40b[cgg]
save @nnslvt20a[ids] @nnslvt20a[gm] @nnslvt20a[gds] @nnslvt20a[cgg]
save @nnslvt20b[ids] @nnslvt20b[gm] @nnslvt20b[gds] @nnslvt20b[cgg]
save @nnslvt40a[ids] @nnslvt40a[gm] @nnslvt40a[gds] @nnslvt40a[cgg]
save @nnslvt40b[ids] @nnslvt40b[gm] @nnslvt40b[gds] @nnslvt40b[cgg]
save @npslvt20a[ids] @npslvt20a[gm] @npslvt20a[gds] @npslvt20a[cgg]
save @npslvt20b[ids] @npslvt20b[gm] @npslvt20b[gds] @npslvt20b[cgg]
save @npslvt40a[ids] @npslvt40a[gm] @npslvt40a[gds] @npslvt40a[cgg]
save @npslvt40b[ids] @npslvt40b[gm] @npslvt40b[gds] @npslvt40b[cgg]

dc vg 0.1 0.7 0.025

wrdata nnlvt20a.dat @nnlvt20a[ids] @nnlvt20a[gm] @nnlvt20a[gds] @nnlvt20a[cgg]
wrdata nnlvt20b.dat @nnlvt20b[ids] @nnlvt20b[gm] @nnlvt20b[gds] @nnlvt20b[cgg]
wrdata nnlvt40a.dat @nnlvt40a[ids] @nnlvt40a[gm] @nnlvt40a[gds] @nnlvt40a[cgg]
wrdata nnlvt40b.dat @nnlvt40b[ids] @nnlvt40b[gm] @nnlvt40b[gds] @nnlvt40b[cgg]
wrdata nplvt20a.dat @nplvt20a[ids] @nplvt20a[gm] @nplvt20a[gds] @nplvt20a[cgg]
wrdata nplvt20b.dat @nplvt20b[ids] @nplvt20b[gm] @nplvt20b[gds] @nplvt20b[cgg]
wrdata nplvt40a.dat @nplvt40a[ids] @nplvt40a[gm] @nplvt40a[gds] @nplvt40a[cgg]
wrdata nplvt40b.dat @nplvt40b[ids] @nplvt40b[gm] @nplvt40b[gds] @nplvt40b[cgg]
wrdata nnrvt20a.dat @nnrvt20a[ids] @nnrvt20a[gm] @nnrvt20a[gds] @nnrvt20a[cgg]
wrdata nnrvt20b.dat @nnrvt20b[ids] @nnrvt20b[gm] @nnrvt20b[gds] @nnrvt20b[cgg]
wrdata nnrvt40a.dat @nnrvt40a[ids] @nnrvt40a[gm] @nnrvt40a[gds] @nnrvt40a[cgg]
wrdata nnrvt40b.dat @nnrvt40b[ids] @nnrvt40b[gm] @nnrvt40b[gds] @nnrvt40b[cgg]
wrdata nprvt20a.dat @nprvt20a[ids] @nprvt20a[gm] @nprvt20a[gds] @nprvt20a[cgg]
wrdata nprvt20b.dat @nprvt20b[ids] @nprvt20b[gm] @nprvt20b[gds] @nprvt20b[cgg]
wrdata nprvt40a.dat @nprvt40a[ids] @nprvt40a[gm] @nprvt40a[gds] @nprvt40a[cgg]
wrdata nprvt40b.dat @nprvt40b[ids] @nprvt40b[gm] @nprvt40b[gds] @nprvt40b[cgg]
wrdata nnslvt20a.dat @nnslvt20a[ids] @nnslvt20a[gm] @nnslvt20a[gds] @nnslvt20a[cgg]
wrdata nnslvt20b.dat @nnslvt20b[ids] @nnslvt20b[gm] @nnslvt20b[gds] @nnslvt20b[cgg]
wrdata nnslvt40a.dat @nnslvt40a[ids] @nnslvt40a[gm] @nnslvt40a[gds] @nnslvt40a[cgg]
wrdata nnslvt40b.dat @nnslvt40b[ids] @nnslvt40b[gm] @nnslvt40b[gds] @nnslvt40b[cgg]
wrdata npslvt20a.dat @npslvt20a[ids] @npslvt20a[gm] @npslvt20a[gds] @npslvt20a[cgg]
wrdata npslvt20b.dat @npslvt20b[ids] @npslvt20b[gm] @npslvt20b[gds] @npslvt20b[cgg]
wrdata npslvt40a.dat @npslvt40a[ids] @npslvt40a[gm] @npslvt40a[gds] @npslvt40a[cgg]
wrdata npslvt40b.dat @npslvt40b[ids] @npslvt40b[gm] @npslvt40b[gds] @npslvt40b[cgg]

echo gmid_done = 1
.endc

.end
