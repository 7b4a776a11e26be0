4.1 Power of the logic
----------------------

The power of tumvane_ctrl is read by OpenSTA in OpenROAD from the routed layout, with the switching activity of a
lock run of the logic bench. The run is the Verilated logic closed around the loop model at the typical fit
(dco_fit_tt), from a cold start at N = 16 with seed 1. It locks after 11.88 us (model), and the trace then covers
2,048 reference cycles (8.19 us) in lock, over which the lock flag stays asserted and the count is exactly
N x 2,048 ring cycles. The activity is taken over that window alone. Values are sampled once a reference cycle
after the falling edge, so a net that changes at both edges of one cycle counts one transition at most.

The power is read with the kit's TT libraries (0.70 V, 25 C) for every threshold flavour that the routed cells use,
because the power row of the specification is given at the typical corner. The parasitics are the flow's own
extraction of the routed layout (6_final.spef), and the placement estimate with the platform's wire RC is used only
where the flow has written none. The clock takes its activity from the SDC's clock on ckref (4,000 ps).

The routed netlist is flat and keeps the RTL's names only for some nets and for its flops, so the trace is renamed
onto pins before it is read. A net that carries an RTL signal's name is annotated at its driver pin, a flop, which
is named after its register bit, is annotated at its QN pin with the bit inverted, and the input ports are
annotated by name. Every other net gets its activity by OpenSTA's propagation from the annotated pins through the
cells' functions, except the tie-cell outputs, which get OpenSTA's default input activity (0.1 of the clock rate,
25 transitions per microsecond, duty 0.5).

Table 6 gives the figures of one run of the power step on a trial routed layout: the stock ORFS flow of
tumvane_ctrl on asap7 (synthesis at CORNER = WC, 4,000 ps clock on ckref), which routed but did not meet timing
at the slow corner.

.. table:: Table 6. Power of the logic at 250 MHz (routed layout, trial flow run, TT libraries, activity of the lock run)

   ================================================== ============= ==================================
   Figure                                             Value         Source
   ================================================== ============= ==================================
   Total power                                        7.59 mW       routed layout, trial flow run
   Internal power                                     3.82 mW       routed layout, trial flow run
   Switching power                                    3.77 mW       routed layout, trial flow run
   Leakage power                                      0.0016 mW     routed layout, trial flow run
   Nets annotated from the lock run                   1,425         routed layout, trial flow run
   Signal nets                                        17,047        routed layout, trial flow run
   Nets with propagated activity                      14,623        routed layout, trial flow run
   Tie-cell nets at the default activity              876           routed layout, trial flow run
   Clock-network nets                                 123           routed layout, trial flow run
   Mean transitions per microsecond, annotated nets   17.8          routed layout, trial flow run
   Mean transitions per microsecond, propagated nets  801           routed layout, trial flow run
   ================================================== ============= ==================================

The total is above the budget of 1 mW at 250 MHz, and it is not yet a figure to judge the logic by. The propagated
nets switch 45 times as often as the annotated ones, about 3.2 transitions a reference cycle each, which the logic
cannot do at the register level. OpenSTA's propagation adds the transition densities of the inputs of every XOR
and adder cell, so the long adder chains of the datapath pile up activity, and 94 % of the power is in
combinational cells. A gate-level simulation of the routed netlist, driven by the lock run's inputs from reset,
would annotate every net and has not been run. The figures of the flow's own routed layout, timed at both corners,
replace those of the trial layout when that layout exists.

The step is run as ``bash flow/power.sh ODB SDC OUTDIR`` after routing. The traced build of the logic takes
69 CPU-s from clean and its lock run 0.1 CPU-s, and the OpenROAD step 25 CPU-s (trial flow run).
