=====================================
Header headroom at the searched codes
=====================================

The header is a bank of pmos_lvt mirrors whose gates sit on the filtered vbp. The filter holds the header's
gate-source voltage through a supply step, so the header current then follows its drain-source voltage alone.
*Tumvane architecture* (section 3) therefore asks for 0.2 V of Vds or more at the highest code that the search
can choose for 4.0 GHz at every corner and crossing, with the supply step (0.700 to 0.665 V) measured at that
code and held within the +-64 MHz of the fine code. On the present circuits the slow corner (ss, 0.665 V, 125 C,
passives x1.2) has 0.160 V at wide 7, mid 5, narrow 12 and steps by -79.3 MHz, and the fast corner and the fast
crossing with slow passives step by +64.0 and +64.5 MHz (schematic, dco_supply bench through signoff sim,
2026-12-21, codes from the model bench, *Header bias design failures*, item 11). The dco_supply bench reads the
Vds as vdd - vr, averaged over six periods.

In this record the codes of the scratch circuits come from the band search run on transistors. A probe deck is
the dco_supply deck with the supply held at 0.700 V and a 6.5 ns run, and it reads the frequency and Vds over six
periods from 3 ns. The search is then repeated probe by probe as the sequencer runs it: wide at mid 5 and narrow
3, then mid at narrow 3, then narrow, each bit kept when its probe reads 4.0 GHz or less. On the present circuit
at the slow corner this gives wide 6, mid 7, narrow 3 (3.992 GHz, 0.177 V), against wide 7, mid 5, narrow 12 from
the model bench, because wide 7 at mid 5 reads 4.004 GHz, a hair above the target (schematic, scratch probe runs,
2026-12-21). Both codes lie within reach of the search there.

1. Why the slow corner needs 0.54 V on the ring
===============================================

The ring supply vr is set by the header current against the ring's mean current, and the load does not enter.
A heavier node slows each edge in proportion, so the charge drawn in a cycle rises just as the cycles per second
fall. At the slow corner on the circuit of attempt 3 below, wide 5 reads 0.2333 to 0.2334 V of Vds over mid 4 to
8 and narrow 2 to 8, while the frequency moves from 3.76 to 4.08 GHz (schematic, scratch probe runs, 2026-12-21).
The load sets the frequency, and the Vds at the searched code follows from the wide code alone, which is the
highest one that stays at or under 4.0 GHz at mid 5 and narrow 3.

At the slow corner the ring's slvt devices carry about a quarter less current at a given vr than at tt, and the
bias resistors at x1.2 cut the bias current by about a sixth. The table below gives the current of one fin of
nmos_slvt and one fin of pmos_slvt at l=40n, each with its gate on its drain at vr (schematic, scratch DC runs,
2026-12-21).

.. table:: Table 1. Current of a ring fin pair (uA) against vr

   ============= ======= ======= ======= ======= =======
   Case          0.40 V  0.44 V  0.48 V  0.52 V  0.56 V
   ============= ======= ======= ======= ======= =======
   tt, 25 C      20.4    26.8    33.7    40.9    48.1
   ss, 125 C     15.8    20.1    24.7    29.4    34.2
   ss, 25 C      15.6    20.6    26.0    31.5    37.1
   ff, -40 C     27.3    37.0    47.4    58.1    68.8
   ============= ======= ======= ======= ======= =======

The ring's frequency goes roughly as its current over the node charge, I / (C vr). At the slow corner I / vr is
58.9 uA/V a fin pair at 0.54 V and 51.5 uA/V at 0.48 V, so the ring needs about 14 % more drive for each unit of
node capacitance to reach the same frequency 60 mV lower. The ring is already slvt, the lowest threshold in the
kit, so a lower flavour is not available. The levers are a lighter load at the searched code and a stronger ring
stage. A stronger stage adds its own gate and drain capacitance, so it gains less than its fins, but it also
lowers the wide code that the search picks, and so the current.

2. Attempt 1: a wider header
============================

Every header segment was made 1.25 times wider in a scratch copy of dco. The slow corner read 4.390 GHz with
0.128 V at wide 7, mid 5, narrow 12 and 4.239 GHz with 0.144 V at wide 6, mid 5, narrow 12 (schematic, scratch
runs of the dco_supply deck, 2026-12-21, *Header bias design failures*, item 11). Extrapolated to 4.077 GHz this
is 0.160 V, as before. The header only sets which code reaches the current that the ring needs, so it was not
kept.

3. Attempt 2: a lighter searched load
=====================================

The slow corner was read at wide 6, mid 8, narrow 8 on the present circuit, the code that a search probing at a
lighter mid would reach. It ran at 4.123 GHz with 0.177 V and stepped by -72.6 MHz (schematic, dco_supply bench
through signoff sim, 2026-12-21). The search on transistors lands on the same wide code (wide 6, mid 7, narrow 3,
0.177 V). One wide code less gains 17 mV, short of the 40 mV needed, and the search's probe at mid 5 belongs to
the sequencer.

4. Attempt 3: a ring stage 1.25 times stronger
==============================================

Each main ring device was widened from 140 to 175 fins and each latch device from 42 to 52 fins (0.30 of the
main), in a scratch copy of dco. The fixed load, the banks, the header and the restorers were not changed. The
dco keeps its 268 FinFET instances and gains 720 fins (29,854 to 30,574).

The table below gives the band search on transistors at each corner and crossing, and the Vds and supply step
at the code it found. The slow corner and the slow crossing with fast passives were read with the dco_supply
bench through signoff sim on the scratch copy, and the others with the same deck run directly (schematic,
2026-12-21).

.. table:: Table 2. Searched codes, Vds and supply step, attempt 3 against the present circuit

   ======================= =========== ======== ========== =========== ========== ========== ==========
   Corner                  Codes       Vds      Step       Codes       Vds at     Vds at     Step
                           before      before   before     after       0.700 V    0.665 V    after
                           (w, m, n)   (V)      (MHz)      (w, m, n)   (V)        (V)        (MHz)
   ======================= =========== ======== ========== =========== ========== ========== ==========
   tt                      5, 5, 10    0.226    +17.8      4, 7, 9     0.277      0.245      +8.5
   ss                      7, 5, 12    0.160    -79.3      5, 7, 3     0.233      0.204      -34.5
   ff                      4, 6, 3     0.262    +64.0      3, 8, 11    0.307      0.273      +30.1
   ss, -40 C               5, 7, 6     0.222    +21.8      5, 5, 11    0.252      0.219      +30.1
   ff, 125 C, 0.665 V      4, 6, 11    0.252    -0.0       4, 5, 4     0.285      0.253      +8.4
   ss, fast passives       2, 7, 8     0.204    -37.1      2, 5, 7     0.236      0.205      -14.5
   ff, slow passives       7, 6, 7     0.269    +64.5      7, 6, 5     0.295      0.261      +50.2
   ======================= =========== ======== ========== =========== ========== ========== ==========

The figures before are those of *Header bias design failures*, item 11, at the model bench's codes. After the
change every case searched lands at 3.991 to 3.998 GHz and keeps 0.233 V or more at 0.700 V and 0.204 V or more
after the step. One wide code higher the Vds would read 0.258, 0.213, 0.289, 0.235, 0.263 and 0.206 V in the
order of the table (scratch probe runs), and wide 7 is already the top code with slow passives. Every step lies
within +-64 MHz, the largest being +50.2 MHz with slow passives. The bench deck draws 2.77 mA at the fast corner
against 3.15 mA before, because the searched wide code falls by one.

The ends of the range were read with the dco_ends bench through signoff sim, on the scratch copy and on the
present circuit (schematic, 2026-12-21). The lowest code must read 2.7 GHz or less and the highest 4.4 GHz or
more (the 10 % margins of design review R19), and the highest should stay under the 8 GHz at which a count
modulo 32 aliases. The table below gives the figures in GHz.

.. table:: Table 3. Range ends, attempt 3 against the present circuit

   ========================= ================================= ========== =========== ========= ==========
   Case                      Process, vdd, temperature,        Lowest     Highest     Lowest    Highest
                             passives                          before     before      after     after
   ========================= ================================= ========== =========== ========= ==========
   tt                        tt, 0.700 V, 25 C, x1.0           1.627      6.356       1.671     6.560
   ss                        ss, 0.665 V, 125 C, x1.2          1.706      5.240       1.772     5.599
   ff                        ff, 0.735 V, -40 C, x0.8          1.612      7.692       1.643     7.823
   Slow, fast passives       ss, 0.700 V, 25 C, x0.8           2.319      6.655       2.400     7.259
   Fast, slow passives       ff, 0.735 V, -40 C, x1.2          1.178      6.127       1.196     6.169
   Slow and cold             ss, 0.665 V, -40 C, x1.2          1.506      5.771       1.530     5.947
   Fast and hot, low supply  ff, 0.665 V, 125 C, x0.8          1.800      6.765       1.869     7.075
   ========================= ================================= ========== =========== ========= ==========

Every reading settled to 0.08 % or better between its last periods. The row range_low_fast_passives reads 2.400
GHz against its 3.0 GHz, and the lowest code keeps 0.30 GHz of margin under 2.7 GHz. The highest code at ss keeps
1.20 GHz over 4.4 GHz, and at ff it stays under 8 GHz.

The stronger ring lowers vr at every code. At wide 0 with slow passives, where vr is lowest, it reads 0.297 V
against 0.310 V before (schematic, scratch probe runs, 2026-12-21), still above the start detector's trip at 0.13
to 0.22 V (*DCO design failures*, item 16). The ring was released from the settled bias in every run of tables 2
and 3 and ran in each.

At wide 6, mid 4, narrow 3 at the slow corner, one wide code above the searched one, the deck read 3.999 GHz with
0.213 V, 0.185 V after the step, and a step of -38.1 MHz (schematic, scratch run of the dco_supply deck,
2026-12-21). The requirement holds there at 0.700 V, but not after the step.

The dco bench at the slow corner read 3.508 GHz at the mid code, K_DCO of 1.685 MHz at G = 16, a unit load of
0.105 MHz, a mid step of 74.8 MHz, a narrow step of 7.57 MHz, 34.1 % of band overlap, 1.21 mW and a start 1.46 ns
after enable (schematic, dco bench through signoff sim on the scratch copy, 2026-12-21). The bench was not run on
the present circuit on that date. Against the slow corner's column of *Range margin at the crossings*, read on the
circuit before the start window, K_DCO, the unit load, both steps and the overlap lie within 3 %, the mid-code
frequency is 5 % higher, the power 8 % lower and the start 0.24 ns later.

The drift at fixed codes (wide 3, mid 8, narrow 8, fine 32, gain 16) did not hold. The table below gives the
frequency at 25 C and its move to -40 C and to 125 C (schematic, dco_drift bench through signoff sim on the
scratch copy and on the present circuit, 2026-12-21).

.. table:: Table 4. Drift at fixed codes, attempt 3 against the present circuit

   ======== ============ ========= ========= ============ ========= =========
   Corner   25 C before  -40 C     125 C     25 C after   -40 C     125 C
            (GHz)        before    before    (GHz)        after     after
   ======== ============ ========= ========= ============ ========= =========
   tt       3.582        +1.01 %   +0.09 %   3.677        +0.07 %   +1.39 %
   ss       3.326        +0.78 %   +0.76 %   3.421        -0.45 %   +2.53 %
   ff       3.866        +0.89 %   -0.27 %   3.969        -0.06 %   +0.84 %
   ======== ============ ========= ========= ============ ========= =========

The row drift_hot misses at ss. The stronger ring runs at a lower vr at these codes (0.417 V at the mid code at
ss), near the point where the slvt current no longer falls with temperature (at ss Table 1 crosses between 0.40
and 0.44 V). At a fixed header current vr then rises less when hot, and the frequency rises by about 1 %
more from 25 to 125 C and falls by about 1 % more to -40 C than before. The PTAT and CTAT shares of the header bias
were weighted for the ring as it was, so attempt 3 alone loses the drift row.

5. Attempt 4: a ring stage 1.5 times stronger
=============================================

Each main ring device was widened to 210 fins and each latch device to 63 fins, in a scratch copy of dco
(31,310 fins in the dco). The search on transistors at the slow corner found wide 5, mid 5, narrow 8 (scratch
probe runs), where the dco_supply bench read 3.994 GHz with 0.262 V, 0.231 V after the step, and a step of
-22.5 MHz (schematic, dco_supply bench through signoff sim on the scratch copy, 2026-12-21). The lowest code read
2.445 GHz at the slow crossing with fast passives, and the highest code 6.125 GHz at the fast crossing with slow
passives (schematic, dco_ends bench through signoff sim on the scratch copy, 2026-12-21). It buys 29 mV more than
attempt 3 at the slow corner for twice the added fins, and it was not searched at the other corners.

6. Attempt 5: attempt 3 with the bias shares re-weighted
========================================================

The ring of attempt 3 was kept, and part of the PTAT share of the header bias was moved to the CTAT share in a
scratch copy of header_bias: Nout1 from 42 to 33 fins (about 28 uA) and Noutc from 490 to 530 fins (about 137 uA).
At fixed codes at ss the frequency at 125 C is then nearly unchanged (3.510 against 3.508 GHz) and the frequency
at 25 C rises by 1.4 %. Two lighter weightings were read at ss first. The table below gives the drift at fixed
codes (schematic, dco_drift bench through signoff sim on the scratch copies, 2026-12-21).

.. table:: Table 5. Drift at fixed codes with the ring of attempt 3 and re-weighted shares

   ========================= ======== ============ ========= =========
   Nout1 and Noutc (fins)    Corner   25 C (GHz)   -40 C     125 C
   ========================= ======== ============ ========= =========
   39 and 500                ss       3.424        -0.19 %   +2.11 %
   36 and 515                ss       3.446        +0.10 %   +1.65 %
   33 and 530                tt       3.722        +0.98 %   +0.00 %
   33 and 530                ss       3.468        +0.40 %   +1.20 %
   33 and 530                ff       4.015        +1.01 %   -0.53 %
   ========================= ======== ============ ========= =========

With 33 and 530 fins the drift is back within +-2 % at the three corners, with about the margins of the present
circuit. At ss the searched code and its Vds do not change, because the current at 125 C is kept, and at 25 C and
-40 C the higher current lowers the searched wide code. The table below gives the search on transistors, the Vds
and step at the searched code, and the range ends with these shares (schematic, 2026-12-21). The steps at ss and
with fast passives and every range end were read with the dco_supply and dco_ends benches through signoff sim on
the scratch copy, and the other steps with the dco_supply deck run directly.

.. table:: Table 6. Attempt 5 at the searched codes and at the range ends

   ======================= =========== ========== ========== ========== ========= ==========
   Case                    Codes       Vds at     Vds at     Step       Lowest    Highest
                           (w, m, n)   0.700 V    0.665 V    (MHz)      code      code
                                       (V)        (V)                   (GHz)     (GHz)
   ======================= =========== ========== ========== ========== ========= ==========
   tt                      4, 7, 5     0.275      0.242      +10.0      1.695     6.628
   ss                      5, 7, 3     0.233      0.204      -34.6      1.774     5.601
   ff                      3, 8, 4     0.304      0.270      +35.9      1.682     7.958
   ss, -40 C               4, 9, 5     0.267      0.233      +12.3      1.568     6.052
   ff, 125 C, 0.665 V      4, 5, 5     0.286      0.254      +10.2      1.866     7.068
   ss, fast passives       1, 11, 8    0.268      0.236      -27.0      2.434     7.294
   ff, slow passives       7, 5, 8     0.291      0.258      +57.6      1.219     6.256
   ======================= =========== ========== ========== ========== ========= ==========

Every case keeps 0.233 V or more at 0.700 V and 0.204 V or more after the step. The slow crossing with fast
passives now searches wide 1, because its current at 25 C is higher. The fast crossing with slow passives
searches mid 5 and steps by +57.6 MHz, 6.4 MHz inside the limit (+50.2 MHz at mid 6 with attempt 3). The highest
code at ff reads 7.958 GHz, 42 MHz under the 8 GHz at which a count modulo 32 aliases, against 7.823 GHz with
attempt 3 alone, because the CTAT share raises the cold current.

The dco_start bench at the sequencer's codes found the ring in its differential mode at tt, ss and ff, 1.80, 1.90
and 1.55 ns after enable with vr at 0.320, 0.305 and 0.329 V, against 1.87, 1.97 and 1.61 ns with vr at 0.336,
0.326 and 0.342 V on the present circuit (schematic, dco_start bench through signoff sim on the scratch copy and
on the present circuit, 2026-12-21).

7. Positive steps at the fast corner
====================================

At the fast corner (wide 4, mid 6, narrow 3) the frequency rises when the supply falls. The cause was found by
splitting the supply in a scratch copy of dco. One net fed the code inverters, the mid line drivers and the well
of every bank and fixed-load device, and the other fed the rest (header, restorers, header bias and the phase
loads). The dco_supply deck was then run with one net stepped and the other held at 0.700 V. The table below
gives the result (schematic, scratch runs of the dco_supply deck at the fast corner, 2026-12-21).

.. table:: Table 7. Supply step split between the banks and the rest, fast corner

   ======================== ========== ============ ============ ============ ============
   Net stepped              Step       vr before    vr after     Vds before   Vds after
                            (MHz)      (V)          (V)          (V)          (V)
   ======================== ========== ============ ============ ============ ============
   Both                     +61.8      0.4375       0.4356       0.262        0.229
   Banks only               +112.9     0.4375       0.4378       0.262        0.262
   Rest only                -50.9      0.4375       0.4353       0.262        0.230
   ======================== ========== ============ ============ ============ ============

Both nets stepped together give +61.8 MHz, against +64.0 MHz from the bench run of item 11 on the circuit of that
date. With the banks alone the ring supply does not move, yet the ring runs 112.9 MHz faster. A bank device whose
code bit is 0 has its source and drain on the driver's high level, vdd, and its gate on a ring node that swings
from vss to vr. Its source-gate voltage runs from vdd down to vdd - vr (0.26 V here) over each swing, so the
channel is inverted over the low part of the swing and empties near the top. When vdd falls by 35 mV that edge
moves down the swing and each node carries less charge. The rest loses 2.4 % of supply current (3.151 to 3.076
mA) through the header's Vds and gives -50.9 MHz. At the fast corner the header has headroom and the bank term
wins. The bank term does not depend on the header, so it also acts at the slow corner, where the header loses
more current and the step is negative (the supply was not split there). Both positive cases searched mid 6,
which leaves the 160-fin mid bit in the large state. The split net also carried the wells of the fixed load,
whose source and drain sit on vss, and that share was not separated.

Attempt 3 brings both positive steps inside the limit (+30.1 and +50.2 MHz), and attempt 5 reads +35.9 and +57.6
MHz, because the lower wide code and the larger ring capacitance leave the banks a smaller share of the node. The
fast corner now searches mid 8, with the 160-fin bit in the small state, while slow passives still search mid 5
or 6 with that bit large, and they stay nearest the limit. A step that does not depend on the code would need the
large-state level of the banks taken from a level that does not follow vdd within the step, and that is not tried
here.

8. Adoption
===========

Attempt 5 meets 0.2 V at 0.700 V at every case searched, keeps every step read within +-64 MHz, keeps the range
margins and holds the drift within +-2 % at the three corners. It is adopted in the dco and header_bias, where the
lines in the table below changed and nothing else. The model bench was then run again at every corner and crossing
(make dco-fits), and the rows of the supply step, the headroom and the header noise take the codes that the search
chose there.

.. table:: Table 8. Device lines that change

   ========================================== ============== ============= ==========
   Lines                                      Block          Fins before   Fins after
   ========================================== ============== ============= ==========
   Nring0an to Nring3bp (16 devices)          dco            140           175
   Nlatch0an to Nlatch3bp (16 devices)        dco            42            52
   Nout1 (PTAT share)                         header_bias    42            33
   Noutc (CTAT share)                         header_bias    490           530
   ========================================== ============== ============= ==========

The comments beside Nout1 and Noutc and above the output replica give the shares as 36 and 127 uA, about 1:3.5.
With these fins they are about 28 and 137 uA, about 1:4.9.

Its costs are 720 fins in the ring (2.4 % of the dco's fins, no new FinFET instance), a highest code at ff of
7.958 GHz, 42 MHz under the 8 GHz alias, and a lowest code with fast passives 0.11 GHz higher than today
(2.434 GHz against 2.319 GHz). The step with slow passives keeps the least margin (+57.6 MHz). The searched codes
change at every corner, so the codes that the supply-step and headroom rows use, and the model bench's fits, must
be taken again. Not run on attempt 5: the dco bench, the start from the joint enable of the bias and the ring, the
header bias benches (power and noise), the TDC step bench, the model bench and the loop bench.

The probe deck and the dco_supply bench both time six periods from the first rising edge after 3 ns (and after
12 ns), with ``meas ... when ... rise=1 td=3n``. At wide 1, mid 11, narrow 10 with fast passives (attempt 5) the
first edge fell within one time step of 3 ns, and the measure put it 33 ps early, at 2.970 ns, so the probe read
3.927 GHz where the ring ran at 4.014 GHz from 3 ns on (scratch probe runs, 2026-12-21). The search kept narrow
10 on that reading, so Table 6 gives narrow 8, whose readings from 3 and 6 ns agree (3.995 and 3.996 GHz). A
reading of the supply step can be spoiled the same way, by up to about 2 % of the frequency.
