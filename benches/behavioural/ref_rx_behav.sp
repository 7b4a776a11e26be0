* ============================================================================
* ref_rx_behav.sp   Behavioural reference receiver for loop runs
* ============================================================================

.subckt ref_rx_behav ref_in ckref vdd vss

* input pin
Cin     ref_in  vss  {0.5f*cscale}

* slicer at half supply
Bslice  q       vss  V = vdd*0.5*(1 + tanh(30*(v(ref_in)/vdd - 0.5)))
Rout    q       ckref  {200*rscale}

* wire load
Cwck    ckref   vss  {cwire*cscale}

.ends ref_rx_behav
