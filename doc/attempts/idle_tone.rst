================================
Idle tone of the noiseless loop
================================

The idle tone is read on the quantized loop with the dither on and every device noise off, as the largest line of
the ring's time error over its local median, and it must stay at or below 10 dB. The TDC samples the ring at a
delay of d/16 of a TDC step after the reference edge, where d is a pseudo-random dtc code of 4 bits, and the logic
takes d/16 of a step off the phase word (1/256 UI). The fine code leaves the loop filter with 5 fractional bits,
which a 1-1 MASH turns into 0 to 3 dithered fine cells. On the logic as it stands the line reads over the limit at
tt and at the slow crossing with fast passives.

Every figure below is from the loop model on the seven trial fits, whose dtc lines are made up (each span code's
span taken from the schematic dtc bench at the same corner), in runs of 2026-12-21. Figures marked "tone" come from
``tumvane_model tone --n 16 --dither on`` and give the line, its frequency and the integrated idle jitter (10 kHz
to 100 MHz). Figures marked "rows" come from ``tumvane_model rows``, which reads the idle tone at its own N. The
experiments were run on scratch copies of the logic and of the model, never on the product.

1. Cause
========

1.1 Experiments
---------------

The experiments took away one quantizer at a time. The exact detector hands the loop filter the phase error of the
reference edge with no quantization. The continuous fine code drives the ring from the filter's full output, with
no fine LSB and no MASH. The extra dither levels add a delay of k/(16 M) of a dtc code, k random in 0 to M-1, on top
of the dtc's own delay, and take it off the phase error exactly, so the dither has 16 M levels over one TDC step.
The table below gives the tone figures.

====================================================  ======================  ======================  ==============
Loop (tone, N = 16)                                   tt                      Slow, fast passives     Idle jitter
====================================================  ======================  ======================  ==============
Logic as it stands                                    11.81 dB at 1.411 MHz   13.66 dB at 25.61 MHz   1.544 / 1.456
Exact detector, MASH as it stands                     26.96 dB at 0.694 MHz   26.89 dB at 25.57 MHz   0.561 / 0.527
Dithered TDC, continuous fine code                    4.08 dB at 34.68 MHz    4.05 dB at 76.14 MHz    1.415 / 1.357
MASH over the filter's 16 fractional bits             11.30 dB at 1.415 MHz   not run                 1.544 / -
Same, exact detector                                  35.33 dB at 0.698 MHz   not run                 0.591 / -
Ideal 16-level dtc                                    11.32 dB at 1.411 MHz   not run                 1.539 / -
32 levels (M = 2)                                     4.24 dB at 37.44 MHz    4.39 dB at 51.22 MHz    1.534 / 1.458
64 levels (M = 4)                                     4.03 dB at 83.52 MHz    3.93 dB at 75.35 MHz    1.539 / 1.463
256 levels (M = 16)                                   3.79 dB at 72.14 MHz    3.72 dB at 45.65 MHz    1.537 / 1.464
Ideal dtc, 64 levels                                  3.91 dB at 27.48 MHz    not run                 1.537 / -
Ideal dtc, 256 levels                                 3.65 dB at 55.35 MHz    not run                 1.538 / -
====================================================  ======================  ======================  ==============

Idle jitter is in ps, at tt and then at the slow crossing with fast passives.

1.2 Reading
-----------

A subtractive dither of 16 levels leaves the detector's mean characteristic a staircase of 16 flat treads per TDC
step, each 1/256 UI wide (0.98 ps at 4.0 GHz). Inside a tread the mean error does not move with the ring phase, so a
loop whose fine code moves in whole quantized steps can hold a limit cycle across one tread. The line at tt fits
that reading: the mean fine code of the run is 33.997 LSB, 0.0028 LSB below a whole code, and at K_DCO = 2 MHz/LSB
the ring phase then drifts across a 1/256 UI tread at 256 x 0.0028 x 2 MHz = 1.43 MHz, against 1.41 MHz read. The
line stays with an ideal 16-level dtc, so the made-up dtc lines do not cause it.

A dither of 32 levels or more removes the line at both crossings and leaves the idle jitter unchanged, because the
treads then fall to 1/512 UI or less. A continuous fine code removes it as well, so the limit cycle needs both the
treads and the quantized fine code. The MASH alone is not the cause. With the exact detector it shows its own line
at the distance of the mean code from a whole LSB times fref (0.69 MHz at tt), which the TDC's dithered
quantization otherwise masks, and a wider MASH changes neither line.

2. Attempts in the logic
========================

The earlier attempts were run on the logic's revisions of 2026-12-21 on the same trial fits. Their record keeps
only the verdict (both lines over 10 dB) apart from the random whole LSB, whose figures it keeps. The table below
lists them with the attempts made after the cause was found.

===  ==========================================================  ===========================================================
No.  Change                                                      Result (model, trial fits with made-up dtc lines)
===  ==========================================================  ===========================================================
1    A random LSB at the input of the first or of the second     Both lines over 10 dB
     stage of the MASH
2    A MASH over the whole 16-bit fraction of the filter, with   Both lines over 10 dB
     a random LSB at its input
3    The low 13 or 15 bits of the second stage's input           Both lines over 10 dB
     replaced by random bits
4    A second generator mixed into the dtc code                  Both lines over 10 dB
5    A random fraction of up to half a fine LSB added to the     Both lines over 10 dB
     filter's output and taken off the next cycle
6    A random whole LSB added to the fine code and taken off     9.8 dB at tt, 12.5 dB at the slow crossing with fast
     the next cycle                                              passives, idle jitter at tt 1.54 to 1.78 ps
7    A random fraction on 16 levels over half a fine LSB added   Tone: 11.70 dB at tt, 15.27 dB at the slow crossing,
     to the filter's output and taken off the next cycle         idle jitter 1.567 and 1.479 ps
8    As 7, on 32 levels over one fine LSB                        Tone: 11.65 and 13.53 dB, 1.630 and 1.532 ps
9    As 7, on 64 levels over two fine LSBs                       Tone: 8.39 dB at 1.598 MHz and 10.07 dB, 1.878 and
                                                                 1.746 ps (22 % more jitter at tt)
10   The MASH's own phase error, (e2(n) - e2(n-1)) fine LSB      Tone at tt: 12.17, 13.38 and 11.33 dB for a delay of 0,
     cycles at 2 MHz/LSB, taken off the phase error              1 and 2 cycles
11   As 10, with the random fraction of 7 also taken off         Tone at tt: 12.48, 11.93 and 12.31 dB; on the fraction of
                                                                 8 with a delay of 1 cycle, 11.21 dB and 1.617 ps
===  ==========================================================  ===========================================================

Attempts 7 to 11 dither the ring phase itself through the fine code, by about two treads a sample for one fine
LSB. That dither stays in the ring's output, and none of these attempts brought both lines under 10 dB. Attempt 9 comes nearest and costs 22 % of idle jitter. Attempts 10 and 11 rest
on the calibrated K_DCO and on a one-cycle alignment in a scratch copy, which were not checked further. The logic
is left unchanged for the idle tone.

3. Circuit change that removes the line
=======================================

The line goes with a fifth dtc bit of half the present LSB, so that the dither has 32 levels over one TDC step.
This change is not made. The dtc gains one input and five devices, as the table below gives them, alongside the
present bits.

========  ===============================  =============================================================
Instance  Device                           Purpose
========  ===============================  =============================================================
Xdh       INVx1_ASAP7_75t_R, dh to dbh     input inverter of the new bit, as Xd0
Xeh       INVx1_ASAP7_75t_R, dbh to deh    second inverter, as Xe0
Nswh      pmos_lvt, x dbh ch, nfin=4       switch, half the fins of its capacitor as Nsw0
Nch       nmos_lvt, gate on ch, nfin=8     half an LSB (Nc0 is one LSB at 17 fins), set on the dtc bench
Nhh       pmos_lvt, ch deh vdd, nfin=1     holds the unused capacitor at vdd, as Nh0
Cw10      wire load on ch                  as Cw6
========  ===============================  =============================================================

The subcircuit becomes ``dtc ckref dh d0 d1 d2 d3 s0 s1 s2 s3 cks vdd vss``, dh being the new LSB. The span is then
(delay(31) - delay(0)) x 32/31 and the trim holds it at one TDC step as before. The logic follows with a 5-bit dtc
code, a phase word that takes off d/32 of a step (1/512 UI, one more fractional bit into the phase error), a
5-bit dither generator and one more output node of the co-simulation wrapper. The fit file's dtc_delay_s lines carry
32 delays, and the model reads 32 codes.

The model figures for the change come from rows with the fifth bit taken as ideal, exactly half a code of the
made-up dtc lines and taken off exactly, against the logic as it stands. The table below gives both.

====================  ================  ================  ===========  ==============  ===============  ===============  ===============
Fit                   Idle tone before  Idle tone after   Span error   Lock time       Bandwidth low /  Peaking low /    jitter_ps /
                      (dB at MHz)       (dB at MHz)       (%)          (us)            high (MHz)       high (dB)        jitter_total_ps
====================  ================  ================  ===========  ==============  ===============  ===============  ===============
tt                    11.63 at 1.415    3.91 at 30.77     0.40         13.7 / 13.8     8.82 / 9.06      0.83 / 0.83      1.775 / 1.766
ss                    6.00 at 98.72     3.75 at 10.36     3.32         13.8 / 13.8     8.67 / 7.03      0.86 / 0.91      1.626 / 1.661
ff                    8.03 at 67.33     4.24 at 28.89     3.78         16.5 / 16.5     7.71 / 8.95      0.89 / 0.80      1.819 / 1.766
Slow and cold         3.77 at 25.91     4.62 at 9.11      2.96         16.0 / 13.8     8.70 / 6.45      0.74 / 1.02      1.670 / 1.732
Fast, hot, low vdd    6.41 at 1.011     6.43 at 1.011     0.83         15.2 / 15.2     7.54 / 8.04      1.04 / 0.89      1.795 / 1.809
Slow, fast passives   15.72 at 12.28    7.82 at 24.56     1.79         17.4 / 15.4     7.75 / 7.51      0.86 / 0.90      1.684 / 1.692
Fast, slow passives   5.14 at 40.05     4.31 at 53.99     1.95         15.9 / 15.9     7.61 / 7.45      0.85 / 0.88      1.787 / 1.849
====================  ================  ================  ===========  ==============  ===============  ===============  ===============

Lock time is given before and after the change, and the other columns after it. Before the change jitter_ps and
jitter_total_ps read within 0.08 ps of the figures after it at every fit (1.776 and 1.777 ps at tt, 1.684 and
1.678 ps at the slow crossing with fast passives), the bandwidth within 1.0 MHz (largest at slow and cold, 7.43
MHz at 4.0 GHz before) and the peaking within 0.12 dB. Every bandwidth and peaking lies inside its row in both runs.

4. Not run
==========

No schematic run was made for the fifth bit, so its fins are the scaled values above and its delay step is not
measured. The figures after the change take the new bit as ideal. The tone experiments of section 1 were run at
N = 16 only, and a MASH over 11 fractional bits was built but not run.
