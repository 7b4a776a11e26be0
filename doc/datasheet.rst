==========================================
Tumvane all-digital PLL: datasheet
==========================================

1. Design
=========

Tumvane is an integer-N all-digital PLL for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz
reference by N = 12 to 16 to give 3.0 to 4.0 GHz from one 0.7 V supply (0.665 to 0.735 V) over -40 to 125 C, on
the ASAP7 predictive FinFET models. The oscillator is a four-stage pseudo-differential ring whose eight phases are
also the fine part of the time-to-digital converter (TDC). A TSPC divider counts ring cycles, and the TDC samples
the count, its half-cycle copy and the eight phases on each reference edge. The logic retimes the samples on the
falling edge of the reference, forms the phase word, filters the wrapped phase error and drives the oscillator's
codes on the next rising edge, so the loop has exactly one reference cycle of latency.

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
   header_bias en, vbp                                                   header bank gates                                0.2 mW   16
   dco         en, vbp, w[2:0], m[3:0], n[3:0], f[29:0], d[14:0], p[7:0] divider, 18 samplers, outbuf                     6 mW     342
   divider     ck, ckh, md[4:0], rst, cnt[4:0], cnth[4:0], ckdiv         TDC count samplers                               1 mW     242
   tdc         ckref, p[7:0], cnt, cnth, th[7:0], cs[4:0], chs[4:0]      retiming flops of the logic (0.56 fF each)       1 mW     220
   outbuf      p0, p4, clk_out                                           30 fF clock spine                                1 mW     16
   =========== ========================================================= ================================================ ======== =======

The FinFET counts include the kit inverters that take every logic output at the block's edge. The closed-loop
deck holds 840 FinFETs against the plan's 1,200.

3.1 Oscillator
--------------

The ring has four pseudo-differential stages of slvt inverters at l=40n, cross-coupled by latch inverters of 0.3
of their size, and runs from the supply vr of a PMOS header. The header has a base segment and three binary
segments (wide[2:0]), mirrored from header_bias, whose beta-multiplier current and cascoded replica hold the ring
current nearly constant over supply. The mid and narrow banks are PMOS capacitors of one device (l=100n) on all
eight nodes, binary weighted, with the narrow unit a tenth of the mid unit. The fine and dithered loads are one-fin
PMOS capacitors in a matrix of six fine bits by five gain columns, and three dithered cells by five gain columns,
spread over the nodes so that every node carries the same number of units. A disabled gain column holds the load
of mid fine code, so the frequency at mid fine code does not depend on G. A fixed 50 fF on each node sets the unit
load near 0.13 MHz at 3.6 GHz. Each complementary pair is restored to full swing on vdd by a differential-to-CMOS
stage and an inverter.

3.2 Divider and TDC
-------------------

The divider is a TSPC counter of ring cycles modulo M (md[4:0], 32 coded 0), clocked by p0, with a copy of the
count taken on p4. The TDC has eight phase samplers and ten count samplers of the project's own, each a TSPC
flip-flop of 12 FinFETs or fewer, clocked by ckref. The logic retimes their outputs on the falling edge of ckref.

4. Logic
========

``tumvane_ctrl`` is clocked by ckref, with an asynchronous active-low reset released synchronously. In this
release it holds the parts that act in lock: retiming and count selection, the phase word, the wrapped phase
error, the loop filter, the 1-1 MASH, the fine x gain decode, the divider's modulus and reset, and the registers
with overrides that preset every code. The phase word is 8 x K + phi in eighths of a UI, modulo 8M. The count K
is taken from cs for phi from 2 to 5, from chs for phi of 6 and 7, and as chs + 1 for phi of 0 and 1. The loop
filter has alpha = 17 LSB/UI and rho = 0.3 LSB/UI per cycle (registers), and the codes are registered on the
rising edge of ckref, one reference cycle after the samples that they answer. After reset and after any change
of M the phase restart waits 8 reference cycles, longer than the divider's wrap at M = 32. Table 4 gives the
register map.

.. table:: Table 4. Registers (16 bits, synchronous to ckref)

   ====== ============ ======================================================================================
   Addr   Name         Fields (reset value)
   ====== ============ ======================================================================================
   0x00   CONTROL      [0] dco_enable (0), [1] divider_reset (1), [2] lock_modulus, M = 2N else 32 (0),
                       [3] loop_close (0), [4] dither_override (0), [6:5] dither_count (1)
   0x01   DIVIDE       [4:0] N (14); a value outside 12 to 16 is refused and STATUS[2] is set
   0x02   BAND         [2:0] wide (4), [6:3] mid (8), [10:7] narrow (8)
   0x03   FINE         [4:0] fraction in 1/32 LSB (0), [10:5] fine (32), the loop's starting code
   0x04   GAIN         [4:0] G (16)
   0x05   ALPHA        Q8.8 LSB/UI (4352 = 17.0)
   0x06   RHO          Q8.8 LSB/UI per cycle (77 = 0.301)
   0x07   RESTART      [7:0] restart offset, signed eighths (0)
   0x08   KDCO_TARGET  kHz per LSB (2000), for the gain calibration
   0x10   STATUS       [0] closed, [1] restart pending, [2] N refused, [3] thermometer invalid, [11:6] M
   0x11   ERROR        phase error in eighths
   0x12   CODE         [10:0] fine and fraction in force
   0x13   PHASE        [7:0] measured phase word, [15:8] reference phase
   ====== ============ ======================================================================================

Registers 0x09 to 0x0F are reserved for the band search, the gain calibration and lock detection. The logic
synthesises to 3,195 Yosys generic cells, 177 of them flip-flops (``tests/logic/run.sh``, synthesis step).

5. Results
==========

The figures below come from one ``signoff run signoff/tumvane.toml`` of this release in a clean clone (run of
2026-12-21). Every figure is from the schematic. The model and the extracted layout are not built yet. The
closed loop on transistors costs about 58 CPU minutes a corner, so the loop bench makes the specification's two
split runs in its place at every corner. The settling run takes the oscillator and the divider as behavioural
models fitted to transistor DCO runs at the corner (the frequency at the preset codes and K_DCO), with the
reference receiver, header bias, TDC and output buffer on transistors. The step run has every block on
transistors for ten reference cycles after a close in lock that carries a 1 UI step. Both runs start with the
logic preset past its restart wait, so the loop closes at the fourth reference edge out of reset (25 ns), and both
integrate with gear at a 2 ps maximum step. At ff both use a generated copy of the fast model card with
``igcmod=0`` (design note 6 of the loop). Table 5 gives the rows of the specification that this release measures,
with the project's own rows for the step run.

.. table:: Table 5. Measured rows (schematic, signoff run of 2026-12-21)

   ================================================== ======= ======= ======= ================ =============
   Row                                                tt      ss      ff      Limit            Run
   ================================================== ======= ======= ======= ================ =============
   Start error (UI)                                   1.25    1.25    1.25    1.0 or more      settling
   Peak error, last ten reference cycles (UI)         0.125   0.125   0.125   0.25 or less     settling
   Power in lock at 4.0 GHz, analog blocks (mW)       1.743   2.142   2.414   under 30 (tt)    step
   Cycles whose error moves half a UI or more         0       0       0       0                step
   Error taken back in ten cycles after 1 UI (UI)     1       1       1       0.5 or more      step
   Lowest frequency of any code (GHz)                 1.687   2.321   1.495   3.0 or less      blocks
   Highest frequency of any code (GHz)                6.078   4.944   7.227   4.0 or more      blocks
   Widest gap in 3.0 to 4.0 GHz (MHz)                 0       0       0       0                blocks
   Least overlap of adjacent bands (%)                33.25   30.98   33.83   20 or more       blocks
   Outputs unknown after reset (Icarus)               0       --      --      0                logic
   ================================================== ======= ======= ======= ================ =============

In the settling run the error goes from 10 eighths at the close to 0 in 13 or 14 reference cycles at every
corner, then holds -1 eighth, so the peak error of the last ten cycles is 0.125 UI. The hold is the dead zone of
the 8-phase TDC. In the step run the 1 UI step is taken back to 0 within the ten cycles at every corner, with no
count slip, and clk_out averages 4.025 GHz over those cycles at tt as the loop pulls the phase in. The power at
tt is 1.593 mW in the oscillator, 0.078 mW in the output buffer, 0.049 mW in the header bias, 0.012 mW in the
divider, 0.009 mW in the TDC and 0.0005 mW in the reference receiver. At ff the output buffer draws 0.699 mW
against 0.081 mW at ss, which is not yet explained. The logic's supply is not simulated.

The preset codes come from four short runs of the transistor DCO at the corner. They chose wide 4, mid 8,
narrow 9 and G = 15 at tt, wide 5, mid 7, narrow 5 and G = 20 at ss, and wide 4, mid 7, narrow 12 and G = 11 at
ff. The tuning sweep measures only the bands that the band search can land in for a 3.0 to 4.0 GHz target:
31 frequency points at tt, 46 at ss and 25 at ff, against the plan's 40. At ss the wide steps are 2 to 7 mid steps
apart, so 20 bands can be chosen there.

Table 6 gives block figures from the block benches at tt (schematic, ``make bench-NAME``).

.. table:: Table 6. Block figures at tt (schematic, block benches)

   ============ ====================================================== ==================
   Block        Figure                                                 Value
   ============ ====================================================== ==================
   ref_rx       delay rise/fall, power                                 22.3/23.6 ps, 1.6 uW
   ref_rx       jitter x 16 from .noise (estimate)                     0.57 ps
   outbuf       rise/fall into 30 fF, duty, power                      19.7/15.8 ps, 49.6 %, 77 uW
   divider      ck to cnt delay, highest working frequency             18.8 ps, 12 GHz
   tdc          aperture, clock to q, worst metastable resolution      4.6 ps, 49.5 ps, 490 ps
   dco          K_DCO at G = 16 (preset runs of the loop bench)        2.23 MHz/LSB
   dco          narrow span at wide 4, mid 8                           3.903 to 4.062 GHz
   ============ ====================================================== ==================

The count selection was checked on transistors with the reference edge swept across one DCO cycle in 2 ps
steps (``tdc_sweep`` bench at tt, 132 edges): the phase word advanced 32 + 0.061 eighths an edge and never
slipped. With the divider and the TDC driven by the ring at its lowest wide code (``divider_ring`` bench), the
counts and the TDC were right at tt, ss, ff and ss at -40 C.

6. Verification and cost
========================

The benches run in ngspice 45 with the ASAP7 BSIM-CMG models through OSDI, one thread each. Table 7 gives what
each bench runs and what it cost in the signoff run of 2026-12-21.

.. table:: Table 7. Benches and their CPU time (signoff run of 2026-12-21, 8 cores)

   ============== ======================================================== ===============================
   Bench          What it runs                                             CPU time (tt / ss / ff)
   ============== ======================================================== ===============================
   loop           four preset DCO runs, then the settling run (257         3,516 / 3,466 / 3,853 s
                  FinFETs, 122 ns) and the step run (833 FinFETs, 66 ns)
                  side by side, 2 ps maximum step
   blocks         tuning sweep of the bands that the search can land in,   994 / 1,171 / 1,033 s
                  two decks side by side
   logic          Icarus reset test                                        seconds
   tdc_sweep      R1 sweep of the reference edge, 132 edges                2,851 s at tt (earlier run)
   divider_ring   R7 divider and TDC on the ring's lowest wide code        about 960 s a corner (earlier run)
   ============== ======================================================== ===============================

At tt the loop bench spent 821 s in the preset runs, 1,045 s in the settling run and 1,882 s in the step run. A
loop deck cost 67 to 73 us per FinFET per nominal time point in this run, with every core busy, against 45 to
61 us in runs of the same decks on a lighter load, and the bench's cost gate uses 60 us. The step run therefore
took 31 to 33 CPU minutes, over the 30 minutes a run that the gate allows for its estimate. The CI run took 3,099 s
of wall time on 8 cores, and its benches took 234 CPU minutes, over the budget of about 200 that keeps a 2-core
machine within CI's limit. The ``tdc_sweep`` and ``divider_ring`` benches are make targets outside CI.

7. Design notes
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
