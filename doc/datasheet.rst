==========================================
Tumvane all-digital PLL: datasheet (draft)
==========================================

1. Design
=========

Tumvane is an integer-N all-digital PLL for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz
reference by N = 12 to 16 to give 3.0 to 4.0 GHz from one 0.7 V supply (0.665 to 0.735 V) over -40 to 125 C, on
the ASAP7 predictive FinFET models. The oscillator is a four-stage pseudo-differential ring whose eight phases are
also the fine part of the time-to-digital converter (TDC). A TSPC divider counts ring cycles, and the TDC samples
the count, its half-cycle copy and the eight phases on each reference edge. The logic retimes the samples on the
falling edge of the reference, forms the phase word, filters the wrapped phase error and drives the oscillator's
codes on the next rising edge, so the loop has exactly one reference cycle of latency.

2. Tuning hierarchy
===================

The ring keeps the three coarse steps, the dithered fine code and the K_DCO calibration of the LC oscillator in
*A Small-Area Solenoid Inductor Based Digitally Controlled Oscillator* (Section III and Table 1). Table 1 sets the
two side by side.

.. table:: Table 1. Tuning steps of the LC original and of the ring

   ======== ================================= ==================== ================================================ ============ ===================
   Step     LC original (control, Table 1)    LC range / step      Ring (this design)                               Code         Target step
   ======== ================================= ==================== ================================================ ============ ===================
   Wide     active inductor, FCONT            2.2 GHz / 1.1 GHz    PMOS header bank biased by header_bias           wide[2:0]    15 %
   Mid      MIM capacitor bank, CAPS<9:0>     1.2 GHz / 1.2 MHz    switched MOS-capacitor bank                      mid[3:0]     3 % (100 MHz)
   Narrow   active inductor, DCONT<9:0>       2.7 MHz / 2.6 kHz    switched loads of the mid bank's device          narrow[3:0]  10 MHz
   Fine     active capacitor, CDTW<63:0>      294 kHz / 4.6 kHz    switched loads, G unit loads per LSB             fine[5:0]    2 MHz (K_DCO)
   Dither   3rd-order MASH on FDTW<4:0>       4.6 kHz / 0.14 kHz   1-1 MASH at the reference, 3 dithered cells      dith[2:0]    1/32 LSB
   Gain     gain control cells, GCONT<9:0>    sets K_DCO           gain columns of the fine matrix                  gain[4:0]    G = 8 to 31
   ======== ================================= ==================== ================================================ ============ ===================

Table 2 gives what changed in carrying the hierarchy over, and why.

.. table:: Table 2. Changes from the LC original

   ================================ ==================================================================================
   Change                           Reason
   ================================ ==================================================================================
   Wide step by supply current      ASAP7 has no inductor. A ring's frequency follows its stage current, so the wide
                                    step moves the header's current instead of an active inductor's value.
   MOS capacitors for the mid bank  The kit's ideal capacitors spread by +-20 % over corners and have no MIM device, and
                                    narrow and mid steps of one device keep their ratio, so the band overlap tracks.
   Narrow step of the mid device    In the LC original the narrow step is an active inductor. Here a narrow step of the
                                    mid bank's own device keeps 1.5 mid steps of span at every corner.
   Fine x gain matrix               The gain columns are binary (G = gain[4:0]) and each switches its own copy of the
                                    binary fine loads, so K_DCO = G x K_unit. The decode sits in the logic, so the
                                    oscillator holds only kit inverters and loads.
   First-order MASH at fref         The loop runs at 250 MHz, so a 1-1 MASH on 5 fractional bits with three dithered
                                    cells gives 1/32 LSB with little dither noise at 4 GHz.
   Restorers on every phase         The ring runs from the header's starved supply, so the phases are restored to
                                    full swing before the divider, the TDC and the output buffer.
   ================================ ==================================================================================
