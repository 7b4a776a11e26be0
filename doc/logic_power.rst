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

Table 5a gives the figures of one run of the power step on the routed layout of the ``make flow`` run of
2026-12-22, which routed with no violation but did not meet setup timing at either corner (``signoff/pending``).

.. table:: Table 5a. Power of the logic at 250 MHz (routed layout, make flow run of 2026-12-22, TT libraries, activity of the lock run)

   ================================================== ============= ==================================
   Figure                                             Value         Source
   ================================================== ============= ==================================
   Total power                                        7.32 mW       routed layout, make flow run
   Internal power                                     3.67 mW       routed layout, make flow run
   Switching power                                    3.65 mW       routed layout, make flow run
   Leakage power                                      0.0017 mW     routed layout, make flow run
   Nets annotated from the lock run                   1,425         routed layout, make flow run
   Signal nets                                        17,606        routed layout, make flow run
   Nets with propagated activity                      15,180        routed layout, make flow run
   Tie-cell nets at the default activity              876           routed layout, make flow run
   Clock-network nets                                 125           routed layout, make flow run
   Mean transitions per microsecond, annotated nets   17.8          routed layout, make flow run
   Mean transitions per microsecond, propagated nets  758           routed layout, make flow run
   ================================================== ============= ==================================

The total is above the budget of 1 mW at 250 MHz, and it is not yet a figure to judge the logic by. The propagated
nets switch 43 times as often as the annotated ones, about three transitions a reference cycle each, which the logic
cannot do at the register level. OpenSTA's propagation adds the transition densities of the inputs of every XOR
and adder cell, so the long adder chains of the datapath pile up activity, A gate-level simulation of the routed netlist, driven by the lock run's inputs from reset,
would annotate every net and has not been run.

The step is run as ``bash flow/power.sh ODB SDC OUTDIR`` after routing. The traced build of the logic took
42.5 CPU-s and the OpenROAD step 17.9 CPU-s in that run.
