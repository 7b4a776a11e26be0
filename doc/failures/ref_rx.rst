Reference receiver design failures
==================================

1. Input-referred noise integrated past the stage bandwidth
-----------------------------------------------------------

The first jitter estimate integrated the input-referred noise of the receiver biased at its trip point from
1 kHz to 100 GHz and read 1.9 mV rms, or 136 fs (schematic, ``signoff sim ... ref_rx --corner tt``). Above
the bandwidth of the input stage its gain falls below one, so the input-referred density rises without
limit and the integral is set by the upper frequency. The integral now stops at 10 GHz, the noise
bandwidth of the 50 ps input edge, and reads 0.50 mV and 36 fs, close to the hand figure of 5.6 nV/rtHz
over that band.

2. Output noise divided by the slew at the same node
----------------------------------------------------

A second estimate divided the noise at the input-stage output by the slew at that node and read 5.7 mV
and 119 fs (schematic, same run). At the trip point the DC gain of the stage amplifies the source resistor
and the flicker noise by about ten, but this slow noise only moves the trip point, so it must be divided
by the input slew and not by the output slew. The bench keeps the input-referred estimate of note 1.

3. Maximum time step of the transient
-------------------------------------

The bench first ran at a 5 ps maximum step. At that step the inverter delay bench of the sizing tables,
with the same kit models, stopped with a time step too small in 6 of its 32 runs, and at 10 ps one run
settled on an output node at 10.5 V (schematic, ``python3 scripts/make_tables.py --corner tt``). Neither
happened at 2 ps or below, so this bench and the output buffer bench now run at 2 ps, which costs under a
second here.

4. Noise copy held at its trip point during the transient
---------------------------------------------------------

At ss the bench took 27 s of analysis time against 1.1 s at tt (schematic, ``signoff sim ... ref_rx
--corner ss``). The second receiver, kept for the noise run, sat at its trip point through the transient,
where its two high-gain stages needed 20 Newton iterations a time point and 2,975 of 17,182 time points
were rejected. Its source now sits at 0 V during the transient and is moved to the trip point only for the
noise run, which brings ss to 1.2 s with the same figures.
