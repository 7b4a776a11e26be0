Divider design failures
=======================

1. Operating point of the counter
---------------------------------

The first divider bench stopped before its transient, because the operating point found a singular matrix and
gmin and source stepping both failed (schematic, scratch run of the divider bench at tt). The dynamic nodes of
the TSPC flip-flops and the outputs of the pass-gate multiplexers have no DC path in some clock states, and the
OSDI BSIM-CMG devices add no conductance across an off channel. Every bench of the divider now starts its
transient from zero with `uic`, which is also how the ring starts in the loop deck.

2. Timestep collapse in the transient
-------------------------------------

At ff the divider bench stopped at 1.27 ns with a timestep of 6e-24 s on node ck (schematic, divider bench,
ff, 5 ps maximum step). The same collapse came back on the ring decks (divider_ring and tdc_sweep at tt, at 4.6
and 5.2 ns, during the ring start), each time blamed on a quiet clock input and preceded by singular-matrix
warnings on internal nodes of the OSDI FinFETs. Damping trap with `xmu=0.4`, a tighter reltol or gear each
cured one deck and broke another, while a 2 ps maximum step with `xmu=0.4` passed every case that had failed.
The benches now hold the step to 2 ps or less and set `.option klu xmu=0.4` in the netlist, because `reset`
drops options given in the control block. The divider bench also puts 1 fF of driver drain on ck and ckh.

3. Modulus taken at once
------------------------

The terminal count is a superset test (the next count covers every bit of md) in place of a comparator and a
modulus register, to stay near 240 FinFETs. The test is exact for a count that rises from zero, but a new md
takes effect at the first count that meets it, not at the wrap. In the divider bench the switch from 32 to 24 at
count 5 gives a cycle of 24 at once (schematic, divider bench, tt, ss and ff). The count settles to the new
modulus within one cycle of it, which is no later than a registered modulus would, and the logic waits eight
reference cycles after a change, more than one wrap at M = 32, so no register was added.

4. Counter clock on p0
----------------------

The counter's six flip-flops and five copy latches put 41 clock fins on p0, so that p0 carried about 49 fins
against 4 on most phases and lagged them by 5 to 6 ps, a third of a step of the 16-phase TDC (design review R12).
The counter is now clocked through two inverters from p0 and two alike from p4, which leave 2 fins on each
phase, and the TDC carries on each of the other six phases a dummy inverter with the input of the divider's
buffer and the output buffer together. In the ring part of the tdc bench at tt the eight ring steps read 29.7 to
32.1 ps against 31.23 ps. A copy of that run with the divider and the output buffer replaced by the same dummy
on p0 and p4 read every step within 0.04 ps of it (schematic, tdc bench and its scratch copy, 2026-12-21), so
the spread that remains comes from the ring at those codes, not from its loads. The count now follows p0 by
29.6 ps (schematic, tdc_sweep bench, tt, 2026-12-21).
