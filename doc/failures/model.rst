Model design failures
=====================

1. Register writes lost in the reset synchroniser
-------------------------------------------------

The first model rows locked every cold start at 3.5 GHz whatever N was asked (model, ``tumvane_model rows`` on
the made-up test input of ``tests/model``). The model wrote N on the first reference edge after reset release,
while the logic's reset synchroniser still held the register file, so N stayed at its reset value of 14. The model
now lets two edges pass after the release before it writes, and each N from 12 to 16 locks at N x 250 MHz.

2. Reference edge before time zero
----------------------------------

With reference jitter on, the first reference edge can fall a few femtoseconds before time zero, and the model
stopped with a time-order error in its first ``calibrate`` run (model, made-up test input). The ring kept its
clock from time zero and was asked to move backwards. Its clock now starts before the first reference edge.

3. Wide codes extrapolated short of the law
-------------------------------------------

On points made from an exact period law, wide code 6, which has no points, was extrapolated to 4.7921 GHz against
4.7920 GHz (model, ``fit_exact_law`` case of ``tests/model/run.sh``). The alternating least squares of the shared
load ratios stopped after 200 passes, before it had converged. It now runs until a pass changes the ratios by less
than 1e-15 or 5,000 passes are done, and the extrapolated frequency lands on the law.

4. ISF run without an operating point at slow and cold
------------------------------------------------------

At ss and -40 C the model bench stopped on its ISF run, whose operating point failed in gmin and source stepping
(schematic, model bench through signoff sim at that crossing, ``make dco-fits``, 2026-12-21). The ISF deck tied
the header bias's enable and bypass straight to vdd, while the tuning decks drive them through 100 ohm. With the
eight off PMOS fixed loads the straight ties left no operating point there, and an operating-point run of the same
deck converged both with the ideal fixed capacitors and with the resistive drive. The ISF deck now takes the
tuning decks' own supply, release and bias lines, so both drive the bias alike.

5. Exit code of a fault taken for an unlocked loop
--------------------------------------------------

A fit file that the model refused ended the program with code 1, the code of a completed run in which a loop did
not lock, and the model bench takes that code as a result that its rows judge (model, ``tumvane_model rows`` on a
fit file without dtc lines, 2026-12-21). The bench then reported the missing figures as an unlocked loop and hid
the refusal. Every fault that stops a command now ends it with code 2, which the bench reports with the model's
own message.

6. Limit cycle of the TDC without the dither
--------------------------------------------

With every device noise off and the dither off through the register DTC, the quantized loop at N = 16 held a limit
cycle at 0.248 MHz that stood 64.7 dB above the local median of its spectrum, with 3.31 ps of integrated time error
(model, ``tumvane_model tone`` on the made-up test input of ``tests/model``, 2026-12-21). Every reference edge
samples the same ring phase at integer N, so the step is a dead zone that the MASH dither drives across. With the
dither on, the largest line of the same run stood 3.8 dB above the median, at 81.6 MHz, and the time error was 1.59
ps (8.4 dB at 6.49 MHz and 1.51 ps on the logic's later revision of the same day). The same quarter-step tones on
the logic without the dtc read 0.64 MHz of bandwidth and 6.2 dB of peaking at N = 12, because a tone smaller than a
step mostly stays inside the dead zone.

7. Peaking lost in the dither's noise
-------------------------------------

Tones of a quarter TDC step over 8,192 reference cycles read the peaking at N = 16 as 1.04 dB against 0.81 dB
from the sampled loop's closed form, and the lowest tones scattered by 0.3 dB about 0 dB (model, ``tumvane_model
rows`` on a made-up trial input whose dtc span is one step at N = 16, 2026-12-21). The dithered quantization is
about a third of a step at the sampler, and the loop passes it to the ring exactly as it passes the tone, so only
a longer record lowers its share in the tone's bin. Each tone is now
read over 32,768 cycles, which gave 0.70 dB against 0.81 dB and a bandwidth of 8.32 MHz against 8.24 MHz on the
same input. The model's rows now take 33 to 38 s of CPU a corner, against 6.6 s before the dtc, most of it in these
records.

8. Idle line of the MASH at a fine code near a whole LSB
--------------------------------------------------------

At tt with the dither on and every device noise off, the idle spectrum at N = 16 held a line at 1.415 MHz that
stood 9.4 to 18.5 dB above the local median over the logic's revisions of 2026-12-21, and 14.0 dB on the revision
of 20:20, against the limit of 10 dB (model, ``tumvane_model tone`` and ``rows`` on the tt fit of ``tests/cases``
with made-up dtc lines). The line is in the fine code and in the ring phase, and the dtc code sequence of the same
run is white. It stays with a dtc span of exactly one step and with evenly spaced TDC phases. The mean fine code of
the run was 33.997 LSB, and the 1-1 MASH that dithers the fraction makes a tone at the distance of the mean from a
whole LSB, 0.707 MHz here, whose second harmonic is the line. The slow crossing with fast passives showed the same
fault in the same run set, 15.3 dB at 12.28 MHz from a mean code of 31.975 LSB. A loop gain 15 % higher or lower
moves the mean code, and the largest line at tt then fell to 4.8 and 4.0 dB. The fault is open. Later runs on
scratch copies place its cause in the treads that the 16-level dither leaves in the detector's mean characteristic,
not in the MASH: with an ideal dtc of 32 levels the line reads 4.24 dB at tt and 4.39 dB at the slow crossing with
fast passives, and with the MASH as it is but an exact detector the MASH shows its own line at 0.69 MHz (model,
tone runs on the trial fits with made-up dtc lines, 2026-12-21). The runs are set out in the document on the idle
tone of the noiseless loop.

9. K_DCO from the law at codes that no check run measured
---------------------------------------------------------

The K_DCO rows counted K at the codes of the rows' own cold start, but the check runs had been made at the codes of
a calibration on an earlier fit. At tt the calibration on the probe and band runs locked at N = 16 on wide 5, mid 5,
narrow 10, and once the check runs at those codes were in the fit it locked on narrow 8 and then 7, where a single
round of check runs leaves K to the fitted law (schematic, scratch model bench runs at tt, 2026-12-21). The band
runs were at wide 4, nearest 4.0 GHz at mid 8 and narrow 8, so wide 5 had only the probe's point, read 3 ns after a
wide step, and its error moved the narrow search by two to three codes of 10 MHz. The bench now calibrates again
after each round of check runs until every code set that the calibration lands on has a check run of its own, for
three rounds at most, and drops a probe point once a check run has measured its wide code. K comes from the check
runs, counted as the logic counts it, and a K that could only come from the law leaves the row without a figure. At
tt the codes agreed after two rounds (narrow 10, then 7 twice), and K at 4.0 GHz read 1.991 MHz/LSB, 0.44 % from its
target, from check run check_high_2 (schematic, signoff sim run of 2026-12-21).

10. TDC phase run without an operating point
--------------------------------------------

The run of the ring at the 4.0 GHz lock codes driving the TDC, the divider and the output buffer stopped at its
operating point, with gmin stepping, source stepping and the transient operating point all failing and a singular
matrix at the dco's code inputs (schematic, scratch TDC phase run at tt, 2026-12-21). The TDC bench meets the same
with the whole deck. The run now starts as the loop runs do: the header bias is solved alone and its nodes set as
initial conditions, and the ring starts running from one node of each inverting pair set high. At tt the 16 steps
read 14.74 to 16.14 ps against 15.57 ps (schematic, signoff sim run of 2026-12-21).

11. dtc noise without an operating point
----------------------------------------

The dtc's noise deck holds its delay node x at the receiver's trip with a source. A DC sweep of that source failed
to converge at most points, and at dither code 8 even a lone operating point failed, with singular matrices at the
internal nodes of the MOS capacitors behind the off dither switches and at the thermal nodes of the gate-only clock
loads (schematic, scratch dtc noise runs at tt, 2026-12-21). The noise is now read at dither code 15, where every
switch is on and the ramp is longest, without the gate-only loads behind the TDC's second buffer stage, and each
trip is found by secant steps over lone operating points. At tt the dtc's white timing noise reads 50 fs rms (input
buffer 5.7 fs, discharge 32.5 fs, receiver 38.2 fs; schematic, signoff sim run of 2026-12-21).

12. dtc delays that follow the time step
----------------------------------------

The dtc's span at every span code read 1.1 % short at a 2 ps maximum step and 0.2 % short at 1 ps, against a run at
0.5 ps (schematic, scratch dtc runs at tt, 2026-12-21, span code 6 at 15.84, 15.98 and 16.02 ps). The delay node
falls in about 16 ps, so a 2 ps step misplaces its crossing by a few hundred femtoseconds. The model bench's dtc
runs now take a 1 ps step.

13. Check runs read before the frequency settles
------------------------------------------------

At wide 5, mid 5, narrow 7 at tt, K between fine codes 16 and 48 read 2.096, 2.007 and 1.993 MHz/LSB over windows of
4, 6 and 8 periods, against 1.981 and 1.983 MHz/LSB over 12 and 16 (schematic, scratch check runs, 2026-12-21). Both
readings still move after the tuning deck's waits of 5 ns from the start and 1.2 ns after the fine step. The check
runs keep the windows of 8 periods, whose K reads about 0.5 % high.

14. Bias flicker fitted as 1/f where the noise falls faster
-----------------------------------------------------------

The fit file gives the header current noise as a white part and a 1/f part, now fitted to its points from 1 kHz to
100 MHz. The measured relative noise falls about as f^-1.3 from 1 kHz to 300 kHz, where the bias filter acts, so the
fit reads 10 to 14 dB low from 1 to 30 kHz and within 1.6 dB from 0.3 MHz up (schematic, scratch model bench run at
tt, 2026-12-21: 1.10e-6 /rtHz at 1 kHz, 1.10e-8 at 1 MHz, 7.79e-9 at 100 MHz). The fault is open: the fit file has
no form for a filtered flicker.

15. K_DCO from a shared law at a wide code without band runs
------------------------------------------------------------

At ss the calibration locked at N = 16 on wide 7, mid 5, narrow 10 and kept G 16, while the check runs there read K
1.751 MHz/LSB, 12.5 % below its target, against 10 % for the stretch row (schematic, signoff sim run of 2026-12-21).
Wide 7 had no band run, so the model's law took its loads from the ratios shared with the band runs' wide codes and
read 1.867 MHz/LSB there, inside the calibration's window. The first check run at a wide code without band runs now
also steps mid by 2 and narrow by 3 and 6 codes around the calibrated codes, so that the law fits that wide code's
own terms. The calibration then chose G 18, where the check run read 2.256 MHz/LSB, 12.8 % above the target, and
went back to G 16, so K stays 12.5 % low at ss (schematic, signoff sim run of 2026-12-21, runs check_high_2 and
check_high_3). G 18 raised K by 29 % over G 16 at these codes, against the 12.5 % that two more enabled units give.
The fault is open, in the gain cells or their decode.

16. dtc noise run without an operating point at -40 C
-----------------------------------------------------

The model bench stopped in its dtc noise run at both crossings at -40 C (ss at 0.665 V and ff at 0.735 V, passives at
1.2): operating points of the trip search failed with singular matrices at the internal and thermal nodes of the
dtc's gate-only capacitor devices, and gmin and source stepping failed (schematic, make dco-fits runs of
2026-12-21). The noise deck holds the delay node x by a source, so those capacitors carry no current there. The deck
now leaves them out and carries ``.option rshunt=1e12`` for the nodes that they leave. It then solves at both
crossings, and at tt it reads the same trip, discharge current and noise as the full deck within 0.03 % (scratch
reruns of the decks).
