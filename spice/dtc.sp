* ============================================================================
* dtc.sp   Sampling clock delay, sixteen codes over one TDC step
* ============================================================================

.subckt dtc ckref d0 d1 d2 d3 s0 s1 s2 s3 cks vdd vss

* logic inputs
Xd0   vss  vdd  d0   db0  INVx1_ASAP7_75t_R
Xd1   vss  vdd  d1   db1  INVx1_ASAP7_75t_R
Xd2   vss  vdd  d2   db2  INVx1_ASAP7_75t_R
Xd3   vss  vdd  d3   db3  INVx1_ASAP7_75t_R
Xe0   vss  vdd  db0  de0  INVx1_ASAP7_75t_R
Xe1   vss  vdd  db1  de1  INVx1_ASAP7_75t_R
Xe2   vss  vdd  db2  de2  INVx1_ASAP7_75t_R
Xe3   vss  vdd  db3  de3  INVx1_ASAP7_75t_R
Xs0   vss  vdd  s0   sb0  INVx1_ASAP7_75t_R
Xs1   vss  vdd  s1   sb1  INVx1_ASAP7_75t_R
Xs2   vss  vdd  s2   sb2  INVx1_ASAP7_75t_R
Xs3   vss  vdd  s3   sb3  INVx1_ASAP7_75t_R

* input buffer
Nb1n  n1   ckref vss vss  nmos_lvt  l=20n  nfin=2    $ 0.2 fF on the logic's clock
Nb1p  n1   ckref vdd vdd  pmos_lvt  l=20n  nfin=2    $ as Nb1n
Nb2n  n2   n1   vss  vss  nmos_lvt  l=20n  nfin=8    $ fan-out 3 into Nx and Npre
Nb2p  n2   n1   vdd  vdd  pmos_lvt  l=20n  nfin=8    $ as Nb2n

* delay node, precharged high while ckref is low
Npre  x    n2   vdd  vdd  pmos_lvt  l=20n  nfin=4    $ recharges x and 16 fF of code capacitors within 0.3 ns
Nx    x    n2   f    vss  nmos_lvt  l=20n  nfin=48   $ 1.8 times all footers, so the footers set the current

* span trim, footer conductance 12 + 15 - s fins
* The footers stay saturated while x falls, so the current, and with it the
* inverse of the span, is linear in s. The steps grow towards s = 15, where
* one code is about 1/12 of the current.
Nf    f    vdd  vss  vss  nmos_lvt  l=20n  nfin=12   $ base, sets the largest span, 21.6 ps at ff
Nf0   f    sb0  vss  vss  nmos_lvt  l=20n  nfin=1    $ on for s0 = 0
Nf1   f    sb1  vss  vss  nmos_lvt  l=20n  nfin=2    $ on for s1 = 0
Nf2   f    sb2  vss  vss  nmos_lvt  l=20n  nfin=4    $ on for s2 = 0
Nf3   f    sb3  vss  vss  nmos_lvt  l=20n  nfin=8    $ on for s3 = 0

* dither loads, a PMOS switch and a gate capacitor for each bit
* The switch is a PMOS, on for a code of one, because x falls from vdd and a
* PMOS with its gate at 0 stays fully on over that swing. An unused capacitor
* is held at vdd, so that a code change during the low half shares no charge
* with x, whose dip would otherwise clock the TDC (one extra edge for each
* code change at ss).
Nsw0  x    db0  c0   vdd  pmos_lvt  l=20n  nfin=8    $ half the fins of its capacitor, RC near 1 ps
Nsw1  x    db1  c1   vdd  pmos_lvt  l=20n  nfin=17   $ as Nsw0
Nsw2  x    db2  c2   vdd  pmos_lvt  l=20n  nfin=36   $ as Nsw0
Nsw3  x    db3  c3   vdd  pmos_lvt  l=20n  nfin=78   $ as Nsw0
Nc0   vss  c0   vss  vss  nmos_lvt  l=20n  nfin=17   $ one LSB, 1 ps at tt and s = 7; inverted above 0.3 V
Nc1   vss  c1   vss  vss  nmos_lvt  l=20n  nfin=35   $ 2 LSB, less the fixed load of each bit
Nc2   vss  c2   vss  vss  nmos_lvt  l=20n  nfin=73   $ 4 LSB, as Nc1
Nc3   vss  c3   vss  vss  nmos_lvt  l=20n  nfin=156  $ 8 LSB, as Nc1
Nh0   c0   de0  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ holds an unused capacitor at vdd, so it never floats
Nh1   c1   de1  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nh0
Nh2   c2   de2  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nh0
Nh3   c3   de3  vdd  vdd  pmos_lvt  l=20n  nfin=1    $ as Nh0

* receiver and output
Nrn   cks  x    vss  vss  nmos_lvt  l=20n  nfin=2    $ threshold near 0.35 V, Nx stays saturated above it
Nrp   cks  x    vdd  vdd  pmos_lvt  l=20n  nfin=2    $ drives the TDC's 4-fin clock buffer input

* wire load
Cw1   n1   vss  {cwire*cscale}
Cw2   n2   vss  {cwire*cscale}
Cw3   x    vss  {cwire*cscale}
Cw4   f    vss  {cwire*cscale}
Cw5   cks  vss  {cwire*cscale}
Cw6   c0   vss  {cwire*cscale}
Cw7   c1   vss  {cwire*cscale}
Cw8   c2   vss  {cwire*cscale}
Cw9   c3   vss  {cwire*cscale}

.ends dtc
