10.1 Wire load
--------------

The design is not drawn, so the DCO, the block most sensitive to parasitics, is studied with raised wire loads in
place of a layout. Every local net of every block carries ``{cwire*cscale}``, 0.15 fF at the specification's load.
For the study the blocks, model and dco benches run at tt, ss and ff with cwire doubled to 0.3 fF on every local
net, and the blocks bench's tuning sweep runs once more with the load estimated for a drawn ring node on the ring's
eight nodes alone. ``make -j2 wire-study`` makes the runs and the tables. The runs take 120 CPU-minutes, and each
of the target's two lanes about 44 minutes of wall time on 8 cores (sums of the runs' own times in make wire-study,
2026-12-22). The specification's rows stay at its own wire load, and no row is judged on these runs.

Table 10a gives each figure at both loads, its margin to the limit, and how both moved. The range and the overlap
come from the blocks bench's tuning sweep, and K_DCO from the model bench's counts on the transistor DCO at the
codes that the calibration lands on. The DCO's power is the dco bench's at wide 3, mid 8, narrow 8, held to the
plan's block budget of 6 mW. The jitter lines come from the model fitted to the model bench's ISF, ``.noise``, dtc
and TDC runs at each load. The dtc span after the logic's trim and the header bias line are held to the project's
own rows.

.. include:: wire_study_table.rst
   :end-before: .. drawn-load

At 0.3 fF no row changes its verdict. The frequency at fixed codes fell by 0.08 to 0.14 % at tt and ss and by up to
0.16 % at ff (dco bench), about half a narrow step, which puts the effective capacitance of a ring node near 130 fF
at tt. A fixed wire load scales the mid and the narrow step alike, so the overlap has no cause to move, and its
change of -0.5 to +1.7 points lies within the scatter of the sweep's three-period readings, which moved single
bands' overlaps by -1.2 to +2.7 points between the two runs at tt. At tt, where the calibration landed on the same
codes, K_DCO moved by one count step (0.19 % of the target) or less. The errors after calibration moved by up to
2.8 points because the search landed one narrow code higher at ss and ff, and the calibration at 4.0 GHz took
G = 13 in place of 12 at ff. The DCO's power rose by 0.006 mW, and no jitter line moved by more than 0.061 ps.

The dtc moved most. At a fixed span code its span grew by 5.5 % at tt, 7.5 % at ss and 3.2 % at ff (model bench,
dtc runs at codes 7, 7 and 14), because each of its four code capacitors carries a wire load of its own that
switches with the code, against only about 16 fF of code capacitance. The best span codes moved down by up to two
codes and the logic's trim followed them, so its row holds. At ss the best code for N = 16 is now code 0, the end
of the trim's range, at +2.3 % (15.99 ps against a 15.63 ps step), and a drawn dtc would carry more than 0.3 fF on
each capacitor. At tt the trim at N = 12 ended on the second-nearest code (4.95 % against 5 %), the slip that the
logic bench also counts at the specification's load. The model bench's other rows hold at 0.3 fF except the idle
tone at tt, 13.01 dB against 10 dB (14.11 dB at 0.15 fF). The bandwidth at N = 12 at ff rose from 6.95 to 8.61 MHz,
more than the changes of K_DCO (+1.5 %) and of the dtc span account for, and the cause has not been looked into.

A drawn ring node would carry far more than 0.3 fF. The wire on ring node x0 is estimated from the devices on it in
the schematic and a routing length on the PDK's grid. The fin pitch is 27 nm (the model cards' fpitch) and the
contacted gate pitch 54 nm (the placement site of the kit's standard cells), and a row of 270 nm holds an NMOS and
a PMOS finger of three fins each, as in the kit's cells. Every device on x0 is drawn in fingers of three fins, and
a device at l=40n or 100n as two or five gates in series at the drawn 20 nm, so each finger takes one gate pitch
per 20 nm of length. The ring stages stack their NMOS and PMOS fingers in one column, as the kit's inverter does,
and the PMOS loads fill the PMOS halves of mirrored rows. The loads then take a block of 24 half-rows by 60 columns
(3.24 by 3.24 um), and each stage four rows of 77 columns (4.16 by 1.08 um). One M2 strap runs over every column on
x0, two over a stage's drain columns (one for the NMOS and one for the PMOS drains). M3 spines join the rows of
each block, and an M4 route of about 5 um joins stage 0, its loads and stage 1. The capacitance per micron is that
of the ASAP7 platform of the OpenROAD flow scripts (its layer RC settings, fitted there to extracted digital
designs), 0.1845 fF/um for M2, 0.1540 for M3 and 0.1894 for M4. Table 10b gives the estimate.

.. table:: Table 10b. Estimated wire on ring node x0, from the devices of ``spice/dco.sp``

   ======================== ================================= ====== ======= ===== =========== ======
   Part                     Devices                           Fins   Gate    Layer Length (um) C (fF)
                                                                     pitches
   ======================== ================================= ====== ======= ===== =========== ======
   Stage 0 drains           Nring0an/ap, Nlatch0an/ap,        464    157     M2    16.90       3.12
                            Nstart0an/ap, Nhold_x0
   Stage 1 and latch gates  Nring1an/ap, Nlatch0bn/bp,        466    158     M2    8.53        1.57
                            Nrest0an
   Fixed load               Nfix_x0                           2,349  783     M2    42.28       7.80
   Mid bank, l=100n         Nmid0_x0 to Nmid3_x0              300    510     M2    27.54       5.08
   Narrow bank, l=100n      Nnar0_x0 to Nnar3_x0              30     60      M2    3.24        0.60
   Fine cell                Nf29_x0                           256    86      M2    4.64        0.86
   Spines                   load block and both stage blocks  --     --      M3    5.40        0.83
   Route between blocks     stage 0, loads, stage 1           --     --      M4    5.00        0.95
   Total                                                      3,865  1,754   --    113.5       20.8
   ======================== ================================= ====== ======= ===== =========== ======

The sweep runs at 21 fF, which the corners scale to 25.2 fF at ss and 16.8 fF at ff. The load is placed on the
eight ring nodes alone, in a copy of the sign-off run's blocks netlist, and every other net stays at 0.15 fF. A
drawn restorer output is a short net, and the same 21 fF on every net stops the restorers (DCO design failures,
item 17). Table 10c gives the range and the overlap.

.. include:: wire_study_table.rst
   :start-after: .. drawn-load

At the drawn estimate the range ends fall by 7 to 19 % and still lie outside 3.0 to 4.0 GHz at every corner, and
the bands still overlap with no gap. The search lands one wide code higher at tt and ff and up to two higher at
ss, where 4.0 GHz takes the top wide code and the highest code lies 9.6 % above 4.0 GHz, short of the 10 % of
margin that the wide bank is to keep (Tumvane architecture, section 3). The least overlap at ff fell by 4.8 points,
at the pair of wide 3, mid 9 and 10. Eight-period readings of the three pairs with the least overlap at ff give
33.7 to 34.9 % (schematic, scratch run of the sweep's ``--measure`` on the same netlist, 2026-12-22), so the drop
is scatter of the sweep's three-period readings. The sweep took 41, 48 and 31 points at tt, ss and ff, against 35,
44 and 34 at 0.15 fF, and 1.3 to 1.6 times the CPU time.

The estimate leaves out the contacts and M1 inside each finger, because the platform's M1 figure is a placeholder.
The kit's own extracted inverters (INVx4 to INVx13) carry about 0.017 fF of such capacitance on their input net per
fin of gate, and at that rate the 5,175 gate fins on x0, counted per 20 nm of length, would add about 88 fF more.
No run covers that load. A 1/C law fitted to the highest code at both loads puts it at 2.45 to 2.65 GHz at ss (with
the 88 fF scaled by the corner or not) and 3.28 GHz at tt once they are added, below 4.0 GHz. That figure is an
extrapolation and not a run. The fixed load (``Nfix_x0`` to ``Nfix_xb3``) is 53 fF a node, so a drawn ring can give
up fixed load for up to that much wire at the same node capacitance, but not for the further 88 fF. A drawn ring
would therefore need its stages and fixed load sized again from an extracted layout. The crossings were not run at
either load.
