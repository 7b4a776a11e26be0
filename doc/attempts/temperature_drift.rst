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
