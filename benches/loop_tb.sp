* loop bench: the clock generator's closed loop with its controller
* ============================================================================
* loop_tb.sp   Closed loop of the clock generator and its controller
* ============================================================================
* loop_setup.sp sits beside this deck in the run folder. The loop bench writes
* it for each run with the models, the cells, the preset codes compiled into
* tumvane.vvp, the run parameters and the initial conditions. A block that runs
* on its fitted behavioural model is defined there under the block's own name.

.include loop_setup.sp

* ----------------------------------------------------------------------------
* Supplies, one per block
* ----------------------------------------------------------------------------
Vdd_ref_rx       vdd_ref_rx       0        {vdd}
Vdd_header_bias  vdd_header_bias  0        {vdd}
Vdd_dco          vdd_dco          0        {vdd}
Vdd_divider      vdd_divider      0        {vdd}
Vdd_dtc          vdd_dtc          0        {vdd}
Vdd_tdc          vdd_tdc          0        {vdd}
Vdd_outbuf       vdd_outbuf       0        {vdd}
Vtie_high        tie_high         0        {vdd}

* ----------------------------------------------------------------------------
* Reference, 250 MHz through 100 ohm
* ----------------------------------------------------------------------------
* A pulse source's corners are breakpoints, at which the OSDI devices collapsed
* the time step, so the reference is a smooth square wave. The factor 27.98 in
* the tanh gives 50 ps edges (10 to 90 %), and the first edge is at 1 ns.
Bref             ref_src          0        V = {vdd}*0.5*(1 + tanh(27.98*sin(2*pi*250e6*(time - 1.025e-9))))
Rref             ref_src          ref_in   {100*rscale}

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
Xref_rx      ref_in ckref vdd_ref_rx 0 ref_rx
Xheader_bias bias_en bias_bypass vbp vdd_header_bias 0 header_bias
Xdco         dco_en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+            f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+            d11 d12 d13 d14 p0 p1 p2 p3 p4 p5 p6 p7 vdd_dco 0 dco
Xdivider     p0 p4 md0 md1 md2 md3 md4 div_rst cnt0 cnt1 cnt2 cnt3 cnt4 cnth0 cnth1 cnth2 cnth3 cnth4 ckdiv
+            vdd_divider 0 divider
Xdtc         ckref dtc0 dtc1 dtc2 dtc3 span0 span1 span2 span3 cks vdd_dtc 0 dtc
Xtdc         cks p0 p1 p2 p3 p4 p5 p6 p7 cnt0 cnt1 cnt2 cnt3 cnt4 cnth0 cnth1 cnth2 cnth3 cnth4 th0 th1 th2
+            th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 cs0 cs1 cs2 cs3 cs4 chs0 chs1 chs2
+            chs3 chs4 vdd_tdc 0 tdc
Xoutbuf      p0 p4 clk_out vdd_outbuf 0 outbuf

* output clock spine
Cspine       clk_out  0        {30f*cscale}

* ----------------------------------------------------------------------------
* Controller input pins
* ----------------------------------------------------------------------------
* ckref drives the clock-tree root buffer (BUFx4f), every other input one
* retiming flop (DFFLQNx1).
Cl_ckref     ckref    0        {1f*cscale}
Cl_th0       th0      0        {0.56f*cscale}
Cl_th1       th1      0        {0.56f*cscale}
Cl_th2       th2      0        {0.56f*cscale}
Cl_th3       th3      0        {0.56f*cscale}
Cl_th4       th4      0        {0.56f*cscale}
Cl_th5       th5      0        {0.56f*cscale}
Cl_th6       th6      0        {0.56f*cscale}
Cl_th7       th7      0        {0.56f*cscale}
Cl_th8       th8      0        {0.56f*cscale}
Cl_th9       th9      0        {0.56f*cscale}
Cl_th10      th10     0        {0.56f*cscale}
Cl_th11      th11     0        {0.56f*cscale}
Cl_th12      th12     0        {0.56f*cscale}
Cl_th13      th13     0        {0.56f*cscale}
Cl_th14      th14     0        {0.56f*cscale}
Cl_th15      th15     0        {0.56f*cscale}
Cl_cs0       cs0      0        {0.56f*cscale}
Cl_cs1       cs1      0        {0.56f*cscale}
Cl_cs2       cs2      0        {0.56f*cscale}
Cl_cs3       cs3      0        {0.56f*cscale}
Cl_cs4       cs4      0        {0.56f*cscale}
Cl_chs0      chs0     0        {0.56f*cscale}
Cl_chs1      chs1     0        {0.56f*cscale}
Cl_chs2      chs2     0        {0.56f*cscale}
Cl_chs3      chs3     0        {0.56f*cscale}
Cl_chs4      chs4     0        {0.56f*cscale}

* ----------------------------------------------------------------------------
* Controller, Icarus through d_cosim
* ----------------------------------------------------------------------------
* The controller's supply is not simulated. Reset is tied off, because the
* co-simulation wrapper releases it at 500 ps.
.model to_logic    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model logic       d_cosim simulation="ivlng" sim_args=["tumvane.vvp"] delay=1p

Ato_logic    [ckref tie_high th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 cs0 cs1
+             cs2 cs3 cs4 chs0 chs1 chs2 chs3 chs4]
+            [l_ckref l_reset_n l_th0 l_th1 l_th2 l_th3 l_th4 l_th5 l_th6 l_th7 l_th8 l_th9 l_th10 l_th11
+             l_th12 l_th13 l_th14 l_th15 l_cs0 l_cs1 l_cs2 l_cs3 l_cs4 l_chs0 l_chs1 l_chs2 l_chs3 l_chs4] to_logic
Alogic       [l_ckref l_reset_n l_th0 l_th1 l_th2 l_th3 l_th4 l_th5 l_th6 l_th7 l_th8 l_th9 l_th10 l_th11
+             l_th12 l_th13 l_th14 l_th15 l_cs0 l_cs1 l_cs2 l_cs3 l_cs4 l_chs0 l_chs1 l_chs2 l_chs3 l_chs4]
+            [l_w0 l_w1 l_w2 l_m0 l_m1 l_m2 l_m3 l_n0 l_n1 l_n2 l_n3 l_f0 l_f1 l_f2 l_f3 l_f4 l_f5 l_f6 l_f7
+             l_f8 l_f9 l_f10 l_f11 l_f12 l_f13 l_f14 l_f15 l_f16 l_f17 l_f18 l_f19 l_f20 l_f21 l_f22 l_f23
+             l_f24 l_f25 l_f26 l_f27 l_f28 l_f29 l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_d6 l_d7 l_d8 l_d9 l_d10
+             l_d11 l_d12 l_d13 l_d14 l_md0 l_md1 l_md2 l_md3 l_md4 l_div_rst l_dco_en l_bias_bypass l_locked
+             l_dtc0 l_dtc1 l_dtc2 l_dtc3 l_span0 l_span1 l_span2 l_span3 l_bias_en] logic
Afrom_logic  [l_w0 l_w1 l_w2 l_m0 l_m1 l_m2 l_m3 l_n0 l_n1 l_n2 l_n3 l_f0 l_f1 l_f2 l_f3 l_f4 l_f5 l_f6 l_f7
+             l_f8 l_f9 l_f10 l_f11 l_f12 l_f13 l_f14 l_f15 l_f16 l_f17 l_f18 l_f19 l_f20 l_f21 l_f22 l_f23
+             l_f24 l_f25 l_f26 l_f27 l_f28 l_f29 l_d0 l_d1 l_d2 l_d3 l_d4 l_d5 l_d6 l_d7 l_d8 l_d9 l_d10
+             l_d11 l_d12 l_d13 l_d14 l_md0 l_md1 l_md2 l_md3 l_md4 l_div_rst l_dco_en l_bias_bypass l_locked
+             l_dtc0 l_dtc1 l_dtc2 l_dtc3 l_span0 l_span1 l_span2 l_span3 l_bias_en]
+            [w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+             f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13
+             d14 md0 md1 md2 md3 md4 div_rst dco_en bias_bypass locked dtc0 dtc1 dtc2 dtc3 span0 span1
+             span2 span3 bias_en] from_logic

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* loop_setup.sp gives tstop, tstep, the measured window (tfrom, tto), the
* output edge count over it, and write_edges = 1 where the edge times are read.
.control
set num_threads=1
option klu
option method=gear
save i(Vdd_ref_rx) i(Vdd_header_bias) i(Vdd_dco) i(Vdd_divider) i(Vdd_dtc) i(Vdd_tdc) i(Vdd_outbuf) v(ckref) v(clk_out) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
tran 1p $&tstop 0 $&tstep uic
if write_edges > 0
  wrdata step_wave.txt v(ckref) v(clk_out) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
end
meas tran i_ref_rx      avg i(Vdd_ref_rx)      from=$&tfrom to=$&tto
meas tran i_header_bias avg i(Vdd_header_bias) from=$&tfrom to=$&tto
meas tran i_dco         avg i(Vdd_dco)         from=$&tfrom to=$&tto
meas tran i_divider     avg i(Vdd_divider)     from=$&tfrom to=$&tto
meas tran i_dtc         avg i(Vdd_dtc)         from=$&tfrom to=$&tto
meas tran i_tdc         avg i(Vdd_tdc)         from=$&tfrom to=$&tto
meas tran i_outbuf      avg i(Vdd_outbuf)      from=$&tfrom to=$&tto
meas tran out_rise1     when v(clk_out)=$&out_level rise=1 from=$&tfrom
meas tran out_rise2     when v(clk_out)=$&out_level rise=$&out_edges from=$&tfrom
let out_span = out_rise2 - out_rise1
print out_span
rusage all
echo tumvane_run_complete
.endc

.end
