TDC design failures
===================

1. Falling data taken earlier than rising data
----------------------------------------------

With minimum devices the sampler took a falling input 12 ps earlier than a rising one at tt and 18 ps earlier at
ss (schematic, aperture passes of the tdc bench, flip_rise_ps against flip_fall_ps). A falling input must charge
the master node through two series PMOS devices before the clock shuts the stack, while a rising input keeps
discharging it through an unclocked NMOS device. At ss every thermometer code then held five ones, and the
skew added directly to the count delay in the selection margin. The master PMOS pair was raised to 3 fins and the
middle stage to 3 fins, which brings the skew to 4 ps at tt and 2 ps at ss for 0.11 fF more on each input. The
bench judges the fraction as the logic decodes it (the single i with th(i) = 1 and th(i+1) = 0), so a code with
five ones still passes when its fraction is right.

2. Aperture search lost its bracket
-----------------------------------

The second pass of the aperture search at ss found no sampler that took the data, although the first pass had
placed the flip inside its range (schematic, tdc bench, ss). In the later passes all nine data edges fall within
2 ps, and their kick on the shared clock moves the flip point by about 1 ps. Each pass now spans 1.5 times the
bracket that it refines, with a quarter step of margin below it.

3. Failed measures voided the run
---------------------------------

The sign-off tool voids a run when a measure that other lines use fails, and the aperture passes timed every
output, including those that did not change at the second reference edge (schematic, tdc bench, tt under
signoff sim). Only outputs that changed are timed now.

4. Sweep reference set from an unsettled ring
---------------------------------------------

The first sweep run read a phase step of 33.2 eighths per reference edge in place of 32.06, monotone and
without a slip, but covering 21 ring cycles instead of one (schematic, tdc_sweep bench, tt, period taken
from 7 to 9 ns). The ring still ran 3 % slow there, while the bias settled, and was steady from about 10 ns.
The period is now taken from 12 ns and the reference starts at 14 ns, and the second run read 32.06 eighths
per edge over exactly one ring cycle.

5. Ring below the calibration window
------------------------------------

At ss and -40 C the lowest wide code runs the ring below 1.6 GHz, so the 16 cycles that the ring bench timed
from 12 ns did not fit in its first transient and the run stopped (schematic, divider_ring bench, ss at
-40 C). The bench now times 8 cycles, which fits a ring down to 1 GHz.

6. Odd phases late behind full-swing ring edges
-----------------------------------------------

The first interpolators, pairs of minimum inverters driven straight from the restored ring phases, gave steps of
26.3 and 4.9 ps in turn in place of 15.6 ps (schematic, scratch run of the sixteen interpolators and samplers on
copies of the ring's output drivers at 4 GHz, tt, 2026-12-21). The restored phases switch in about 10 ps, far
less than the 31 ps between them, so the first inverter of an odd pair takes its output to the contention level
before the second one switches. Up to 8 fF more on the output only brought the steps to 18.8 and 12.4 ps. Each
ring phase now drives a ramp, a minimum inverter with 3 fF that switches in about 50 ps, and the interpolators
average two ramps. The NMOS devices of the ramp and the interpolators are rvt, so that rising and falling
outputs reach the contention level alike. The same scratch run then gave 15.9 and 15.3 ps at tt, 16.4 and 14.9
ps at ss, and 16.2 and 15.1 ps at ff.

7. Ring benches stalled on the bias filter
------------------------------------------

With the 70 pF filter on vbp, the ring in the tdc, tdc_sweep and divider_ring benches did not start within the
run: vbp was still 0.69 V at 6 ns and the ring supply 12 mV (schematic, ring part of the tdc bench, tt,
2026-12-21). The operating point of the whole deck fails on a singular matrix, so these benches still start with
``uic``. The header_bias nodes now start at the operating point of header_bias alone at each corner, and the ring
starts enabled with one node of each inverting pair set high, because at ff, 0.665 V and 125 C a release from the
disabled state left it in its common-mode latch state (schematic, divider_ring at the highest code,
2026-12-21). At tt the ring then ran at 3.96 GHz from 4 ns and moved 0.3 % over the next 16 ns.

8. Sliding codes read ten sixteenths high
-----------------------------------------

The first run of the sliding phases read every fraction 10 sixteenths above its hand value, with every code a
single run and every count right (schematic, tdc bench, tt, 2026-12-21). The phase path from a ring phase to its
sampled phase had been added to the sampling offset instead of taken from it. It is subtracted now, and the next
run read all 16 fractions right.

9. Sweep short of one ring cycle
--------------------------------

The first 16-phase sweep, 66 reference edges at a nominal 4 ps, advanced only 3.4 ps an edge and covered
fractions 1 to 15, 14 sixteenths in all (schematic, tdc_sweep bench, tt, 2026-12-21). The ring period over the
sweep averaged about 0.15 ps more than its reading from 6 to 10 ns, as the bias settles. At a nominal 5 ps the
next run advanced 4.3 ps an edge over 18 sixteenths, every fraction, with no bad code and no slip.

10. Dummy loads that collapsed the loop's time step
---------------------------------------------------

The matched dummy loads on p1 to p3 and p5 to p7 were first inverters with unloaded outputs. The loop deck at ff
stopped at 3.39 ns with a timestep of 2.5e-24 s in the first dummy's NMOS (schematic, scratch loop run at ff on
the generated card, 2026-12-21), an OSDI device evaluated on a very fast edge, as in the loop's note on the ff
collapse. Each dummy is now the gates of the inverter alone, with drain and source on its rail, which keeps the
gate load that it matches and drops the fast internal node.

11. Bias table stale on the compensated bias
--------------------------------------------

The tdc and divider_ring benches started the header bias from a table of operating points made for the PTAT-only
bias and chosen by vdd and cscale. On the compensated bias that table left the four nodes of the CTAT loop at
zero, and at slow and cold it took the ss entry, made at 125 C, which sets 423.7 mV of gate drive on the header
where the bias settles to 370.4 mV (schematic, header_bias bench in ``make crossings``, 2026-12-21). The first
divider_ring run at slow and cold voided its count reads on it. Both benches now solve the header bias alone in an
operating point before their first transient and start every node of the bias from that solution. The rest of
the deck is left out of that solution by a parameter, because the operating point of the whole deck fails on a
singular matrix. At tt the ring part of the tdc bench then read 3.987 GHz against 3.955 GHz on the table, and at
slow and cold the divider_ring run read every count and copy right with no slip over its 12 edges (schematic,
``signoff sim`` and ``make crossings`` runs of 2026-12-21).

12. Interpolated phases late far below the range
------------------------------------------------

At the lowest wide code the phase-word check of the divider_ring bench counted 2 slips at ff, 125 C and 0.665 V
(ring at 2.408 GHz) and 6 with fast transistors and slow passives (1.638 GHz), each an odd sixteenth read one step
low (schematic, ``make crossings``, 2026-12-21). The ring part of the tdc bench at the same code and crossings gave
sixteen steps that alternate 28.5 to 31.8 and 20.8 to 21.9 ps against 26.0 ps, and 40.9 to 49.2 and 29.2 to 31.2 ps
against 38.2 ps, so every interpolated phase falls 4 to 9 ps late (schematic, scratch runs of that part alone,
2026-12-21). The ramps switch in about 50 ps at tt (item 6) and faster on fast devices. With ring phases 52 to 76
ps apart one ramp has nearly finished before the next one starts, so the average of the two rests near mid-level
and its interpolator switches late, on the second ramp. No fix is made. Near the bottom of the range the check
reads no slip, at 2.979 GHz (wide 1) at ff, 125 C and 0.665 V and at 2.978 GHz (wide 3) with slow passives
(schematic, ``signoff sim`` runs of divider_ring with the wide code set, 2026-12-21).

13. Phase loads of equal fins but unequal charge
------------------------------------------------

The gate-only dummies of item 10 matched the fins of the divider's clock buffer and the output buffer's input
on p0 and p4, but not their Miller charge, and the sixteen steps read 14.49 to 16.53 ps against 15.6 ps (design
review R34). Each of p1 to p3 and p5 to p7 now drives copies of both input inverters and of the stages they
drive, with the far gates as gate-only devices (41 counter clock fins behind the copy on p1 to p3, 5 behind the
copy on p5 to p7, as behind p0 and p4). Driven side by side from copies of the ring's output stage at 4 GHz, a
dummy phase switched 5.5 to 6.3 fs ahead of the real p0 and p4 and drew the same supply charge within 0.03 %
(schematic, scratch run at tt, 2026-12-21). The same dummy with one ramp and its interpolator gates is
``tdc_phase_load``, the load of one phase in the DCO benches. With the dummies loaded the fast internal node of
item 10 is gone, but the loop deck at ff has not been run on them.

14. Even phases ahead of the midpoint
-------------------------------------

With the equal loads of item 13 the sixteen steps still alternated, the step from an even phase to the next odd
one being 0.8 to 1.5 ps longer than the next (schematic, tdc_steps bench, ``signoff sim`` of 2026-12-21): 12.2 %
spread at tt and 15.1 % at ss. An even phase is one inverter of 2 fins on one ramp, and it rises ahead of the
midpoint between two odd phases, which wait for the contention of two ramps. One fin of gate load on each even
phase moved it back (scratch run of the ramps and interpolators behind copies of the ring's output stage: even
and odd steps 15.25 and 15.62 ps at tt, 15.55 and 15.32 at ss, 15.30 and 15.58 at ff). The spread then read 8.4 %
at tt, 6.5 % at ss and 11.2 % at ff (tdc_steps bench, ``signoff sim`` of 2026-12-21). Most of what remains is the
ring's own steps, 29.8 to 31.7 ps at tt and 29.3 to 31.6 ps at ff, the steps into p4 and into p0 being the short
ones; at ff the even phases are still 0.3 to 0.4 ps early on the ring's own edges.

15. Steps timed at the wrong level
----------------------------------

The ring part of the tdc bench times the interpolated phases at half the supply. A sampler's master turns at
0.379 V at tt and 0.378 V at ss, against 0.350 and 0.333 V (schematic, DC sweep of one sampler with its clock
low, tdc_steps bench), and the slow odd edges cross the two levels at different points of their contention. At
tt the spread read 12.2 % at the samplers' level and 10.6 % at half the supply before item 14. The tdc_steps
bench finds the level by a DC sweep at each corner, times the phases there, and prints the half-supply spread
beside it.

16. Ring deck at ff stopped at 2 ps
-----------------------------------

The tdc_steps deck at ff stopped at 0.87 ns with a timestep of 2.5e-24 s, the node named being the receiver's
input (schematic, ``signoff sim`` of 2026-12-21). It stopped the same way with the dtc taken out, with the gate-only
dummies of item 10 back in, and with the tdc bench's codes (at 0.87, 0.87 and 2.19 ns), and at 4.80 ns with the
receiver taken out as well; gear set in the control section was dropped by ``reset``, and gear set as an option
stopped at 1.36 ns. A 1.5 ps maximum step carried it to the end (scratch runs of the same deck). The bench takes
1.5 ps at ff and 2 ps elsewhere.

17. Step spread under mismatch
------------------------------

With a threshold offset of 10 mV sigma per minimum device, the sixteen steps near 4.0 GHz spread by 20.03 to
47.01 % over ten seeds, against 10.16 % without mismatch, all timed at half the supply at the codes locked on at
N = 16 (schematic, mismatch bench in make mismatch, 2026-12-22, and the model bench's TDC phase run in the
clean-clone CI run of d61d4e0). On seed 2 the steps run from 11.81 to 19.12 ps against a mean of 15.55 ps. The
phases are formed by one-fin ramps and one- and two-fin interpolators at L = 20 nm, whose sigma is 10 and 7.1 mV,
the largest in the TDC's phase path. No fix is made, and no row binds the spread under mismatch.
