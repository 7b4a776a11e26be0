=============================
Tumvane design review record
=============================

1. Plan review
==============

The architecture plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below, each with its failing case. The plan was
fixed as stated and no limit was eased. Table 1 gives each finding in the project's terms, with the test or run
that covers it and its state.

.. table:: Table 1. Findings of the plan review

   ==== ============================================================ ============ ============================================================ ============================================================
   ID   Failing case                                                 Severity     Fix                                                          Test or run that covers it
   ==== ============================================================ ============ ============================================================ ============================================================
   R1   A count modulo N reads N/2 to 3N/2 cycles a reference cycle,  blocks lock  The divider counts modulo 32 in search and calibration and   Count selection: ``tdc_sweep`` run (the reference edge swept
        so a fast probe aliases and the loop can lock at 2N x fref;               modulo 2N in lock. The TDC samples the count and a copy      across a whole DCO cycle in 2 ps steps on transistors) and
        a stopped ring reads N x fref                                             taken half a cycle later, and the thermometer code picks     the logic test ``phase_word_real_samples`` on its samples.
                                                                                  the copy whose transition is farthest away.                  Stopped ring, 2N x fref and cold start at ff with N = 12 are
                                                                                                                                               logic-bench cases of the sequencer (pending row
                                                                                                                                               ``logic-sequencer``).
   R2   alpha sized on the proportional crossover gives 15 MHz       misses a row alpha = 17, rho = 0.3 at the 2 MHz K_DCO target, exactly one  Logic test ``latency_one_cycle``; the loop run prints the
        bandwidth on the sampled loop                                             reference cycle of latency (retiming on the falling edge of   latency it sees. Bandwidth rows come with the model
                                                                                  ckref, codes registered on the rising edge).                  (pending).
   R3   The jitter budget used a noise bandwidth of an earlier loop  stretch row  Budget recomputed on the fixed loop.                          Jitter row with the estimate by source (pending, model).
   R4   Narrow span of 120 MHz against a 100 MHz mid step gives      misses a row Narrow step 10 MHz (150 MHz span), narrow and mid loads of   Rows band_overlap and range_gap at every corner (``blocks``
        16.7 % overlap, and a gap at cscale 0.8                                   the same device.                                             bench); the DCO bench prints a band pair's overlap.
   R5   A 4-bit gain with 25 % steps cannot keep K_DCO in +-10 %     misses a row gain[4:0], G used from 8 to 31, counts over 32 codes or more. Rows kdco_low and kdco_high (pending, gain calibration).
   R6   A change of G moves the frequency at mid fine code by 64 MHz blocks lock  A disabled gain column holds the load of mid fine code; the   The DCO bench prints the frequency at mid fine code at the
                                                                                  narrow search is repeated after calibration.                 least and greatest G.
   R7   Starved ring phases at about 0.4 V leave the TSPC divider's  blocks lock  Each phase is restored to full swing on vdd inside the DCO.  ``divider_ring`` bench: divider and TDC driven by the ring at
        clocked PMOS on, so the count fails at low wide codes                                                                                  its lowest wide code.
   R8   CI time does not close with kit flops in the TDC             breaks CI    Own samplers, second retiming stage in the logic, 5 ps step, Each bench prints its CPU time and the loop run its FinFET
                                                                                  split loop run where a corner would take over 30 minutes.     count; CI wall time is printed by the CI script.
   ==== ============================================================ ============ ============================================================ ============================================================

2. Second review of the plan
============================

A second reading of the plan and the specification found the cases in Table 2. None was simulated by the
reviewers.

.. table:: Table 2. Cases of the second review

   ==== ============================================================ ============ ============================================================ ============================================================
   ID   Failing case                                                 Severity     Fix or state                                                 Test or run that covers it
   ==== ============================================================ ============ ============================================================ ============================================================
   S1   At integer N every reference edge samples the same ring      misses a row Not built yet. The jitter estimate must come from the        Pending row ``review-tdc-dead-zone``.
        phase, so the 31 ps TDC step acts as a dead zone and the                  quantized time-domain model with noise, not from the white
        phase wanders over a bin (about 9 ps rms)                                 formula.
   S2   Supply or temperature drift in lock walks the fine code to   blocks lock  Not built yet. Before fine nears a rail the sequencer steps   Pending row ``review-supply-drift``.
        a rail (+-64 MHz of fine span against about 1 % of frequency              narrow with a compensating fine change. The DCO bench prints
        for 1 % of supply)                                                        the frequency change for a 5 % supply drop.
   S3   A restart two reference cycles after a change of M can read  blocks lock  The logic waits 8 reference cycles (64 ring cycles or more)   Logic test ``modulus_change_start_sweep``: M from 32 to 2N,
        a count before the divider's own wrap, a false 8 UI error                 after any change of M before the phase restart.              starting count swept over 0 to 31, N = 12 to 16.
   ==== ============================================================ ============ ============================================================ ============================================================
