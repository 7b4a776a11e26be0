==========================================
Tumvane all-digital PLL: datasheet
==========================================

1. Design
=========

Tumvane is an integer-N all-digital PLL for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz
reference by N = 12 to 16 to give 3.0 to 4.0 GHz from one 0.7 V supply (0.665 to 0.735 V) over -40 to 125 C, on
the ASAP7 predictive FinFET models. The oscillator is a four-stage pseudo-differential ring whose eight phases,
with eight more interpolated between them, are the fine part of the time-to-digital converter (TDC). A TSPC
divider counts ring cycles, and the TDC samples the count, its half-cycle copy and the sixteen phases on each
reference edge. The logic retimes the samples on the falling edge of the reference, forms the phase word in
sixteenths of a UI, filters the wrapped phase error and drives the oscillator's codes on the next rising edge, so
the loop has exactly one reference cycle of latency. From reset the logic settles the bias, finds the band,
calibrates K_DCO, and acquires and holds lock by itself.

2. Tuning hierarchy
===================

The ring keeps the three coarse steps, the dithered fine code and the K_DCO calibration of the LC oscillator in
*A Small-Area Solenoid Inductor Based Digitally Controlled Oscillator* (Section III and Table 1). Table 1 sets the
two side by side.

.. table:: Table 1. Tuning steps of the LC original and of the ring

   ======== ================================= ==================== ================================================ ============ ===================
   Step     LC original (control, Table 1)    LC range / step      Ring (this design)                               Code         Target step
   ======== ================================= ==================== ================================================ ============ ===================
   Wide     active inductor, FCONT            2.2 GHz / 1.1 GHz    PMOS header bank biased by header_bias           wide[2:0]    15 %
   Mid      MIM capacitor bank, CAPS<9:0>     1.2 GHz / 1.2 MHz    switched MOS-capacitor bank                      mid[3:0]     3 % (100 MHz)
   Narrow   active inductor, DCONT<9:0>       2.7 MHz / 2.6 kHz    switched loads of the mid bank's device          narrow[3:0]  10 MHz
   Fine     active capacitor, CDTW<63:0>      294 kHz / 4.6 kHz    switched loads, G unit loads per LSB             fine[5:0]    2 MHz (K_DCO)
   Dither   3rd-order MASH on FDTW<4:0>       4.6 kHz / 0.14 kHz   1-1 MASH at the reference, 3 dithered cells      dith[2:0]    1/32 LSB
   Gain     gain control cells, GCONT<9:0>    sets K_DCO           gain columns of the fine matrix                  gain[4:0]    G = 8 to 31
   ======== ================================= ==================== ================================================ ============ ===================

Table 2 gives what changed in carrying the hierarchy over, and why.

.. table:: Table 2. Changes from the LC original

   ================================ ==================================================================================
   Change                           Reason
   ================================ ==================================================================================
   Wide step by supply current      ASAP7 has no inductor. A ring's frequency follows its stage current, so the wide
                                    step moves the header's current instead of an active inductor's value.
   MOS capacitors for the mid bank  The kit's ideal capacitors spread by +-20 % over corners and have no MIM device, and
                                    narrow and mid steps of one device keep their ratio, so the band overlap tracks.
   Narrow step of the mid device    In the LC original the narrow step is an active inductor. Here a narrow step of the
                                    mid bank's own device keeps 1.5 mid steps of span at every corner.
   Fine x gain matrix               The gain columns are binary (G = gain[4:0]) and each switches its own copy of the
                                    binary fine loads, so K_DCO = G x K_unit. The decode sits in the logic, so the
                                    oscillator holds only kit inverters and loads.
   First-order MASH at fref         The loop runs at 250 MHz, so a 1-1 MASH on 5 fractional bits with three dithered
                                    cells gives 1/32 LSB with little dither noise at 4 GHz.
   Restorers on every phase         The ring runs from the header's starved supply, so the phases are restored to
                                    full swing before the divider, the TDC and the output buffer.
   ================================ ==================================================================================

3. Blocks
=========

Every analog block is one hand-written subcircuit on the ASAP7 FinFETs, sized from the project's gm/ID and delay
tables (``tables/``, made by ``make tables``). Table 3 gives the ports, the load that each bench applies, the power
budget and the FinFET count of each block.

.. table:: Table 3. Analog blocks

   =========== ========================================================= ================================================ ======== =======
   Block       Ports                                                     Bench load                                       Budget   FinFETs
   =========== ========================================================= ================================================ ======== =======
   ref_rx      ref_in, ckref                                             250 MHz, 50 ps edges through 100 ohm; 10 fF      0.3 mW   4
   header_bias en, bypass, vbp                                           header devices at their drain voltage            0.2 mW   35
   dco         en, vbp, w[2:0], m[3:0], n[3:0], f[29:0], d[14:0], p[7:0] TDC, divider buffers, outbuf                     6 mW     374
   divider     ck, ckh, md[4:0], rst, cnt[4:0], cnth[4:0], ckdiv         TDC count samplers                               1 mW     250
   tdc         ckref, p[7:0], cnt, cnth, th[15:0], cs[4:0], chs[4:0]     retiming flops of the logic (0.56 fF each)       1 mW     392
   outbuf      p0, p4, clk_out                                           30 fF clock spine                                1 mW     16
   =========== ========================================================= ================================================ ======== =======

The FinFET counts include the kit inverters that take every logic output at the block's edge. The closed-loop
deck holds 1,071 FinFETs against the plan's 1,200.

3.1 Oscillator
--------------

The ring has four pseudo-differential stages of slvt inverters at l=40n, cross-coupled by latch inverters of 0.3
of their size, and runs from the supply vr of a PMOS header. The header has a base segment and three binary
segments (wide[2:0]), each switched onto vbp by one slvt NMOS. header_bias sums two shares in a cascoded replica
of the header: a PTAT share from a beta multiplier (6.5 uA a branch) and a CTAT share from a Vgs/R loop (8 uA),
weighted about 1:3.5 (36 and 127 uA at tt). The replica's slvt cascode holds its drain near the ring supply, so the
header keeps its ratio to the replica over temperature. vbp is filtered by 200 kohm and 90 pF, a 9 kHz corner. A
switch across the resistor (bypass) speeds the bias settle, the search and the calibration, and is opened before
acquisition. The resistor is sized against the gate leakage on vbp. The relative header current noise at 0.7 MHz
is 1.90e-8, 1.73e-8 and 2.20e-8/rtHz at tt, ss and ff against 3e-8, and the frequency at fixed codes moves by
+1.02 and +0.10 % at tt, +0.60 and +1.03 % at ss and +0.88 and -0.31 % at ff from 25 C to -40 and 125 C
(schematic, header_bias_noise runs of the record of attempts on the temperature drift and dco_drift bench,
2026-12-21). Tracking in lock carries the loop over what remains. Each mid line has two inverters of the project's own after
the kit inverter, the last sized to its bank. The mid and narrow banks are PMOS capacitors of one device (l=100n) on all
eight nodes, binary weighted, with the narrow unit a tenth of the mid unit. The fine and dithered loads are one-fin
PMOS capacitors in a matrix of six fine bits by five gain columns, and three dithered cells by five gain columns,
spread over the nodes so that every node carries the same number of units. A disabled gain column holds the load
of mid fine code, so the frequency at mid fine code does not depend on G. A fixed 50 fF on each node sets the unit
load near 0.13 MHz at 3.6 GHz. Each complementary pair is restored to full swing on vdd by a differential-to-CMOS
stage and an inverter. While en is low the ring and vr are held at vss, also with the bias enabled. When en rises, a
start window of 0.37 to 0.71 ns holds x0 at vss and xb0 at vdd while vr comes up, so the ring starts in its
differential mode and not in the common-mode latch state that its eight inverters allow (schematic, scratch release
runs at tt, ss and ff, 2026-12-21, listed in DCO design failures, item 15). From the part's joint enable of bias and
ring, where vbp comes down over hundreds of ns, the ring also starts in its differential mode at ss and at ff,
125 C, 0.665 V (``dco_start`` deck, scratch runs).

3.2 Divider and TDC
-------------------

The divider is a TSPC counter of ring cycles modulo M (md[4:0], 32 coded 0), clocked through its own buffers by
p0, with a copy of the count taken on p4. Every other ring phase carries a matched gate load, so the eight phases
are loaded alike. In the TDC each ring phase drives a slow ramp, and adjacent ramps are averaged into the eight
odd phases, because the restored phases switch in about 10 ps, too fast to interpolate directly. Sixteen phase
samplers and ten count samplers of the project's own, each a TSPC flip-flop of 12 FinFETs or fewer, are clocked
by ckref. The sixteen steps are 14.49 to 16.53 ps at 4.003 GHz against 15.6 ps (schematic, tdc bench at tt). The
logic retimes the samples on the falling edge of ckref.

4. Logic
========

``tumvane_ctrl`` is clocked by ckref, with an asynchronous active-low reset released on the second ckref edge.
From reset (CONTROL.start = 1) its sequencer walks through the states of Table 4 with no help from outside. The
divider counts modulo 32 during the search and the calibration, so a count over one reference cycle is
unambiguous below 8 GHz and a stopped ring reads zero, and modulo 2N in lock. After any change of M the logic
waits 8 reference cycles before it uses a count.

.. table:: Table 4. Start-up and lock sequence

   ===== ============= ====================================================================================
   State Name          Action
   ===== ============= ====================================================================================
   1     BIAS          filter bypassed, 250 reference cycles (1 us) for the header bias to settle
   2     ALIVE         the count must advance in an 8-cycle window, else the ring-dead flag
   3     WIDE          binary search of wide against N x fref, first probe wide 4, mid 5, narrow 3
   4     MID           binary search of mid
   5     NARROW        binary search of narrow
   6     CHECK         the count at the chosen codes within about 31 MHz of N x fref, else out of range
   7     CALIBRATE     counts at fine 16 and 48 over 128 cycles, G stepped by target over measured slope,
                       up to 5 times, until K_DCO is within 6/64 of the target; the nearest G is kept and
                       flagged when none is; the mid step is counted in narrow codes
   8     NARROW_AGAIN  narrow search at the calibrated G
   9     CHECK_AGAIN   range check again
   10    ENGAGE        filter engaged (bypass open), M = 2N
   11    ACQUIRE       loop closed with a phase restart; lock after 64 cycles within +-2 TDC steps and a count
                       within one narrow step of N x fref, else RELOCK after 1,024 cycles
   12    LOCKED        tracking: narrow steps when the integral passes +-16 LSB, mid steps at a narrow rail
                       with narrow moved by the counted mid step; loss after 8 cycles beyond +-1 UI, a wrong
                       count or the fine code at a rail
   13    RELOCK        back to ALIVE with the filter bypassed
   14    FAIL          a flag is set; only a register write restarts the sequence
   ===== ============= ====================================================================================

Every probe of the search sits at most one wide or mid step above a code already counted at or below N x fref,
so no probe passes 8 GHz while each wide step is under 2:1. The phase word is 16 x K + phi in sixteenths of a UI,
modulo 16M, and the count is taken from the copy whose transition lies farther from the sampling instant. The loop
filter has alpha = 17 LSB/UI and rho = 0.3 LSB/UI per cycle, and the codes are registered on the rising edge of
ckref, one reference cycle after the samples that they answer. With start = 0 the registers preset every code,
as the transistor loop runs use them. Table 5 gives the register map.

.. table:: Table 5. Registers (16 bits, synchronous to ckref)

   ====== ============ ======================================================================================
   Addr   Name         Fields (reset value)
   ====== ============ ======================================================================================
   0x00   CONTROL      [0] dco_enable (0), [1] divider_reset (1), [2] lock_modulus (0), [3] loop_close (0),
                       [4] dither_override (0), [6:5] dither_count (1), [7] start, runs the sequencer (1)
   0x01   DIVIDE       [4:0] N (14); a value outside 12 to 16 is refused and flagged; a new N restarts the
                       sequence
   0x02   BAND         [2:0] wide (4), [6:3] mid (8), [10:7] narrow (8), presets
   0x03   FINE         [4:0] fraction in 1/32 LSB (0), [10:5] fine (32), preset
   0x04   GAIN         [4:0] G (16), preset and the calibration's first G
   0x05   ALPHA        Q8.8 LSB/UI (4352 = 17.0)
   0x06   RHO          Q8.8 LSB/UI per cycle (77 = 0.301)
   0x07   RESTART      [7:0] restart offset, signed sixteenths (0)
   0x08   KDCO_TARGET  kHz per LSB (2000)
   0x09   WINDOW       [3:0] log2 of the count window, 3 to 9 (7), [11:8] lock count tolerance (6)
   0x10   STATUS       [0] locked, [1] ring dead, [2] out of range, [3] calibration failed, [4] N refused,
                       [5] closed, [6] waiting, [7] thermometer invalid, [11:8] state
   0x11   ERROR        phase error in sixteenths
   0x12   CODE         [10:0] fine and fraction in force
   0x13   PHASE        [8:0] measured phase word
   0x14   REFERENCE    [8:0] reference phase
   0x15   CODES        [2:0] wide, [6:3] mid, [10:7] narrow, [15:11] G in force
   0x16   COUNT        last frequency count over the window
   0x17   STEPS        narrow step in fine LSBs and mid step in narrow codes, as calibrated
   0x18   MID_STEP     [11:0] mid step in fine LSBs
   0x19   LOCK_COUNT   [9:0] count tolerance in lock
   ====== ============ ======================================================================================

The logic synthesises to 9,444 Yosys generic cells, about 660 of them flip-flops (``tests/logic/run.sh``,
synthesis step). Its tests run on Icarus with a behavioural ring, and each was checked once against the mutation
that it is aimed at, applied to a copy (design review R14).

5. Loop model
=============

The model is an event-driven C++ simulator of the loop around the Verilated ``tumvane_ctrl`` (``model/``, built by
``make build``). The model bench fits it at each corner from short transistor runs and runs it, so the rows of
bandwidth, peaking, cold start, jitter and K_DCO after calibration come from the model, with K_DCO itself
counted on the transistor DCO at the codes that the model's calibration chose.

Reference edge n falls at t_n = nT + sigma_ref g_n, with T = 1/f_ref and g_n a seeded Gaussian. The ring's
phase theta (in cycles) advances at the frequency of the codes in force plus a noise term,

    d theta / dt = 1 / T_dco(codes) + delta_f(t),

where the period law, for each wide code w, is linear in the switched loads:

    T_dco = a_w - b_mid,w mid - b_narrow,w narrow - b_unit,w U.

U is the count of fine and dithered unit loads switched, taken from the logic's own ``gain_decode``. A wide code
with six points or more that vary mid, narrow and U gets its own four terms. The others share the ratios of the
fitted codes, scaled by a tau_w fitted linear in ln tau against w. The codes reach the ring 15 ps after the
ckref edge. The divider steps at each whole cycle of theta, modulo M, and the two count samples read the count
after the p0 and p4 transitions. TDC bit k reads high when frac(theta - pos_k) < 0.5, with pos_k the phase
positions measured on transistors. The logic sees these samples at the ckref rise and retimes them on the fall.

delta_f is held over half reference cycles. The ring's part has the density S_f = S_w + A/f, with S_w from the
ISF and ``.noise`` below. The bias part is (s f_0)^2 (n_w^2 + n_f^2 x 1 MHz / f), with s = d ln f / d ln I and
n_w, n_f the header's relative current noise above and at 1 MHz. Flicker is a bank of first-order processes, three
a decade from 1 kHz. The MASH 1-1 dither is the logic's own.

The model bench measures its inputs on transistors at the corner: DCO frequencies at the probe codes and at both
range ends (mid, narrow, fine and gain moved one at a time), the ring's ISF from 24 charge kicks of 1 fC into one
ring node, read as the delay of the next edges against the local period, ``.noise`` of the ring stage that
drives that node at the kick's bias points, ``.noise`` of header_bias driving the header at its drain voltage, and
``.noise`` of the reference receiver at its trip point. The ring's frequency noise is

    S_w = f_0^2 x 8 x mean_x[ h(x)^2 i_n^2(x) ],    A = f_0^2 x 8 x (mean_x[ h(x) i_f(x) ])^2,

with h(x) the delay per unit charge at phase x, i_n^2 and i_f^2 the stage's white and flicker current noise at
that bias point, and eight ring nodes. The interpolated TDC phases are taken midway between their ring phases.

Bandwidth and peaking come from 20 tones of 0.25 UI on the reference edges, 0.49 to 40 MHz, each over 2,048
cycles; the bandwidth fit takes the -3 dB crossing of the closed-loop phase transfer. Jitter is integrated from
10 kHz to 100 MHz over 262,144 reference cycles with every source seeded. The TDC line is the quadrature
difference between the quantized loop and the same loop without quantization, and each other line is its source
alone. The measurement code (counted K_DCO, bandwidth fit, spur read, jitter integration) has known-answer tests
(``tests/model``).

Two plots are drawn by ``scripts/make_plots.py`` from the signoff run's model bench at tt (section 6).
``doc/tuning_curves.png`` gives the fitted frequency (GHz) against mid code for each wide code, at narrow 0 and
15, one colour a wide code from wide 0 (black, lowest) to wide 7 (grey, highest). ``doc/phase_noise.png`` gives
the model's phase noise at 4 GHz (dBc/Hz against offset in Hz) by source: the whole quantized loop (black), the
ring (red), the header bias (blue), the dither (green), the reference receiver (orange), and the loop without
TDC quantization (purple). The quantized loop's excess below 1 MHz is the phase's wander across a TDC step.

6. Results
==========

The figures below come from the signoff run of 2026-12-21 (``.ci/run`` in a clean clone of commit 5678fe3, which
ended SIGNOFF OPEN with every failed item in the pending list). Every figure is from the schematic or from the
model fitted to schematic runs at the corner. The whole closed loop on transistors costs more than 30 minutes a
corner, so the loop bench makes the specification's two split runs. The settling run takes the oscillator and the
divider as behavioural models fitted to transistor DCO runs at the corner, with the reference receiver, header
bias, TDC and output buffer on transistors, from preset codes and a 1.25 UI error. The step run has every block on
transistors for ten reference cycles after a close in lock that carries a 1 UI step (16 TDC steps). Both runs
start with the bias at its operating point and the filter engaged, and with the logic preset past its restart
wait and its reset synchroniser released, so the loop closes at 5 ns. The step run integrates with gear at a 2 ps
maximum step and the settling run at 3 ps. At ff both use a generated copy of the fast model card with
``igcmod=0`` (design note 6 of the loop), on which the DCO at the preset codes moves by +0.56 MHz.

The loop's top level is the plain deck ``benches/loop_tb.sp``. The loop bench writes only ``loop_setup.sp`` beside
it in each run folder: the models and cells, the preset codes compiled into the logic, the run's stop time, step
and measured window, the initial conditions, and, for the settling run, the fitted oscillator and divider defined
under the blocks' own names. Table 6 gives the rows.

.. table:: Table 6. Measured rows (signoff run of 2026-12-21)

   ================================================== ======= ======= ======= ==============
   Row                                                tt      ss      ff      Limit
   ================================================== ======= ======= ======= ==============
   Lowest frequency of any code (GHz)                 1.678   1.598   1.790   3.0 or less
   Highest frequency of any code (GHz)                6.067   4.426   8.204   4.0 or more
   Widest gap in 3.0 to 4.0 GHz (MHz)                 0       0       0       0
   Least overlap of adjacent bands (%)                33.46   33.16   34.17   20 or more
   K_DCO error after calibration, 3.0 GHz (%)         1.390   0.708   2.344   15 or less
   K_DCO error after calibration, 4.0 GHz (%)         6.621   0.818   1.089   15 or less
   K_DCO spread before calibration (%)                24.50   27.03   20.21   reported
   Bandwidth at N = 12 / 16 (MHz)                     7.89 /  7.96 /  7.75 /  6 to 10
                                                      8.48    7.84    8.21
   Peaking at N = 12 / 16 (dB)                        0.67 /  0.64 /  0.70 /  under 2
                                                      0.68    0.66    0.68
   Cold start to lock, worst N (us)                   9.82    9.76    9.88    under 20
   Random jitter, 10 kHz to 100 MHz at 4 GHz (ps)     3.719   3.635   4.110   under 5
   Start error of the settling run (UI)               1.25    1.25    1.25    1.0 or more
   Peak error over the last ten cycles (UI)           0.125   0.125   0.125   0.25 or less
   Cycles whose error moves half a UI or more         0       0       0       0
   Error taken back in ten cycles after 1 UI (UI)     0.875   0.9375  0.875   0.5 or more
   Power in lock at 4.0 GHz, analog blocks (mW)       1.919   2.048   2.842   under 30 (tt)
   Model agreement on the step (%)                    2.322   3.190   2.293   under 20
   Reference spur (dBc)                               -50.93  -52.31  -51.13  under -35
   Outputs unknown after reset (Icarus)               0       --      --      0
   Failed checks of the logic bench                   0       --      --      0
   ================================================== ======= ======= ======= ==============

The range rows come from the blocks bench, the K_DCO, bandwidth, peaking, cold start and jitter rows from the
model bench (model), the loop rows from the loop bench's split runs, and the last two from the logic bench. The
logic bench closes the Verilated logic around the model on the DCO fits measured at tt, ss and ff by the model
bench (``tests/cases/``, ``make dco-fits``) and runs 15 cases on each: a count with a known answer, cold start
at every N, a target outside every band, calibrations that cannot succeed, a stopped ring, a ring at 2N, N written
in lock, reset in each search stage and temperature ramps in lock. The search below 8 GHz runs on the ff fit
alone, because its highest codes pass 8 GHz. The jitter stretch of 4 ps is missed at ff (4.110 ps). The slow crossing with fast passives is held by three rows of
the project's own (section 9): the lowest code reads 2.438 GHz against 3.0 GHz, with no gap, and a supply step
moves the oscillator by -73.6 MHz against +-64 MHz, which stays open.

``doc/lock_transient.png`` gives the phase error in UI, read from the phase word, against time in ns at tt: the
settling run (red) from 1.25 UI to a peak of 0.125 UI over its last ten cycles, and the step run (blue) from its
1 UI step down to 2 sixteenths, with no count slip. At tt the power is 1.581 mW in the oscillator, 0.144 mW in the
header bias, 0.096 mW in the TDC, 0.078 mW in the output buffer, 0.020 mW in the divider and 0.0005 mW in the
reference receiver. At ff the output buffer draws 0.783 mW, ten times its tt figure, which is not yet explained.
The logic's supply is not simulated. The jitter at tt is 3.562 ps from the TDC's quantization, 0.749 ps from the
ring, 0.497 ps from the header bias, 0.578 ps from the dither and 0.015 ps from the reference receiver (model), so
the 16-phase TDC's dead zone dominates.

The preset codes came from short transistor DCO runs at each corner: wide 4, mid 8, narrow 11, G = 14 at tt,
wide 7, mid 11, narrow 6, G = 18 at ss, and wide 3, mid 6, narrow 9, G = 12 at ff. With the temperature-
compensated bias the hot ss corner centres wide 7 near 3.8 GHz, and the cold ff corner's highest codes pass
8 GHz, where the logic bench's search case runs on the ff fit.

7. Verification and cost
========================

The benches run in ngspice 45 with the ASAP7 BSIM-CMG models through OSDI, one thread each. Table 7 gives what
each bench runs and what it cost in the signoff run of 2026-12-21.

.. table:: Table 7. Benches and their CPU time (signoff run of 2026-12-21, 8 cores)

   ============== ======================================================== ===============================
   Bench          What it runs                                             CPU time (tt / ss / ff)
   ============== ======================================================== ===============================
   blocks         tuning sweep of the bands that the search can land in,   595 / 727 / 532 s
                  a deck a wide code (33, 46 and 26 points)
   model          probe, both range ends and the ISF run (three side by    999 / 979 / 1,045 s
                  side), .noise runs, the model's calibration, the K_DCO
                  check runs, then the model's rows (11 to 13 s)
   loop           preset DCO runs, then the step run (1,071 FinFETs,       2,407 / 2,249 / 2,584 s, of
                  46 ns at 2 ps) and the settling run (447 FinFETs,        which step 1,238 / 1,173 /
                  86 ns at 3 ps)                                           1,313 s
   logic          Icarus reset test and the logic bench on the tt, ss      8 s
                  and ff fits
   dco_ends,      lowest code and supply step at the slow crossing with    30 and 87 s (1)
   dco_supply     fast passives
   ============== ======================================================== ===============================

(1) ngspice's analysis time. The dco_ends deck resets between its two runs, which cleared that time, so its 30 s
covers the second run only; its ngspice process took 123 s of wall time. The deck now prints the first run's
time before the reset.

The benches add up to 12,242 s (204.0 CPU minutes, about 205.5 with the whole dco_ends run), and the whole run took 2,616 s of wall time and 209.5 CPU
minutes of children, with other simulations sharing the machine. A second clean-clone run of commit 5c64d59, on
an otherwise idle machine, took 1,953 s of wall time and 151.0 CPU minutes in its benches (154.6 in all
children), against the budget of about 200, with the same verdict and rows. The step run cost 48 to 53
us per FinFET per nominal time point, against the 60 us that the bench's cost gate uses. The ``tdc_sweep``,
``divider_ring``, crossing and fit-file runs are make targets outside CI.

8. Design notes
===============

Each design failure met so far is kept as a short note with its cause and its fix. The notes are grouped by block.

.. include:: failures/dco.rst
.. include:: failures/header_bias.rst
.. include:: failures/divider.rst
.. include:: failures/tdc.rst
.. include:: failures/ref_rx.rst
.. include:: failures/outbuf.rst
.. include:: failures/logic.rst
.. include:: failures/loop.rst

9. Crossings
============

Each block's bench was run outside CI at the four crossings that the specification's supply, temperature and
passive ranges allow: slow and cold (ss, -40 C, 0.665 V), fast and hot at low supply (ff, 125 C, 0.665 V), slow
transistors with fast passives (ss, 25 C, 0.70 V, R and C at 0.8 of nominal) and fast transistors with slow
passives (ff, -40 C, 0.735 V, R and C at 1.2). ``make crossings`` runs them. The ends of the tuning range come from
the DCO end-code testbench (``dco_ends``), which starts the ring from an operating point with every code line low
or every line high and reads periods five and six, whose ratio agrees within 0.1 % at every crossing. On the
released circuits it reads 1.627 and 6.354 GHz at tt and 1.559 and 4.582 GHz at ss.

Table 9 gives the figures that have a limit. Figures marked (e) come from the first crossing runs, made before
the start window and the temperature-compensated bias (``make crossings``, runs of 2026-12-21 in a clean clone of
commit 3f9a33e); the divider, reference receiver and output buffer are not changed since. The other figures are
from runs on the released circuits (``signoff sim`` runs of ``dco_ends``, ``header_bias`` and ``dco`` at the
crossings, 2026-12-21). Every figure is from the schematic.

.. table:: Table 9. Block figures at the crossings (schematic)

   ============================================ ========= ========= ========= ========= ============
   Figure                                       ss, -40 C ff, 125 C ss, fast  ff, slow  Limit
                                                          0.665 V   passives  passives
   ============================================ ========= ========= ========= ========= ============
   DCO, lowest code (GHz)                       1.374     1.931     2.438     1.139     3.0 or less
   DCO, highest code (GHz)                      5.024     7.675     7.188     5.754     4.0 or more
   Part of 3.0 to 4.0 GHz outside the codes     0         0         0         0         0
   (MHz)
   DCO, overlap of mid bands 8 and 9 (%)        34.05 (e) 34.33     34.71     34.47 (e) 20 or more
   DCO, supply step 0.700 to 0.665 V (MHz)      +11.7 (e) +3.7      -74.7     -22.1 (e) within 64
   Header bias power (mW)                       0.109     0.167     0.190     0.127     under 0.2
   Divider, highest clock counted (GHz)         8 (e)     12 (e)    10 (e,1)  14 (e,1)  over the
                                                                                        highest code
   Reference receiver power (uW)                1.58 (e)  1.35 (e)  1.27 (e)  2.05 (e)  under 300
   Receiver jitter estimate, N = 16 (fs)        601 (e)   705 (e)   626 (e)   415 (e)   under 1,000
   Output buffer power at 4 GHz (uW)            78 (e)    61 (e)    63 (e)    101 (e)   under 1,000
   ============================================ ========= ========= ========= ========= ============

(1) The divider bench did not then take ``{rscale}``, so it was run at these crossings with ``--at cscale``
alone, which is the same circuit because no resistor of the divider scales.

The lowest code at ss with fast passives, the case where the lowest code sits highest (design review R19), is a
row of the project's own on the ``dco_ends`` bench (``range_low_fast_passives`` and ``range_gap_fast_passives``),
so every CI run checks it. With the PTAT-only bias that case read 3.063 GHz and missed range_low by 63 MHz; the
compensated bias moves it to 2.438 GHz. The supply step at the same crossing misses the fine code's 64 MHz by
10.7 MHz, and a short bench (``dco_supply``, -73.6 MHz) holds it as the row ``supply_step_fast_passives``, which
stays open (DCO design failures, item 14). The TDC and the divider on the ring were run at slow and cold and at fast
and hot on the first circuits only. At fast and hot they read no code error, and one reference edge read a
sixteenth early in the divider-and-ring run, which the phase-word check counted as a slip; a run on the netlist
with the start window read no slip over its twelve edges. At slow and cold the divider-and-ring run is void,
because those benches start the header bias from a table of operating points that did not hold that crossing.
That table was made for the PTAT-only bias, so neither bench is valid on the released bias until it is remade,
and neither has run at the passives crossings (pending row ``crossing-runs``).
