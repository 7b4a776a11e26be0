* ============================================================================
* tdc_behav.sp   Behavioural phase and count samplers for loop runs
* ============================================================================

.subckt tdc_behav ckref p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4
+ cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2 th3 th4 th5 th6 th7
+ cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4 vdd vss

* XSPICE parts default to 1 ns delays, so every one is set here
.model bin   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bout  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
.model flop  d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p

* inputs
Ain [ckref p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4 cnth0 cnth1 cnth2 cnth3 cnth4]
+   [dckref dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dcnt0 dcnt1 dcnt2 dcnt3 dcnt4 dcnth0 dcnth1 dcnth2 dcnth3 dcnth4] bin

* samplers on the rising edge of ckref
Asth0   dp0     dckref NULL NULL dth0   NULL flop
Asth1   dp1     dckref NULL NULL dth1   NULL flop
Asth2   dp2     dckref NULL NULL dth2   NULL flop
Asth3   dp3     dckref NULL NULL dth3   NULL flop
Asth4   dp4     dckref NULL NULL dth4   NULL flop
Asth5   dp5     dckref NULL NULL dth5   NULL flop
Asth6   dp6     dckref NULL NULL dth6   NULL flop
Asth7   dp7     dckref NULL NULL dth7   NULL flop
Ascs0   dcnt0   dckref NULL NULL dcs0   NULL flop
Ascs1   dcnt1   dckref NULL NULL dcs1   NULL flop
Ascs2   dcnt2   dckref NULL NULL dcs2   NULL flop
Ascs3   dcnt3   dckref NULL NULL dcs3   NULL flop
Ascs4   dcnt4   dckref NULL NULL dcs4   NULL flop
Aschs0  dcnth0  dckref NULL NULL dchs0  NULL flop
Aschs1  dcnth1  dckref NULL NULL dchs1  NULL flop
Aschs2  dcnth2  dckref NULL NULL dchs2  NULL flop
Aschs3  dcnth3  dckref NULL NULL dchs3  NULL flop
Aschs4  dcnth4  dckref NULL NULL dchs4  NULL flop

* outputs
Aout [dth0 dth1 dth2 dth3 dth4 dth5 dth6 dth7 dcs0 dcs1 dcs2 dcs3 dcs4 dchs0 dchs1 dchs2 dchs3 dchs4]
+    [th0 th1 th2 th3 th4 th5 th6 th7 cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4] bout

* wire load
Cwth0   th0   vss {cwire*cscale}
Cwth1   th1   vss {cwire*cscale}
Cwth2   th2   vss {cwire*cscale}
Cwth3   th3   vss {cwire*cscale}
Cwth4   th4   vss {cwire*cscale}
Cwth5   th5   vss {cwire*cscale}
Cwth6   th6   vss {cwire*cscale}
Cwth7   th7   vss {cwire*cscale}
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
