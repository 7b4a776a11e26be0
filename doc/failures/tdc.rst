TDC design failures
===================

1. Falling data taken earlier than rising data
----------------------------------------------

With minimum devices the sampler took a falling input 12 ps earlier than a rising one at tt and 18 ps earlier at
ss (schematic, aperture passes of the tdc bench, flip_rise_ps against flip_fall_ps). A falling input must charge
the master node through two series PMOS devices before the clock shuts the stack, while a rising input keeps
discharging it through an unclocked NMOS device. At ss every thermometer code then held five ones, and the
skew added directly to the count delay in the selection margin. The master PMOS pair was raised to 3 fins and the
middle stage to 3 fins, which brings the skew to 4 ps at tt and 2 ps at ss for 0.11 fF more on each input. The
bench judges the fraction as the logic decodes it (the single i with th(i) = 1 and th(i+1) = 0), so a code with
five ones still passes when its fraction is right.

2. Aperture search lost its bracket
-----------------------------------

The second pass of the aperture search at ss found no sampler that took the data, although the first pass had
placed the flip inside its range (schematic, tdc bench, ss). In the later passes all nine data edges fall within
2 ps, and their kick on the shared clock moves the flip point by about 1 ps. Each pass now spans 1.5 times the
bracket that it refines, with a quarter step of margin below it.

3. Failed measures voided the run
---------------------------------

The sign-off tool voids a run when a measure that other lines use fails, and the aperture passes timed every
output, including those that did not change at the second reference edge (schematic, tdc bench, tt under
signoff sim). Only outputs that changed are timed now.

4. Sweep reference set from an unsettled ring
---------------------------------------------

The first sweep run read a phase step of 33.2 eighths per reference edge in place of 32.06, monotone and
without a slip, but covering 21 ring cycles instead of one (schematic, tdc_sweep bench, tt, period taken
from 7 to 9 ns). The ring still ran 3 % slow there, while the bias settled, and was steady from about 10 ns.
The period is now taken from 12 ns and the reference starts at 14 ns, and the second run read 32.06 eighths
per edge over exactly one ring cycle.

5. Ring below the calibration window
------------------------------------

At ss and -40 C the lowest wide code runs the ring below 1.6 GHz, so the 16 cycles that the ring bench timed
from 12 ns did not fit in its first transient and the run stopped (schematic, divider_ring bench, ss at
-40 C). The bench now times 8 cycles, which fits a ring down to 1 GHz.
