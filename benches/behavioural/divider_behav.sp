* ============================================================================
* divider_behav.sp   Behavioural modulus counter for loop runs
* ============================================================================

.subckt divider_behav ck ckh md0 md1 md2 md3 md4 rst cnt0 cnt1 cnt2 cnt3 cnt4
+ cnth0 cnth1 cnth2 cnth3 cnth4 ckdiv vdd vss

* XSPICE parts default to 1 ns delays, far longer than a DCO cycle, so every one is set here.
.model bin   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bout  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
.model flop  d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p
.model mreg  d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0
.model gand  d_and  rise_delay=1p fall_delay=1p
.model gor   d_or   rise_delay=1p fall_delay=1p
.model gnor  d_nor  rise_delay=1p fall_delay=1p
.model gxor  d_xor  rise_delay=1p fall_delay=1p
.model gxnor d_xnor rise_delay=1p fall_delay=1p
.model ginv  d_inverter rise_delay=1p fall_delay=1p

* inputs
Ain [ck ckh md0 md1 md2 md3 md4 rst] [dck dckh dmd0 dmd1 dmd2 dmd3 dmd4 drst] bin

* increment
Ainc0  dc0 dinc0 ginv
Ainc1  [dc1 dc0] dinc1 gxor
Acy2   [dc1 dc0] dcy2 gand
Ainc2  [dc2 dcy2] dinc2 gxor
Acy3   [dc2 dcy2] dcy3 gand
Ainc3  [dc3 dcy3] dinc3 gxor
Acy4   [dc3 dcy3] dcy4 gand
Ainc4  [dc4 dcy4] dinc4 gxor

* wrap when the incremented count equals M (M = 32 is coded 0)

Aeq0   [dinc0 dm0] deq0 gxnor
Aeq1   [dinc1 dm1] deq1 gxnor
Aeq2   [dinc2 dm2] deq2 gxnor
Aeq3   [dinc3 dm3] deq3 gxnor
Aeq4   [dinc4 dm4] deq4 gxnor
Awrap  [deq0 deq1 deq2 deq3 deq4] dwrap gand
Anwrap dwrap dnwrap ginv

* count register, held at 0 by rst
Anext0 [dinc0 dnwrap] dnext0 gand
Anext1 [dinc1 dnwrap] dnext1 gand
Anext2 [dinc2 dnwrap] dnext2 gand
Anext3 [dinc3 dnwrap] dnext3 gand
Anext4 [dinc4 dnwrap] dnext4 gand
Ac0    dnext0 dck NULL drst dc0 NULL flop
Ac1    dnext1 dck NULL drst dc1 NULL flop
Ac2    dnext2 dck NULL drst dc2 NULL flop
Ac3    dnext3 dck NULL drst dc3 NULL flop
Ac4    dnext4 dck NULL drst dc4 NULL flop

* modulus register, loaded at the wrap and while rst is high
* It starts at 32 (coded 0), the modulus of the logic's reset and search, so a run
* whose logic starts at M = 2N sees the change at the first wrap, as the product does.
Aload  [dwrap drst] dload gor
Anload dload dnload ginv
Amn0   [dmd0 dload] dmn0 gand
Amk0   [dm0 dnload] dmk0 gand
Amx0   [dmn0 dmk0] dmx0 gor
Am0    dmx0 dck NULL NULL dm0 NULL mreg
Amn1   [dmd1 dload] dmn1 gand
Amk1   [dm1 dnload] dmk1 gand
Amx1   [dmn1 dmk1] dmx1 gor
Am1    dmx1 dck NULL NULL dm1 NULL mreg
Amn2   [dmd2 dload] dmn2 gand
Amk2   [dm2 dnload] dmk2 gand
Amx2   [dmn2 dmk2] dmx2 gor
Am2    dmx2 dck NULL NULL dm2 NULL mreg
Amn3   [dmd3 dload] dmn3 gand
Amk3   [dm3 dnload] dmk3 gand
Amx3   [dmn3 dmk3] dmx3 gor
Am3    dmx3 dck NULL NULL dm3 NULL mreg
Amn4   [dmd4 dload] dmn4 gand
Amk4   [dm4 dnload] dmk4 gand
Amx4   [dmn4 dmk4] dmx4 gor
Am4    dmx4 dck NULL NULL dm4 NULL mreg

* half modulus: M/2, with 16 for the coded 0
Azero  [dm0 dm1 dm2 dm3 dm4] dhalf4 gnor
Aeh0   [dinc0 dm1] deh0 gxnor
Aeh1   [dinc1 dm2] deh1 gxnor
Aeh2   [dinc2 dm3] deh2 gxnor
Aeh3   [dinc3 dm4] deh3 gxnor
Aeh4   [dinc4 dhalf4] deh4 gxnor
Ahalf  [deh0 deh1 deh2 deh3 deh4] dhalf gand

* ckdiv high for counts N to M-1
Akeep  [ddiv dhalf] dkeep gor
Adivn  [dkeep dnwrap] ddivn gand
Adiv   ddivn dck NULL drst ddiv NULL flop

* copy of the count on the rising edge of ckh
Ah0    dc0 dckh NULL NULL dh0 NULL flop
Ah1    dc1 dckh NULL NULL dh1 NULL flop
Ah2    dc2 dckh NULL NULL dh2 NULL flop
Ah3    dc3 dckh NULL NULL dh3 NULL flop
Ah4    dc4 dckh NULL NULL dh4 NULL flop

* outputs
Aout [dc0 dc1 dc2 dc3 dc4 dh0 dh1 dh2 dh3 dh4 ddiv]
+    [cnt0 cnt1 cnt2 cnt3 cnt4 cnth0 cnth1 cnth2 cnth3 cnth4 ckdiv] bout

* wire load

Cwcnt0   cnt0   vss {cwire*cscale}
Cwcnt1   cnt1   vss {cwire*cscale}
Cwcnt2   cnt2   vss {cwire*cscale}
Cwcnt3   cnt3   vss {cwire*cscale}
Cwcnt4   cnt4   vss {cwire*cscale}
Cwcnth0  cnth0  vss {cwire*cscale}
Cwcnth1  cnth1  vss {cwire*cscale}
Cwcnth2  cnth2  vss {cwire*cscale}
Cwcnth3  cnth3  vss {cwire*cscale}
Cwcnth4  cnth4  vss {cwire*cscale}
Cwckdiv  ckdiv  vss {cwire*cscale}

.ends divider_behav
