* dco supply bench: frequency step for a supply step from 0.700 to 0.665 V, with the header bias
* ============================================================================
* dco_supply_tb.sp   DCO frequency across a supply step at the searched code
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/dco.sp
.include ../spice/header_bias.sp
.include ../spice/tdc.sp

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* wide 1, mid 11, narrow 8 unless a row sets others, fine 32, gain 16, dither 1.
* These are the codes that the band search and the gain calibration chose for
* 4.0 GHz at the slow crossing with fast passives, where the row is held
* (model bench at that crossing). The loop never runs the header harder there.
.param wide   = 1
.param mid    = 11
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
* The run starts from an operating point at 0.700 V with the bias and the
* ring enabled, holds the ring from 0.5 ns and releases it at 1.2 ns. The
* dco and its bias share the supply, which steps to 0.665 V over 1 ns from
* 6 ns, as in the dco bench.
Vdd      vdd      0        pwl(0 0.7 6n 0.7 7n 0.665)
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
Vf0      f0_s     0        0
Rf0      f0_s     f0       {100*rscale}
Vf1      f1_s     0        0
Rf1      f1_s     f1       {100*rscale}
Vf2      f2_s     0        0
Rf2      f2_s     f2       {100*rscale}
Vf3      f3_s     0        0
Rf3      f3_s     f3       {100*rscale}
Vf4      f4_s     0        0
Rf4      f4_s     f4       {100*rscale}
Vf5      f5_s     0        0
Rf5      f5_s     f5       {100*rscale}
Vf6      f6_s     0        0
Rf6      f6_s     f6       {100*rscale}
Vf7      f7_s     0        0
Rf7      f7_s     f7       {100*rscale}
Vf8      f8_s     0        0
Rf8      f8_s     f8       {100*rscale}
Vf9      f9_s     0        0
Rf9      f9_s     f9       {100*rscale}
Vf10     f10_s    0        0
Rf10     f10_s    f10      {100*rscale}
Vf11     f11_s    0        0
Rf11     f11_s    f11      {100*rscale}
Vf12     f12_s    0        0
Rf12     f12_s    f12      {100*rscale}
Vf13     f13_s    0        0
Rf13     f13_s    f13      {100*rscale}
Vf14     f14_s    0        0
Rf14     f14_s    f14      {100*rscale}
Vf15     f15_s    0        0
Rf15     f15_s    f15      {100*rscale}
Vf16     f16_s    0        0
Rf16     f16_s    f16      {100*rscale}
Vf17     f17_s    0        0
Rf17     f17_s    f17      {100*rscale}
Vf18     f18_s    0        0
Rf18     f18_s    f18      {100*rscale}
Vf19     f19_s    0        0
Rf19     f19_s    f19      {100*rscale}
Vf20     f20_s    0        0
Rf20     f20_s    f20      {100*rscale}
Vf21     f21_s    0        0
Rf21     f21_s    f21      {100*rscale}
Vf22     f22_s    0        0
Rf22     f22_s    f22      {100*rscale}
Vf23     f23_s    0        0
Rf23     f23_s    f23      {100*rscale}
Vf24     f24_s    0        0
Rf24     f24_s    f24      {100*rscale}
Vf25     f25_s    0        {vdd}
Rf25     f25_s    f25      {100*rscale}
Vf26     f26_s    0        {vdd}
Rf26     f26_s    f26      {100*rscale}
Vf27     f27_s    0        {vdd}
Rf27     f27_s    f27      {100*rscale}
Vf28     f28_s    0        {vdd}
Rf28     f28_s    f28      {100*rscale}
Vf29     f29_s    0        {vdd}
Rf29     f29_s    f29      {100*rscale}
Vd0      d0_s     0        {vdd}
Rd0      d0_s     d0       {100*rscale}
Vd1      d1_s     0        {vdd}
Rd1      d1_s     d1       {100*rscale}
Vd2      d2_s     0        {vdd}
Rd2      d2_s     d2       {100*rscale}
Vd3      d3_s     0        {vdd}
Rd3      d3_s     d3       {100*rscale}
Vd4      d4_s     0        {vdd}
Rd4      d4_s     d4       {100*rscale}
Vd5      d5_s     0        0
Rd5      d5_s     d5       {100*rscale}
Vd6      d6_s     0        0
Rd6      d6_s     d6       {100*rscale}
Vd7      d7_s     0        0
Rd7      d7_s     d7       {100*rscale}
Vd8      d8_s     0        0
Rd8      d8_s     d8       {100*rscale}
Vd9      d9_s     0        0
Rd9      d9_s     d9       {100*rscale}
Vd10     d10_s    0        0
Rd10     d10_s    d10      {100*rscale}
Vd11     d11_s    0        0
Rd11     d11_s    d11      {100*rscale}
Vd12     d12_s    0        0
Rd12     d12_s    d12      {100*rscale}
Vd13     d13_s    0        0
Rd13     d13_s    d13      {100*rscale}
Vd14     d14_s    0        0
Rd14     d14_s    d14      {100*rscale}

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
Xbias    bias_en  bypass   vbp      vdd      0        header_bias
Xdco     en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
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
* Six periods before the step and six from 5 ns after it
* ----------------------------------------------------------------------------
tran 1p 15n 0 5p
meas tran ta_ref when v(p0)=$&vhalf rise=1 td=3n
meas tran tb_ref when v(p0)=$&vhalf rise=7 td=3n
meas tran ta_low when v(p0)=$&vhalf rise=1 td=12n
meas tran tb_low when v(p0)=$&vhalf rise=7 td=12n
let f_ref = 6/(tb_ref-ta_ref)
let f_low = 6/(tb_low-ta_low)
let f_ref_ghz = f_ref/1e9
let dsup = (f_low-f_ref)/1e6

* header Vds over the same periods, before and after the step
let header_vds = v(vdd) - v(xdco.vr)
meas tran vds_ref avg header_vds from=$&ta_ref to=$&tb_ref
meas tran vds_low avg header_vds from=$&ta_low to=$&tb_low
echo "dco_supply_f_ghz = $&f_ref_ghz"
echo "dco_supply_step_mhz = $&dsup"
echo "dco_supply_step_limit_mhz = 64"
echo "dco_supply_header_vds_v = $&vds_ref"
echo "dco_supply_header_vds_low_v = $&vds_low"
rusage all
.endc
.end
