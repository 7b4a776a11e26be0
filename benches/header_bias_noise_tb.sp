* header_bias noise bench: header current noise at the ring supply of the lock codes
* ============================================================================
* header_bias_noise_tb.sp   Header current noise at the locked ring supply
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/tdc.sp

* ----------------------------------------------------------------------------
* Lock codes
* ----------------------------------------------------------------------------
* The codes that the search chose for 4.0 GHz at tt. A row at another
* corner sets its own, and the bench prints the ring frequency they give. Fine
* code, gain and dither stay at the centre of the fine span.
.param wide   = 4
.param mid    = 7
.param narrow = 5

* The ring runs first and sets vring, and then leaves the deck for .noise.
.param ringrun = 1
.param vring   = 0.43

.param w0 = {floor(wide)     - 2*floor(wide/2)}
.param w1 = {floor(wide/2)   - 2*floor(wide/4)}
.param w2 = {floor(wide/4)   - 2*floor(wide/8)}
.param m0 = {floor(mid)      - 2*floor(mid/2)}
.param m1 = {floor(mid/2)    - 2*floor(mid/4)}
.param m2 = {floor(mid/4)    - 2*floor(mid/8)}
.param m3 = {floor(mid/8)    - 2*floor(mid/16)}
.param n0 = {floor(narrow)   - 2*floor(narrow/2)}
.param n1 = {floor(narrow/2) - 2*floor(narrow/4)}
.param n2 = {floor(narrow/4) - 2*floor(narrow/8)}
.param n3 = {floor(narrow/8) - 2*floor(narrow/16)}

* ----------------------------------------------------------------------------
* Supply, enables and bypass
* ----------------------------------------------------------------------------
* Both bias copies are enabled with the bypass open, as in lock, and Vben is
* the input of .noise.
Vdd      vdd      0        {vdd}
Vben     ben_s    0        dc {vdd} ac 1
Rben     ben_s    bias_en  {100*rscale}
Vby      by_s     0        0
Rby      by_s     bypass   {100*rscale}

* ----------------------------------------------------------------------------
* Ring at the lock codes, for its supply voltage
* ----------------------------------------------------------------------------
* As in the tuning sweep's decks, the run starts from an operating point with
* the ring enabled, holds it from 0.5 ns and releases it at 1.2 ns. At ff the
* operating point with the ring held failed.
.if (ringrun == 1)
Ven      en_s     0        pwl(0 {vdd} 0.5n {vdd} 0.52n 0 1.2n 0 1.22n {vdd})
Ren      en_s     en       {100*rscale}

Vw0      w0_s     0        {w0*vdd}
Rw0      w0_s     w0       {100*rscale}
Vw1      w1_s     0        {w1*vdd}
Rw1      w1_s     w1       {100*rscale}
Vw2      w2_s     0        {w2*vdd}
Rw2      w2_s     w2       {100*rscale}
Vm0      m0_s     0        {m0*vdd}
Rm0      m0_s     m0       {100*rscale}
Vm1      m1_s     0        {m1*vdd}
Rm1      m1_s     m1       {100*rscale}
Vm2      m2_s     0        {m2*vdd}
Rm2      m2_s     m2       {100*rscale}
Vm3      m3_s     0        {m3*vdd}
Rm3      m3_s     m3       {100*rscale}
Vn0      n0_s     0        {n0*vdd}
Rn0      n0_s     n0       {100*rscale}
Vn1      n1_s     0        {n1*vdd}
Rn1      n1_s     n1       {100*rscale}
Vn2      n2_s     0        {n2*vdd}
Rn2      n2_s     n2       {100*rscale}
Vn3      n3_s     0        {n3*vdd}
Rn3      n3_s     n3       {100*rscale}

* fine 32 at gain 16 and one dithered cell: f25 to f29 and d0 to d4 high
Vhigh    high_s   0        {vdd}
Vlow     low_s    0        0
Rf0      low_s    f0       {100*rscale}
Rf1      low_s    f1       {100*rscale}
Rf2      low_s    f2       {100*rscale}
Rf3      low_s    f3       {100*rscale}
Rf4      low_s    f4       {100*rscale}
Rf5      low_s    f5       {100*rscale}
Rf6      low_s    f6       {100*rscale}
Rf7      low_s    f7       {100*rscale}
Rf8      low_s    f8       {100*rscale}
Rf9      low_s    f9       {100*rscale}
Rf10     low_s    f10      {100*rscale}
Rf11     low_s    f11      {100*rscale}
Rf12     low_s    f12      {100*rscale}
Rf13     low_s    f13      {100*rscale}
Rf14     low_s    f14      {100*rscale}
Rf15     low_s    f15      {100*rscale}
Rf16     low_s    f16      {100*rscale}
Rf17     low_s    f17      {100*rscale}
Rf18     low_s    f18      {100*rscale}
Rf19     low_s    f19      {100*rscale}
Rf20     low_s    f20      {100*rscale}
Rf21     low_s    f21      {100*rscale}
Rf22     low_s    f22      {100*rscale}
Rf23     low_s    f23      {100*rscale}
Rf24     low_s    f24      {100*rscale}
Rf25     high_s   f25      {100*rscale}
Rf26     high_s   f26      {100*rscale}
Rf27     high_s   f27      {100*rscale}
Rf28     high_s   f28      {100*rscale}
Rf29     high_s   f29      {100*rscale}
Rd0      high_s   d0       {100*rscale}
Rd1      high_s   d1       {100*rscale}
Rd2      high_s   d2       {100*rscale}
Rd3      high_s   d3       {100*rscale}
Rd4      high_s   d4       {100*rscale}
Rd5      low_s    d5       {100*rscale}
Rd6      low_s    d6       {100*rscale}
Rd7      low_s    d7       {100*rscale}
Rd8      low_s    d8       {100*rscale}
Rd9      low_s    d9       {100*rscale}
Rd10     low_s    d10      {100*rscale}
Rd11     low_s    d11      {100*rscale}
Rd12     low_s    d12      {100*rscale}
Rd13     low_s    d13      {100*rscale}
Rd14     low_s    d14      {100*rscale}

Xbiasr   bias_en  bypass   vbpr     vdd      0        header_bias
Xdco     en vbpr w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+        f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+        d10 d11 d12 d13 d14 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 dco

* next stages, as seen by each ring phase
Xload0   p0       vdd      0        tdc_phase_load
Xload1   p1       vdd      0        tdc_phase_load
Xload2   p2       vdd      0        tdc_phase_load
Xload3   p3       vdd      0        tdc_phase_load
Xload4   p4       vdd      0        tdc_phase_load
Xload5   p5       vdd      0        tdc_phase_load
Xload6   p6       vdd      0        tdc_phase_load
Xload7   p7       vdd      0        tdc_phase_load
.endif

* ----------------------------------------------------------------------------
* Block under test and a copy of the dco header bank
* ----------------------------------------------------------------------------
* The bank repeats the header devices and wide switches of the dco, with each
* switch set by the wide code. Its drains sit on Vring, which takes the ring
* supply measured above, and Hsense turns the header current into a node
* voltage for .noise. The sizes must follow the dco's own.
Xbias    bias_en  bypass   vbp      vdd      0        header_bias

Vg0      g0       0        {w0*vdd}
Vg1      g1       0        {w1*vdd}
Vg2      g2       0        {w2*vdd}
Nhead0   vr       vbp      vdd      vdd      pmos_lvt   l=60n   nfin=468    $ base segment of the dco
Nhead1   vr       hg0      vdd      vdd      pmos_lvt   l=60n   nfin=198    $ wide[0] segment of the dco
Nhead2   vr       hg1      vdd      vdd      pmos_lvt   l=60n   nfin=396    $ wide[1] segment of the dco
Nhead3   vr       hg2      vdd      vdd      pmos_lvt   l=60n   nfin=792    $ wide[2] segment of the dco
Nwgate0n hg0      g0       vbp      0        nmos_slvt  l=20n   nfin=32     $ wide switch of the dco
Nwgate0u hg0      g0       vdd      vdd      pmos_rvt   l=40n   nfin=2      $ wide pull-up of the dco
Nwgate1n hg1      g1       vbp      0        nmos_slvt  l=20n   nfin=32     $ as Nwgate0n
Nwgate1u hg1      g1       vdd      vdd      pmos_rvt   l=40n   nfin=2      $ as Nwgate0u
Nwgate2n hg2      g2       vbp      0        nmos_slvt  l=20n   nfin=32     $ as Nwgate0n
Nwgate2u hg2      g2       vdd      vdd      pmos_rvt   l=40n   nfin=2      $ as Nwgate0u
Vring    vr       0        {vring}
Hsense   isense   0        Vring    1

Cw_hg0   hg0      0        {cwire*cscale}
Cw_hg1   hg1      0        {cwire*cscale}
Cw_hg2   hg2      0        {cwire*cscale}

.csparam vhalf={0.5*vdd}
.csparam vnom={vdd}

.control
set num_threads=1

* ============================================================================
* Ring supply at the lock codes
* ============================================================================

* The run starts from an operating point, so the bias is settled when the
* ring is released, and the ring has settled by 5 ns.
option klu
option method=trap
tran 1p 7n 0 5p
meas tran ta when v(p0)=$&vhalf rise=1 td=5n
meas tran tb when v(p0)=$&vhalf rise=7 td=5n
meas tran vr_lock avg v(xdco.vr) from=$&ta to=$&tb
let ring_ghz = 6/(tb - ta)/1e9
set vr_lock = "$&vr_lock"
echo "header_noise_ring_ghz = $&ring_ghz"
echo "header_noise_vr_v = $vr_lock"

* ============================================================================
* Noise in lock, relative to the header current
* ============================================================================

* The ring leaves the deck, because an operating point of the whole deck
* fails at ff with the sparse solver that .noise needs (KLU gives no noise
* output). The reset also drops the options given above.
alterparam ringrun = 0
alterparam vring = $vr_lock
rusage time
reset
option sparse
op
let ihead = i(vring)
let ima = ihead*1e3
let vbp_open = v(vbp)
set ihead = "$&ihead"
set vbp_open = "$&vbp_open"
echo "header_noise_header_ma = $&ima"

noise v(isense) Vben lin 2 700k 1Meg
setplot noise1
let rel = onoise_spectrum/$ihead
let rel_700k = rel[0]
echo "header_noise_rel_0p7mhz = $&rel_700k"
echo "header_noise_rel_0p7mhz_limit = 3e-8"

noise v(isense) Vben dec 10 1k 100Meg
setplot noise3
let rel = onoise_spectrum/$ihead
let rel_1k = rel[0]
let rel_10k = rel[10]
let rel_100k = rel[20]
let rel_1m = rel[30]
let rel_100m = rel[50]
echo "header_noise_rel_1khz = $&rel_1k"
echo "header_noise_rel_10khz = $&rel_10k"
echo "header_noise_rel_100khz = $&rel_100k"
echo "header_noise_rel_1mhz = $&rel_1m"
echo "header_noise_rel_100mhz = $&rel_100m"

* ============================================================================
* Step of vbp as the bypass opens
* ============================================================================

* Opening the bypass moves vbp by the leakage drop across the filter
* resistor, so two operating points give the step. A step over 1 mV would
* then settle with the filter's time constant of 11 to 26 us.
alter vby dc = $&vnom
op
let step = (v(vbp) - $vbp_open)*1e3
echo "header_bias_bypass_step_mv = $&step"
echo "header_bias_bypass_step_mv_limit = 5"
rusage all
.endc
.end
