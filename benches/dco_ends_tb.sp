* dco ends bench: frequency at the lowest and highest codes, with the header bias
* ============================================================================
* dco_ends_tb.sp   DCO frequency at the lowest and highest codes
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/dco.sp
.include ../spice/header_bias.sp
.include ../spice/tdc.sp

* ----------------------------------------------------------------------------
* Supply, enable and codes
* ----------------------------------------------------------------------------
* With top = 0 every code line is low (wide 0, mid 0, narrow 0, fine 0 and
* dither 0 at gain 31), which loads the ring most. With top = 1 every line is
* high. Each line has its own 100 ohm from one level source.
.param top = 0

Vdd      vdd      0        {vdd}
Ven      en_s     0        {vdd}
Ren      en_s     en       {100*rscale}
Rben     en_s     bias_en  {100*rscale}
Rby      en_s     bypass   {100*rscale}

Vcode    code_s   0        {top*vdd}
Rw0      code_s   w0       {100*rscale}
Rw1      code_s   w1       {100*rscale}
Rw2      code_s   w2       {100*rscale}
Rm0      code_s   m0       {100*rscale}
Rm1      code_s   m1       {100*rscale}
Rm2      code_s   m2       {100*rscale}
Rm3      code_s   m3       {100*rscale}
Rn0      code_s   n0       {100*rscale}
Rn1      code_s   n1       {100*rscale}
Rn2      code_s   n2       {100*rscale}
Rn3      code_s   n3       {100*rscale}
Rf0      code_s   f0       {100*rscale}
Rf1      code_s   f1       {100*rscale}
Rf2      code_s   f2       {100*rscale}
Rf3      code_s   f3       {100*rscale}
Rf4      code_s   f4       {100*rscale}
Rf5      code_s   f5       {100*rscale}
Rf6      code_s   f6       {100*rscale}
Rf7      code_s   f7       {100*rscale}
Rf8      code_s   f8       {100*rscale}
Rf9      code_s   f9       {100*rscale}
Rf10     code_s   f10      {100*rscale}
Rf11     code_s   f11      {100*rscale}
Rf12     code_s   f12      {100*rscale}
Rf13     code_s   f13      {100*rscale}
Rf14     code_s   f14      {100*rscale}
Rf15     code_s   f15      {100*rscale}
Rf16     code_s   f16      {100*rscale}
Rf17     code_s   f17      {100*rscale}
Rf18     code_s   f18      {100*rscale}
Rf19     code_s   f19      {100*rscale}
Rf20     code_s   f20      {100*rscale}
Rf21     code_s   f21      {100*rscale}
Rf22     code_s   f22      {100*rscale}
Rf23     code_s   f23      {100*rscale}
Rf24     code_s   f24      {100*rscale}
Rf25     code_s   f25      {100*rscale}
Rf26     code_s   f26      {100*rscale}
Rf27     code_s   f27      {100*rscale}
Rf28     code_s   f28      {100*rscale}
Rf29     code_s   f29      {100*rscale}
Rd0      code_s   d0       {100*rscale}
Rd1      code_s   d1       {100*rscale}
Rd2      code_s   d2       {100*rscale}
Rd3      code_s   d3       {100*rscale}
Rd4      code_s   d4       {100*rscale}
Rd5      code_s   d5       {100*rscale}
Rd6      code_s   d6       {100*rscale}
Rd7      code_s   d7       {100*rscale}
Rd8      code_s   d8       {100*rscale}
Rd9      code_s   d9       {100*rscale}
Rd10     code_s   d10      {100*rscale}
Rd11     code_s   d11      {100*rscale}
Rd12     code_s   d12      {100*rscale}
Rd13     code_s   d13      {100*rscale}
Rd14     code_s   d14      {100*rscale}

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

* ring started unbalanced
* The operating point is solved with the ring enabled, so the bias and vbp
* are settled at time zero. A static solution of the enabled ring can be its
* common-mode latch state, so one node of each inverting pair starts high.
.ic v(xdco.x0)={0.7*vdd} v(xdco.xb1)={0.7*vdd} v(xdco.x2)={0.7*vdd} v(xdco.xb3)={0.7*vdd}

* KLU and trap with light damping, set here because reset drops options given
* in .control. Steps are held to 2 ps, as on the other ring decks.
.option klu xmu=0.4

.csparam vhalf={0.5*vdd}

.control
set num_threads=1

* ============================================================================
* Lowest codes
* ============================================================================

* The ring settles to 0.02 % of its period within four periods of its release
* (schematic, tt), so periods five and six are read. Their ratio shows that
* the run has settled.
tran 1p 7n 0 2p
meas tran ta_low when v(p0)=$&vhalf rise=5
meas tran tb_low when v(p0)=$&vhalf rise=6
meas tran tc_low when v(p0)=$&vhalf rise=7
let f_low = 2 / (tc_low - ta_low)
let settle_low = 100 * abs((tb_low - ta_low) / (tc_low - tb_low) - 1)
set f_low = "$&f_low"
set settle_low = "$&settle_low"

* ============================================================================
* Highest codes
* ============================================================================

* reset clears ngspice's analysis time, so the first run's is printed first
rusage time
alterparam top = 1
reset

* With the phase loads, periods five and six of the highest codes still
* differed by 0.13 % (schematic, tt, 2026-12-21), so nine and ten are read.
tran 1p 2.5n 0 2p
meas tran ta_high when v(p0)=$&vhalf rise=9
meas tran tb_high when v(p0)=$&vhalf rise=10
meas tran tc_high when v(p0)=$&vhalf rise=11
let f_high = 2 / (tc_high - ta_high)
let settle_high = 100 * abs((tb_high - ta_high) / (tc_high - tb_high) - 1)

* ============================================================================
* Figures
* ============================================================================

* The gaps are the parts of 3.0 to 4.0 GHz below the lowest and above the
* highest code. Gaps between bands are not seen here.
let low_ghz = $f_low / 1e9
let high_ghz = f_high / 1e9
let below = 1000 * (low_ghz - 3.0)
let above = 1000 * (4.0 - high_ghz)
let gap_low = (below + abs(below)) / 2
let gap_high = (above + abs(above)) / 2
echo dco_ends_low_ghz = $&low_ghz
echo dco_ends_low_limit_ghz = 3.0
echo dco_ends_high_ghz = $&high_ghz
echo dco_ends_high_limit_ghz = 4.0
echo dco_ends_gap_low_mhz = $&gap_low
echo dco_ends_gap_high_mhz = $&gap_high
echo dco_ends_settle_low_pct = $settle_low
echo dco_ends_settle_high_pct = $&settle_high
echo dco_ends_settle_limit_pct = 0.1
rusage all
.endc
.end
