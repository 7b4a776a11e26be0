Loop design failures
====================

1. Phase integrator of the behavioural oscillator
-------------------------------------------------

The first behavioural loop run stalled at 7 ns of 20 ns with a step near 0.1 ps (model, behavioural blocks,
loop bench with ``--behavioural``, tt). The phase of ``dco_behav`` is the voltage on a 1 pF capacitor charged
at 1 mA per GHz, and its source was gated with ``u(time)``, which is not zero at the operating point. The phase
started at 2e12 cycles, where the sine of the phase no longer resolves a cycle. The source is now gated with
``time > 0`` and the phase starts at 0.

2. Operating point of the transistor loop
-----------------------------------------

The first loop deck with the transistor divider and TDC stopped before its transient, because gmin and source
stepping both failed on singular matrices in the TSPC flip-flops and samplers (schematic, loop bench with
``--behavioural dco,ref_rx,header_bias,outbuf``, tt). Their dynamic nodes have no DC path in some clock
states. The loop transient now starts from zero with ``uic``, as the divider benches do.

3. Timestep collapse at the ring start
--------------------------------------

Every loop deck with the transistor DCO stopped between 4.3 and 4.9 ns with a timestep of 6e-24 s, after
singular-matrix warnings on internal nodes of FinFETs in the ring, its load banks, the divider or the TDC
(schematic, loop bench, tt, 5 ps maximum step). The ring starts there, once vbp has fallen from vdd. Gear, a
gmin of 1e-10, ``rshunt``, a larger relative pivot threshold, the sparse solver and a 1 ns supply ramp each
failed at the same point, and a 4 ps step failed at 7.6 ns. The DCO with the header alone fails the same way
with only its wire loads on the phases and passes with 10.5 fF on each, but with the transistor divider and TDC
behind it the collapse stays. Holding the step near 2 ps through the first 16 ns carried the deck through the
start, and it collapsed at 16.2 ns as soon as the step grew back to 5 ps. The loop deck now runs at a 2 ps
maximum step throughout.

4. CPU time of the whole transistor loop
----------------------------------------

The planning figure of 25 us per FinFET per time point came out low for the loop deck. The whole transistor
loop (840 FinFETs, 142 ns at a 2 ps maximum step) took 2,561 s of analysis for 71,661 time points and 3.8
Newton iterations per point, 42.5 us per FinFET per point, and its three preset runs of the DCO took 577 s more
(schematic, loop bench, tt). The kit inverters bring their extracted parasitics, the XSPICE bridges break the
step at every logic edge, and the 2 ps step of failure 3 doubles the points. In the signoff run of 2026-12-20 it
took 2,970 s of analysis after about 500 s of preset runs at tt, over the 30 minutes a corner that the
specification allows, and the CI run took 3,826 s of wall time.

The specification's split runs now serve in its place at every corner. The settling run takes the oscillator
and the divider as behavioural models fitted to the preset runs of the transistor DCO at the corner (frequency
at the preset codes and K_DCO), with the reference receiver, header bias, TDC and output buffer on transistors
(257 FinFETs). The step run has every block on transistors for ten reference cycles after a close in lock. Both
start with the logic preset past its restart wait. Table 7 of the datasheet gives their costs.

5. Static phase error at the end of the transistor run
------------------------------------------------------

The transistor loop ended with a phase error of -2 eighths held over its last four cycles, so lock_error_ui
came out at 0.25 UI, on the limit (schematic, loop bench, tt). Before the close the error moved by one eighth in
eight cycles at the preset code, so the preset fine code was about 2 LSB (4 MHz) fast. The proportional path
holds such an offset at about one eighth, and the integral path (rho = 0.3 LSB/UI per cycle) needs some 30
cycles to take it up, longer than the 24 closed cycles of the run. A fourth preset run at the chosen codes,
or more closed cycles, would remove it at the cost of CPU time.

A fourth preset run at the chosen codes was then added (3.9963 GHz at fine 32 at tt). In the signoff run of
2026-12-20 the error still went from 10 to 0 eighths in 11 cycles and then held -1 to -2, so lock_error_ui was
again 0.25 UI (schematic, loop bench, tt). The remaining cause is the loop itself: the integral path takes about
2 LSB during the acquisition from 1.25 UI and gives it back at 0.0375 LSB a cycle, while the TDC's dead zone
lets the error sit at one or two eighths. The margin to the limit is nil, so the next step must either run more
closed cycles within the split runs or start nearer 1 UI.

The settling run of the split loop has 24 closed cycles, and its oscillator is fitted to the DCO at the preset
codes, so it starts on frequency. Its error reaches 0 in 13 or 14 cycles and holds -1 eighth over the last ten
at every corner, so lock_error_ui is 0.125 UI (schematic, loop bench, signoff run of 2026-12-21).

6. Timestep collapse at ff
--------------------------

In the signoff run of 2026-12-20 the ff loop stopped at 7.2 ns with a timestep of 2.5e-24 s after a
singular-matrix warning on an internal node of a TDC sampler, although the step was held at 2 ps (schematic,
loop bench, ff). A copy of the same deck with ``.option klu xmu=0.4``, which the divider benches use, stopped
earlier, at 1.6 ns. The split runs stopped the same way on the kit's fast card: the settling run at 2.77 ns
(5 ps step) and the step run at 7.18 ns on the same sampler node (schematic, loop bench, ff, 2026-12-20). On a
generated copy of the card with ``igcmod=0``, which drops the gate-tunnelling current, the settling run
completed at a 2 ps step with lock_error_ui of 0.125 UI (schematic, scratch run at ff). The loop bench now
writes that copy in its run folder at ff and uses it for the two loop runs alone. It also measures the DCO at
the preset codes on the copy and prints the shift from the kit card's preset run as ``card_shift_mhz``.
Every other bench, and the preset runs, keep the kit's card.

7. Latency read from the run
----------------------------

The loop bench infers the latency from the first cycle at which the error moves after the close. In the signoff
run of 2026-12-20 the free drift of the ring moved the error one cycle early, so the bench printed 0 cycles at
tt. The logic testbench ``latency`` measures exactly one reference cycle, and the inference in the bench is not
to be read as a measurement until it steps the phase in a cycle of its own.

8. Timestep collapse at reference edges
---------------------------------------

The first settling runs stopped with a timestep of 2.5e-24 s at 19.0 ns at tt and at ss, and the first ff step
run at 65.0 ns, each exactly where the reference pulse starts an edge (schematic, loop bench, 2 ps step). The
node named was the supply current of the reference receiver or of the output buffer, or the output of the
fitted divider's bridge. Gear carried the tt settling run through, but not the ss one, and a 1.9 ps step carried
the ss run past 19 ns, so the failure followed the breakpoints of the pulse source. The reference is now a
smooth square wave (a hyperbolic tangent of a sine, 50 ps edges from 10 to 90 %) behind the same 100 ohm, with
no breakpoints, and both loop runs integrate with gear.

9. Short windows in the preset runs
-----------------------------------

The preset runs sized every measurement window for 2.5 GHz, but wide code 0 runs at 2.04 to 2.12 GHz at mid
code 8, so its eight periods ran into the next code's window. A check added to the sweep script's deck, that
each window ends before the next code set starts, stopped the preset runs at tt and ff (schematic, loop bench,
2026-12-20). The wide probe now sizes its windows from 1.6 GHz at wide code 0 and 2.0 GHz at wide code 1.


10. Filtered bias lifted by the supply at time zero
---------------------------------------------------

With the filtered header bias the loop runs start vbp at its operating point, because the 90 pF filter takes
microseconds to charge. The first step run at tt then counted exactly N x fref at every edge with the ring's
current near zero: vbp read 1.04 V at 3 ns (schematic, scratch loop run, 2026-12-21). With ``uic`` every node that
has no initial condition starts at 0 V, the supplies included, and the filter capacitor, which hangs from vdd,
carried vbp up by the supply's step at time zero. The runs now also start every supply, and every internal node
of header_bias, at its operating point, and vbp then holds 0.3484 V against 0.3475 V set.

11. Ring held in its latch state
--------------------------------

Released from rest at ss, the ring of the model bench's ISF run stayed in its common-mode latch state and never
oscillated (schematic, model bench at ss, 2026-12-21). The ISF run now starts from an operating point with the
bias and the ring enabled and releases the ring at 1.2 ns, as the sweep's decks do, and the loop runs, which
start with ``uic``, start with one node of each inverting pair high.

12. Drift read as a kick's shift
--------------------------------

The ISF run read each kick's delay against the period of the unkicked cycles at its start. At ff the ring's period
drifted by 0.056 % over the run, which reads as a shift comparable to a kick's (schematic, model bench at ff,
2026-12-21). Each kick is now read against the period of the cycles either side of it, with kicks three cycles
apart. At tt and ff the rms delay per charge is then 0.235 and 0.243 ps/fC.

13. Settling run at a longer step
---------------------------------

With the behavioural ring the settling run ran at a 4 ps maximum step at tt with the 8-phase TDC, and its error
trajectory matched the 2 ps run within one TDC step (schematic, scratch runs, 2026-12-21). With the 16-phase TDC
it collapsed at 45 ps at 4 ps and ran at 3 ps. A 3 ps step is not yet tried at ss and ff, so both loop runs keep
2 ps. The transistor step run also ran at 3 ps at tt, where the model agreement read 16.45 % and the reference
spur -54.49 dBc (scratch run).

14. Settling run stopped at its start, and the phases misread in the step comparison
-------------------------------------------------------------------------------------

In the signoff run of 2026-12-21 (commit 5a150b5) every settling run stopped at time zero with "out of
memory", and every step comparison stopped on "phase p0 has 2 edges in one ring cycle", so the loop bench voided
its figures at every corner. The settling run's initial conditions set the supplies of the behavioural oscillator
and divider, nodes with no device on them, and ngspice stopped on those two alone (scratch runs of the same deck
at 2 ns). The step comparison looked for each ring phase over one ideal ring period from a p0 edge, and the ring,
pulling in the step at 4.024 GHz, put its next p0 edge inside that window. Initial conditions now go only to the
transistor blocks' supplies, and the phase window is one measured ring period, opened a sixteenth early. The
fixed settling deck runs through its first 2 ns at tt, and the fixed comparison reads 6.7 % and -52.3 dBc from
that run's own tt step waveform with the tt fit file as the model's law (scratch runs, 2026-12-21). The model
bench's ISF read had the same window fault at tt and is fixed alike.

The fixed settling runs were then made in full on the signoff run's netlists, with its preset codes and fitted
oscillators (scratch runs, 2026-12-21, schematic, 2 ps). At tt, ss and ff each starts from 1.25 UI and holds a peak
error of 0.125 UI over its last ten reference cycles (1 to -1 sixteenth), at 1,052, 1,009 and 1,143 s of CPU,
the ff run on the generated card.

15. Tuning sweep out of points at ss with the compensated bias
--------------------------------------------------------------

With the temperature-compensated header bias the hot ss corner runs about 20 % lower, and wide codes 3 to 7 serve
3.0 to 4.0 GHz there. The sweep probed wide codes 0 to 5 and added one missing wide code a pass, so at ss it
first passed its 46-point limit (52 points in the check pass) and, with the limit raised, ran out of passes before
it reached wide 7 (scratch blocks runs at ss, 2026-12-21). Every wide code is now probed at the start, each in a
deck of its own that starts from an operating point, because a wide step waits 11 ns and a fresh deck 5 ns. The
limit is 64 points and 24 decks. At ss the sweep then measured 46 points in 13 decks for 734 s of CPU, with range
1.598 to 4.426 GHz and 33.16 % least overlap (schematic, scratch blocks run, 2026-12-21).

16. False count step at N = 12 in the settling run
--------------------------------------------------

The settling run held its rows only at N = 16. At N = 12 at tt it read a peak error of 6.94 UI over its last ten
cycles, because in its fourth cycle the count advanced by 4 in place of 12, and the false step of -8 counts drove
the fine code to its rail (schematic, loop bench, design review R31). The fitted divider's modulus register had
no stated reset value and started at 32 (coded 0), while the logic, preset past its restart wait, set M = 24 from
time zero and closed the loop at cycle 1. The divider took 24 only at its first wrap, 32 ring cycles or 10.7 ns
after the start, so the count stepped after the close. At N = 16, 2N = 32 hid the change.

The register now starts at 32, the modulus that the product's divider has after its reset and the search, and
the logic starts at M = 2N. Below N = 16 the logic runs its own restart wait of 8 reference cycles, so the
divider has taken 2N at its wrap before the loop closes. At N = 16 the modulus is 2N from time zero and the loop
closes at cycle 1. The loop bench makes a settling run at N = 12 and one at N = 16, and the start and peak errors
read the worse of the two. In the signoff sim run of the loop bench at tt of 2026-12-21, with the dtc in the loop
(schematic), the N = 12 run saw the same advance of 4 counts in place of 12 in cycle 4, before its close at cycle 8,
started from 1.25 UI and held a peak error of 0.125 UI over its last ten cycles. The N = 16 run started from
1.25 UI and held 0.1875 UI, so the rows read 1.25 and 0.1875 UI. The runs at ss and ff of the same day read
0.125 UI at N = 12 at both corners, and 0.1875 and 0.125 UI at N = 16, every run from 1.25 UI.

17. CPU time with two settling runs and the dtc
-----------------------------------------------

The second settling run, the eight open cycles of the N = 12 run, a second chain of preset DCO runs for 3.0 GHz
and the dtc's span run add to the loop bench's cost. The preset runs share one probe of the eight wide codes, and
the two targets' runs and the span run go side by side. In the signoff sim runs of 2026-12-21 (schematic, 1,192
FinFETs in the loop) the loop bench took 1,882, 1,597 and 2,057 s of CPU at tt, ss and ff, and 16, 13 and 17
minutes of wall time. The table gives the parts.

.. table:: CPU time of the loop bench (signoff sim runs of 2026-12-21, tt / ss / ff)

   ============================================ ================= =====================
   Run                                          CPU (s)           Length
   ============================================ ================= =====================
   Preset DCO runs and dtc span run             577 / 359 / 478   span run 37 to 48 s
   Settling run, N = 12                         422 / 408 / 523   114 ns at 3 ps
   Settling run, N = 16                         343 / 312 / 429   86 ns at 3 ps
   Step run, every block on transistors         613 / 577 / 715   46 ns at 2 ps
   ============================================ ================= =====================

These runs cost 20 to 29 us per FinFET per nominal point. Scratch runs of the bench on a loaded machine, with
seven or eight ngspice processes on eight cores, cost 42 to 67 us and took 3,146 s at tt (its N = 16 run then
also waited 8 cycles) and 3,383 s at ff, so the cost a corner depends on the load on the machine.
