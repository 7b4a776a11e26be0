DCO design failures
===================

1. Restorer stuck at the lowest wide code
-----------------------------------------

The first restorers had lvt input devices of 6 fins against 2-fin PMOS keepers on vdd. At wide code 0 the ring
ran with its supply vr at 0.35 V, but p0 stayed at vdd, because a 0.35 V gate drive could not pull a keeper
that had the full 0.7 V on its gate (schematic, scratch run of the ring deck at tt). The input devices are now
nmos_slvt with 12 fins, and p0 toggles at wide code 0 (schematic, dco bench at tt, ss and ff).

2. Common-mode latch at power-up
--------------------------------

With latch inverters of 14 and 28 fins against main inverters of 140 fins, the ring powered up with both halves
equal and each half held as a latched loop of four inverters, so it never oscillated (schematic, scratch run at
tt, wide code 0). The latch inverters are now 0.3 of the main inverters. A 3 fF capacitor from the enable node
to xb0 unbalances the release, and capacitors of the same value on the other seven nodes keep the loads equal.

3. Fine step twice the target
-----------------------------

In the first sizing one unit load moved 0.22 MHz at 3.42 GHz, so G = 16 gave 3.5 MHz per LSB, and the 2 MHz
target would have needed G below 8 at 4 GHz (schematic, dco_sweep.py measure run at tt). Making the ring devices
larger lowered the unit by only 20 % for twice the gate area. A fixed load on every node brings the unit to
0.13 MHz at 3.6 GHz (schematic, dco_sweep.py measure run at tt); item 5 gives its final form.

4. Supply step at the upper wide codes
--------------------------------------

With lvt ring devices the ring needed vr near 0.5 V at wide code 5, which left the header 0.165 V at 0.665 V,
and a 5 % supply drop moved the frequency by -99 MHz near 4.0 GHz (schematic, dco_sweep.py measure runs at tt
with vdd 0.7 and 0.665 V). slvt ring devices carry the same current at a lower vr, and the same drop then moved
it by -9 MHz at wide code 5 and by -2 MHz at wide code 3 (schematic, measure runs and dco bench at tt).

5. Supply step at the slow corner
---------------------------------

At ss and 125 C the step from 0.70 to 0.665 V still moved the frequency by -65 MHz at wide code 3 and by -89
MHz at wide code 5, more than the +-64 MHz that the fine code covers in lock (schematic, dco_sweep.py measure
runs). Two causes added up. The bias diode saw its full gate-source voltage as drain headroom, while the header
sees only vdd - vr, and the fixed load was a PMOS capacitor held at vdd, whose capacitance follows the supply.
The fixed load is now an ideal 50 fF capacitor on each node, and the bias replica takes its drain level from
vss through a cascode (header bias failure 4). The same step now moves the frequency at the mid code by +13.8
MHz at tt, -4.8 MHz at ss and -0.4 MHz at ff (schematic, dco bench).

6. No operating point with the ring disabled
--------------------------------------------

The dco bench first stopped before its transient, because with en low, the ring held at vss and the PMOS bank
capacitors in their large state, gmin and source stepping both failed (schematic, signoff sim dco at tt). The
same deck converged with every code bit at 1. The dco bench and the tuning sweep now start from zero with
`uic` and a 1 ns supply ramp, which is also the power-up that the part sees.

7. Slow settling after a wide step
----------------------------------

Two-fin pass gates at the header segment gates left the frequency 2.6 % low 4 ns after a step from wide code 2
to 5, because the segment gates charged through them (schematic, dco_sweep.py measure run at tt). Eight-fin
pass gates bring it within 0.3 % after 3 ns. The benches wait 5 ns after a wide step.

8. Frequency at mid fine code against G
---------------------------------------

A first check of the mid fine code at G = 8 and G = 31 differed by 2.5 MHz with the dither count at 0, because
a disabled gain column holds its first dithered cell on (schematic, dco bench at tt). With the count at 1,
which is the zero of the MASH output, the port levels at the two settings are the same and the frequencies
agree within 0.7 MHz.

9. Band readings taken before the bias settled
----------------------------------------------

The signoff run of 2026-12-20 gave a least band overlap of 12.6 % at ss, against 32.7 % at tt (schematic, blocks
bench). The tuning sweep measured from 9 ns after power-up, but at ss the header bias still reads 3.5 MHz low at
16 ns and 1.3 MHz low at 18 ns (wide 4, mid 8). A wide step also kicks vbp by 20 to 40 mV through the segment
gates, and at ss the frequency is then 20 MHz low after 6 ns and within 1 MHz after 11 ns. The sweep now starts
at 20 ns and waits 11 ns after a wide step, and every adjacent pair of bands at ss overlaps by 31 to 35 %
(schematic, blocks bench, signoff sim at ss).

10. Settling of the mid bank's lines
------------------------------------

The mid MSB line carries about 1,280 fins of capacitor load behind one kit INVx1, and the sweep read a band 1.2 ns
after a mid change. At tt, wide 3, a step from mid 7 to 8 reads within 0.5 MHz after 1.5 ns, but 8 to 7 reads
within 1 MHz only after 3.6 ns (4.0 ns at ss), because a cleared bit charges its line through the weaker PMOS
(schematic, scratch DCO runs of the sweep script). The sweep steps its codes upward, so the MSB line is only set
during a sweep, and waits 1.6 ns for a set bit and 4.5 ns for a cleared one, scaled by each line's load. The mid
drivers themselves are not yet sized to their loads.

11. Noise and leakage of the header's gate switches
---------------------------------------------------

With vbp filtered in header_bias, the noise bench still read 3.2e-8/sqrt(Hz) at 0.7 MHz at ff, against 3e-8,
with a white floor of 2.1e-8 where the header alone gives 9.4e-9 (schematic, scratch runs of the header_bias noise
bench with 16-fin NMOS segment switches). The channel noise of the switch between vbp and each segment's gate
reaches the gate unfiltered. The PMOS half of each switch, off with its source at vdd, also leaked up to 7.7 nA a
fin into vbp at 125 C (schematic, scratch operating-point runs at ff), and the filter resistor turns that leakage
into a step of vbp when the bypass opens. The enable pass gates between vbp and the header are removed, because
header_bias pulls vbp to vdd when disabled, each segment switch is now one slvt NMOS of 32 fins, and the segment
pull-ups are rvt at l=40n. The noise at 0.7 MHz is 2.5e-8 at ff, and vbp moves by 1.2 mV when the bypass opens at
ss (schematic, header_bias noise bench, 2026-12-21).

12. Operating point with the filtered bias
------------------------------------------

The benches started from zero with `uic` (item 6), but the 90 pF filter of header_bias takes 0.26 to 1.4 us to
charge after enable (schematic, header_bias noise bench at ff and ss), far past the 20 ns at which the tuning
sweep starts to measure. An operating point with the bias enabled and the ring held failed in one deck of the
sweep at tt, as in item 6, because the header then drives the held ring (schematic, blocks bench at tt). The
benches and the sweep now start from an operating point with the bias and the ring both enabled, hold the ring
for 0.7 ns and release it. That operating point converged for all 144 first codes tried (wide 0 to 7, mid 0, 8
and 15, narrow 0 and 15, at tt, ss and ff), and vbp then moves by a few uV over the first 50 ns
(schematic, scratch runs of the sweep's deck). With this start the least band overlap is 32.32, 33.23 and
32.78 % at tt, ss and ff, with no gap (schematic, blocks bench, signoff sim, 2026-12-21). The operating point
is not proof against every state. A second one at 0.665 V in a trial of the dco bench failed at tt (item 14).

13. Mid line drivers
--------------------

The mid MSB line carries about 1,280 fins of capacitor load, and behind one kit INVx1 a change from mid 8 to 7
read within 1 MHz only 3.6 ns after the change (item 10). At wide 3 and tt a reading 0.65 ns after that change
was still 156 MHz high, and 2.3 ns after it 9 MHz high (schematic, scratch DCO run, 2026-12-21). Two inverters of
the project's own now follow the kit inverter on each mid line, the last sized to its bank (4 and 6 fins on the
LSB line up to 32 and 48 fins on the MSB line). Mid 7 to 8 and 8 to 7 then read within 1 MHz of the settled
value 0.7 ns after the change at tt and at ss (schematic, scratch DCO runs, 2026-12-21). The dco bench reads
-0.48, +0.82 and +1.71 MHz against the settled mid code 0.8 ns after a change from mid 7 to 8 at tt, ss and ff
(schematic, dco bench, 2026-12-21).

14. Supply step with the filtered bias
--------------------------------------

The dco bench reads the frequency 5 ns after the supply steps from 0.700 to 0.665 V. With the filtered bias it
reads +10.9 MHz at tt, -117.7 MHz at ss and +30.7 MHz at ff, against the +-64 MHz that the fine code covers
(schematic, dco bench, 2026-12-21). The 90 pF filter holds vbp to vdd, so the header keeps its gate-source
voltage through the step and loses current with its headroom before the replica can move vbp, which at ss takes
about 1 us with the bypass closed and 26 us with it open. A trial version of the bench that ran each supply from
its own operating point read +14.7 MHz at ss and +4.4 MHz at ff once settled, but its second operating point
failed at tt, so it was not kept. No fix is made yet.

The temperature-compensated bias (header bias design failures, items 8 to 10) moves less with the step: the dco
bench reads +8.0 MHz at tt, -28.2 MHz at ss and +48.1 MHz at ff, and +3.7 MHz at ff, 125 C, 0.665 V. At ss, 25 C,
0.70 V with passives at x0.8 it still reads -74.7 MHz, and the short dco_supply bench -73.6 MHz, against +-64 MHz
(schematic, dco and dco_supply benches, 2026-12-21). That case is a row of the project's own.

The bench tested wide 3, mid 8, which runs at 4.51 GHz there with 0.15 to 0.17 V across the header, a code that
the loop never takes for 4.0 GHz at that crossing. The band search and the gain calibration of the model bench at
the crossing chose wide 2, mid 7, narrow 8 for N = 16 (schematic runs and model, ``make dco-fits``, 2026-12-21),
so the dco_supply bench now holds that code. It runs at 4.000 GHz with 0.204 V across the header, and the step
reads -36.8 MHz against +-64 MHz (schematic, dco_supply bench through signoff sim, 2026-12-21).

15. Common-mode latch on release
--------------------------------

Counted as one loop of eight inverters the ring has an even number of inversions, so it has a static state with
x(k) = xb(k), alternating along the chain. The benches keep the bias enabled while the ring is disabled, and the
4-fin supply pull-down could not hold vr against the header. vr sat at 0.30 to 0.51 V, the 2-fin node holds pulled
the even nodes low, and the ring rested in that latch state before its release. The 3 fF kick from the enable
(item 2) was too small to move it. At ff, 0.665 V and 125 C, wide 7, mid 0, G = 31, the ring stayed latched after
the release with vr at 0.515 V (schematic, scratch release run from rest, 2026-12-21).

The supply pull-down now has 1,024 fins, which holds vr under 0.06 V while the ring is disabled with the bias on.
A start window, five own inverters at l=300n and a NAND gate from the enable, holds x0 at vss and pulls xb0 to
vdd for 0.37 ns at ff, 0.50 ns at tt and 0.71 ns at ss, from 0.26 to 0.36 ns after en rises. vr comes up with
every pair complementary, and because the loop opposes the held state of stage 0, the end of the window launches
one differential edge. Both holds have 4 fins and a full vdd gate drive against the ring's vr. At the high codes,
where vr is up before the window ends, the ring overpowers the holds and latch 0 flips x0 and xb0 together. Every
node carries the same start pair, with the devices of the other nodes held off, and the kick capacitor on xb0
now goes to vss like the other seven.

Table 15 gives the release from rest, with the bias at its operating point and en raised at 1 ns. The first full
swing is the first rise of p0 through 0.9 vdd, counted from en, and the frequency is read from 3 ns after en.
The codes are wide, mid, narrow, fine and G (schematic, scratch release runs, 2026-12-21).

.. table:: Table 15. Release from rest

   ==================== ========================= ============ =============== ================ ===============
   Corner               Codes                     vr disabled  Before          First full swing After
   ==================== ========================= ============ =============== ================ ===============
   ff, 0.665 V, 125 C   0, 0, 0, 0, 16            0.011 V      2.780 GHz       0.71 ns          2.775 GHz
   ff, 0.665 V, 125 C   7, 0, 0, 0, 31            0.044 V      latched         0.65 ns          5.024 GHz
   ff                   0, 0, 0, 0, 16            0.003 V      --              1.14 ns          1.475 GHz
   ff                   2, 7, 3, 16, 15           0.006 V      2.975 GHz       0.75 ns          2.972 GHz
   ff                   7, 15, 15, 63, 16         0.013 V      --              0.50 ns          7.496 GHz
   ss                   0, 0, 0, 0, 16            0.013 V      2.309 GHz       0.98 ns          2.305 GHz
   ss                   7, 15, 15, 63, 16         0.054 V      --              0.74 ns          5.058 GHz
   tt                   0, 8, 8, 32, 16           0.005 V      2.131 GHz       1.12 ns          2.129 GHz
   tt                   3, 8, 8, 32, 16           0.011 V      3.614 GHz       0.77 ns          3.609 GHz
   tt                   7, 8, 8, 32, 16           0.019 V      4.965 GHz       0.60 ns          4.956 GHz
   ==================== ========================= ============ =============== ================ ===============

Before the change the ring ran while disabled in most of these cases, so only the latched case shows the fault
from rest. The model bench's K_DCO check deck at ff (wide 2, mid 7, narrow 3, fine 16, G = 15), which releases
the ring after 0.7 ns disabled, stayed latched with x0 = xb0 = 0.295 V and now reads 2.955 and 3.020 GHz at its
two fine codes (schematic, that deck rerun on both netlists, 2026-12-21).

The start devices load every node alike. At tt the frequency at fixed codes moves by -0.10, -0.12 and -0.17 % at
wide 0, 3 and 7 (schematic, scratch release runs), and the dco bench reads -0.12 % at the mid code, K_DCO
2.048 against 2.058 MHz, a band overlap of 34.1 against 34.0 % and a start 1.09 ns after en against 0.47 ns
(schematic, dco bench at tt, before and after, 2026-12-21). The divider_ring bench now releases the ring from its
disabled state at 1 ns, and at ff, 0.665 V and 125 C it runs at 3.678 GHz with no count, copy or TDC code errors
(schematic, divider_ring bench, 2026-12-21).

The window covers a release with the bias settled, as in every bench. In the part the bias is enabled with the
ring, and vbp takes 0.26 to 1.4 us to come down from vdd, so the window ends before vr rises. With vbp ramped
down over 10 ns the ring still starts in its differential mode, before and after the change, at ss (wide 0) and
at ff, 0.665 V and 125 C (wide 7), from the symmetric rise, where the latches favour the differential mode
(schematic, scratch release runs, 2026-12-21). From the joint enable with the temperature-compensated bias and
the filter bypass closed, the ring sits in the common-mode state while vr is below about 0.1 V and then splits
into its differential mode: at ss it runs from 145 ns at vr = 0.19 V and reads 2.966 GHz at 1.19 us, and at ff,
125 C, 0.665 V it runs from 74 ns, after which that run stopped on a collapsed time step at 88 ns (schematic,
scratch runs of the deck that became the dco_start bench, wide 3, mid 8, 2026-12-21). tt and ff are not run.

16. Ring start from the joint enable
------------------------------------

The sequencer enables the bias and the ring together, and with the filter bypass closed vbp takes hundreds of ns
to come down from vdd. The start window of item 15, timed from en, closed within about 1 ns of en with vr still
at 0.02 to 0.03 V, and the ring rested in its common-mode state until it split by itself near vr = 0.11 to
0.14 V (schematic, scratch runs of the deck that became the dco_start bench, item 15).

A first window held open until a detector on vr tripped, with the holds of item 15 (x0 to vss, xb0 to vdd), did
not serve. The pull-up on xb0 fed vr through the latch PMOS of stage 0, and 60 ns after the joint enable at tt vr
stood at 0.194 V while vbp was still at 0.60 V and the header carried almost nothing (schematic, scratch run of
the start deck, 2026-12-21). A detector near 0.2 V would have released the ring on that current alone.

The window now holds x0 and x3 at vss, both through NMOS devices. Pairs 0 to 2 are then complementary and pair 3
is low, the loop opposes the held state at stage 0, and the close launches one differential edge. The holds only
sink current, so vr follows the header. A 4-fin slvt detector with a weak rvt load trips at 0.13 to 0.22 V over
the corners and crossings (scratch DC runs), under the 0.31 V at which the lowest code runs at ff with slow
passives. A latch keeps the window closed from the trip until en falls, and a PMOS clears the detector while the
ring is disabled. Without that PMOS the latch did not reopen the window within the 0.7 ns for which the benches
disable the ring, at ss and -40 C (schematic, scratch release run, 2026-12-21).

Table 16 gives the release from the settled bias, as in every bench, at the sequencer's first codes (wide, mid
and narrow 0, fine 32, G 16, one dithered cell) and at the highest codes, with en raised at 1.2 ns (schematic,
scratch release runs on the dco before and after the change, every phase loaded by the TDC's phase load,
2026-12-21).

.. table:: Table 16. Release from the settled bias with the window timed from vr

   ======================= ============ ================ ========== ============ ============
   Corner                  Codes        Window closes    vr there   f before     f after
                           (w, m, n)    after en (ns)    (V)        (GHz)        (GHz)
   ======================= ============ ================ ========== ============ ============
   tt                      0, 0, 0      0.77             0.212      1.6775       1.6781
   ss                      0, 0, 0      0.77             0.170      1.7515       1.7518
   ff                      0, 0, 0      0.63             0.241      1.6678       1.6675
   ss, -40 C               0, 0, 0      1.08             0.239      1.5493       1.5493
   ff, 125 C, 0.665 V      0, 0, 0      0.54             0.167      1.8568       1.8568
   ss, fast passives       0, 0, 0      0.54             0.236      2.3834       2.3829
   ff, slow passives       0, 0, 0      1.08             0.233      1.2193       1.2195
   ff, 125 C, 0.665 V      7, 0, 0      0.33             0.217      --           4.0522
   ff                      7, 0, 0      0.34             0.279      --           4.3723
   ff                      7, 15, 15    0.34             0.278      --           7.2885
   ss                      7, 15, 15    0.38             0.218      --           5.0369
   tt                      7, 15, 15    0.38             0.251      --           6.0689
   ======================= ============ ================ ========== ============ ============

Table 16a gives the start from the joint enable, the order the sequencer has today, with the bias and the ring
enabled together from rest 5 ns after a 1 ns supply ramp. Times are counted from the enable, and the figures at the
end are taken over the last 5 ns. At every corner the window closed as the bias came up, x0 and xb0 swung against
each other from then on, and the ring was running in its differential mode at the end of the run (schematic,
scratch runs of the start deck with one enable for both blocks, trap at 5 ps, 2026-12-21). Such a run costs 7 to 11
CPU-min, because vr reaches the detector only as vbp comes down.

.. table:: Table 16a. Ring start from the joint enable of the bias and the ring

   ============================ ========= ========= =========
   Figure                       tt        ss        ff
   ============================ ========= ========= =========
   Window closes (ns)           133.9     149.3     97.3
   vr there (V)                 0.182     0.129     0.215
   Third rise of p0 (ns)        160.8     176.3     117.3
   End of the run (ns)          185       395       245
   f at the end (GHz)           0.902     1.504     1.657
   Swing at the end (V)         0.559     0.635     0.694
   vbp at the end (V)           0.401     0.349     0.370
   CPU (s)                      501       635       426
   ============================ ========= ========= =========

The dco_start bench raises the ring's enable with the bias at its own operating point, solved alone, at the
sequencer's first codes, with every phase loaded by the TDC's phase load, so that a start costs under 1 CPU-min.
That is the sequencer's order once it enables the bias on entry to its BIAS state and the ring on leaving it, 250
reference cycles (1 us) later. The sequencer as written enables both together, which Table 16a covers. Table 16b
gives the bench's figures. The start time is the third rise of p0 through vdd/2 after en, the swing is the peak-to-
peak of x0 - xb0 and the pair separation the mean of the magnitude of x0 - xb0, both over the last 4 ns of the run.

.. table:: Table 16b. Ring start at the sequencer's codes with the bias settled (schematic, dco_start bench through signoff sim, 2026-12-21)

   ==================== ============== ============= ======= ============ =========== ========= =========
   Corner               Differential   Start after   Swing   Pair         vr at the   f (GHz)   CPU (s)
                        mode           en (ns)       (V)     separation   end (V)
                                                             (V)
   ==================== ============== ============= ======= ============ =========== ========= =========
   tt                   1              1.874         0.690   0.281        0.340       1.685     41.0
   ss                   1              1.972         0.688   0.276        0.342       1.755     42.1
   ff                   1              1.614         0.697   0.288        0.343       1.685     48.6
   ss, -40 C            1              2.390         0.717   0.298        0.352       1.556     40.9
   ff, 125 C, 0.665 V   1              1.477         0.640   0.256        0.319       1.863     49.3
   ss, fast passives    1              1.315         0.840   0.339        0.414       2.389     53.5
   ff, slow passives    1              2.532         0.638   0.266        0.314       1.231     41.5
   ==================== ============== ============= ======= ============ =========== ========= =========

The dco bench at tt, in its version with the TDC's phase loads, reads a start 1.37 ns after en, 3.582 GHz at
the mid code, K_DCO 2.058 MHz at G 16 and a band overlap of 34.3 % with the window timed from vr (schematic, dco
bench through signoff sim, 542 s of CPU, 2026-12-21).

At ss and -40 C the bias's own operating point first failed on gmin and source stepping with 100 ohm between
its ideal enable and bypass sources and the pins, so the bench holds those two pins from the sources directly,
as the tdc bench does.

17. Restorers under one wire load on every net
----------------------------------------------

With 21 fF on every local net, the wire estimated for a drawn ring node, the blocks bench failed at tt, ss and ff,
because its first probe deck found no edge of p0 (schematic, blocks bench at cwire = 21 fF in make wire-study,
2026-12-22). The ring ran, but every restorer output carried the same 21 fF (25.2 fF at ss), and the restorer's
2-fin PMOS cross pair could not pull that node up within a half period. At tt o0 peaked at 0.37 V at the lowest
code and 0.25 V at the highest, and p0 stayed above 0.63 V (schematic, scratch copies of the bench's probe decks
reading x0, o0 and p0, 2026-12-22). A drawn restorer output is a short net of about eight gate pitches, near 0.3 fF
on the routing basis of the wire-load study, so the failure came from putting the ring node's estimate on every
net. No circuit was changed. The study now puts the estimate on the ring's eight nodes alone, in a copy of the
sign-off run's netlist, and the tuning sweep then completes at every corner, at ss with its highest code at 4.385
GHz and a least overlap of 33.40 % (schematic, tuning sweep in make wire-study, 2026-12-22). Table 10c of the
datasheet gives every corner.

18. Window start read early by ngspice's meas
---------------------------------------------

In a band deck of seed 6 of the mismatch bench, ``meas tran ta0 when v(p0)=0.35 rise=1 td=3.5e-9`` returned
3.392 ns, before its own start, where p0 crosses at 3.503 ns. The point read 3.334 GHz against 3.804 GHz, and it
entered that seed's fit file, so the model locked at 4.0 GHz on a fine code where the transistor ring ran at 4.067
GHz (schematic, make mismatch run of 2026-12-22). ngspice 45 counts a rising crossing that falls between the first
two time points after td, but times it from the next two points, which both lie above the level, so the time is
extrapolated back. Later crossings read right. The same read a fine run of seed 3 3.7 ps early and a band deck of
seed 8 4.7 ps early, and in the clean-clone CI run of d61d4e0 five of 233 windows read their first edge before or
within 10 ps after their start, among them end and check runs of the model bench at tt, ss and ff. The DCO decks
now also read each window's second edge. A first edge that reads before or within two maximum steps after the
window's start is not used, and the window is read from its second edge over one period fewer (dco_sweep.py
self-test). Seed 6's point then reads 3.804 GHz, and the ring runs at 4.022 GHz at its lock codes (schematic,
make mismatch run of 2026-12-22 after the change).
