10.2 Mismatch
-------------

Mismatch is drawn at tt as a threshold offset on every FinFET, set through the BSIM-CMG instance parameter
``delvtrand``. Its sigma is 10 mV for a minimum device (one fin at L = 20 nm) and falls as
1/sqrt(nfin x L / 20 nm), from 10 mV on the one-fin devices to 0.14 mV on the CTAT mirror's 530-fin output device
at L = 200 nm. Each offset is a normal deviate from a generator seeded with the seed number and the device's
instance path (``tdc.xt5.np1`` for a device of the sixth phase sampler), so a device carries the same offset in
every deck of a seed, whatever the order of the netlist.

A subcircuit shared by several instances cannot carry an offset of its own for each, so the bench writes a netlist
for each seed in which every subcircuit that holds FinFETs is copied once for each instance path. The copies take in
the kit's INVx1_ASAP7_75t_R in every block, the TDC's sixteen phase samplers, ten count samplers and eight ramps,
the divider's flip-flops, and the eight phase loads of the DCO decks, which become eight cells of their own. A seed
draws 1,312 FinFETs, the 1,192 of the seven blocks (the closed-loop deck's count) and 120 in the phase loads. The
seeds are fixed. CI runs seeds 1 to 3, and ``make mismatch`` runs seeds 1 to 10 through the same bench
(``-D mismatch_seeds=10``).

Each seed runs these transistor decks on its own netlist:

* The blocks bench's tuning sweep, every phase carrying its own load. It gives the least overlap of the adjacent
  bands that reach 3.0 to 4.0 GHz and, for each such pair, the mid step counted in narrow steps, taken as the mean
  of the mid steps at narrow 0 and 15 over the mean narrow step of the two bands.
* K_DCO after calibration at 3.0 and 4.0 GHz, found as the model bench finds it. The seed's fit file holds its
  sweep points and three points at the band nearest each end (fine 16 and 48 at G = 16, fine 48 at G = 24). The
  model's calibration runs on that fit, check runs are made at the codes that it lands on and added to the fit,
  and the calibration is repeated until the codes agree. K is then counted from the check runs as the logic
  counts it.
* The model bench's TDC phase run at the codes that the calibration locks on at N = 16, with the ring driving the
  TDC, the divider and the output buffer. The spread of the sixteen steps, (largest - smallest) / mean, is timed
  at half the supply, as the model bench times it.

The bench prints a line for each seed, then the worst over the seeds: the least overlap, the larger K_DCO error of
the two ends, the largest TDC spread, and the narrowest and widest step ratio. A seed that fails fails the bench.
Table 10d gives the ten seeds of ``make mismatch``.

.. include:: mismatch_seeds.rst

Table 10e sets the worst over the seeds beside the figures without mismatch at tt, which come from the clean-clone
CI run of commit d61d4e0. The overlap is its blocks bench's, and the step ratio is taken by the definition above
from that bench's band frequencies. K_DCO and the TDC spread come from its model bench, the spread from the TDC
phase run at the lock codes. On the tdc_steps bench, which times the steps at the samplers' threshold, that run
read a spread of 8.84 %.

.. table:: Table 10e. Worst over the seeds against no mismatch at tt (schematic)

   ============================================== ============= ============= ============= ==================
   Figure                                         No mismatch   Seeds 1 to 3  Seeds 1 to 10 Limit
   ============================================== ============= ============= ============= ==================
   Least overlap of adjacent bands (%)            31.75         32.21         31.06         20 or more
   K_DCO error after calibration, 3.0 GHz (%)     1.28          5.97          7.88          15 or less
   K_DCO error after calibration, 4.0 GHz (%)     4.14          7.57          11.39         15 or less
   TDC step spread near 4.0 GHz (%)               10.16         47.01         47.01         none
   Narrow steps per mid step                      9.81 to 10.34 9.87 to 10.29 9.85 to 10.49 9.6 to 10.3 (plan)
   ============================================== ============= ============= ============= ==================

Both rows hold on every seed. In CI the bench runs seeds 1 to 3, and in the clean-clone CI run of commit f03eb30 (2026-12-22) it read 32.21 % and 7.574 % and took 2,220 s of CPU. Its ``signoff sim`` run at tt of 2026-12-22
reads a least overlap of 32.21 % against 20 % or more and a K_DCO error of 7.57 % against 15 % or less, both from
the schematic, and took 2,213 s of CPU and 761 s of wall time, three seeds side by side with one ngspice process
each. An earlier run of the same seeds, before the change of item 18 of the DCO design failures, took 1,357 s and
468 s. The machine slowed in between, and the fine run of seed 1 at the low end read 41.8 s of analysis time in the
earlier run and 64.9 s in the later one. In the earlier run a seed cost 440 to 466 s of CPU: 288 to 304 s for its
tuning sweep, about 80 s for the fine and gain points, 26 to 54 s for its one round of check runs and 41 s for the
TDC phase run. The plan's 10 CPU-minutes for three seeds therefore cannot be met while each seed has a sweep of
its own. The ten seeds of ``make mismatch`` took 6,627 s of CPU and 2,534 s of wall time, with one or two rounds
of check runs a seed.

Mismatch moves each seed's bands as a whole. On seed 1, wide 3 serves 3.405 to 3.833 GHz against 3.497 to
3.928 GHz without mismatch, and both calibrations land on other codes than without mismatch. The least overlap
moves by -0.69 to +2.00 points over the ten seeds, and the step ratio stays within 9.85 to 10.49 against 9.81 to
10.34 without mismatch. The largest K_DCO error is that of seed 5 at 4.0 GHz, where the calibration kept G = 16
and the check runs at its codes (wide 4, mid 8, narrow 7) count K 11.39 % high, while the fine runs one narrow
code higher in the same band count it 6.24 % high. The TDC moves most. Its phases are formed by one-fin ramps and
one- and two-fin interpolators at L = 20 nm, and the spread of its steps rises from 10.16 % to 20.03 to 47.01 %
(TDC design failures, item 17). No row binds that spread.

The spread of the TDC's steps moves the loop. Table 10f gives the model's rows with each seed's TDC phases in
place of the nominal ones in the model bench's fit at tt (``tests/cases/dco_fit_tt.txt``, signoff sim of
2026-12-21), every other input unchanged (model, ``scripts/mismatch_loop.py`` on the ten seeds of ``make
mismatch``, 2026-12-22).

.. table:: Table 10f. Model rows at tt with each seed's TDC phases (model)

   ====== ======= ============ ============ ========= ========= ========== =========
   Seed   Spread  Bandwidth    Bandwidth    Peaking   Jitter    Quantized  Idle tone
          (%)     N = 12 (MHz) N = 16 (MHz) N = 16    lines     run (ps)   (dB)
                                            (dB)      (ps)
   ====== ======= ============ ============ ========= ========= ========== =========
   none   --      8.51         8.71         0.80      1.843     1.829      14.90
   1      29.82   8.09         8.53         0.92      1.850     1.848      15.03
   2      47.01   13.22        9.06         0.97      1.863     1.829      13.97
   3      41.00   12.68        7.93         0.86      1.870     1.850      14.65
   4      28.83   7.48         7.80         0.79      1.851     1.858      14.30
   5      35.07   8.88         8.75         0.91      1.856     1.829      11.58
   6      43.01   10.00        8.25         0.82      1.857     1.830      12.32
   7      41.34   7.49         8.06         0.85      1.857     1.849      14.88
   8      27.41   8.12         8.04         0.87      1.851     1.850      14.80
   9      20.03   9.39         8.62         0.83      1.846     1.831      13.87
   10     45.94   8.17         8.01         0.86      1.867     1.853      14.32
   Limit  --      6 to 10      6 to 10      under 2   under 5   5 or less  10 or less
   ====== ======= ============ ============ ========= ========= ========== =========

The jitter hardly moves, because the dither spreads each sample over a whole step and so averages the uneven
steps. The bandwidth at N = 12 does move. The detector's local gain is set by the steps around the lock point, and
on seeds 2 and 3 it reads 13.22 and 12.68 MHz against 6 to 10 MHz. No row of the specification draws mismatch for
the bandwidth, and the case is listed in ``signoff/pending`` (tdc-mismatch, design review R43).

