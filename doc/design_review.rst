=============================
Tumvane design review record
=============================

1. Plan review
==============

The architecture plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it and reported the faults below, each with its failing case. The plan was
fixed as stated and no limit was eased. Table 1 gives each finding in the project's terms, with the test or run
that covers it.

.. list-table:: Table 1. Findings of the plan review
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A count modulo N reads N/2 to 3N/2 cycles a reference cycle, so a fast probe aliases and the loop can lock
       at 2N x fref. A stopped ring reads N x fref.
     - blocks lock
     - The divider counts modulo 32 in search and calibration and modulo 2N in lock. The TDC samples the count and
       a copy taken half a cycle later, and the thermometer code picks the copy whose transition is farther away.
     - Count selection: the ``tdc_sweep`` bench sweeps the reference edge across a whole DCO cycle in 2 ps steps
       on transistors (``tests/cases/tdc_sweep_tt.txt``, 132 edges), and the logic test ``tdc_sweep`` finds the
       phase word monotone with no slipped cycle. Stopped ring, 2N x fref and cold start at ff with N = 12 belong
       to the sequencer's bench (pending row ``logic-sequencer``).
   * - R2
     - alpha sized on the proportional crossover gives 15 MHz of bandwidth on the sampled loop.
     - misses a row
     - alpha = 17 and rho = 0.3 at the 2 MHz K_DCO target, with exactly one reference cycle of latency (retiming on
       the falling edge of ckref, codes registered on the rising edge).
     - Logic test ``latency`` (exactly one cycle). The loop run also prints an inferred latency, which the free
       drift of the ring upset in the signoff run of 2026-12-20 (it printed 0). The bandwidth rows come with the
       model (pending).
   * - R3
     - The jitter budget used the noise bandwidth of the loop as first planned.
     - stretch row
     - Budget recomputed on the fixed loop.
     - Jitter row with the estimate by source (pending, model).
   * - R4
     - A 120 MHz narrow span against a 100 MHz mid step gives 16.7 % band overlap, and a gap at cscale 0.8.
     - misses a row
     - 10 MHz narrow step (150 MHz span), narrow and mid loads of the same device.
     - Rows band_overlap and range_gap at every corner (``blocks`` bench). The DCO bench prints one band pair's
       overlap.
   * - R5
     - A 4-bit gain with 25 % steps cannot keep K_DCO within +-10 %.
     - misses a row
     - gain[4:0], G used from 8 to 31, counts over 32 fine codes or more.
     - Rows kdco_low and kdco_high (pending, gain calibration).
   * - R6
     - A change of G moves the frequency at mid fine code by 64 MHz, so the loop closes near a fine rail.
     - blocks lock
     - A disabled gain column holds the load of mid fine code, and the narrow search is repeated after
       calibration.
     - The DCO bench prints the frequency at mid fine code at G = 8 and G = 31.
   * - R7
     - Starved ring phases of about 0.4 V leave the TSPC divider's clocked PMOS on, so the count fails at low wide
       codes.
     - blocks lock
     - Each phase is restored to full swing on vdd inside the DCO.
     - ``divider_ring`` bench: divider and TDC driven by the ring at its lowest wide code.
   * - R8
     - CI time does not close with kit flops in the TDC.
     - breaks CI
     - The project's own samplers, the second retiming stage in the logic, stepped sweeps, and the split loop run
       where a corner would take over 30 minutes.
     - Each bench prints its CPU time and the loop runs their FinFET counts and their cost estimate beside the
       measured cost. The whole transistor loop took about 58 CPU minutes at tt, so the split runs serve in its
       place at every corner (``loop`` bench). The tuning sweep covers only the bands that the band search can
       land in (``blocks`` bench). The CI script prints its wall time.

2. Second review of the plan
============================

A second reading of the plan and the specification found the cases in Table 2. None was simulated by the
reviewers.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - Failing case
     - Severity
     - Fix or state
     - Test or run that covers it
   * - S1
     - At integer N every reference edge samples the same ring phase, so the 31 ps TDC step acts as a dead zone
       and the phase wanders over a bin, about 9 ps rms against the 2.8 ps of the white-noise formula.
     - misses a row
     - Not built yet. The jitter estimate and the small-signal bandwidth must come from the quantized time-domain
       model with noise.
     - Pending row ``review-tdc-dead-zone``. The transistor loop run shows the wander: the phase error sits at 0
       to -2 eighths in lock.
   * - S2
     - Supply or temperature drift in lock walks the fine code to a rail, because the fine code covers only
       +-64 MHz.
     - blocks lock
     - Partly built. The header bias holds the ring current over supply, so a 5 % supply drop moves the
       frequency at the mid code by +13.8 MHz at tt (dco bench). Temperature is not held: 25 to 125 C moves it by
       +918 MHz at tt, about 7 C of the fine span. Compensating narrow and mid steps in lock are not built yet.
     - Pending row ``review-supply-drift``. The DCO bench prints the frequency change for a 5 % supply drop and for 125 C.
   * - S3
     - A phase restart two reference cycles after a change of M can read a count from before the divider's own
       wrap, a false 8 UI error at N = 12.
     - blocks lock
     - The logic waits 8 reference cycles (64 ring cycles or more) after reset and after any change of M.
     - Logic test ``modulus``: M from 32 to 2N, starting count swept over 0 to 31, N = 12 to 16, worst false
       error 0 eighths, and 64 eighths with a one-cycle wait.
