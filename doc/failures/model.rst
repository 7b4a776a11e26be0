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
