* ============================================================================
* outbuf.sp   Phase pair to single-ended clock spine driver
* ============================================================================

.subckt outbuf p0 p4 clk_out vdd vss

* input inverters
Nna    a        p0   vss  vss  nmos_lvt  l=20n  nfin=2    $ 2 fins hold p0 at 0.23 fF, 7 ps into 0.7 fF (delay_tt.csv, fo4 row)
Npa    a        p0   vdd  vdd  pmos_lvt  l=20n  nfin=2    $ equal fins, trip near vdd/2
Nnb    b        p4   vss  vss  nmos_lvt  l=20n  nfin=2    $ mirrors Nna so p4 sees the same load
Npb    b        p4   vdd  vdd  pmos_lvt  l=20n  nfin=2    $ mirrors Npa

* cross-coupled pair
Nnab   b        a    vss  vss  nmos_lvt  l=20n  nfin=1    $ half the input stage, pulls a and b to cross at mid-rail
Npab   b        a    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ half the input stage
Nnba   a        b    vss  vss  nmos_lvt  l=20n  nfin=1    $ half the input stage
Npba   a        b    vdd  vdd  pmos_lvt  l=20n  nfin=1    $ half the input stage

* driver chain
Nnc    c        a    vss  vss  nmos_lvt  l=20n  nfin=4    $ fan-out 2.5 per stage from a to the output stage (delay_tt.csv)
Npc    c        a    vdd  vdd  pmos_lvt  l=20n  nfin=4    $ equal fins
Nnd    d        c    vss  vss  nmos_lvt  l=20n  nfin=10   $ fan-out 2.4 into the output stage gate
Npd    d        c    vdd  vdd  pmos_lvt  l=20n  nfin=10   $ equal fins
Nne    clk_out  d    vss  vss  nmos_lvt  l=20n  nfin=24   $ 30 fF at 13 ps, 15 ps fall: 8-fin c30 row over 3 (delay_tt.csv)
Npe    clk_out  d    vdd  vdd  pmos_lvt  l=20n  nfin=24   $ equal fins, 19 ps rise

* dummy load on b
Nnbd   bd       b    vss  vss  nmos_lvt  l=20n  nfin=4    $ copies the load of Nnc on a so both sides switch alike
Npbd   bd       b    vdd  vdd  pmos_lvt  l=20n  nfin=4    $ copies Npc
Nnbl   vss      bd   vss  vss  nmos_lvt  l=20n  nfin=10   $ gates of Nnd, so bd switches as c does
Npbl   vdd      bd   vdd  vdd  pmos_lvt  l=20n  nfin=10   $ gates of Npd

* wire load
Cw1    a        vss  {cwire*cscale}
Cw2    b        vss  {cwire*cscale}
Cw3    c        vss  {cwire*cscale}
Cw4    d        vss  {cwire*cscale}
Cw5    clk_out  vss  {cwire*cscale}
Cw6    bd       vss  {cwire*cscale}

.ends outbuf
