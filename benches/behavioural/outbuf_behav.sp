* ============================================================================
* outbuf_behav.sp   Behavioural clock-spine driver for loop runs
* ============================================================================

.subckt outbuf_behav p0 p4 clk_out vdd vss

* input pins
Cin0    p0      vss  {0.3f*cscale}
Cin4    p4      vss  {0.3f*cscale}

* differential slicer
Bdrive  q       vss  V = vdd*0.5*(1 + tanh(20*(v(p0) - v(p4))/vdd))
Rout    q       clk_out  {100*rscale}

* wire load
Cwout   clk_out vss  {cwire*cscale}

.ends outbuf_behav
