* dco drift bench: frequency at fixed codes at -40, 25 and 125 C
* ============================================================================
* dco_drift_tb.sp   DCO frequency drift over temperature at fixed codes
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/tdc.sp

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* wide 3, mid 8, narrow 8 unless a row sets others, fine 32, gain 16, dither 1
.param wide   = 3
.param mid    = 8
.param narrow = 8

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
* Supply, enable and codes
* ----------------------------------------------------------------------------
* Each run starts from an operating point with the bias and the ring
* enabled, holds the ring from 0.5 ns and releases it at 1.2 ns.
Vdd      vdd      0        {vdd}
Ven      en_s     0        pwl(0 {vdd} 0.5n {vdd} 0.52n 0 1.2n 0 1.22n {vdd})
Ren      en_s     en       {100*rscale}
Vben     ben_s    0        {vdd}
Rben     ben_s    bias_en  {100*rscale}
Vby      by_s     0        {vdd}
Rby      by_s     bypass   {100*rscale}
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

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
Xbias    bias_en  bypass   vbp      vdd      0        header_bias
Xdco     en vbp  w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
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

.csparam vhalf={0.5*vdd}

.control
set num_threads=1
option klu
option method=trap

* ----------------------------------------------------------------------------
* Four periods from 3.5 ns at each temperature
* ----------------------------------------------------------------------------
* After a release at 1.2 ns, four periods read from 3.5 to 8.5 ns stay within
* 0.04 % of each other at tt (scratch run of this deck), and at ss three read
* from 3.5 ns are within 0.12 MHz of thirty read from 10 ns (scratch tuning
* deck at wide 4, mid 8), both schematic with the phase loads, 2026-12-21.
* The run ends 2 ns after the window opens, five periods at 2.5 GHz.
option temp=25
tran 1p 5.5n 0 5p
meas tran ta when v(p0)=$&vhalf rise=1 td=3.5n
meas tran tb when v(p0)=$&vhalf rise=5 td=3.5n
let f = 4/(tb-ta)
set f_room = "$&f"

option temp=-40
tran 1p 5.5n 0 5p
meas tran ta when v(p0)=$&vhalf rise=1 td=3.5n
meas tran tb when v(p0)=$&vhalf rise=5 td=3.5n
let f = 4/(tb-ta)
set f_cold = "$&f"

option temp=125
tran 1p 5.5n 0 5p
meas tran ta when v(p0)=$&vhalf rise=1 td=3.5n
meas tran tb when v(p0)=$&vhalf rise=5 td=3.5n
let f = 4/(tb-ta)
set f_hot = "$&f"

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let room = $f_room/1e9
let cold = 100*($f_cold/$f_room - 1)
let hot = 100*($f_hot/$f_room - 1)
echo "dco_drift_f_25c_ghz = $&room"
echo "dco_drift_low_pct = $&cold"
echo "dco_drift_high_pct = $&hot"
echo "dco_drift_limit_pct = 2"
rusage all
.endc
.end
