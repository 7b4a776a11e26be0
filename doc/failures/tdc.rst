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
