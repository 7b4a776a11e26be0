Logic design failures
=====================

1. Co-simulation outputs past the 32nd bit
------------------------------------------

The first co-simulation wrapper drove all 63 outputs through one vector. In the ngspice smoke deck at 100 ns
(RTL in d_cosim, Icarus) only the first 31 output nodes carried the right bits and the rest read bits of the
low word again, because the Icarus shim of d_cosim keeps one 32-bit word per port. The outputs are now split
over two ports of 32 and 31 bits, with the XSPICE node list unchanged, and the same deck reads all 63 nodes
correctly during and after reset.

2. Bubble correction by majority vote
-------------------------------------

A three-tap majority filter on the thermometer code decoded 4,032 of 24,192 phase_detect cases one eighth
off (RTL, Icarus, tests/logic/run.sh). A single wrong bit two phases beyond the end of the run of ones is
filled in by the filter, which moves the end of the run. A code that is not one run is now decoded to the
nearest ideal code, and every case passes.

3. Register writes lost in the reset synchroniser
-------------------------------------------------

The modulus bench first reported false phase errors of 112 eighths after the restart (RTL, Icarus,
tests/logic/run.sh). Its writes of N came in the two cycles in which the reset synchroniser still held the
register file, so N stayed at its reset value of 14 while the ring ran at another N. The benches now wait two
ckref edges after reset release, and the co-simulation wrapper starts its preset writes from the first edge
out of the synchroniser.

4. Co-simulation outputs at zero before the first clock edge
------------------------------------------------------------

In the ngspice smoke deck (RTL in d_cosim, Icarus) every code read 0 until the first ckref edge at 1 ns, and
with the loop deck's preset codes that would stop the ring at the start. The reset edge at time zero raced the
flops' sensitivity and was missed, and the values settled at time zero are not passed to ngspice. The wrapper
now asserts its own reset 1 ps after time zero, and the presets are the register reset values, so the drive
outputs carry the preset codes from about 20 ps.

5. One nanosecond of output delay in d_cosim
--------------------------------------------

The first smoke deck showed the codes changing 1 ns after the ckref edge (RTL in d_cosim, Icarus), because
d_cosim delays its outputs by 1 ns unless the model card sets `delay`. That would add a quarter reference cycle
to the loop latency. With `delay=1e-12` the fine code crosses mid-supply 14.5 ps after the ckref edge, of which
the dac_bridge edge is 10 ps.

6. Calibration target lost in a four-bit shift
----------------------------------------------

The first cold start on the behavioural oscillator at tt chose G = 8 at N = 12, 14 and 16 and raised the
calibration flag, with K_DCO at 0.76 MHz/LSB against 2 MHz/LSB (RTL and model, Icarus, coldstart bench). The
target slope is K x 16 W x (DTW2 - DTW1) / fref, formed by a left shift of log2 W + 4 + 5 = 16 bits, and that sum
was taken in four bits, so the shift was 0 and the target read 0 counts. The sum is now five bits wide, and the
same run chooses G = 16 (2.000 MHz/LSB) at tt, 21 at ss and 12 or 13 at ff and hot.

7. Band search ending at the bottom of the mid range
----------------------------------------------------

With the wide search probing at mid code 0, it kept the highest wide code whose lowest band lay under N x fref,
and the mid search then ended at mid code 0 or 1 in every cold start at tt, ss and ff (RTL and model, Icarus,
coldstart bench). That leaves almost no mid steps for tracking downward in lock. The wide search now probes at
mid code 5 and the mid search at narrow code 3, which puts the search's end at mid codes 5 to 8 and narrow codes 3
to 11 in the same runs. A probe is still never more than one wide or mid step above a code already counted at or
below N x fref, and the highest probe at ff and hot is 4.40 GHz against the 8 GHz at which a count modulo 32
aliases.

8. Bubble correction evaluated on a stale sample in Icarus
----------------------------------------------------------

When the bubble correction was first widened to 16 phases with the system function `$countones` inside an
`always_comb` block, Icarus 13 decoded the first sample after reset with a distance of 11 instead of 1 and flagged
a valid code as invalid in 9 of 81,380 phase_detect cases (RTL, Icarus, tests/logic/run.sh). The block was not
re-evaluated when the retimed sample changed. The count of ones is now a function over the bits, as in the 8-phase
decoder, and every case passes in Icarus and Verilator lint.

9. Span trim from the ends of its range past the lock time
----------------------------------------------------------

With the trim starting from span code 0 or 15 on the made-up dtcs of the logic bench, lock came as late as
22.9 us, over the 20 us limit (logic bench on the model, span_trim cases, runs of 2026-12-21). The first judgement
could move the code by eight at most, every later one counted 1,024 samples, and the span state allowed 24
count windows. The judgement now moves the code by up to 15, a move of two codes or more is followed by a
count of 256 samples and only a move of one code or none by one of 1,024, and the span state stops after 12
windows. The slowest lock in the same cases is now 16.4 us, and so is the slowest cold start over the seven DCO
fits (with the steered span state of note 12).

10. Span output unknown in reset
--------------------------------

The reset test reported 4 unknown drive outputs while reset was held (RTL, Icarus, tests/logic/run.sh). The
span register took the register file's span preset as its reset value, and both are reset on the same edge, so
it took an unknown. It now resets to the constant from the DTC register's reset value, and the same test reads
no unknown output in 8,885 checks through two runs to lock.

11. Code statistics read from a unit state
------------------------------------------

The dither testbench first read a chi-square of 288 over the 16 codes, against 44.3 at a probability of 1e-4
(RTL, Icarus, dither testbench). The check of the generator's period forces every unit state into it and left
it in one, and a sparse trinomial takes many thousands of steps from such a state before its output looks
random. The statistics are now taken from the reset seed, before the period check, and read 23.1 over the
codes and 289.8 over the 256 pairs of successive codes (limit 348.1).

12. Span trim outside +-5 % in about one lock in a hundred
----------------------------------------------------------

The span trim left the dtc span outside one TDC step +-5 % in 4 of about 370 locks of the logic bench (0.913,
1.055 twice and 1.082 steps, model, run of 2026-12-21), and about 50 of them lay beyond +-3 %. The trim then
judged the span from 1,024 samples taken in any count window of the search and calibration, where the ring
drifts against the reference at whatever rate the codes give. With the phase spread evenly over the step such
an estimate scatters by about 1.5 to 2 % (a study of the quantized samples alone, not the design), so the
nearest of codes 4 % apart was missed in 42 of the 140 span_trim runs. Longer counts (1,536 samples) and a
larger random walk (0.09 step a cycle) gave no clear gain in single runs. A sample pair scatters least when the
drift is a little past a whole number of steps a cycle, because the pair then spans one step edge nearly every
time. The span state now steers the drift to 0.02 to 0.15 step a cycle past a whole number of steps from its
own counts, and the final count of 768 samples takes only those steered windows (the same study gives 1.3 %
for it). In the same bench no judged lock lies outside +-5 %, 33 of about 370 lie beyond +-3 %, the nearest code
is taken in 108 of 140 span_trim runs, and the cold starts over the seven DCO fits lock after 11.9 to 16.4 us
(mean 13.5 us, against 12.5 us before the change).

13. Span trim left done after the hold was released
---------------------------------------------------

With the span held and then released by a write of the DTC register, the span stayed at the earlier preset of
10 where the new preset of 5 was written (RTL, Icarus, registers case of the cold-start bench). A held span put
the trim in its done state, which only a start of the sequence or a relock leaves. A held span now keeps the
trim idle and reports it done, so the trim starts from the preset in force once the hold is released, and the
same case reads span 5.

14. Span trim far off one step on a dtc of the schematic's law
---------------------------------------------------------------

On a made-up dtc whose delay per code goes as 1 / (27 - s), as the schematic dtc does to within about 1 % a code,
the trim ended outside one TDC step +-5 % in 8 of 28 runs, the worst 18.8 % off (logic bench on the model, pole_27
cases of span_trim over the seven DCO fits at N = 12 and 16, run of 2026-12-21). The judgement took the span to move 4 % a code, where the
schematic dtc moves it 2.5 % a code at span 0, 4 % at span 7 and 7 % at span 15 (schematic dtc bench, runs of
2026-12-21, every corner and crossing). Near the top of the range a count then moved the code nearly twice too far,
and the final count, which ends the trim after a move of one code or none, could end it beyond 5 %. The judgement now takes
the span as going as 1 / (31 - s), which follows the schematic within about 1 % a code, and finds the code that brings
the span to one step from that law. Counts on the laws of other dtcs still converge, because every count moves the
code toward one step. With this judgement two locks of the same bench still ended outside +-5 % (0.943 steps, and
1.082 steps two codes from the nearest after a relock), and with 14 windows in the span state in place of 12 none
does (0 failed checks, slowest lock in the span_trim cases 17.5 us). On the seven trial fits of the model (made-up dtc lines that take each code's span
from the schematic dtc bench at the same corner, runs of 2026-12-21) the span after the trim lies within 3.8 % of one
step at N = 12 and 16, and the worst cold start locks after 16.6 us.

15. Idle tone over its limit at tt and at the slow crossing with fast passives (open)
--------------------------------------------------------------------------------------

With the dither on and every device noise off, the model's idle run reads a line 11.4 dB over the local median at
1.41 MHz at tt and 15.8 dB at 12.28 MHz at the slow crossing with fast passives, against the limit of 10 dB (model,
trial fits with made-up dtc lines, runs of 2026-12-21). At tt the line lies at twice the distance of the mean fine
code from a whole LSB (the code needed is 33.9972) times fref. Eleven changes to the logic were run on the same fits,
among them random fractions and whole LSBs added to the fine code and taken off the next cycle, dithers inside the
MASH, a MASH over the filter's whole fraction, a second generator in the dtc code, and the MASH's own phase error
taken off the phase error. None brought both lines under 10 dB, and the nearest (9.8 and 12.5 dB) raised the idle
jitter at tt from 1.54 to 1.78 ps.

Experiments on scratch copies of the logic and the model then found the cause (model, tone runs at N = 16 on the
same fits, 2026-12-21). The 16-level subtractive dither leaves the detector's mean characteristic 16 flat treads
per TDC step, each 1/256 UI wide, and the loop with its quantized fine code holds a limit cycle across one tread
(at tt the ring crosses a tread at 256 x 0.0028 LSB x 2 MHz/LSB = 1.43 MHz). With 32 dither levels the line reads
4.24 dB at tt and 4.39 dB at the slow crossing, with the idle jitter unchanged, and a continuous fine code also
removes it. The logic cannot make the treads finer, because only the dtc moves the sampling instant. The fix is a
fifth dtc bit of half the present LSB, a circuit change that is not made. With it taken as ideal, the idle tone of
the seven trial fits reads 3.75 to 7.82 dB, and jitter_ps, jitter_total_ps, the bandwidth and the peaking stay
within 0.08 ps, 1.0 MHz and 0.12 dB of the figures without it (model, rows, runs of 2026-12-21). The attempts and
the change are set out in the document on the idle tone of the noiseless loop.

16. Ring enabled with the header bias
-------------------------------------

The sequencer raised dco_en on entry to its BIAS state, which also enabled the header bias, so the ring's start
came only as vbp came down, and the ring rested in its common mode until vr passed about 0.11 V (design review,
schematic start runs). The sequencer now drives a separate bias_en, raised on entry to BIAS as dco_en was, and
raises dco_en only as BIAS ends, 250 cycles later. With the sequencer off both follow the register's dco_enable.
The cold-start testbench checks at every start that bias_en rises one cycle after BIAS is entered, that dco_en
rises one cycle after BIAS is left and never without bias_en, and it read no error in 11 cases (RTL, Icarus). In
the model the ring now starts at a different phase, which moves single locks by up to 3.6 us either way. The worst
cold start over the seven trial fits reads 17.4 us at the slow crossing with fast passives at N = 12, against
14.8 us there before the change, and tt moves from 16.2 to 13.7 us (model, rows, runs of 2026-12-21).

The same move of the start phase ends the span trim of the logic bench at the slow crossing with fast passives at
N = 12 on span code 10, 0.949 steps, where it took code 11 (0.987 steps) before, and that one trim fails 10 checks
of the bench, which counted 129 passes (logic bench on the model, seven DCO fits, run of 2026-12-21). The two codes
lie 4 % apart, and a final count of 768 samples scatters by about 1.3 % (note 12), so the judgement missed the
nearer code by about one and a half standard deviations. A final count of 1,024 samples took code 11 there but
ended the ss case of the ratio_1.05 dtc at N = 16 on 0.943 steps (2 failed checks, same bench).

The estimate was then tested alone. The span estimate testbench drives the phase detector and the trim from an
ideal ring whose dtc span is held at a known value whatever the trim's code, in seven cases of 48 judgements at
N = 12 and 16, with drifts of 1.1 to 3.1 steps a cycle past 16 N and with equal and unequal TDC steps (RTL,
Icarus, run of 2026-12-21). Every judgement chose the code 31 - round(D r) from its own sums. The estimates
scattered by 1.0 to 1.5 % about the span, their mean lay between -0.73 and +1.00 % in single cases, and +0.12 %
over all seven. The drift term, the unequal steps, the rounding of the count and the sample taken at the code's own
change therefore leave no offset near 2 %.

The sums of the logic bench were then printed from a copy of the logic (model, seven DCO fits, run of 2026-12-21).
The 35 final counts of the cold-start cases read the span 0.37 % high on average, with a scatter of 1.57 %. The
count that ends the failing trim read +3.85 % at code 11, and each of its six windows read between +2.7 and +6.1 %,
although windows scatter by about 3 % one by one (a study of the quantized samples alone). All six drifted 3 to 5
/128 step a cycle past a whole step, the least that the span state accepts. A window of 131 cycles at a drift of
k/128 step moves the ring's phase by k + 0.023 k steps, so the next window starts near the same point of the step
and retraces nearly the same sample phases, and at the lowest drifts the random walk of 0.06 step does not part
them. The six windows of such a count give little more than one, and one count can read 3 to 4 % off. The error
follows the drift and start phase of each lock and is no fixed offset of the estimate.

The changes below were each run on copies of the logic on the same bench (model, seven DCO fits, runs of
2026-12-21). Each one moves which locks miss, and none is kept.

.. table:: Table 1. Span trim changes tried against the correlated windows

   ============================================================ ============= ====================================
   Change                                                       Failed checks Remark
   ============================================================ ============= ====================================
   none (the logic as it stands)                                11            also pole_27 at ss, N = 16, 1.056 steps
   steered drift 6 to 19 /128 step in place of 3 to 19          14
   the same with 16 span-state windows                          12
   a long count moving one code checked by another long count   11            14 span-state windows
   the same with 16 span-state windows                          13
   the same with 18 span-state windows                          12            cold start 19.5 us, slow crossing
   walk of 0 or 2 cells a quarter of the cycles each            7
   walk of 0 or 2 cells half the cycles each, never 1           28            reads high at most fits
   no walk                                                      1
   walk of 0 or 2 cells a sixteenth of the cycles each          0             trial fits below
   ============================================================ ============= ====================================

With the halved walk the seven trial fits of the model (made-up dtc lines from the schematic dtc bench) read a span
error of 4.77 % at the slow crossing with fast passives, against 1.79 % before, and a worst cold start of 17.40 us
at ss (model, rows, run of 2026-12-21), so the pass on the bench has no margin and the change is not made. The
fault stays open.

A random jump of the ring's phase ahead of every window of the span state was then run on copies of the logic, in
cycles that no window counts (logic bench on the model, seven DCO fits, runs of 2026-12-21). With the fine code raised
by 0 to 7 LSBs for one cycle, a jump of 0 to 0.9 step, the bench failed 1 check (pole_27 at fast_hot_low, N = 16,
1.056 steps), and with the fine code at a random code for two cycles, a jump of 0 to 16 steps, it also failed 1
(calibration_fails_high_gain at ff, N = 12, 0.949 steps). The generator's seed moves the dither code, the walk and
the jumps, but nothing that the estimate should depend on, and Table 2 gives the same bench at three seeds.

.. table:: Table 2. Logic bench with and without the jump of 0 to 16 steps

   ========== ============= ============= ================= =================
   Seed       Failed checks Failed checks Trims off nearest Trims off nearest
              without jump  with jump     without jump      with jump
   ========== ============= ============= ================= =================
   2545_f491  11            1             39 of 168         22 of 168
   1234_5678  0             3             45 of 168         44 of 168
   0bad_cafe  4             6             44 of 168         50 of 168
   ========== ============= ============= ================= =================

Drawing the jump from bits 30:25 of the generator in place of bits 25:20 gave 3 failed checks and 53 trims off the
nearest code at the first seed. Final counts of 896 and 1,024 samples with the jump gave 2 to 3 failed checks and
29 to 34 trims off the nearest code, and 16 windows in the span state raised the slowest lock of the span_trim cases
from 17.4 to 18.5 us. The jump leaves the rate of misses about where it was (43 trims off the nearest code a seed
without it and 39 with it), so the correlation of the windows is not their main source, and the single failed check
of the first seed with the jump came by chance. A final count at the span state's
drifts scatters enough to choose the code beyond the nearest now and then whatever the start phase of its windows,
and where the dtc's codes lie 5 to 7 % apart that code can lie beyond 5 %. No change is kept. A fix must lower the
scatter of the final judgement itself, and must be judged at several seeds, because the count of failed checks at
one seed follows the seed more than the change.

On the seven trial fits of the model (made-up dtc lines from the schematic dtc bench) the logic as it stands reads a
worst cold start of 17.40 us (slow crossing with fast passives) and a worst span error of 4.65 % (slow and cold), and
with the jump of 0 to 0.9 step 16.56 us and 3.49 %, both at ff (model, rows, runs of 2026-12-21). These figures also
follow the draw of each lock, as the bench does.
