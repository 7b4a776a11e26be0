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
