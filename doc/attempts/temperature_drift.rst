=====================================
Temperature drift at fixed codes
=====================================

The frequency at fixed codes (wide 3, mid 8, narrow 8, fine 32, gain 16) must move by about +-2 % or less from
25 C to -40 C and to 125 C at each process corner, so that tracking in lock covers the temperature range. The
header bias is a beta multiplier, close to PTAT through an ideal resistor, and with it the drift is -14.9 % and
+26.1 % at tt, -15.8 % and +26.3 % at ss, and -14.5 % and +23.1 % at ff (schematic, dco_drift bench,
2026-12-21).

Attempt 1
=========

The replica was fed wholly from a Vgs/R loop (40 kohm, mirrored into 650 fins), a CTAT current, in a scratch
copy of header_bias. The drift at fixed codes was +0.8 % and +0.4 % at tt, but -5.9 % and +6.0 % at ss and +3.5 %
and -3.5 % at ff, the 25 C frequency at those codes spread from 2.81 to 4.70 GHz over the corners, and the bias
drew 0.24 mW at ff against its 0.2 mW budget (schematic, scratch runs of the dco_drift bench, 2026-12-21). It was
not kept. A PTAT and a CTAT share summed in the replica, and the fixed load of device capacitance, are not yet
tried.

Attempt 2
=========

The replica was fed from two shares summed at vbd, in a scratch copy of header_bias. The beta multiplier, scaled
back to 6.5 uA a branch (10 kOhm), gave the PTAT share through 28 fins, and a Vgs/R loop of nmos_lvt at 8 uA
(35 kOhm) gave the CTAT share through 500 fins. The CTAT share is copied by a PMOS mirror into an NMOS diode whose
drain sits near vbd. Mirrored straight from the loop's gate node, whose drain sits 0.2 V higher, the share rose
6.1 % from 25 to 125 C at ss and fell 4.2 % at ff (schematic, scratch operating-point runs, 2026-12-21). The
weights were set for the least drift at tt and then read at ss and ff.

The figures of attempt 2 are given in the table below (schematic, scratch runs of the dco_drift, header_bias_noise
and header_bias benches, 2026-12-21). The noise is the relative header current noise at 0.7 MHz.

======  ===============  ==================  ===================  =====================  ==========
Corner  f at 25 C (GHz)  Drift to -40 C (%)  Drift to 125 C (%)   Noise (1/sqrt(Hz))     Power (mW)
======  ===============  ==================  ===================  =====================  ==========
tt      3.592            +0.91               +0.91                1.91e-8                not run
ss      3.034            -0.71               +3.03                not run                not run
ff      4.234            +1.28               -0.25                2.19e-8                0.189
======  ===============  ==================  ===================  =====================  ==========

It was not kept, because ss misses the limit at 125 C. Runs of the same deck with an ideal replica current (157.5,
127.9 and 201.6 uA) showed that the ring moves +1.6, +3.5 and +0.3 % at 125 C at tt, ss and ff at a fixed replica
current, so no bias with one temperature coefficient holds ss and ff together. Most of that spread came from the
replica. Its pmos_lvt cascode held the replica drain at 0.51 to 0.57 V against a ring supply of 0.42 to 0.46 V,
and with the header at the ring supply the header-to-replica current ratio rose 10.3, 14.8 and 7.4 % from 25 to
125 C (schematic, scratch runs of the dco_drift deck and scratch operating-point runs, 2026-12-21).

Attempt 3
=========

The cascode of the replica was changed to pmos_slvt, which holds the replica drain at 0.46 to 0.54 V. The ratio
then rose 5.4, 5.8 and 4.7 %, and at a fixed replica current the ring moved -0.5 and +0.1 % at 125 C at tt and ss
(same kind of scratch runs). The weights were set again for the least drift at tt, 42 fins of PTAT share (36 uA)
and 490 fins of CTAT share (127 uA). A first version started the Vgs/R loop with an always-on pmos_rvt, which fed
0.6 to 3.3 uA into the loop's sensing device. In the version kept, one fin of the beta multiplier's PMOS mirror
(0.2 to 0.7 uA) starts the loop and stops with it when disabled. The bias has 35 FinFETs with its two kit
inverters, against 24 before.

The figures of the kept version of attempt 3 are given in the table below (schematic, scratch runs of the
dco_drift, header_bias_noise and header_bias benches, 2026-12-21). Power is read by the header_bias bench at each
corner's own temperature.

======  ===============  ==================  ===================  =====================  ==========
Corner  f at 25 C (GHz)  Drift to -40 C (%)  Drift to 125 C (%)   Noise (1/sqrt(Hz))     Power (mW)
======  ===============  ==================  ===================  =====================  ==========
tt      3.586            +0.98               +0.20                1.90e-8                0.144
ss      2.977            +0.56               +1.11                1.73e-8                0.115
ff      4.243            +0.91               -0.19 (see below)    2.20e-8                0.188
======  ===============  ==================  ===================  =====================  ==========

At ff and 125 C the dco_drift bench read no frequency. Its operating point put the ring in the common-mode latch,
with x0 and xb0 at 0.03 V and x1 and xb1 at 0.31 V, and the hold before release did not pull the ring out of it,
because the 4-fin supply pull-down cannot hold vr against a header of about 2.4 mA. The ring stayed latched with
a 6 fF kick too. The -0.19 % was read in a scratch copy of the same deck that starts from a nodeset of 0.2 V on
the ring nodes, against 4.243 GHz at 25 C in the same deck. The latch is a state of the dco, not of this bias.
With today's bias at ff and 125 C a nodeset into the same state also leaves the ring latched for the whole run
(schematic, scratch runs of the dco_drift deck, 2026-12-21). The first version of this attempt started in the
bench at ff and read +0.84 and +0.02 %, with +0.86 and +0.45 % at tt and +0.39 and +1.34 % at ss (schematic,
scratch runs of the dco_drift bench). With the start window of the dco (DCO design failures, item 15) the same
deck started at every temperature and read +1.03 and +0.10 % at tt, +0.60 and +1.03 % at ss and +0.88 and
-0.31 % at ff, at 3.582, 2.972 and 4.239 GHz at 25 C (schematic, scratch runs of the dco_drift deck with that
dco, 2026-12-21).

With the bypass closed, vbp settles within 1 mV 398, 792 and 225 ns after enable at tt, ss and ff, against 423,
1,288 and 263 ns with today's bias. The header gate-source voltage is 352, 340 and 366 mV (353, 423 and 352 mV
today), and the supply step from 0.700 to 0.665 V moves it by -0.7, +1.3 and -0.9 mV (+0.1, +11.8 and -1.1 mV
today). The off gate drive is unchanged (schematic, header_bias bench, 2026-12-21). Attempt 3 meets +-2 % at the
three corners. The fixed load of device capacitance was not tried.

Attempt 3 is kept, with the start window in the dco. The dco_drift bench on the merged circuits reads +1.02 and
+0.10 % at tt, +0.60 and +1.03 % at ss and +0.88 and -0.31 % at ff, at 3.582, 2.972 and 4.239 GHz at 25 C
(schematic, dco_drift bench through signoff sim at each corner, 2026-12-21). Because the bias no longer rises with
temperature, the hot ss corner now runs about 20 % lower than with the PTAT bias and the cold ff corner about 15 %
higher: at ss the search needs wide codes 3 to 7, the blocks bench's highest code reads 4.426 GHz and the
dco_ends bench, with every code line high, 4.582 GHz (schematic, 2026-12-21).
