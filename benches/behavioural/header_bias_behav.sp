* ============================================================================
* header_bias_behav.sp   Behavioural header bias for loop runs
* ============================================================================

.subckt header_bias_behav en bypass vbp vdd vss

* header gate voltage, off (vdd) while en is low
.param vbp_on = 0.25
Bbias   q       vss  V = vdd - (vdd - vbp_on)*0.5*(1 + tanh(40*(v(en)/vdd - 0.5)))
Rout    q       vbp  {1k*rscale}

* wire load
Cwvbp   vbp     vss  {cwire*cscale}

.ends header_bias_behav
