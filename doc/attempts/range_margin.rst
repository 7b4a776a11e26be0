================================
Range margin at the crossings
================================

The lowest code (every code line low) must read 2.7 GHz or less and the highest code (every code line high) 4.4 GHz
or more at every corner and at every crossing, which is 10 % of margin on the 3.0 to 4.0 GHz range. The ring
frequency follows the header current over the node capacitance. The header current is set by Rref and Rct, which
follow rscale, and each ring node carried an ideal 50 fF capacitor (Cfix) that followed cscale. With both passives
at x0.8 the frequency then rose by a factor of about 1/0.64, and with both at x1.2 it fell to about 1/1.44 of
nominal.

Attempt 1
=========

Each Cfix was replaced, in a scratch copy of dco, by one pmos_lvt of 2,216 fins at l=20n with its gate on the ring
node and its source and drain on vss. Its gate never falls below its source, so the device stays off and only its
overlap capacitance is left, which follows neither cscale nor vdd. Its well stays on vdd as in the other loads, and
a well on vss gave the same capacitance in the runs below. The eight nodes carry the same device. The dco gains 8
instances and 17,728 fins, against 11,057 fins before.

Three candidate loads were compared by their charge against node voltage, each device ramped from 0 to 0.6 V alone
(schematic, scratch runs of a single-device deck at tt, ss and ff and at -40, 25 and 125 C, 2026-12-21). The table
below gives the charge over voltage at 0.43 V, near the ring supply at mid codes, with its spread over process,
temperature and swing.

===============================  ==============  =======  =======  ==================  ====================  ==============
Load                             aF a fin at tt  ss / tt  ff / tt  -40 to 125 C at tt  0.30 to 0.55 V at tt  Fins for 50 fF
===============================  ==============  =======  =======  ==================  ====================  ==============
nmos_slvt, l=20n, gate on node   40.3            0.88     1.16     +3.6 %              +38 %                 1,240
nmos_slvt, l=100n, gate on node  107.9           0.80     1.29     +6.2 %              +86 %                 463
pmos_lvt, l=20n, off             22.6            0.94     1.06     +0.1 %              0.0 %                 2,216
===============================  ==============  =======  =======  ==================  ====================  ==============

The NMOS loads work in inversion, so their capacitance follows the ring swing and the temperature, and the long one
spreads further over process than the ideal capacitor. The off pmos_lvt was kept because it is flat in swing and
temperature, and its +-6.4 % over process is the overlap capacitance of the model cards. It needs about five times
the fins of the long NMOS.

The lowest and highest codes were read by the dco_ends bench on the unchanged design and on the attempt at each
corner and crossing (schematic, scratch runs of the dco_ends bench through signoff sim, 2026-12-21). Every reading
settled to 0.09 % or better between its last periods. The figures are given in the table below, in GHz.

========================  ===================================  =============  ==============  ============  =============
Case                      Process, vdd, temperature, passives  Lowest before  Highest before  Lowest after  Highest after
========================  ===================================  =============  ==============  ============  =============
tt                        tt, 0.700 V, 25 C, x1.0              1.627          6.354           1.627         6.355
ss                        ss, 0.665 V, 125 C, x1.2             1.559          4.582           1.697         5.198
ff                        ff, 0.735 V, -40 C, x0.8             1.726          8.765           1.618         7.746
Slow, fast passives       ss, 0.700 V, 25 C, x0.8              2.438          7.188           2.325         6.682
Fast, slow passives       ff, 0.735 V, -40 C, x1.2             1.139          5.754           1.175         6.108
Slow and cold             ss, 0.665 V, -40 C, x1.2             1.374          5.024           1.498         5.723
Fast and hot, low supply  ff, 0.665 V, 125 C, x0.8             1.931          7.675           1.807         6.810
========================  ===================================  =============  ==============  ============  =============

The tt readings are unchanged, so the device load matches the 50 fF that it replaces. In both designs the lowest
code reads highest at the slow crossing with fast passives (2.438 GHz before, 2.325 GHz after), and the highest
code reads lowest at ss (4.582 GHz before, 5.198 GHz after). The unchanged design therefore already met the margin
in these seven cases, by 0.26 GHz at the low end and 0.18 GHz at the high end, and the attempt widens that to 0.38
and 0.80 GHz. An earlier reading of 3.063 GHz at the slow crossing with fast passives was made on the design before
the temperature-compensated bias and the start window (schematic, scratch run of the dco_ends bench, 2026-12-21),
and does not apply to the present design. The highest code at ff falls from 8.765 to 7.746 GHz, under the 8 GHz at
which a count modulo 32 aliases.

The drift at fixed codes (wide 3, mid 8, narrow 8, fine 32, gain 16) was read again, because the bias shares were
weighted with the ideal capacitor. The figures are given in the table below. Those before come from the dco_drift
bench through signoff sim at each corner on the unchanged design, and those after from scratch runs of the same
bench on the attempt (schematic, 2026-12-21).

======  =================  ============  ============  ================  ===========  ===========
Corner  25 C before (GHz)  -40 C before  125 C before  25 C after (GHz)  -40 C after  125 C after
======  =================  ============  ============  ================  ===========  ===========
tt      3.582              +1.02 %       +0.10 %       3.582             +1.03 %      +0.08 %
ss      2.972              +0.60 %       +1.03 %       3.304             +0.75 %      +0.76 %
ff      4.239              +0.88 %       -0.31 %       3.886             +0.84 %      -0.22 %
======  =================  ============  ============  ================  ===========  ===========

The drift stays within +-2 % at the three corners, so the PTAT and CTAT shares (Nout1 and Noutc) were not changed.
At these codes the 25 C frequency now spreads from 3.30 to 3.89 GHz over the corners, against 2.97 to 4.24 GHz
before.

The dco bench was run on the unchanged design and on the attempt at ss and ff (schematic, scratch runs of the dco
bench through signoff sim, 2026-12-21). It was not run at tt, where the ends agree within 0.01 %. The figures are
given in the table below.

===================================  =========  ========  =========  ========
Figure                               ss before  ss after  ff before  ff after
===================================  =========  ========  =========  ========
Frequency at the mid code (GHz)      3.003      3.330     4.277      3.919
K_DCO at G = 16 (MHz)                1.346      1.662     3.154      2.716
Unit load (MHz)                      0.084      0.104     0.197      0.170
Mid step (MHz)                       59.7       73.2      156.2      130.5
Narrow step (MHz)                    6.03       7.41      15.87      13.27
Band overlap (%)                     34.0       34.2      34.4       34.4
Supply step, 0.700 to 0.665 V (MHz)  -28.2      -28.6     +48.1      +34.2
Start after enable (ns)              1.27       1.22      0.88       0.91
Power (mW)                           1.300      1.315     1.889      1.872
===================================  =========  ========  =========  ========

The bands keep their overlap, and K_DCO at G = 16 now spans 1.66 to 2.72 MHz from ss to ff, against 1.35 to 3.15
MHz before, so the gain calibration has less to take up. The supply step stays inside the +-64 MHz that the fine
code covers in lock.

Attempt 1 meets the margin in every case that was run and holds the drift limit.

Merged form
===========

Attempt 1 is merged with the former 3 fF kick capacitors folded into the device, so each ring node carries one
off pmos_lvt of 2,349 fins (about 53 fF) and no ideal capacitor but its wire load. The lowest code reads 2.319 GHz
at the slow crossing with fast passives (schematic, ``dco_ends`` bench through signoff sim, 2026-12-21). The drift
at fixed codes reads +1.00 and +0.07 % at tt, +0.75 and +0.74 % at ss and +0.84 and -0.22 % at ff from 25 C to
-40 and 125 C (schematic, ``dco_drift`` bench through signoff sim at each corner, 2026-12-21). The model bench at
tt, ss, ff and three crossings and the loop bench at ff ran on the merged circuit with every row met (``make
dco-fits`` and signoff sim runs of 2026-12-21), and the datasheet gives the signoff run's figures.
