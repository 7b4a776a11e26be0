=============================
Tumvane design review record
=============================

1. Plan review
==============

The architecture plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below, each with its failing case. The plan was
fixed as stated and no limit was eased. Table 1 gives each finding in the project's terms, with the test or run
that covers it.

.. list-table:: Table 1. Findings of the plan review
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A count modulo N reads N/2 to 3N/2 cycles a reference cycle, so a fast probe aliases and the loop can lock
       at 2N x fref. A stopped ring reads N x fref.
     - blocks lock
     - The divider counts modulo 32 in search and calibration and modulo 2N in lock. The TDC samples the count and
       a copy taken half a cycle later, and the thermometer code picks the copy whose transition is farther away.
     - Count selection: the ``tdc_sweep`` bench sweeps the reference edge across a whole DCO cycle in 2 ps steps
       on transistors (``tests/cases/tdc_sweep_tt.txt``, 132 edges), and the logic test ``tdc_sweep`` finds the
       phase word monotone with no slipped cycle. The sweep script reads its phase words through the logic's
       own phase_detect. Stopped ring, 2N x fref and cold start at every N are cases of the logic bench
       (``ring_dead``, ``ring_2n``, ``cold_start_n12`` to ``cold_start_n16``) on the tt, ss and ff fits.
   * - R2
     - alpha sized on the proportional crossover gives 15 MHz of bandwidth on the sampled loop.
     - misses a row
     - alpha = 17 and rho = 0.3 at the 2 MHz K_DCO target, with exactly one reference cycle of latency (retiming on
       the falling edge of ckref, codes registered on the rising edge).
     - Logic test ``latency`` (exactly one cycle). The loop run also prints an inferred latency, which the free
       drift of the ring upset in the signoff run of 2026-12-20 (it printed 0). Rows bandwidth_low and
       bandwidth_high from the model bench at every corner.
   * - R3
     - The jitter budget used the noise bandwidth of the loop as first planned.
     - stretch row
     - Budget recomputed on the fixed loop.
     - Jitter row with the estimate by source (model bench at every corner).
   * - R4
     - A 120 MHz narrow span against a 100 MHz mid step gives 16.7 % band overlap, and a gap at cscale 0.8.
     - misses a row
     - 10 MHz narrow step (150 MHz span), narrow and mid loads of the same device.
     - Rows band_overlap and range_gap at every corner (``blocks`` bench). The DCO bench prints one band pair's
       overlap.
   * - R5
     - A 4-bit gain with 25 % steps cannot keep K_DCO within +-10 %.
     - misses a row
     - gain[4:0], G used from 8 to 31, counts over 32 fine codes or more.
     - Rows kdco_low and kdco_high (model bench at every corner, K counted on transistors at the codes the
       calibration chose).
   * - R6
     - A change of G moves the frequency at mid fine code by 64 MHz, so the loop closes near a fine rail.
     - blocks lock
     - A disabled gain column holds the load of mid fine code, and the narrow search is repeated after
       calibration.
     - The DCO bench prints the frequency at mid fine code at G = 8 and G = 31.
   * - R7
     - Starved ring phases of about 0.4 V leave the TSPC divider's clocked PMOS on, so the count fails at low wide
       codes.
     - blocks lock
     - Each phase is restored to full swing on vdd inside the DCO.
     - ``divider_ring`` bench: divider and TDC driven by the ring at its lowest wide code.
   * - R8
     - CI time does not close with kit flops in the TDC.
     - breaks CI
     - The project's own samplers, the second retiming stage in the logic, stepped sweeps, and the split loop run
       where a corner would take over 30 minutes.
     - Each bench prints its CPU time and the loop runs their FinFET counts and their cost estimate beside the
       measured cost. The whole transistor loop took about 58 CPU minutes at tt, so the split runs serve in its
       place at every corner (``loop`` bench). The tuning sweep covers only the bands that the band search can
       land in (``blocks`` bench). The CI script prints its wall time.

2. Second review of the plan
============================

A second reading of the plan and the specification found the cases in Table 2. None was simulated by the
reviewers.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - S1
     - At integer N every reference edge samples the same ring phase, so the 31 ps TDC step acts as a dead zone
       and the phase wanders over a bin, about 9 ps rms against the 2.8 ps of the white-noise formula.
     - misses a row
     - The TDC has 16 phases (R18), and the jitter and the bandwidth come from the quantized time-domain model
       with noise.
     - Jitter row by source from the model bench, whose TDC line is the largest: 3.56, 3.53 and 3.90 ps at tt,
       ss and ff (model, scratch model bench runs of 2026-12-21).
   * - S2
     - Supply or temperature drift in lock walks the fine code to a rail, because the fine code covers only
       +-64 MHz.
     - blocks lock
     - The header bias holds the ring current over supply, so a 5 % supply drop moves the frequency at the mid
       code by +13.8 MHz at tt (dco bench). The bias holds the frequency at fixed codes within +-2 % over
       temperature (R10), and tracking in lock takes narrow and mid steps as the fine code nears its rails.
     - The DCO bench prints the frequency change for a supply step, and ``dco_drift`` the drift over temperature.
       The supply step is within the fine code's span at the three corners (+8.0, -28.2 and +48.1 MHz, dco
       bench). At the slow crossing with fast passives the row ``supply_step_fast_passives`` holds it at the
       code searched there for 4.0 GHz (-36.8 MHz, with 0.204 V across the header, ``dco_supply`` bench,
       schematic, signoff sim run of 2026-12-21).
   * - S3
     - A phase restart two reference cycles after a change of M can read a count from before the divider's own
       wrap, a false 8 UI error at N = 12.
     - blocks lock
     - The logic waits 8 reference cycles (64 ring cycles or more) after reset and after any change of M.
     - Logic test ``modulus``: M from 32 to 2N, starting count swept over 0 to 31, N = 12 to 16, worst false
       error 0 eighths, and 64 eighths with a one-cycle wait.

3. Review of the first transistor loop
======================================

The first loop that locked on transistors at typical was read as a design review reads it: the netlists, the
benches, the logic and its tests, and the loop bench's figures, with short runs where a number was in doubt. The
findings continue the numbering of Table 1. Table 3 gives each one with its fix and the test or run that covers it.
A fix that is not built yet is listed in ``signoff/pending``.

.. list-table:: Table 3. Findings of the review of the first transistor loop
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - R9
     - A 6.5 uA core mirrored about 290 times into the header, with vbp held by 0.2 pF, gives a relative header
       current noise of 7.8e-7/rtHz and about 40 ps of jitter.
     - misses a row
     - Built. The core runs at 26 uA a branch with a lower mirror ratio, and vbp is filtered by 200 kohm and
       90 pF, sized against the header's gate leakage (vbp moves 1.19 mV at ss when the filter engages).
     - ``header_bias_noise`` bench (``.noise`` with the real header devices at their drain voltage): 1.92e-8,
       1.29e-8 and 2.49e-8/rtHz at 0.7 MHz at tt, ss and ff against 3e-8 (schematic, 2026-12-21). The model
       bench measures the same noise at its corner and prints the bias line of the jitter by source.
   * - R10
     - The core current is nearly PTAT, so the frequency at fixed codes rises about 2.6e-3/K and a part that locks
       cold loses lock as it warms.
     - breaks lock in service
     - Tracking in lock is built: narrow steps when the integral passes +-16 LSB, and mid steps with narrow moved
       by the mid step counted in narrow codes. The header bias sums a PTAT share of the beta multiplier and a
       CTAT share of a Vgs/R loop in its replica, with an slvt cascode that holds the replica's drain near the
       ring supply (record of attempts on the temperature drift, attempt 3).
     - Logic test ``tracking`` (a 300 MHz drift and back in lock, behavioural ring) and the logic bench's
       temperature ramps. ``dco_drift`` bench: +1.00 and +0.07 % at tt, +0.75 and +0.74 % at ss, +0.84 and
       -0.22 % at ff from 25 C to -40 and 125 C, against +-2 % (schematic, signoff sim runs of 2026-12-21 on the
       fixed load of device capacitance).
   * - R11
     - At fast and hot the highest codes pass 8 GHz, where a count modulo 32 aliases, so a probe there steers
       the search the wrong way.
     - blocks lock
     - Built. Every probe sits at most one wide or mid step above a code already counted at or below N x fref,
       starting at wide 4, mid 5, narrow 3.
     - Logic test ``cold_start_ff_hot`` (a table whose top code reaches 8.6 GHz; highest probe 4.40 GHz), which
       fails when the search starts at the top code. The logic bench repeats it on the model.
   * - R12
     - p0 drives about 49 fins and the other phases 4 to 13, so p0 lags by 5 to 6 ps.
     - degrades jitter
     - The divider is clocked through its own buffers and every other ring phase carries a matched gate load in
       the TDC.
     - ``tdc`` bench prints the 16 phase spacings under the real next stages.
   * - R13
     - The loop bench gated its CPU on a planning figure of 25 us per FinFET per point.
     - gate that cannot fire
     - The gate uses the measured 60 us, and each run prints its estimate beside the measured cost.
     - Loop bench output.
   * - R14
     - Tests that could not fail: a reversed gain decode, a first-order MASH, N outside 12 to 16, an
       asynchronous reset release, a deleted case, and sweep self-tests that CI did not run.
     - test that cannot fail
     - A case for each, checked once against the mutation on a copy. The test runner keeps a list of expected
       cases, and CI runs the sweep scripts' self-tests.
     - Logic tests ``gain_decode``, ``filter_mash``, ``registers``, ``reset``, ``cold_start_ff_hot``,
       ``ring_dead``, ``ring_2n``, ``out_of_range`` and ``calibration_fails``; the ``selftests`` suite; the
       runner's expected cases.
   * - R15
     - The fast-corner loop deck collapses its time step in an OSDI device on the kit's card.
     - blocks lock at ff
     - No circuit is changed. The loop runs alone use a generated copy of the fast card with ``igcmod=0``.
     - Loop bench at ff: the figures name the card, and ``card_shift_mhz`` compares the DCO at the preset codes
       on both cards.
   * - R16
     - The sweep read a band's low end before the mid MSB line settled, and started before the ss bias settled.
     - misses a row at ss
     - Mid drivers sized to their loads. Every DCO deck starts from an operating point with the bias settled.
     - ``dco`` bench repeats one code after a mid change from 7 to 8 and prints both readings.
   * - R17
     - A 300 kHz filter on vbp still leaves 4.7 ps from the bias, and a filter slow enough to meet the line
       settles too slowly for a cold start.
     - misses a row
     - The noise is cut at its source before the filter, and a switch bypasses the filter resistor during the
       bias settle, search and calibration.
     - Jitter row by source from the model, with the bias ``.noise`` through the loop's own transfer; cold start
       row, with the bias settle in the sequence.
   * - R18
     - With 8 TDC phases the phase wanders over a 31 ps dead zone, about 9 ps rms.
     - misses a row
     - 16 phases by interpolating adjacent ring phases.
     - Jitter row from the quantized time-domain model with noise, which prints the TDC line.
   * - R19
     - No scale of a zero-TC bias covers both range ends at the slow crossings, because the frequency goes as
       1/(Rref x Cfix).
     - misses a row
     - A fixed load of device capacitance, an off pmos_lvt of 2,349 fins on each ring node, which follows
       neither vdd nor cscale, and the compensated bias (R10). The lowest code reads 2.319 GHz at the slow
       crossing with fast passives (``dco_ends`` bench, schematic, signoff sim run of 2026-12-21). The ends keep
       10 % of margin at every corner (blocks bench, signoff run of 2026-12-21) and every crossing (``make
       crossings``, datasheet section 9).
     - Rows of the project's own at the slow crossing with fast passives on the ``dco_ends`` bench
       (``range_low_fast_passives``, ``range_gap_fast_passives``); range rows at every corner from the blocks
       bench; ``make crossings``.
   * - R20
     - A fixed narrow recentre at a mid step in lock leaves up to 1.7 UI, and the mid MSB driver is slow.
     - breaks lock in service
     - The mid step is counted in narrow codes at calibration and narrow moves by that count. Each mid bit has
       a driver sized to its load.
     - Logic test ``tracking`` (peak phase error 2 sixteenths at the mid steps, behavioural ring).
   * - R21
     - Ten transistor cycles after a small step cannot show 20 % agreement, a rectangular window leaks -31 dBc,
       and the CPU table did not close.
     - misses a row; breaks CI
     - A step of 16 TDC steps, compared as continuous phase from the edge times with the model started from the
       sub-step phase. The spur is read from the edge times through a Blackman-Harris window. Each bench prints
       its CPU time and CI prints the sum.
     - Loop bench: ``step_error_pct`` and ``reference_spur_dbc`` from the step run. CI prints its wall time and
       the CPU time of every bench: 2,616 s and 204.0 CPU minutes in the signoff run of 2026-12-21 on a shared
       machine, and 1,953 s and 151.0 CPU minutes in a second run on an idle one, against about 200.

4. Review of the self-calibrating loop
======================================

The loop that finds its band, calibrates and locks by itself was reviewed on what had landed: the schematics and
benches, the logic and its tests, the model and its measurement code, and the figures of a clean-clone CI run.
Cases were run where a number was in doubt. Most of the jitter figure proved to be a limit cycle in the TDC's dead
zone, so the plan was revised: a dtc now dithers the TDC's sampling instant, and random and deterministic jitter
are kept apart. Table 4 gives each finding with its fix and the test or run that covers it. A fix that is not
built, or a row that is not met, is listed in ``signoff/pending``.

.. list-table:: Table 4. Findings of the review of the self-calibrating loop
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - R22
     - The jitter row counted a limit cycle: the tt fit with every device noise off read 3.14 ps, with a tone at
       0.30 MHz about 26 dB below the carrier, because at integer N the 15.6 ps TDC step is a dead zone.
     - misses a row
     - Built. The dtc delays the TDC's sampling clock by d/16 of a step, d a uniform pseudo-random 4-bit code
       that changes on the falling edge of ckref, and the phase word subtracts d/16 of a step for the code that
       delayed that very sample. jitter_ps is the root sum of the lines by source, the TDC line being step^2/12
       of white quantization through the closed-loop transfer. The 16-level dither still leaves a mean detector
       characteristic with 16 treads a step, and the noiseless loop limit-cycles on one of them at tt (record
       of attempts on the idle tone). A fifth dtc bit (32 levels) brings the line to 3.9 dB in the model and is
       not built yet.
     - Model rows ``idle_tone``, ``jitter_total`` and ``jitter`` at every corner; model tests
       ``idle_tone_dither`` (the tone with the dither off and none with it on) and the logic tests ``dither``,
       ``planted_dtc_code_slipped`` and ``planted_dtc_code_added``.
   * - R23
     - K_DCO at 4 GHz was taken from the fitted law at codes that no transistor run measured.
     - a figure not from a simulation
     - Built. The model bench runs transistor checks at the codes the calibration lands on, adds them to the
       fit and calibrates again until the codes agree (three rounds at most, else the row fails). The K rows
       come from those runs, counted as the logic counts; the model's own figures from the law are printed
       under other names.
     - Model bench output: the codes of each round and the run behind each K.
   * - R24
     - Peaking was read at the lowest tone, where the closed form peaks near 1.5 MHz.
     - a figure that cannot see its peak
     - Built. Twenty tones from 0.2 to 40 MHz of a quarter TDC step, read with the noise off and the dither on;
       a peak on the first or last tone is invalid.
     - Model tests ``bandwidth_peak_inside`` and ``bandwidth_peak_at_edge``.
   * - R25
     - Planted slips passed the measurement tests: lock time at the best N, the first -3 dB crossing, the
       counter's start edge moved by one, peaking read beside the top tone.
     - test that cannot fail
     - Built. A known-answer case for each, and a planted copy of the measurement code for each, which the
       model suite applies to a copy and must see fail.
     - Model tests ``lock_time_worst_both_orders``, ``bandwidth_last_crossing``, ``count_start_edge``,
       ``peaking_at_the_peak`` and the five ``planted_*`` cases.
   * - R26
     - Model inputs stood in for measurements: d(ln f)/d(ln I) from fin counts, TDC phases placed midway, ISF and
       ``.noise`` at codes the loop does not lock on, the bias flicker from one point.
     - a figure not from a simulation
     - Built. The model bench measures the header current with the frequency at two wide codes, the 16 phase
       positions on the TDC with its real loads at the lock codes, the ISF and ``.noise`` at the lock codes,
       the dtc's delays at the span codes around its trim and its ``.noise``, and fits the bias flicker from
       eleven points from 1 kHz up. The flicker fit is white plus 1/f and reads 10 to 14 dB low from 1 to 30
       kHz, where the filter makes the noise fall faster (model design note 14, open).
     - Model bench output: each input with the run that made it.
   * - R27
     - N written during the band search or calibration left the old result in force.
     - blocks lock
     - Built. Every start of the sequence and every relock clears the search and calibration.
     - Logic bench case ``n_write_in_search`` (N written in each search state and during calibration, locked
       frequency checked).
   * - R28
     - The lock detector's thresholds were untested.
     - test that cannot fail
     - Built. A lock_detect testbench with the three slips as planted copies.
     - Logic tests ``lock_detect``, ``planted_lock_without_count``, ``planted_lock_quiet_past_ui`` and
       ``planted_lock_after_65``.
   * - R29
     - The reset test stopped at the ring-dead flag, and the scripts exited 0 with failures.
     - test that cannot fail
     - Built. The reset test runs on the ring model through to lock with the unknown-output check on every
       cycle, and once from the reset values with no register write. The logic bench and reset scripts exit
       non-zero on a failure.
     - Logic test ``reset``; row ``logic_reset``; the scripts' exit status.
   * - R30
     - An acquire time-out relocked for ever without a flag, and the alive check after a relock counted at the
       held codes.
     - breaks lock in service
     - Built. STATUS bit 12 flags repeated acquire time-outs, and the alive check runs at the lowest codes.
     - Logic bench cases ``acquire_timeout`` and ``relock_alive``.
   * - R31
     - The settling run held only at N = 16; at N = 12 a modulus change hidden by a preset gave a false count
       step.
     - a row that holds at one N
     - Built. Settling runs at N = 12 and N = 16 from the logic's own restart wait, so the divider has taken 2N
       before the loop closes; the behavioural divider's modulus register has a reset value. The lock rows
       read the worse.
     - Loop bench at every corner: ``lock_error_n12_ui`` and ``lock_error_n16_ui``.
   * - R32
     - The ring's start window was timed from en, which the bias shares, so the ring could rest in its common
       mode.
     - start not shown
     - Built. The window is timed from vr by a detector in the dco, and the sequencer enables the header bias
       on entering BIAS and the ring only as BIAS ends.
     - Rows ``ring_start`` and ``ring_start_time`` (``dco_start`` bench at the sequencer's codes, bias
       settled) at every corner; the logic test ``cold_start_tt`` checks the order of the enables.
   * - R33
     - At the slow crossing with fast passives the header had 0.15 to 0.17 V of Vds at a code of 4.8 GHz.
     - misses a row of the project's own
     - Built. vr is set by the header current against the ring's own drive, not by the load, so a wider header
       or a lighter load did not help. The ring stages now carry 175 fins and the latches 52, and the bias
       takes a larger CTAT share (28 and 137 uA) so that the drift at fixed codes stays within +-2 % (record of
       attempts on the header's headroom, attempt 5).
     - Rows ``header_headroom_*`` and ``supply_step_*`` at every corner at the code that the search chose there
       for 4.0 GHz, and at the slow crossing with fast passives (``dco_supply`` bench).
   * - R34
     - The TDC's dummies were gates only, so the 16 steps read 14.49 to 16.53 ps.
     - degrades jitter
     - Built. The dummies on the other phases are device copies of the divider's clock buffer and the output
       buffer's input, with the same loads, and each even interpolated phase carries one fin of gate load.
     - Row ``tdc_step_spread`` (``tdc_steps`` bench) at every corner; the measured positions go into the model.
   * - R35
     - Benches loaded each phase with 10.5 fF, and the noise bench held vr at an ideal 0.43 V.
     - a figure not from the real circuit
     - Built. ``tdc_phase_load`` (a ramp, its interpolator gates and a dummy) on every phase in the tuning
       sweep and the DCO benches; the noise bench takes vr from the ring at the lock codes.
     - The block benches as rows (R36).
   * - R36
     - No block bench ran in CI.
     - gate that cannot fire
     - Built. Rows of the project's own at every corner on the short benches: header bias noise, drift, TDC
       step spread, dtc span, ring start, supply step and headroom, output buffer power.
     - Those rows; datasheet Table 3a sets each block's bench figure beside its hand number.

5. Review of the dithered TDC in the plan
=========================================

The dtc changed the plan, so it was reviewed on the specification and the revised plan alone. Table 5 gives the
findings, and R40, found later, with them.

.. list-table:: Table 5. Findings of the review of the dithered TDC
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - R37
     - With a dtc span of r TDC steps the detector's local gain is 1/r, so a span set for 4 GHz gives 11.6 MHz
       of bandwidth at N = 12.
     - misses a row
     - Built. The dtc has a 4-bit span trim, and the logic sets it in its SPAN state before the loop closes,
       from the phase advance against the code change while the ring drifts. Bandwidth and peaking are read
       with the dither on and the span trimmed, from tones of a quarter step.
     - Rows ``dtc_span`` (``dtc`` bench, best code) and ``dtc_span_trimmed`` (model, the logic's own trim) at
       every corner; bandwidth rows; logic bench case ``span_trim``.
   * - R38
     - An absolute idle-tone limit judges the white floor that the dither itself makes.
     - a row that judges the run
     - Built. The largest line over the local median of a Welch spectrum of 16 segments or more, at most
       10 dB.
     - Row ``idle_tone`` at every corner.
   * - R39
     - The bench table's budgets disagreed with the measured costs.
     - breaks CI on 2 cores
     - The costs are taken from measured runs, and the planted faults aim at short benches.
     - CI prints every bench's CPU time and the sum.
   * - R40
     - In the ff step run the output buffer drew 0.783 mW against 0.078 mW at tt.
     - a figure not from the real circuit
     - Built. The loop's own waveforms showed a false transient solution on the buffer's nearly unloaded dummy
       node (4 V on a 0.735 V supply). The dummy now drives gate copies of the output stage input, and the
       buffer's bench is driven from the dco's restorers.
     - Row ``outbuf_power`` at every corner; the loop bench's power by block.

6. Findings of the sensitivity study
====================================

The study of the DCO with raised wire loads and of mismatch at the typical corner (datasheet, section 10) found
the cases below. No architecture changed, so they are recorded here with the runs that show them. Table 6 gives
them.

.. list-table:: Table 6. Findings of the wire-load and mismatch study
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - R41
     - A drawn ring node carries about 21 fF of wire (estimate from the devices on x0). With it on the ring's
       nodes the range still covers 3.0 to 4.0 GHz with overlap at every corner, but at ss 4.0 GHz needs the top
       wide code, whose highest code lies 9.6 % above 4.0 GHz against the wide bank's 10 % of margin. The
       contacts and M1 inside each finger, about 88 fF more at the rate of the kit's extracted cells, would put
       the top of the range below 4.0 GHz at ss (an extrapolation, no run).
     - misses a row once drawn
     - Open until the ring is drawn. The fixed load of 53 fF a node can be given up for wire at the same node
       capacitance, but not for the contacts and M1 as well, so the stages and the fixed load must be sized
       again from an extracted layout.
     - ``make wire-study``: the tuning sweep with the estimate on the ring's nodes at tt, ss and ff (datasheet
       Table 10c).
   * - R42
     - With every wire load doubled the dtc's span grows 3 to 8 % at a fixed trim code, and at ss the best code
       for 4.0 GHz is code 0, the end of the trim's range. A drawn dtc carries more wire on each code capacitor.
     - misses a row once drawn
     - Open. The trim needs codes below its present lowest span before the dtc is drawn.
     - ``make wire-study``: model bench at 0.3 fF (datasheet Table 10a, dtc span row).
   * - R43
     - Under mismatch the TDC's sixteen steps spread by 20 to 47 % (ten seeds at tt) against 10 % without, because
       the interpolators and ramps are 1- and 2-fin devices. With a seed's TDC phases the model's bandwidth at
       N = 12 reads up to 13.2 MHz, outside 6 to 10 MHz.
     - misses a row under mismatch
     - Open, listed in ``signoff/pending`` (tdc-mismatch). The interpolators need larger devices, or the logic a
       step-size correction, and no attempt is recorded yet.
     - ``make mismatch`` (TDC spacing spread) and the model on each seed's TDC phases
       (``scripts/mismatch_loop.py``, datasheet section 10.2).
   * - R44
     - The tuning sweep reads each band end from three periods, and at ff one reading fell 12 MHz low, which moved
       the least overlap by 4.8 points in one run.
     - a figure read with scatter
     - None needed while the overlap keeps more than 10 points of margin. Eight-period readings of the three
       pairs with the least overlap in that run give 33.7 to 34.9 %.
     - ``make wire-study`` and a scratch eight-period run of the same netlist (datasheet section 10.1).

7. Review of the dithered TDC, mismatch and the CI run
======================================================

The design after the dtc, the mismatch bench and the doubled wire loads was reviewed from its netlists, its logic
and a clean-clone CI run of commit 571c2d3. The review ran the logic bench on the seven fits at three dither seeds
with a trace of each span judgement, the model's tone and rows commands, two dtc decks at tt over supply and
temperature, and the logic bench with N written into eight sequencer states. Table 7 gives its findings. R49
and R55 are built, and R45 is open. The others need the dtc over two TDC steps and a measured detector gain, which change the
architecture, and the plan was revised for them and reviewed again (section 8).

.. list-table:: Table 7. Findings of the review of the dithered TDC
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - R45
     - The span trim gave up after 14 windows with no final long count and kept the code of the last short count
       (three of the five logic-bench misses), with no status bit. A judgement that finished after SPAN had ended
       still applied (tt, ratio 1.05, N = 16: span 4 moved to 1 during ENGAGE). A long count that moved the code
       by one ended the trim on a code that no count had measured.
     - misses a row, blocks a fault
     - Open. The trim must end only on a code that a long count confirms, drop a late judgement, and raise its own
       status bit when it runs out of time. That rule is not yet in the logic.
     - Row ``logic_bench`` at three dither seeds, a logic test that reads the status bit, and the planted fault
       ``gain_cal_flag_sense``.
   * - R46
     - At the decision the dtc's footer node sits at 0.05 to 0.13 V and x at 0.07 to 0.19 V, so the footers and Nx
       are in triode and the PMOS code switches near cut-off. The trim is compressed to 1.89:1, its steps run
       2.4 to 7.7 % a code, and with doubled wire the best code at ss is the end of the range.
     - misses a row
     - Next: a dtc whose delay is set by a saturated current or a capacitor ratio at the decision point, with
       geometric trim steps of 3.3 % or less over the range that every corner and crossing needs.
     - dtc bench rows at three corners with a row on the largest trim step, and the wire study.
   * - R47
     - A 16-level subtractive dither leaves the mean detector a quantizer of 1/256 UI, and the noiseless loop
       limit-cycles on a tread (13.8 dB at tt, N = 16; 11.3 dB with an ideal 16-level dtc).
     - misses a row of the project's own
     - Next: 64 levels over two mean steps, with a random delay of about 0.6 ps rms, not subtracted, as the
       fallback.
     - Row ``idle_tone`` at three corners.
   * - R48
     - The detector's gain is not normalised. At slow and cold the TDC's even and odd steps alternate (0.81 to 0.86
       and 1.12 to 1.19 of the mean), and the bandwidth reads 5.46 MHz at N = 12 and 11.66 MHz at N = 16. Mismatch
       seeds reach 13.2 MHz at N = 12.
     - misses a row at the crossings and under mismatch
     - Next: a dither over two mean steps and a measured detector gain (a code-density table of the bins, or a
       normaliser in lock).
     - Model bandwidth at the crossings and on ten mismatch seeds, and a mismatch bench row on bandwidth.
   * - R49
     - signoff counts each bench run as one core, while the bench script started two or three ngspice processes
       in the loop, model, blocks and mismatch benches: 15 to 18 processes on 8 cores, and 292.7 CPU-min against
       about 190 uncontended.
     - breaks CI on 2 cores
     - Built. Each bench takes its process count from OMP_NUM_THREADS under signoff, and ``make`` targets keep
       their decks side by side through a setting of their own. The mismatch bench's TDC phase run, which no row
       reads, runs in ``make mismatch`` alone, and the model bench's dtc code run no longer measures the codes
       that its span run has.
     - CI's CPU table (datasheet, section 7), which no clean-clone run has printed since the change.
   * - R50
     - The dtc moves 7.8 fs/mV at code 0 and 24 fs/mV at code 15, and its span grows 6.5 % from -40 to 125 C
       while the trim is set once.
     - degrades jitter, misses a row after a ramp
     - Next: the span tracked in lock, and a supply line in the jitter budget.
     - Model temperature ramp in lock reading the span, and the dtc bench's supply figure.
   * - R51
     - At slow and cold the calibration at 4.0 GHz moved to wide 5, where the model bench had no band runs, so
       K_DCO there was extrapolated and did not agree in three rounds.
     - a figure not from a simulation
     - Next: band runs at the wide code that the search picks.
     - Model bench at the crossings.
   * - R52
     - The TDC's sampling clock buffer is said to give a 10 ps edge, and a copy with its 234 clocked fins reads
       15.8 ps (20 to 80 %).
     - a claim not from a simulation
     - Next: mend the buffer or the claim, and rerun the aperture.
     - tdc bench.
   * - R53
     - The dtc noise deck holds x at 0.35 V, while the decision happens at 0.07 to 0.19 V, and leaves out the
       precharge's kT/C.
     - a figure not from the real circuit
     - Next: noise at the decision point, with kT/C.
     - The model bench's dtc noise line.
   * - R54
     - Stale comments: p0 is said to drive 18 sampler pins, and Nout2's current is given as 1.6 uA a fin where it
       is 1.72.
     - a claim that is false
     - Next: mend them with the dtc's redesign.
     - Reading.
   * - R55
     - The TDC's samplers hold their result on a dynamic node without regeneration, and the logic retimes it on
       the falling edge of ckref about 80 ps before the sampling clock falls.
     - timing hazard in the flow
     - Built. The flow's SDC gives the TDC samples their latest arrival after the rising edge (120 ps) and checks
       the retiming flops' hold against the moment the samples go away after the falling edge (35 ps), both from
       a transient of the ref_rx, dtc and tdc schematics at three corners.
     - Hold slack of the ``make flow`` run of 2026-12-22, +0.011 ns at the fast corner (routed layout). The flow
       bench, and with it row ``flow_hold``, is not yet in the sign-off configuration.

8. Review of the two-step dtc in the plan
=========================================

The redesign for R46 to R48 changed the plan, so it was reviewed by one reviewer with only the specification and
the revised plan, who worked cases by hand and in small models of the quantized loop and of the histogram. The plan
was fixed as Table 8 gives, and the work on the two-step dtc follows it.

.. list-table:: Table 8. Findings of the review of the two-step dtc
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - R56
     - A span tracker that correlates the phase error with the dither code is biased, because at a fixed lock
       phase the TDC's sawtooth correlates with d. Closed around the loop it settled 12 % low to 9.4 % high over six
       lock points, about 10.5 MHz of bandwidth at nominal K_DCO.
     - misses a row
     - Next: count the dither codes that fall between two thermometer steps inside the dtc's window (64 w/S), which
       does not depend on the lock phase, and hold while only one step falls inside.
     - Model: settled span within +-5 % at 16 lock phases.
   * - R57
     - A free-running ring fills the bins in proportion to their widths only at a suitable offset. At fref/8 every
       sample falls on eight points, below 0.1 MHz bins stay empty, and with the offset left to chance 16 % of cold
       starts leave a bin pair more than 8 % wrong.
     - misses a row
     - Next: set the offset from the counted frequency to 3 to 5 MHz, away from fref x p/q for small q, dither
       during the count, and fail the calibration when the count's two halves disagree by more than 3 %.
     - Model: bin table at offsets across the gain calibration's range; the flag case in the logic bench.
   * - R58
     - The cold-start budget adds to 10.84 us with neither the bin table nor the span trim in it, while the first
       trim alone took up to 14 windows of 256 cycles and CI read 17.3 us at worst.
     - misses a row
     - Next: take the bin table and the span from the same samples, sharing the gain calibration's dwells, within
       a budget of 16 us.
     - Row ``cold_start`` and the logic bench's lock times.
   * - R59
     - A trim range of 2.5:1 is short where an ideal resistor sets the dtc's current: N alone needs 1.33:1 and the
       resistor's spread 2.26:1.
     - misses a row at a crossing
     - Next: 3.2:1 or more with a resistor, or 2.0:1 with a current that tracks the ring's delay.
     - dtc bench at the crossings with rscale 0.8 and 1.2.
   * - R60
     - The fallback random bit of half an LSB has an rms of a quarter LSB (0.12 ps at 4 GHz), below the 0.3 ps that
       cleared the idle tone in the model.
     - a fix smaller than its evidence
     - Next: size it at about 0.6 ps rms, or show in the model that a smaller bit clears the row.
     - Row ``idle_tone`` with the bit as built.
