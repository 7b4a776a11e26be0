Logic design failures
=====================

1. Co-simulation outputs past the 32nd bit
------------------------------------------

The first co-simulation wrapper drove all 63 outputs through one vector. In the ngspice smoke deck at 100 ns
(RTL in d_cosim, Icarus) only the first 31 output nodes carried the right bits and the rest read bits of the
low word again, because the Icarus shim of d_cosim keeps one 32-bit word per port. The outputs are now split
over two ports of 32 and 31 bits, with the XSPICE node list unchanged, and the same deck reads all 63 nodes
correctly during and after reset.

2. Bubble correction by majority vote
-------------------------------------

A three-tap majority filter on the thermometer code decoded 4,032 of 24,192 phase_detect cases one eighth
off (RTL, Icarus, tests/logic/run.sh). A single wrong bit two phases beyond the end of the run of ones is
filled in by the filter, which moves the end of the run. A code that is not one run is now decoded to the
nearest ideal code, and every case passes.

3. Register writes lost in the reset synchroniser
-------------------------------------------------

The modulus bench first reported false phase errors of 112 eighths after the restart (RTL, Icarus,
tests/logic/run.sh). Its writes of N came in the two cycles in which the reset synchroniser still held the
register file, so N stayed at its reset value of 14 while the ring ran at another N. The benches now wait two
ckref edges after reset release, and the co-simulation wrapper starts its preset writes from the first edge
out of the synchroniser.

4. Co-simulation outputs at zero before the first clock edge
------------------------------------------------------------

In the ngspice smoke deck (RTL in d_cosim, Icarus) every code read 0 until the first ckref edge at 1 ns, and
with the loop deck's preset codes that would stop the ring at the start. The reset edge at time zero raced the
flops' sensitivity and was missed, and the values settled at time zero are not passed to ngspice. The wrapper
now asserts its own reset 1 ps after time zero, and the presets are the register reset values, so the drive
outputs carry the preset codes from about 20 ps.

5. One nanosecond of output delay in d_cosim
--------------------------------------------

The first smoke deck showed the codes changing 1 ns after the ckref edge (RTL in d_cosim, Icarus), because
d_cosim delays its outputs by 1 ns unless the model card sets `delay`. That would add a quarter reference cycle
to the loop latency. With `delay=1e-12` the fine code crosses mid-supply 14.5 ps after the ckref edge, of which
the dac_bridge edge is 10 ps.

6. Calibration target lost in a four-bit shift
----------------------------------------------

The first cold start on the behavioural oscillator at tt chose G = 8 at N = 12, 14 and 16 and raised the
calibration flag, with K_DCO at 0.76 MHz/LSB against 2 MHz/LSB (RTL and model, Icarus, coldstart bench). The
target slope is K x 16 W x (DTW2 - DTW1) / fref, formed by a left shift of log2 W + 4 + 5 = 16 bits, and that sum
was taken in four bits, so the shift was 0 and the target read 0 counts. The sum is now five bits wide, and the
same run chooses G = 16 (2.000 MHz/LSB) at tt, 21 at ss and 12 or 13 at ff and hot.

7. Band search ending at the bottom of the mid range
----------------------------------------------------

With the wide search probing at mid code 0, it kept the highest wide code whose lowest band lay under N x fref,
and the mid search then ended at mid code 0 or 1 in every cold start at tt, ss and ff (RTL and model, Icarus,
coldstart bench). That leaves almost no mid steps for tracking downward in lock. The wide search now probes at
mid code 5 and the mid search at narrow code 3, which puts the search's end at mid codes 5 to 8 and narrow codes 3
to 11 in the same runs. A probe is still never more than one wide or mid step above a code already counted at or
below N x fref, and the highest probe at ff and hot is 4.40 GHz against the 8 GHz at which a count modulo 32
aliases.

8. Bubble correction evaluated on a stale sample in Icarus
----------------------------------------------------------

When the bubble correction was first widened to 16 phases with the system function `$countones` inside an
`always_comb` block, Icarus 13 decoded the first sample after reset with a distance of 11 instead of 1 and flagged
a valid code as invalid in 9 of 81,380 phase_detect cases (RTL, Icarus, tests/logic/run.sh). The block was not
re-evaluated when the retimed sample changed. The count of ones is now a function over the bits, as in the 8-phase
decoder, and every case passes in Icarus and Verilator lint.
