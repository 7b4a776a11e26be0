dtc design failures
===================

1. Code capacitors that followed the delay node
-----------------------------------------------

The first dither loads were varactors with their gate on the delay node and their channel on the outputs of the
code inverters. With 1,080 fins of varactor the span was 1.9 to 9.0 ps at ff, against about 20 ps planned
(schematic, scratch span sweep at ff, 2026-12-21). The node falls in about 20 ps, while a kit inverter holds its
output through several kilohms, so the channel followed the gate and the varactor added little charge. Each bit
is now a PMOS switch in series with a gate capacitor to ground, and the next sweep gave 25 to 46 ps for 720 fins
of capacitor, which set the sizes.

2. Span trim on the receiver's threshold
----------------------------------------

The fine half of a first span trim added NMOS legs to the receiver, to lower its threshold so that the node
fell further before cks rose. At the highest footer current the four fine codes gave 5.81, 5.65, 5.75 and 5.83
ps, neither monotonic nor proportional (schematic, scratch span sweep at tt, 2026-12-21). The trim is now the
footer conductance alone. Over the corners the span at a fixed code moves about 1.3 times, so a trim linear in
conductance covers the 1.33 of the two frequencies and the corners with steps of 8 % or less.

3. Unused capacitors left floating
----------------------------------

With its switch off, a code capacitor had no path to a rail, and the transient at slow and cold stopped on a
singular matrix at two span codes (schematic, scratch span sweep at ss, -40 C, 2026-12-21). Each capacitor now
has a 1-fin hold device.

4. Code change that clocked the TDC
-----------------------------------

The hold devices first pulled an unused capacitor to ground. At ss every change of the code from 0 to 15 joined
the empty capacitors to the precharged node, which dipped below the receiver's threshold and gave cks a rising
edge in the low half of ckref, so the samplers would have been clocked a second time (schematic, dtc bench, ss,
``signoff sim`` of 2026-12-21, every span read negative). The hold devices are now PMOS devices to vdd, driven
from a second kit inverter on each code bit, so a joined capacitor is already at the node's level. The bench
counts such edges as ``dtc_glitches``, and every corner and crossing now reads 0.

5. Low bits heavier than binary
-------------------------------

With capacitors of 19, 38, 76 and 152 fins the steps were 1.48, 2.82, 5.43 and 10.1 ps at tt, so the LSB was 17 %
heavy and the step from code 7 to 8 only 0.37 ps; DNL was 0.80 LSB (schematic, scratch run of the dtc bench,
tt, 2026-12-21). Each bit carries a fixed part (its hold device's drain and the wire) that matters most on the
smallest capacitor. The capacitors are now 17, 35, 73 and 156 fins, and DNL reads 0.08 to 0.23 LSB at every
corner and crossing (schematic, dtc bench, ``signoff sim`` runs of 2026-12-21).

6. Bench codes taken one off
----------------------------

At ss the bench read the same delay for pairs of cycles and an INL of 14 LSB, while tt was clean (schematic, dtc
bench, ss, ``signoff sim`` of 2026-12-21). A B source gave 2 - 1e-12 for the cycle index 2, and a bare floor
picked the previous code. Every floor in the code sources now takes an offset of 0.5.

7. Time step of the dtc bench
-----------------------------

A 20 ps maximum step stopped at the first reference edge with a timestep of 2.5e-23 s on the receiver's input,
and a 5 ps step at the second edge. At 2 ps the spans read 0.9 to 1.4 % below a 1 ps run,
while 1 ps and 0.5 ps agreed within 0.5 % (schematic, scratch span sweeps at tt, 2026-12-21). The bench runs
at 1 ps. To keep it near 1.5 CPU-min it shortens the reference's halves to 0.3 and 0.8 ns, and the ff
figures came out the same as with 1.4 ns cycles.
