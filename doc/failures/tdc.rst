TDC design failures
===================

1. Falling data taken earlier than rising data
----------------------------------------------

The sampler takes a falling input about 12 ps earlier than a rising one at tt and 17 ps earlier at ss
(schematic, tdc bench, flip_rise_ps against flip_fall_ps). A falling input must charge the master node through
two series PMOS devices before the clock shuts the stack, while a rising input keeps discharging it through an
unclocked NMOS device. At ss the bench's exact thermometer check then failed on all eight edges, each code
holding five ones. The fraction is decoded as the logic decodes it (the single i with th(i) = 1 and
th(i+1) = 0), which depends only on the rising phases, and the bench now judges that fraction. The skew adds to
the count delay against the phase word, so it is counted in the selection margin.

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
