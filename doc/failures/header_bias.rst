Header bias design failures
===========================

1. Reference core in strong inversion
-------------------------------------

The first beta multiplier had 2 and 8 fins at l=100n with 2 kOhm. It ran in strong inversion with g1 at 0.56 V,
so the drain of the degenerated device had little headroom, and the current of a 590-fin header replica moved by
13 % for a 5 % supply drop (schematic, scratch operating-point runs at tt, 0.665, 0.7 and 0.735 V). The core now
has 8 and 32 fins at l=200n with 10 kOhm and runs in weak inversion. Its branch current moves by 1.7 % for the
same drop, and the header gate-source voltage by 2.3 mV (schematic, header_bias bench at tt).

2. Output filter resistor
-------------------------

A 50 kOhm, 2 pF filter between the diode and vbp first set a 1.6 MHz corner. The header gates leak 0.03 to
0.16 uA through their oxide, depending on the wide code, which shifts vbp by up to 8 mV across the resistor,
and the bias took about 0.5 us to settle (schematic, scratch runs at tt). The resistor was removed and 0.2 pF
to vdd holds vbp through a wide step, so vbp settles in 5.3 ns after en rises (schematic, header_bias bench at
tt).

3. Start-up leg current
-----------------------

The pull-down of the start-up detector was an lvt device at l=200n with its gate at vdd, and it drew 12 uA, more
than the reference core (schematic, scratch operating-point run at tt). An rvt device at l=400n draws 4.3 uA
and still pulls the detector low while the core rests with no current.

4. Drain headroom of the replica
--------------------------------

The output diode had its drain on its gate, so it kept 0.35 V of headroom while the header kept only vdd - vr,
and at ss and 125 C its gate-source voltage rose by 5 mV from 0.665 to 0.735 V (schematic, scratch
operating-point runs). The header current then fell 8 % for a 5 % supply drop with vr held at 0.47 V. The
replica now feeds vbp through a PMOS cascode whose gate sits on the drop across Rref, so its drain is set from
vss as the ring supply is. With 16 fins at l=100n the dco frequency at the mid code moves by +13.8, -4.8 and
-0.4 MHz for the step at tt, ss and ff (schematic, dco bench).

5. Slow settling at the slow corner
-----------------------------------

At ss and 125 C the replica keeps only 0.08 V of drain headroom at 0.665 V, its loop is slow, and vbp takes
15.8 ns after en rises to come within 1 mV (schematic, header_bias bench at ss, against 5.9 ns at tt). A dco
bench that allowed 10 ns after en and 3 ns after the supply step read the step as -49 MHz at ss, against -4.8
MHz once settled. The benches now wait 20 ns and 6 ns, and the loop must allow the bias this long before its
first count.

6. Temperature drift, open
--------------------------

The reference current is proportional to absolute temperature, and the ring runs faster when hot at the same
current, so the frequency at the mid code rises by 918 MHz from 25 to 125 C at tt and by 1.6 GHz from -40 to 125 C
at ff (schematic, dco bench, second analysis at 125 C). The fine code covers only about 7 C of drift in lock, so a
slow temperature change needs a new band search. With the filtered bias of item 7 the dco drift bench reads -14.9
and +26.1 % at -40 and 125 C against 25 C at tt, -15.8 and +26.3 % at ss and -14.5 and +23.1 % at ff (schematic,
dco drift bench, 2026-12-21). A replica current taken wholly from a Vgs/R loop (40 kOhm, mirrored into 650 fins)
was tried in scratch runs of the same deck: it held +0.8 and +0.4 % at tt, but read -5.9 and +6.0 % at ss and +3.5
and -3.5 % at ff, widened the frequency at 25 C over the corners from 3.02 to 4.27 GHz to 2.81 to 4.70 GHz, and
drew 0.24 mW at ff, so it was not kept.

A PTAT and a CTAT share summed at vbd, with the fixes of items 8 to 10, hold the drift within +0.98 and +0.20 %
at tt, +0.56 and +1.11 % at ss and +0.91 and -0.19 % at ff (schematic, dco_drift bench at tt and ss and at ff
-40 C, 2026-12-21). The ff reading at 125 C comes from a scratch copy of the same deck started from a nodeset,
because the bench's operating point there puts the ring in its common-mode latch. With the start window of the
dco (DCO design failures, item 15) the deck starts at every temperature and reads +0.88 and -0.31 % at ff
(schematic, scratch runs of the dco_drift deck with that dco, 2026-12-21).

7. Header current noise
-----------------------

The 6.5 uA core was mirrored about 290 times into the header, and vbp was held only by 0.2 pF and the replica's
1/gm, so `.noise` of the bias driving a 1,062-fin header gave a relative header current noise of
7.8e-7/sqrt(Hz), flat from 100 kHz to 100 MHz (schematic, design review run at tt). The loop passes that noise
from its integral zero at 0.7 MHz up to its bandwidth, about 40 ps of jitter against a bias share of 1 ps. The
core now runs four times the current through 2.5 kOhm, the replica takes 156 uA instead of 52 uA, and vbp is
filtered by 200 kOhm and 90 pF to vdd. A switch across the resistor, closed while bias_bypass is high, keeps the
settling after enable and after a wide step on the replica's own time constant. The relative noise at 0.7 MHz
is now 1.9e-8, 1.3e-8 and 2.5e-8 /sqrt(Hz) at tt, ss and ff against 3e-8, resistor noise included (schematic,
header_bias noise bench, 2026-12-21). The filter slows the start. With the bypass closed, vbp comes within 1 mV
0.42, 1.37 and 0.26 us after enable at tt, ss and ff, so the start-up sequence must allow 1.4 us for the bias.
When the bypass opens, vbp moves by 0.14, 1.19 and 0.04 mV, and at ss it is back within 1 mV of its final value
4.5 us later (same bench).

8. CTAT share mirrored across a drain mismatch
----------------------------------------------

The first CTAT share was mirrored from the gate of the Vgs/R loop's sensing device, whose drain sits at 0.49 to
0.62 V, straight into vbd at 0.30 to 0.43 V. The loop current fell 10 to 12 % from 25 to 125 C, but the share that
reached the replica fell only 1.5 % at tt, rose 6.1 % at ss and fell 4.2 % at ff (schematic, scratch
operating-point runs of header_bias with 1,062 header fins at a fixed drain, 2026-12-21). The share is now copied
by a PMOS mirror into the diode Nctn, whose drain sits near vbd, and falls 6.6, 5.6 and 6.8 % at tt, ss and ff
(same runs). The beta multiplier now supplies only the PTAT share and is back at 6.5 uA a branch. The header
current noise at 0.7 MHz is 1.90e-8, 1.73e-8 and 2.20e-8 /sqrt(Hz) at tt, ss and ff, because the filter, not
the core, sets it (schematic, header_bias noise bench, 2026-12-21).

9. Replica drain above the ring supply
--------------------------------------

The pmos_lvt cascode held the drain of Nout2 at 0.51 to 0.57 V while the ring supply sits at 0.42 to 0.46 V, so
the replica had about 0.1 V less headroom than the header. With the header held at the ring supply of each run,
the header current at a fixed replica current rose 10.3, 14.8 and 7.4 % from 25 to 125 C at tt, ss and ff, and
the frequency at fixed codes and a fixed replica current moved +1.6, +3.5 and +0.3 % (schematic, scratch operating-point runs and scratch runs
of the dco_drift deck with an ideal replica current, 2026-12-21). No bias with one temperature coefficient could
hold ss and ff together. Ncas is now pmos_slvt, so hd sits at 0.46 to 0.54 V, the header current rises 5.4, 5.8
and 4.7 % over the same step, and the frequency at a fixed replica current moves -0.5 and +0.1 % at tt and ss
(same runs). At ss the supply step of the header_bias bench now moves the header gate-source voltage by 1.3 mV
instead of 11.8 mV (schematic, header_bias bench at ss).

10. Start-up current of the CTAT loop
-------------------------------------

The Vgs/R loop was first started by a pmos_rvt at l=400n with its gate on enb, which stayed on in operation and fed
0.6 to 3.3 uA into the sensing device, 8 to 31 % of the loop current depending on the corner (schematic, scratch
operating-point runs, 2026-12-21). Nctst now takes one fin of the PTAT core's PMOS mirror, 0.2 to 0.7 uA over
corners and temperature (same runs), so the loop cannot rest with no current and stops with the core when disabled.
With the bypass closed, vbp comes within 1 mV 0.40, 0.79 and 0.22 us after enable at tt, ss and ff (schematic,
header_bias bench).

11. Header headroom at the searched codes
-----------------------------------------

The header keeps its current through a supply step only while it has drain headroom, and *Tumvane architecture*
(section 3) asks for 0.2 V of Vds or more at the highest code that the search can choose for 4.0 GHz at every
corner and crossing. The dco_supply bench now takes its codes as parameters, loads every phase with the TDC's phase
load, and reads the Vds as vdd - vr over six periods at 0.700 V and again at 0.665 V after the step. Table 11 gives
it at the codes that the band search and gain calibration of the model bench chose for 4.0 GHz at each corner and
crossing, with fine 32 and G 16 in place of the calibrated G of 12 to 16 (schematic, dco_supply bench through
signoff sim, 2026-12-21). The codes come from the model bench runs of the clean-clone run of aba1176 at tt, ss and
ff and of ``make dco-fits`` at the crossings (2026-12-21).

.. table:: Table 11. Header Vds and supply step at the codes searched for 4.0 GHz

   ======================= ============ ========= ============ ============ ============ ========
   Corner                  Codes        f at      Vds at       Vds at       Step         CPU
                           (w, m, n)    0.700 V   0.700 V (V)  0.665 V (V)  (MHz)        (s)
                                        (GHz)
   ======================= ============ ========= ============ ============ ============ ========
   tt                      5, 5, 10     4.024     0.226        0.195        +17.8        77
   ss                      7, 5, 12     4.077     0.160        0.138        -79.3        75
   ff                      4, 6, 3      4.045     0.262        0.229        +64.0        82
   ss, -40 C               5, 7, 6      4.027     0.222        0.190        +21.8        71
   ff, 125 C, 0.665 V      4, 6, 11     4.013     0.252        0.221        -0.0         66
   ss, fast passives       2, 7, 8      4.000     0.204        0.176        -37.1        73
   ff, slow passives       7, 6, 7      3.952     0.269        0.236        +64.5        63
   ======================= ============ ========= ============ ============ ============ ========

At 0.700 V the slow corner (125 C, slow passives) misses 0.2 V, and after the step every corner but ff and the
crossings at ff sits under it. The slow corner's step of -79.3 MHz is also past the +-64 MHz of the fine code,
and ff with slow passives reads +64.5 MHz. The row on the supply step, held at the slow crossing with fast
passives, is met at -37.1 MHz (-36.8 MHz with the 10.5 fF loads before).

A wider header does not help. With every header segment 1.25 times wider the slow corner read 4.390 GHz with
0.128 V at wide 7, mid 5, narrow 12 and 4.239 GHz with 0.144 V at wide 6, mid 5, narrow 12, which puts 0.160 V
at 4.077 GHz, as before (schematic, scratch runs of the dco_supply deck, 2026-12-21). Later runs showed that the
load does not set vr either: at a given wide code vr stays within 0.1 mV over mid 4 to 8 and narrow 2 to 8, while
the frequency moves from 3.76 to 4.08 GHz, so vr is set by the header current against the ring's own drive. The
fix is a stronger ring (175 fins a stage in place of 140, latches 52 in place of 42) with a larger CTAT share in
the bias (28 and 137 uA) to keep the drift at fixed codes within +-2 % (record of attempts on the header's
headroom, attempts 3 to 5). The searched codes then give 0.233 V or more at 0.700 V and steps of -34.6 to
+57.6 MHz at every corner and crossing (schematic, scratch copy equal to the adopted circuit), and the rows
``header_headroom_*`` and ``supply_step_*`` hold them at every corner. The positive steps at ff come from the
capacitor banks: a bank device whose code bit is 0 holds its channel at vdd, so a lower vdd leaves less charge on
each node and the ring runs faster.
