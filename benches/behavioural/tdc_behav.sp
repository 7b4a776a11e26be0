* ============================================================================
* tdc_behav.sp   Behavioural sixteen-phase and count samplers for loop runs
* ============================================================================

.subckt tdc_behav cks p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
+ cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2 th3 th4 th5 th6 th7
+ th8 th9 th10 th11 th12 th13 th14 th15
+ cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vdd vss

* XSPICE parts default to 1 ns delays, so every one is set here
.model bin   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bout  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
.model flop  d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p

* ramps
* Each ring phase is integrated into a triangle, which crosses its middle a
* quarter cycle after the phase edge, so the triangle of p(j-2) marks p(j).
* The mean of two triangles crosses exactly halfway between them. The 1 Mohm
* leak holds the middle at vdd/2.
Ehalf   half   vss  vdd  vss  0.5

* 9.1 uA/V into 1 fF swings 0.2 V each side of vdd/2 at 4 GHz
Bint0   vss    ramp0  I = 9.1u*(v(p0) - v(half))
Cramp0  ramp0  vss  1f
Rleak0  ramp0  half  1meg
Bint1   vss    ramp1  I = 9.1u*(v(p1) - v(half))
Cramp1  ramp1  vss  1f
Rleak1  ramp1  half  1meg
Bint2   vss    ramp2  I = 9.1u*(v(p2) - v(half))
Cramp2  ramp2  vss  1f
Rleak2  ramp2  half  1meg
Bint3   vss    ramp3  I = 9.1u*(v(p3) - v(half))
Cramp3  ramp3  vss  1f
Rleak3  ramp3  half  1meg
Bint4   vss    ramp4  I = 9.1u*(v(p4) - v(half))
Cramp4  ramp4  vss  1f
Rleak4  ramp4  half  1meg
Bint5   vss    ramp5  I = 9.1u*(v(p5) - v(half))
Cramp5  ramp5  vss  1f
Rleak5  ramp5  half  1meg
Bint6   vss    ramp6  I = 9.1u*(v(p6) - v(half))
Cramp6  ramp6  vss  1f
Rleak6  ramp6  half  1meg
Bint7   vss    ramp7  I = 9.1u*(v(p7) - v(half))
Cramp7  ramp7  vss  1f
Rleak7  ramp7  half  1meg

* phase k/16, even one triangle, odd the mean of two
Bphase0   phase0   vss  V = v(ramp6)
Bphase1   phase1   vss  V = (v(ramp6) + v(ramp7)) / 2
Bphase2   phase2   vss  V = v(ramp7)
Bphase3   phase3   vss  V = (v(ramp7) + v(ramp0)) / 2
Bphase4   phase4   vss  V = v(ramp0)
Bphase5   phase5   vss  V = (v(ramp0) + v(ramp1)) / 2
Bphase6   phase6   vss  V = v(ramp1)
Bphase7   phase7   vss  V = (v(ramp1) + v(ramp2)) / 2
Bphase8   phase8   vss  V = v(ramp2)
Bphase9   phase9   vss  V = (v(ramp2) + v(ramp3)) / 2
Bphase10  phase10  vss  V = v(ramp3)
Bphase11  phase11  vss  V = (v(ramp3) + v(ramp4)) / 2
Bphase12  phase12  vss  V = v(ramp4)
Bphase13  phase13  vss  V = (v(ramp4) + v(ramp5)) / 2
Bphase14  phase14  vss  V = v(ramp5)
Bphase15  phase15  vss  V = (v(ramp5) + v(ramp6)) / 2

* inputs
Ain [cks phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 cnt0 cnt1 cnt2 cnt3 cnt4 cnth0 cnth1 cnth2 cnth3 cnth4]
+   [dcks dphase0 dphase1 dphase2 dphase3 dphase4 dphase5 dphase6 dphase7 dphase8 dphase9 dphase10 dphase11 dphase12 dphase13 dphase14 dphase15 dcnt0 dcnt1 dcnt2 dcnt3 dcnt4 dcnth0 dcnth1 dcnth2 dcnth3 dcnth4] bin

* samplers on the rising edge of cks
Asth0   dphase0   dcks NULL NULL dth0   NULL flop
Asth1   dphase1   dcks NULL NULL dth1   NULL flop
Asth2   dphase2   dcks NULL NULL dth2   NULL flop
Asth3   dphase3   dcks NULL NULL dth3   NULL flop
Asth4   dphase4   dcks NULL NULL dth4   NULL flop
Asth5   dphase5   dcks NULL NULL dth5   NULL flop
Asth6   dphase6   dcks NULL NULL dth6   NULL flop
Asth7   dphase7   dcks NULL NULL dth7   NULL flop
Asth8   dphase8   dcks NULL NULL dth8   NULL flop
Asth9   dphase9   dcks NULL NULL dth9   NULL flop
Asth10  dphase10  dcks NULL NULL dth10  NULL flop
Asth11  dphase11  dcks NULL NULL dth11  NULL flop
Asth12  dphase12  dcks NULL NULL dth12  NULL flop
Asth13  dphase13  dcks NULL NULL dth13  NULL flop
Asth14  dphase14  dcks NULL NULL dth14  NULL flop
Asth15  dphase15  dcks NULL NULL dth15  NULL flop
Ascs0   dcnt0     dcks NULL NULL dcs0   NULL flop
Ascs1   dcnt1     dcks NULL NULL dcs1   NULL flop
Ascs2   dcnt2     dcks NULL NULL dcs2   NULL flop
Ascs3   dcnt3     dcks NULL NULL dcs3   NULL flop
Ascs4   dcnt4     dcks NULL NULL dcs4   NULL flop
Aschs0  dcnth0    dcks NULL NULL dchs0  NULL flop
Aschs1  dcnth1    dcks NULL NULL dchs1  NULL flop
Aschs2  dcnth2    dcks NULL NULL dchs2  NULL flop
Aschs3  dcnth3    dcks NULL NULL dchs3  NULL flop
Aschs4  dcnth4    dcks NULL NULL dchs4  NULL flop

* outputs
Aout [dth0 dth1 dth2 dth3 dth4 dth5 dth6 dth7 dth8 dth9 dth10 dth11 dth12 dth13 dth14 dth15 dcs0 dcs1 dcs2 dcs3 dcs4 dchs0 dchs1 dchs2 dchs3 dchs4]
+    [th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4] bout

* wire load
Cwth0   th0   vss {cwire*cscale}
Cwth1   th1   vss {cwire*cscale}
Cwth2   th2   vss {cwire*cscale}
Cwth3   th3   vss {cwire*cscale}
Cwth4   th4   vss {cwire*cscale}
Cwth5   th5   vss {cwire*cscale}
Cwth6   th6   vss {cwire*cscale}
Cwth7   th7   vss {cwire*cscale}
Cwth8   th8   vss {cwire*cscale}
Cwth9   th9   vss {cwire*cscale}
Cwth10  th10  vss {cwire*cscale}
Cwth11  th11  vss {cwire*cscale}
Cwth12  th12  vss {cwire*cscale}
Cwth13  th13  vss {cwire*cscale}
Cwth14  th14  vss {cwire*cscale}
Cwth15  th15  vss {cwire*cscale}
Cwcs0   cs0   vss {cwire*cscale}
Cwcs1   cs1   vss {cwire*cscale}
Cwcs2   cs2   vss {cwire*cscale}
Cwcs3   cs3   vss {cwire*cscale}
Cwcs4   cs4   vss {cwire*cscale}
Cwchs0  chs0  vss {cwire*cscale}
Cwchs1  chs1  vss {cwire*cscale}
Cwchs2  chs2  vss {cwire*cscale}
Cwchs3  chs3  vss {cwire*cscale}
Cwchs4  chs4  vss {cwire*cscale}

.ends tdc_behav
