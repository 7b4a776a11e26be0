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
reference edge, delayed by a digital-to-time converter (dtc) by a pseudo-random sixteenth of a TDC step. The logic
retimes the samples on the falling edge of the reference, forms the phase word in sixteenths of a UI less the dtc's
delay, so that the quantization is white, filters the wrapped phase error and drives the oscillator's codes on the next rising edge, so
the loop has exactly one reference cycle of latency. From reset the logic settles the bias, finds the band,
calibrates K_DCO, trims the dtc's span to one TDC step, and acquires and holds lock by itself.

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
   dco         en, vbp, w[2:0], m[3:0], n[3:0], f[29:0], d[14:0], p[7:0] tdc_phase_load on every phase                    6 mW     382
   divider     ck, ckh, md[4:0], rst, cnt[4:0], cnth[4:0], ckdiv         TDC count samplers                               1 mW     250
   dtc         ckref, d[3:0], s[3:0], cks                                the TDC's clock buffer                           0.2 mW   49
   tdc         cks, p[7:0], cnt, cnth, th[15:0], cs[4:0], chs[4:0]       retiming flops of the logic (0.56 fF each)       1 mW     454
   outbuf      p0, p4, clk_out                                           30 fF clock spine, driven from the restorers     1 mW     18
   =========== ========================================================= ================================================ ======== =======

The FinFET counts include the kit inverters that take every logic output at the block's edge. The closed-loop
deck holds 1,192 FinFETs against the plan's 1,200.

The blocks are not drawn, so their area is an estimate from their devices (``make area``). A FinFET is counted in
fingers of three fins, each in half a 270 nm row, with one 54 nm gate pitch per 20 nm of length and one more for
its diffusion break. A kit cell takes the size of its LEF view, and an ideal capacitor is counted as PMOS
capacitors at the gate capacitance of the committed gm/ID table (pmos_lvt, l=20n, 0.7 V). The kit has no resistor
device, so the three resistors of the header bias are not counted. Table 3b gives the estimate. The header bias's
90 pF filter capacitor takes 3,680 of the 3,926 um2. The routed logic takes 1,713 um2 (routed layout, ``make flow``
run of 2026-12-22).

.. include:: area_table.rst

Every block bench prints its hand numbers beside its figures. Table 3a sets them side by side at tt, from
``signoff sim`` runs of each block's bench on the circuits of commit 707fa53 (schematic, 2026-12-21), except the
output buffer's, which come from the signoff run of section 6 (same circuits).

.. table:: Table 3a. Hand numbers against bench figures at tt

   =========== ============================================ ============ ============ ===========
   Block       Figure                                       Hand         Bench        Run
   =========== ============================================ ============ ============ ===========
   ref_rx      delay, rising / falling (ps)                 20 / 20      22.3 / 23.6  ref_rx
   ref_rx      jitter from its ``.noise`` (fs)              41           35.9         ref_rx
   ref_rx      power (uW)                                   1.6          1.57         ref_rx
   header_bias header Vsg (mV)                              353          353.6        header_bias
   header_bias settle after enable (ns)                     420          395          header_bias
   header_bias power (mW)                                   0.15         0.146        header_bias
   dco         frequency at mid codes (GHz)                 3.5          3.72         dco
   dco         K_DCO at G 16 (MHz/LSB)                      1.9          2.08         dco
   dco         mid / narrow step (MHz)                      105 / 10.5   96.3 / 9.67  dco
   dco         band overlap (%)                             33           33.6         dco
   dco         ring supply vr at mid codes (V)              0.45         0.404        dco
   dco         power (mW)                                   1.5          1.39         dco
   dco         start after enable, bias settled (ns)        5            1.31         dco
   divider     count delay after p0 (ps)                    35           36.4         divider
   divider     power (uW)                                   24           20.3         divider
   dtc         LSB at 4.0 GHz (ps)                          0.98         0.973        dtc
   dtc         span error at the best trim (%)              4.2          0.40         dtc
   dtc         timing jitter from ``.noise`` (fs)           45           37.5         dtc
   dtc         power (mW)                                   0.003        0.0026       dtc
   tdc         sampler aperture (ps)                        4            4.83         tdc
   tdc         power (uW)                                   165          160.5        tdc
   outbuf      delay, rising / falling (ps)                 32 / 32      33.7 / 27.7  outbuf
   outbuf      edge, rising / falling (ps)                  19 / 15      19.7 / 15.8  outbuf
   outbuf      duty cycle (%)                               50           51.3         outbuf
   =========== ============================================ ============ ============ ===========

The hand number of the dtc's span error is the largest a trim code can leave (half the top step); the bench reads
what the trim code nearest one step leaves at tt. The divider counts up to 12 GHz on its bench, against 8 GHz by
hand.

3.1 Oscillator
--------------

The ring has four pseudo-differential stages of slvt inverters at l=40n, cross-coupled by latch inverters of 0.3
of their size, and runs from the supply vr of a PMOS header. The header has a base segment and three binary
segments (wide[2:0]), each switched onto vbp by one slvt NMOS. header_bias sums two shares in a cascoded replica
of the header: a PTAT share from a beta multiplier (6.5 uA a branch) and a CTAT share from a Vgs/R loop (8 uA),
weighted about 1:4.9 (28 and 137 uA at tt). The replica's slvt cascode holds its drain near the ring supply, so the
header keeps its ratio to the replica over temperature. vbp is filtered by 200 kohm and 90 pF, a 9 kHz corner. A
switch across the resistor (bypass) speeds the bias settle, the search and the calibration, and is opened before
acquisition. The resistor is sized against the gate leakage on vbp. The relative header current noise at 0.7 MHz
and the frequency drift at fixed codes from 25 C to -40 and 125 C are rows at every corner (Table 6b). Tracking in lock carries the loop over what remains. Each mid line has two inverters of the project's own after
the kit inverter, the last sized to its bank. The mid and narrow banks are PMOS capacitors of one device (l=100n) on all
eight nodes, binary weighted, with the narrow unit a tenth of the mid unit. The fine and dithered loads are one-fin
PMOS capacitors in a matrix of six fine bits by five gain columns, and three dithered cells by five gain columns,
spread over the nodes so that every node carries the same number of units. A disabled gain column holds the load
of mid fine code, so the frequency at mid fine code does not depend on G. A fixed load of about 53 fF on each
node sets the unit load near 0.13 MHz at 3.6 GHz. It is an off pmos_lvt of 2,349 fins whose overlap capacitance
follows neither the supply nor the passives' spread, so the range spread over passives is set by the bias
resistors alone (design review R19). Each complementary pair is restored to full swing on vdd by a differential-to-CMOS
stage and an inverter. While en is low the ring and vr are held at vss, also with the bias enabled. When en rises, a
start window holds x0 and x3 at vss until a detector on vr trips (0.13 to 0.22 V over the corners, below the
0.31 V at which the lowest code runs), and a latch keeps the window closed until en falls. The ring therefore
starts in its differential mode and not in the common-mode state that its eight inverters allow (design review
R32). The sequencer enables the header bias on entering BIAS and the ring only as BIAS ends, and the rows
``ring_start`` and ``ring_start_time`` check that order at every corner (``dco_start`` bench, the sequencer's
codes, bias settled). The ring stages carry 175 fins and the latches 52, so that at ss the header keeps 0.2 V of
Vds at the highest code that the search chooses for 4.0 GHz (record of attempts on the header's headroom,
attempt 5).

3.2 Divider and TDC
-------------------

The divider is a TSPC counter of ring cycles modulo M (md[4:0], 32 coded 0), clocked through its own buffers by
p0, with a copy of the count taken on p4. Every other ring phase carries a dummy that copies those buffers and the
output buffer's input with their loads, so the eight phases carry equal charge (design review R34). In the TDC
each ring phase drives a slow ramp, and adjacent ramps are averaged into the eight odd phases, because the
restored phases switch in about 10 ps, too fast to interpolate directly. Each even phase carries one fin of gate
load to match the odd phases. Sixteen phase samplers and ten count samplers of the project's own, each a TSPC
flip-flop of 12 FinFETs or fewer, are clocked by cks from the dtc. The logic retimes the samples on the falling
edge of ckref. DCO benches load each phase with ``tdc_phase_load``, one ramp with its interpolator gates and one
dummy, which is what a ring phase sees (design review R35).

3.3 dtc
-------

The dtc delays the TDC's sampling clock by d/16 of a TDC step, where d is the logic's 4-bit pseudo-random code,
and the logic subtracts d/16 of a step from the phase word, so the TDC's quantization error is white (design
review R22). ckref reaches the dtc through its own buffer, so the logic's clock is not delayed. A delay node,
precharged while ckref is low, discharges through a footer of 12 + (15 - s) fins, where s is the span trim. The
four dither bits switch binary gate capacitors onto the node through PMOS switches, and an unused capacitor is held
at vdd so that a code change shares no charge with the node. The span is inversely proportional to the footer
current, from 12.6 ps at s = 0 to 23.8 ps at s = 15 at tt, 2.4 to 7.7 % a code, which covers one TDC step at 3.0
and 4.0 GHz (20.8 and 15.6 ps) at every corner and crossing. The logic sets s in its SPAN state before the loop
closes (section 4). The dtc has 49 FinFETs including its input inverters and draws about 3 uW.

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
   1     BIAS          header bias enabled (bias_en), filter bypassed, 250 reference cycles (1 us) to settle;
                       the ring is enabled (dco_en) as BIAS ends
   2     ALIVE         at the lowest codes the count must advance in an 8-cycle window, else the ring-dead
                       flag
   3     WIDE          binary search of wide against N x fref, first probe wide 4, mid 5, narrow 3
   4     MID           binary search of mid
   5     NARROW        binary search of narrow
   6     CHECK         the count at the chosen codes within about 31 MHz of N x fref, else out of range
   7     CALIBRATE     counts at fine 16 and 48 over 128 cycles, G stepped by target over measured slope,
                       up to 5 times, until K_DCO is within 6/64 of the target; the nearest G is kept and
                       flagged when none is; the mid step is counted in narrow codes
   8     NARROW_AGAIN  narrow search at the calibrated G
   9     CHECK_AGAIN   range check again, then SPAN unless the trim is done
   15    SPAN          span trim: the dtc code alternates 0 and 15 while the ring drifts, and the phase
                       advance against the code change sets the span code; up to 14 windows, until a window
                       moves it by one code or none
   10    ENGAGE        filter engaged (bypass open), M = 2N
   11    ACQUIRE       loop closed with a phase restart; lock after 64 cycles within +-2 TDC steps and a count
                       within one narrow step of N x fref, else RELOCK after 1,024 cycles; the fourth
                       time-out in a row sets the acquire-failed flag and ends in FAIL
   12    LOCKED        tracking: narrow steps when the integral passes +-16 LSB, mid steps at a narrow rail
                       with narrow moved by the counted mid step; loss after 8 cycles beyond +-1 UI, a wrong
                       count or the fine code at a rail
   13    RELOCK        back to ALIVE with the filter bypassed and every search and calibration result
                       cleared, as at every start of the sequence
   14    FAIL          a flag is set; only a register write restarts the sequence
   ===== ============= ====================================================================================

Every probe of the search sits at most one wide or mid step above a code already counted at or below N x fref,
so no probe passes 8 GHz while each wide step is under 2:1. The phase word is 16 x K + phi - d/16 in sixteenths of
a UI (1/256 UI resolution), modulo 16M, where d is the dtc code that delayed that very sample, and the count is taken
from the copy whose transition lies farther from the sampling instant. The dither module draws d from a 31-bit
generator (x^31 + x^28 + 1) stepped four times a cycle, with a period of 2^31 - 1 reference cycles, and changes it on
the falling edge of ckref, after the samples are taken. The loop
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
   0x0A   DTC          [0] dither_off (0), [1] span_hold (0), [7:4] span_preset (8); read back [11:8] span
                       in force, [15:12] dtc code in force
   0x10   STATUS       [0] locked, [1] ring dead, [2] out of range, [3] calibration failed, [4] N refused,
                       [5] closed, [6] waiting, [7] thermometer invalid, [11:8] state, [12] acquire failed
   0x11   ERROR        phase error in sixteenths, rounded from the 1/256 UI of the dithered phase word
   0x12   CODE         [10:0] fine and fraction in force
   0x13   PHASE        [8:0] measured phase word, before the dither is subtracted
   0x14   REFERENCE    [8:0] reference phase
   0x15   CODES        [2:0] wide, [6:3] mid, [10:7] narrow, [15:11] G in force
   0x16   COUNT        last frequency count over the window
   0x17   STEPS        narrow step in fine LSBs and mid step in narrow codes, as calibrated
   0x18   MID_STEP     [11:0] mid step in fine LSBs
   0x19   LOCK_COUNT   [9:0] count tolerance in lock
   ====== ============ ======================================================================================

The logic synthesises to 14,361 Yosys generic cells, 875 of them flip-flops (``tests/logic/run.sh``, synthesis
step). Its tests run on Icarus with a behavioural ring, and each was checked once against the mutation that it is
aimed at, applied to a copy (design review R14). The lock detector's thresholds and the dither's subtraction have
planted copies that the logic tests apply and must see fail on every run (design review R22, R28). The span trim
is judged on every lock of the logic bench, and its misses are in the record of attempts on the span trim.

.. include:: logic_power.rst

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
after the p0 and p4 transitions. The ring is sampled at t_n + tau(d, s) + sigma_dtc g'_n, where tau is the dtc's
delay measured at the dither code d and the span code s in force (interpolated linearly in s between measured span
codes) and sigma_dtc its white timing noise. TDC bit k reads high when frac(theta - pos_k) < 0.5, with pos_k the
phase positions measured on the TDC. The logic sees these samples at the ckref rise and retimes them on the fall.

delta_f is held over half reference cycles. The ring's part has the density S_f = S_w + A/f, with S_w from the
ISF and ``.noise`` below. The bias part is (s f_0)^2 (n_w^2 + n_f^2 x 1 MHz / f), with s = d ln f / d ln I
measured from the header current and the frequency at two wide codes, and n_w, n_f the header's relative current
noise fitted as white plus 1/f to eleven ``.noise`` points from 1 kHz to 100 MHz. Flicker is a bank of first-order processes, three
a decade from 1 kHz. The MASH 1-1 dither is the logic's own.

The model bench measures its inputs on transistors at the corner, each printed with the run that made it: DCO
frequencies at the probe codes and at both range ends (mid, narrow, fine and gain moved one at a time), transistor
check runs at the codes that the calibration lands on, repeated until the codes agree (design review R23), the
ring's ISF from 24 charge kicks of 1 fC into one ring node at the lock codes, read as the delay of the next edges
against the local period, ``.noise`` of the ring stage that drives that node at the kick's bias points,
``.noise`` of header_bias driving the header at its drain voltage, the 16 TDC phase positions on the ring, TDC,
divider and output buffer at the lock codes, the dtc's delay at every dither code at six span codes around its
trim, its ``.noise``, and ``.noise`` of the reference receiver at its trip point. The ring's frequency noise is

    S_w = f_0^2 x 8 x mean_x[ h(x)^2 i_n^2(x) ],    A = f_0^2 x 8 x (mean_x[ h(x) i_f(x) ])^2,

with h(x) the delay per unit charge at phase x, i_n^2 and i_f^2 the stage's white and flicker current noise at
that bias point, and eight ring nodes.

Bandwidth and peaking come from 20 tones of a quarter TDC step on the reference edges, 0.2 to 40 MHz, each over
32,768 cycles, with the noise off, the dither on and the span trimmed (design review R24, R37). The bandwidth fit
takes the last -3 dB crossing of the closed-loop phase transfer, and a peak on the first or last tone is invalid.
Three jitter figures keep random and deterministic jitter apart, all from 10 kHz to 100 MHz at 4 GHz with every
source seeded:

- jitter_ps, the specification's row, is the root sum of the lines by source. The TDC line is step^2/12 of white
  quantization, weighted by the measured bin widths, through the model's closed-loop transfer; the dtc line is its
  white noise and the span line the residual of the subtracted dither at the span in force; the ring, bias, MASH
  and reference lines are each their source alone.
- idle_tone_db is the largest line of the phase spectrum (Welch, 16 segments or more, 3.8 kHz bins) over its
  local median, from the quantized loop with every device noise off and the dither on.
- jitter_total_ps is the quantized time-domain run with every source and the dither, deterministic part
  included.

The measurement code (counted K_DCO, bandwidth fit, spur read, jitter integration, idle tone) has known-answer
tests (``tests/model``), and each slip of design review R25 is a planted copy that its test must see fail.

Three plots are drawn with matplotlib by ``make plots`` (``scripts/make_plots.py``) from the signoff run of
section 6, each with a caption that names its run. ``doc/tuning_curves.png`` gives the fitted frequency (GHz)
against mid code for each wide code at narrow 0 and 15 (model bench at tt). ``doc/phase_noise.png`` gives the
model's phase noise at 4 GHz (dBc/Hz against offset) by source with the dtc's dither on, beside the noiseless
quantized loop with the dither off, which is the model's ``tone --dither off`` run on the same fit file: its line
near 0.2 MHz, 31.7 dB over the local median, is the limit cycle that the dither removes down to the tread of
design review R22. ``doc/lock_transient.png`` gives the phase error of both settling runs and of the step run at
tt (section 6).

6. Results
==========

The figures below come from the signoff run of 2026-12-21 (``.ci/run`` in a clean clone of commit d61d4e0), which
ended SIGNOFF OPEN with every failed item in the pending list. Every figure is from the schematic or from the model
fitted to schematic runs at the corner. The whole closed loop on transistors costs more than 30 minutes a corner,
so the loop bench makes the specification's split runs. The two settling runs, at N = 12 and N = 16, take the
oscillator, the divider and the header bias as behavioural models fitted to transistor runs at the corner, with the
reference receiver, dtc, TDC and output buffer on transistors, from preset codes and a 1.25 UI error. At N = 12 the
logic runs its own restart wait of 8 cycles, so the divider has taken 2N before the loop closes (design review
R31). The step run has every block on transistors for ten reference cycles after a close in lock that carries a
1 UI step (16 TDC steps), with the dither on and the span code that a short dtc run finds nearest one step. At ff
both use a generated copy of the fast model card with ``igcmod=0`` (design note 6 of the loop).

The loop's top level is the plain deck ``benches/loop_tb.sp``. The loop bench writes only ``loop_setup.sp`` beside
it in each run folder: the models and cells, the preset codes compiled into the logic, the run's stop time, step
and measured window, the initial conditions, and, for the settling runs, the fitted blocks defined under their own
names. Table 6 gives the rows.

.. table:: Table 6. Measured rows (signoff run of 2026-12-21, commit d61d4e0)

   ================================================== ======= ======= ======= ==============
   Row                                                tt      ss      ff      Limit
   ================================================== ======= ======= ======= ==============
   Lowest frequency of any code (GHz)                 1.746   1.815   1.739   3.0 or less
   Highest frequency of any code (GHz)                6.336   5.392   7.506   4.0 or more
   Widest gap in 3.0 to 4.0 GHz (MHz)                 0       0       0       0
   Least overlap of adjacent bands (%)                31.75   32.92   32.25   20 or more
   K_DCO error after calibration, 3.0 GHz (%)         1.280   0.517   4.141   15 or less
   K_DCO error after calibration, 4.0 GHz (%)         4.141   1.089   3.870   15 or less
   K_DCO spread before calibration (%)                32.87   20.80   31.63   reported
   Bandwidth at N = 12 / 16 (MHz)                     8.51 /  7.38 /  6.95 /  6 to 10
                                                      8.71    8.01    8.24
   Peaking at N = 12 / 16 (dB)                        0.84 /  0.94 /  1.03 /  under 2
                                                      0.80    0.83    0.75
   Cold start to lock, worst N (us)                   13.08   15.73   13.67   under 20
   Jitter, root sum of the lines by source (ps)       1.843   1.783   1.906   under 5
   Jitter, quantized run with every source (ps)       1.833   1.768   1.841   5 or less
   Idle tone over the local median (dB)               14.11   5.55    5.01    10 or less
   dtc span after the logic's trim (%)                0.46    2.19    3.42    5 or less
   Header bias line of the jitter (ps)                0.538   0.485   0.647   1.0 or less
   Start error of the settling runs (UI)              1.25    1.25    1.25    1.0 or more
   Peak error over the last ten cycles, worse N (UI)  0.125   0.125   0.125   0.25 or less
   Cycles whose error moves half a UI or more         0       0       0       0
   Error taken back in ten cycles after 1 UI (UI)     0.875   0.9375  0.875   0.5 or more
   Power in lock at 4.0 GHz, analog blocks (mW)       2.028   1.926   2.273   under 30 (tt)
   Model agreement on the step (%)                    0.88    5.23    7.50    under 20
   Reference spur (dBc)                               -51.99  -50.98  -52.23  under -35
   Outputs unknown after reset (Icarus)               0       --      --      0
   Failed checks of the logic bench                   5       --      --      0
   ================================================== ======= ======= ======= ==============

The range rows come from the blocks bench, the K_DCO, bandwidth, peaking, cold start and jitter rows from the
model bench (model), the loop rows from the loop bench's split runs, and the last two from the logic bench. Two rows
are missed and listed in ``signoff/pending``: the idle tone at tt, where the noiseless loop limit-cycles on one of
the sixteen treads that the 16-level dither leaves in the detector's mean characteristic (record of attempts on
the idle tone), and the logic bench, whose five failed checks are span trims that end on the second-nearest span
code (record of attempts on the span trim). The jitter stretch of 4 ps is met at every corner, and the K_DCO
stretch of 10 % at both ends. With K_DCO 15 % above its target the bandwidth at N = 16 would read 10.9 MHz at tt
(model), so the calibration's window holds the bandwidth row.

The jitter at tt is 1.400 ps from the TDC's quantization, 0.916 ps from the ring, 0.538 ps from the header bias,
0.556 ps from the MASH dither, 0.016 ps from the dtc's devices, 0.012 ps from the residual of its span and
0.015 ps from the reference receiver (model). The quantized run with every source reads 1.833 ps, so the
deterministic part adds nothing measurable at tt once the dither is on. At tt the power is 1.634 mW in the
oscillator, 0.146 mW in the header bias, 0.146 mW in the TDC, 0.080 mW in the output buffer, 0.020 mW in the
divider, 0.0023 mW in the dtc and 0.0005 mW in the reference receiver, and at ff the output buffer draws 0.078 mW
(design review R40). The logic's supply is not simulated. The lock error reads 0.125 UI at both N at every corner.

Table 6b gives the rows of the short block benches, each a row of the project's own at every corner (design review
R36).

.. table:: Table 6b. Rows of the short block benches (signoff run of 2026-12-21, commit d61d4e0, schematic)

   ================================================== ========= ========= ========= ===========
   Row                                                tt        ss        ff        Limit
   ================================================== ========= ========= ========= ===========
   Header noise at 0.7 MHz, lock codes (/rtHz)        2.32e-8   1.94e-8   2.17e-8   3e-8
   Drift at fixed codes, 25 to -40 C (%)              +0.98     +0.40     +1.01     +-2
   Drift at fixed codes, 25 to 125 C (%)              +0.00     +1.20     -0.53     +-2
   TDC step spread near 4 GHz (%)                     8.84      6.58      12.42     14 or less
   dtc span at the best trim code (%)                 0.40      1.49      3.49      5 or less
   dtc edges outside their window                     0         0         0         0
   Ring start in its differential mode (flag)         1         1         1         1
   Ring start after enable (ns)                       1.80      1.90      1.55      32 or less
   Header Vds at the code searched for 4.0 GHz (V)    0.275     0.233     0.304     0.2 or more
   Supply step 0.700 to 0.665 V, same code (MHz)      +9.97     -34.86    +35.87    +-64
   Output buffer power from the restorers (mW)        0.079     0.076     0.084     1 or less
   ================================================== ========= ========= ========= ===========

The codes searched for 4.0 GHz are wide 4, mid 7, narrow 5 at tt, wide 5, mid 7, narrow 4 at ss and wide 3, mid 8,
narrow 4 at ff (model bench). At the slow crossing with fast passives the lowest code reads 2.433 GHz with no gap,
and at its searched code (wide 1, mid 11, narrow 8) the header keeps 0.268 V and a supply step moves the ring by
-27.0 MHz (rows of the project's own, section 9).

The logic bench closes the Verilated logic around the model on DCO fit files that the model bench measures on the
schematic, at tt, ss and ff and at the four crossings of section 9 (``tests/cases/``, ``make dco-fits``, signoff
sim runs of 2026-12-21 on the present circuits). It runs its cases on each fit: a count with a known answer, cold
start at every N, a target outside every band, two calibrations that cannot succeed, a stopped ring, a ring at
2N, N written in lock and in every search state and during calibration, reset in each search stage, two
temperature ramps in lock, repeated acquire time-outs, the alive check after a relock, and the span trim from
both ends of its range on made-up dtcs. Every lock is judged by the ring cycles counted over 1,024 reference
cycles and by its dtc span, not by the lock flag alone. 130 checks pass and 5 fail, all on the span (record of
attempts on the span trim). Table 6a gives the model's rows on the fit files at the crossings, which no limit binds.

.. table:: Table 6a. Model rows on the fit files at the crossings (model bench runs through signoff sim, ``make dco-fits``, 2026-12-21)

   ============================================ ========= ========= ========= =========
   Row                                          ss, -40 C ff, 125 C ss, fast  ff, slow
                                                          0.665 V   passives  passives
   ============================================ ========= ========= ========= =========
   K_DCO error after calibration, 3.0 GHz (%)   0.33      0.90      1.28      1.47
   K_DCO error after calibration, 4.0 GHz (%)   none      3.19      7.00      1.66
   Bandwidth at N = 12 / 16 (MHz)               12.42 /   9.03 /    6.94 /    8.58 /
                                                10.59     8.38      8.46      6.88
   Peaking at N = 12 / 16 (dB)                  0.61 /    0.88 /    1.02 /    0.79 /
                                                0.64      0.84      0.96      1.06
   Cold start to lock, worst N (us)             17.31     15.30     13.60     13.67
   Jitter, root sum by source (ps)              1.84      1.85      1.91      1.89
   Jitter, quantized run (ps)                   1.56      1.84      1.92      2.05
   Idle tone (dB)                               10.64     5.76      13.85     8.79
   dtc span after the trim (%)                  2.97      5.32      1.75      1.79
   ============================================ ========= ========= ========= =========

At slow and cold the calibration at 4.0 GHz moved to wide 5, which has no band run, and its codes did not agree
after three rounds of check runs, so no K_DCO is counted there and the law's K sets a bandwidth over 10 MHz (loop
model design failures, item 15). These misses are listed in ``signoff/pending`` (crossing-model).

``doc/lock_transient.png`` gives the phase error in UI, read from the phase word, against time in ns at tt: the
settling runs from 1.25 UI to a peak of 0.125 UI over their last ten cycles, and the step run from its 1 UI step,
with no count slip.

7. Verification and cost
========================

The benches run in ngspice 45 with the ASAP7 BSIM-CMG models through OSDI, one thread each. Table 7 gives what
each bench runs and what it cost in the signoff run of section 6 (commit d61d4e0). A command bench prints its own
CPU time; a deck bench is counted at the analysis time that ngspice prints before every reset and at its end.

.. table:: Table 7. Benches and their CPU time (signoff run of 2026-12-21, commit d61d4e0, 8 cores)

   ============== ======================================================== ===============================
   Bench          What it runs                                             CPU time (tt / ss / ff)
   ============== ======================================================== ===============================
   blocks         tuning sweep of the bands that the search can land in,   326 / 350 / 360 s
                  a deck a wide code, every phase carrying its real load
   model          probe, both range ends and the ISF run, the header       736 / 652 / 719 s
                  current, TDC phase, dtc and .noise runs, the model's
                  calibration with check runs until the codes agree, then
                  the model's rows
   loop           preset and dtc runs, two settling runs (N = 12 and 16)   1,770 / 1,681 / 1,904 s
                  and the step run (1,192 FinFETs)
   logic          Icarus reset test and the logic bench on seven fits      12 s
   short benches  the block benches of Table 6b (dtc, tdc_steps,            443 / 562 / 518 s in all
                  header_bias_noise, dco_drift, dco_start, dco_supply,
                  outbuf), with dco_ends and dco_supply at the slow
                  crossing with fast passives counted under ss
   ============== ======================================================== ===============================

The benches add up to 10,031 s (167.2 CPU minutes), against the budget of about 200, and the whole run took
1,751 s of wall time. The shell's children, everything that CI ran, took 162.6 minutes of user and 0.8 of system
CPU; the sum of the benches counts a few decks' analysis times a little above their CPU time. The two planted
faults of Table 7a took 33 s of that run's wall time. The ``tdc_sweep``, ``divider_ring``, crossing and fit-file
runs and each block's own bench are make targets outside CI.

The clean-clone CI run of commit f03eb30 (2026-12-22), which added the mismatch bench and the third fault,
ended SIGNOFF OPEN in 2,840 s of wall time, and its benches took 292.7 CPU minutes, 2,220 s of them the mismatch
bench's three seeds. Every other bench read 1.4 to 2.5 times its CPU time of Table 7 on the same circuits, because
up to 15 ngspice processes shared the 8 cores while the loop and mismatch benches overlapped. The budget of about
200 CPU minutes is missed, and the case is listed in ``signoff/pending`` (ci-cpu). The three planted faults took
172 s of that run's wall time, and each was caught or listed as in Table 7a.

Each planted fault is a patch that sign-off applies to a copy of the project. Table 7a gives the faults and the
rows that catch them.

.. table:: Table 7a. Planted faults (signoff runs of 2026-12-21, commit d61d4e0, and 2026-12-22, commit f03eb30)

   ======================= ============================================== ====================================
   Fault                   Slip                                           Caught by
   ======================= ============================================== ====================================
   gain_cal_flag_sense     the gain calibration's window test flags with  ``logic_bench``, which fails without
                           its sense inverted                             it, so the fault is open in
                                                                          ``signoff/pending``
   bias_filter_capacitor   the header bias's 90 pF filter capacitor       ``header_noise_typical``, the header
                           written as 90 fF                               current noise at 0.7 MHz at tt
   tdc_phase_taps          the ring phases p1 and p2 swapped at the       ``tdc_step_spread``, the spread of
                           inputs of the TDC's ramps                      the sixteen TDC steps near 4 GHz
   ======================= ============================================== ====================================

With the second fault the header current noise at 0.7 MHz reads 8.19e-7/rtHz against 3e-8 (schematic,
header_bias_noise bench on the patched copy at tt, signoff sim, 2026-12-21). On a copy with the first fault's patch
the logic tests calibration_fails, cold_start_tt, cold_start_ss and cold_start_ff_hot fail (``bash
tests/logic/run.sh``, 2026-12-21).

With the third fault the interpolated phases 2 to 4 come out of order, and the TDC step spread reads 468 % against
14 % at tt (schematic, tdc_steps bench on the patched copy, signoff sim, 2026-12-22). The fault also reaches the
model. On the same copy the model bench stops at its TDC phase run, whose phases 2 to 4 fall at 0.254, 0.188 and
0.126 UI, so every model row at tt reads no value (signoff sim of the model bench at tt, 2026-12-22).

8. Design notes
===============

Each design failure met so far is kept as a short note with its cause and its fix. The notes are grouped by block.

.. include:: failures/dco.rst
.. include:: failures/header_bias.rst
.. include:: failures/divider.rst
.. include:: failures/tdc.rst
.. include:: failures/dtc.rst
.. include:: failures/ref_rx.rst
.. include:: failures/outbuf.rst
.. include:: failures/logic.rst
.. include:: failures/loop.rst

9. Crossings
============

Each block's bench was run outside CI at the four crossings that the specification's supply, temperature and
passive ranges allow: slow and cold (ss, -40 C, 0.665 V, R and C at 1.2 of nominal), fast and hot at low supply
(ff, 125 C, 0.665 V, R and C at 0.8), slow transistors with fast passives (ss, 25 C, 0.70 V, R and C at 0.8) and
fast transistors with slow passives (ff, -40 C, 0.735 V, R and C at 1.2). ``make crossings`` runs them, with the
DCO end-code and supply-step testbenches (``dco_ends``, ``dco_supply``) beside them, and gives all four settings at
each crossing, because those two testbenches otherwise keep the settings of their own rows. The end-code testbench
starts the ring from an operating point with every code line low or every line high and reads periods five and six,
whose ratio agrees within 0.083 % at every crossing. The tdc and divider_ring testbenches solve the header bias
alone in an operating point and start every node of the bias from it (TDC design failures, item 11). Its gate drive
on the header is then 370.4, 322.7, 411.2 and 343.8 mV at the four crossings, as the header_bias testbench reads
there.

Table 9 gives every figure of these runs that has a limit. All are from the schematic, in the runs of 2026-12-21 on
the circuits of commit 17f1e5b (``make crossings``). The ring stages have since been strengthened and the bias
shares reweighted (record of attempts on the header's headroom, attempt 5), and the crossings have not been run
again on the present circuits, except the model bench at each crossing (``make dco-fits``, Table 6a) and the
scratch runs of that record, which read 0.233 V or more across the header and steps of -34.6 to +57.6 MHz at the
code searched for 4.0 GHz at every crossing. The rerun is listed in ``signoff/pending`` (crossing-runs).

.. table:: Table 9. Block figures at the crossings (schematic, runs of 2026-12-21)

   ================================================ ========= ========= ======== ======== =====================
   Figure                                           ss, -40 C ff, 125 C ss, fast ff, slow Limit
                                                    0.665 V   0.665 V   passives passives
   ================================================ ========= ========= ======== ======== =====================
   DCO, lowest code (GHz)                           1.506     1.800     2.319    1.178    3.0 or less
   DCO, highest code (GHz)                          5.771     6.764     6.654    6.131    4.0 or more
   Part of 3.0 to 4.0 GHz outside the codes (MHz)   0         0         0        0        0
   DCO, overlap of mid bands 8 and 9 (%)            33.85     34.33     34.66    34.47    20 or more
   DCO, supply step 0.700 to 0.665 V (MHz) (1)      +21.6     -0.8      -73.9    +10.9    within 64
   DCO, supply step at the searched code (MHz) (2)  +19.3     +6.0      -36.8    +18.5    within 64
   DCO power (mW)                                   1.165     1.761     1.991    1.333    under 6
   Header bias power (mW)                           0.109     0.167     0.190    0.127    under 0.2
   Divider, highest clock counted (GHz)             8         12        10       14       over the highest code
   Divider power (uW)                               17.4      20.5      17.1     25.7     under 1,000
   TDC, wrong codes of the sliding phases           0         0         0        0        0
   TDC, longest resolve time (ps)                   464       411       372      86       under 2,000
   TDC power on the ring (uW)                       83.9      104.8     93.5     131.8    under 1,000
   Divider on the ring, wrong counts and copies (3) 0         0         0        0        0
   Divider on the ring, phase-word slips (3)        0         2         0        6        0
   Reference receiver power (uW)                    1.58      1.35      1.27     2.05     under 300
   Receiver jitter estimate, N = 16 (fs)            601       705       626      415      under 1,000
   Output buffer power at 4 GHz (uW)                78        61        63       101      under 1,000
   ================================================ ========= ========= ======== ======== =====================

(1) At wide 3, mid 8 and narrow 8 (dco bench), where the ring runs at 3.352, 3.855, 4.512 and 2.928 GHz.

(2) At wide 2, mid 7 and narrow 8, the codes that the band search and the gain calibration choose for 4.0 GHz at
the slow crossing with fast passives (``dco_supply`` bench). The ring runs there at 2.873, 3.332, 4.000 and 2.399
GHz.

(3) Twelve reference edges at the lowest wide code (divider_ring bench), where the ring runs at 1.905, 2.408, 2.902
and 1.638 GHz.

The divider counts past the highest code at every crossing, and in the ring part of the tdc bench the ring runs at
3.759, 4.238, 4.866 and 3.351 GHz. The TDC's aperture, 4 ps by hand, is 11.0 ps at slow and cold and 3.5 to 5.9 ps
at the other crossings, and every code of the sliding phases is right.

The slow crossing with fast passives is the case where the lowest code sits highest (design review R19). The lowest
code reads 2.319 GHz there, held by the rows ``range_low_fast_passives`` and ``range_gap_fast_passives``. At the
dco bench's codes the supply step misses the fine code's 64 MHz by 9.9 MHz, but those codes run the ring at 4.512
GHz, above the range. At the codes searched for 4.0 GHz the step reads -36.8 MHz, and the row
``supply_step_fast_passives`` holds that case.

At the lowest wide code the phase-word check counted 2 slips at fast and hot and 6 with slow passives, each an odd
sixteenth read one step low. Far below the range the interpolated phases fall 4 to 9 ps late (TDC design failures,
item 12). The same check reads no slip near the bottom of the range, at 2.979 GHz at fast and hot and 2.978 GHz
with slow passives (schematic, ``signoff sim`` runs of divider_ring with the wide code set, 2026-12-21). The slips
at the lowest wide code are not mended and stay open (pending row ``crossing-runs``).

10. Sensitivity
===============

The rows of the specification hold at its wire load of 0.15 fF on every local net and with no mismatch. This
section shows how the DCO's margins move with every wire load doubled, with the wire estimated for a drawn ring on
the ring's nodes, and with a threshold mismatch of 10 mV sigma per minimum device, beside the nominal figures of
section 6.

.. include:: wire_study.rst

.. include:: mismatch.rst
