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
