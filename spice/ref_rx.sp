* ============================================================================
* ref_rx.sp   Reference clock receiver, two-inverter buffer
* ============================================================================

.subckt ref_rx ref_in ckref vdd vss

* input stage
Nnin   mid    ref_in  vss  vss  nmos_lvt  l=20n  nfin=4    $ 4 fins: 520 uS at the trip point, 5.6 nV/rtHz (gmid_tt.csv)
Npin   mid    ref_in  vdd  vdd  pmos_lvt  l=20n  nfin=4    $ equal fins put the trip near vdd/2, 0.45 fF on the source

* clock driver
Nnout  ckref  mid     vss  vss  nmos_lvt  l=20n  nfin=12   $ 10 fF at 11 ps, 13 ps edges, from the 8-fin c8 row (delay_tt.csv)
Npout  ckref  mid     vdd  vdd  pmos_lvt  l=20n  nfin=12   $ same fins as Nnout, 1.3 fF on mid keeps stage 1 near fan-out 3

* wire load
Cw1    mid    vss  {cwire*cscale}
Cw2    ckref  vss  {cwire*cscale}

.ends ref_rx
