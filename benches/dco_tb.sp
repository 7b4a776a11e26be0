* dco bench: tuning steps, phases, power and supply, with the header bias

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/dco.sp
.include ../spice/header_bias.sp
.include ../spice/tdc.sp

* ----------------------------------------------------------------------------
* Supplies: dco, bias and phase loads on separate sources, later 0.700 and 0.665 V
* ----------------------------------------------------------------------------
Vdco     vddo     0        pwl(0 {vdd} 53.5769n {vdd} 54.5769n 0.7 62.4615n 0.7 63.4615n 0.665 71.3462n 0.665 72.3462n {vdd})
Vbias    vddb     0        pwl(0 {vdd} 53.5769n {vdd} 54.5769n 0.7 62.4615n 0.7 63.4615n 0.665 71.3462n 0.665 72.3462n {vdd})
Vload    vddl     0        pwl(0 {vdd} 53.5769n {vdd} 54.5769n 0.7 62.4615n 0.7 63.4615n 0.665 71.3462n 0.665 72.3462n {vdd})

* ----------------------------------------------------------------------------
* Enable and codes: logic levels through 100 ohm with 20 ps edges
* ----------------------------------------------------------------------------
* The deck starts from an operating point with the bias and the ring enabled,
* so vbp is settled on the filter capacitor at once. The ring is held from
* 0.5 ns and released at 2 ns, to start as in use.
Ven      en_s     0        pwl(0 {vdd} 0.5n {vdd} 0.52n 0 2n 0 2.02n {vdd})
Ren      en_s     en       {100*rscale}
Vben     ben_s    0        {vdd}
Rben     ben_s    bias_en  {100*rscale}
Vby      by_s     0        {vdd}
Rby      by_s     bypass   {100*rscale}
Vw0      w0_s     0        pwl(0 {vdd} 71.3462n {vdd} 71.3662n 0 81.9017n 0 81.9217n {vdd} 91.157n {vdd} 91.177n 0 99.7285n 0 99.7485n {vdd} 107.759n {vdd} 107.779n 0 115.461n 0 115.481n {vdd} 122.961n {vdd} 122.981n 0 130.287n 0 130.307n {vdd})
Rw0      w0_s     w0       {100*rscale}
Vw1      w1_s     0        pwl(0 {vdd} 71.3462n {vdd} 71.3662n 0 91.157n 0 91.177n {vdd} 107.759n {vdd} 107.779n 0 122.961n 0 122.981n {vdd})
Rw1      w1_s     w1       {100*rscale}
Vw2      w2_s     0        pwl(0 0 107.759n 0 107.779n {vdd})
Rw2      w2_s     w2       {100*rscale}
Vm0      m0_s     0        pwl(0 {vdd} 14n {vdd} 14.02n 0 49.1923n 0 49.2123n {vdd} 53.5769n {vdd} 53.5969n 0)
Rm0      m0_s     m0       {100*rscale}
Vm1      m1_s     0        pwl(0 {vdd} 14n {vdd} 14.02n 0)
Rm1      m1_s     m1       {100*rscale}
Vm2      m2_s     0        pwl(0 {vdd} 14n {vdd} 14.02n 0)
Rm2      m2_s     m2       {100*rscale}
Vm3      m3_s     0        pwl(0 0 14n 0 14.02n {vdd})
Rm3      m3_s     m3       {100*rscale}
Vn0      n0_s     0        pwl(0 0 44.8077n 0 44.8277n {vdd} 49.1923n {vdd} 49.2123n 0)
Rn0      n0_s     n0       {100*rscale}
Vn1      n1_s     0        pwl(0 0 44.8077n 0 44.8277n {vdd} 49.1923n {vdd} 49.2123n 0)
Rn1      n1_s     n1       {100*rscale}
Vn2      n2_s     0        pwl(0 0 44.8077n 0 44.8277n {vdd} 49.1923n {vdd} 49.2123n 0)
Rn2      n2_s     n2       {100*rscale}
Vn3      n3_s     0        pwl(0 {vdd} 40.4231n {vdd} 40.4431n 0 44.8077n 0 44.8277n {vdd} 49.1923n {vdd} 49.2123n 0 53.5769n 0 53.5969n {vdd})
Rn3      n3_s     n3       {100*rscale}
Vf0      f0_s     0        pwl(0 0)
Rf0      f0_s     f0       {100*rscale}
Vf1      f1_s     0        pwl(0 0)
Rf1      f1_s     f1       {100*rscale}
Vf2      f2_s     0        pwl(0 0)
Rf2      f2_s     f2       {100*rscale}
Vf3      f3_s     0        pwl(0 0)
Rf3      f3_s     f3       {100*rscale}
Vf4      f4_s     0        pwl(0 0)
Rf4      f4_s     f4       {100*rscale}
Vf5      f5_s     0        pwl(0 0)
Rf5      f5_s     f5       {100*rscale}
Vf6      f6_s     0        pwl(0 0)
Rf6      f6_s     f6       {100*rscale}
Vf7      f7_s     0        pwl(0 0)
Rf7      f7_s     f7       {100*rscale}
Vf8      f8_s     0        pwl(0 0)
Rf8      f8_s     f8       {100*rscale}
Vf9      f9_s     0        pwl(0 0)
Rf9      f9_s     f9       {100*rscale}
Vf10     f10_s    0        pwl(0 0)
Rf10     f10_s    f10      {100*rscale}
Vf11     f11_s    0        pwl(0 0)
Rf11     f11_s    f11      {100*rscale}
Vf12     f12_s    0        pwl(0 0)
Rf12     f12_s    f12      {100*rscale}
Vf13     f13_s    0        pwl(0 0)
Rf13     f13_s    f13      {100*rscale}
Vf14     f14_s    0        pwl(0 0)
Rf14     f14_s    f14      {100*rscale}
Vf15     f15_s    0        pwl(0 0)
Rf15     f15_s    f15      {100*rscale}
Vf16     f16_s    0        pwl(0 0)
Rf16     f16_s    f16      {100*rscale}
Vf17     f17_s    0        pwl(0 0)
Rf17     f17_s    f17      {100*rscale}
Vf18     f18_s    0        pwl(0 0)
Rf18     f18_s    f18      {100*rscale}
Vf19     f19_s    0        pwl(0 0)
Rf19     f19_s    f19      {100*rscale}
Vf20     f20_s    0        pwl(0 0)
Rf20     f20_s    f20      {100*rscale}
Vf21     f21_s    0        pwl(0 0)
Rf21     f21_s    f21      {100*rscale}
Vf22     f22_s    0        pwl(0 0)
Rf22     f22_s    f22      {100*rscale}
Vf23     f23_s    0        pwl(0 0)
Rf23     f23_s    f23      {100*rscale}
Vf24     f24_s    0        pwl(0 0 31.6538n 0 31.6738n {vdd} 40.4231n {vdd} 40.4431n 0)
Rf24     f24_s    f24      {100*rscale}
Vf25     f25_s    0        pwl(0 {vdd})
Rf25     f25_s    f25      {100*rscale}
Vf26     f26_s    0        pwl(0 {vdd})
Rf26     f26_s    f26      {100*rscale}
Vf27     f27_s    0        pwl(0 {vdd})
Rf27     f27_s    f27      {100*rscale}
Vf28     f28_s    0        pwl(0 {vdd})
Rf28     f28_s    f28      {100*rscale}
Vf29     f29_s    0        pwl(0 {vdd} 31.6538n {vdd} 31.6738n 0 36.0385n 0 36.0585n {vdd})
Rf29     f29_s    f29      {100*rscale}
Vd0      d0_s     0        pwl(0 {vdd})
Rd0      d0_s     d0       {100*rscale}
Vd1      d1_s     0        pwl(0 {vdd})
Rd1      d1_s     d1       {100*rscale}
Vd2      d2_s     0        pwl(0 {vdd})
Rd2      d2_s     d2       {100*rscale}
Vd3      d3_s     0        pwl(0 {vdd})
Rd3      d3_s     d3       {100*rscale}
Vd4      d4_s     0        pwl(0 {vdd})
Rd4      d4_s     d4       {100*rscale}
Vd5      d5_s     0        pwl(0 0)
Rd5      d5_s     d5       {100*rscale}
Vd6      d6_s     0        pwl(0 0)
Rd6      d6_s     d6       {100*rscale}
Vd7      d7_s     0        pwl(0 0)
Rd7      d7_s     d7       {100*rscale}
Vd8      d8_s     0        pwl(0 0)
Rd8      d8_s     d8       {100*rscale}
Vd9      d9_s     0        pwl(0 0)
Rd9      d9_s     d9       {100*rscale}
Vd10     d10_s    0        pwl(0 0)
Rd10     d10_s    d10      {100*rscale}
Vd11     d11_s    0        pwl(0 0)
Rd11     d11_s    d11      {100*rscale}
Vd12     d12_s    0        pwl(0 0)
Rd12     d12_s    d12      {100*rscale}
Vd13     d13_s    0        pwl(0 0)
Rd13     d13_s    d13      {100*rscale}
Vd14     d14_s    0        pwl(0 0)
Rd14     d14_s    d14      {100*rscale}

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
Xbias    bias_en bypass vbp vddb 0 header_bias
Xdco     en vbp w0 w1 w2 m0 m1 m2 m3 n0 n1 n2 n3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+        f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+        d10 d11 d12 d13 d14 p0 p1 p2 p3 p4 p5 p6 p7 vddo 0 dco

* next stages, as seen by each ring phase
Xload0   p0       vddl     0        tdc_phase_load
Xload1   p1       vddl     0        tdc_phase_load
Xload2   p2       vddl     0        tdc_phase_load
Xload3   p3       vddl     0        tdc_phase_load
Xload4   p4       vddl     0        tdc_phase_load
Xload5   p5       vddl     0        tdc_phase_load
Xload6   p6       vddl     0        tdc_phase_load
Xload7   p7       vddl     0        tdc_phase_load

.csparam vhalf={0.5*vdd}
.csparam vnom={vdd}

.control
set num_threads=1
option klu
option method=trap
tran 1p 137.461n 0 5p

* mid 7 to 8 at 14 ns, every mid line switching: read 0.8 ns after the change
meas tran ta_m78 when v(p0)=$&vhalf rise=1 td=14.8n
meas tran tb_m78 when v(p0)=$&vhalf rise=4 td=14.8n
let f_m78 = 3/(tb_m78-ta_m78)
* mid: wide 3 mid 8 narrow 8 fine 32 gain 16
meas tran ta_mid when v(p0)=$&vhalf rise=1 td=20n
meas tran tb_mid when v(p0)=$&vhalf rise=7 td=20n
let f_mid = 6/(tb_mid-ta_mid)
* g8: wide 3 mid 8 narrow 8 fine 32 gain 8
meas tran ta_g8 when v(p0)=$&vhalf rise=1 td=24.3846n
meas tran tb_g8 when v(p0)=$&vhalf rise=7 td=24.3846n
let f_g8 = 6/(tb_g8-ta_g8)
* g31: wide 3 mid 8 narrow 8 fine 32 gain 31
meas tran ta_g31 when v(p0)=$&vhalf rise=1 td=28.7692n
meas tran tb_g31 when v(p0)=$&vhalf rise=7 td=28.7692n
let f_g31 = 6/(tb_g31-ta_g31)
* fine16: wide 3 mid 8 narrow 8 fine 16 gain 16
meas tran ta_fine16 when v(p0)=$&vhalf rise=1 td=33.1538n
meas tran tb_fine16 when v(p0)=$&vhalf rise=7 td=33.1538n
let f_fine16 = 6/(tb_fine16-ta_fine16)
* fine48: wide 3 mid 8 narrow 8 fine 48 gain 16
meas tran ta_fine48 when v(p0)=$&vhalf rise=1 td=37.5385n
meas tran tb_fine48 when v(p0)=$&vhalf rise=7 td=37.5385n
let f_fine48 = 6/(tb_fine48-ta_fine48)
* m8n0: wide 3 mid 8 narrow 0 fine 32 gain 16
meas tran ta_m8n0 when v(p0)=$&vhalf rise=1 td=41.9231n
meas tran tb_m8n0 when v(p0)=$&vhalf rise=7 td=41.9231n
let f_m8n0 = 6/(tb_m8n0-ta_m8n0)
* m8n15: wide 3 mid 8 narrow 15 fine 32 gain 16
meas tran ta_m8n15 when v(p0)=$&vhalf rise=1 td=46.3077n
meas tran tb_m8n15 when v(p0)=$&vhalf rise=7 td=46.3077n
let f_m8n15 = 6/(tb_m8n15-ta_m8n15)
* m9n0: wide 3 mid 9 narrow 0 fine 32 gain 16
meas tran ta_m9n0 when v(p0)=$&vhalf rise=1 td=50.6923n
meas tran tb_m9n0 when v(p0)=$&vhalf rise=7 td=50.6923n
let f_m9n0 = 6/(tb_m9n0-ta_m9n0)
* ref: wide 3 mid 8 narrow 8 fine 32 gain 16, supply 0.700 V
meas tran ta_ref when v(p0)=$&vhalf rise=1 td=59.5769n
meas tran tb_ref when v(p0)=$&vhalf rise=7 td=59.5769n
let f_ref = 6/(tb_ref-ta_ref)
* low: wide 3 mid 8 narrow 8 fine 32 gain 16, supply 0.665 V
meas tran ta_low when v(p0)=$&vhalf rise=1 td=68.4615n
meas tran tb_low when v(p0)=$&vhalf rise=7 td=68.4615n
let f_low = 6/(tb_low-ta_low)
* w0: wide 0 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w0 when v(p0)=$&vhalf rise=1 td=76.3462n
meas tran tb_w0 when v(p0)=$&vhalf rise=7 td=76.3462n
let f_w0 = 6/(tb_w0-ta_w0)
* w1: wide 1 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w1 when v(p0)=$&vhalf rise=1 td=86.9017n
meas tran tb_w1 when v(p0)=$&vhalf rise=7 td=86.9017n
let f_w1 = 6/(tb_w1-ta_w1)
* w2: wide 2 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w2 when v(p0)=$&vhalf rise=1 td=96.157n
meas tran tb_w2 when v(p0)=$&vhalf rise=7 td=96.157n
let f_w2 = 6/(tb_w2-ta_w2)
* w3: wide 3 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w3 when v(p0)=$&vhalf rise=1 td=104.728n
meas tran tb_w3 when v(p0)=$&vhalf rise=7 td=104.728n
let f_w3 = 6/(tb_w3-ta_w3)
* w4: wide 4 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w4 when v(p0)=$&vhalf rise=1 td=112.759n
meas tran tb_w4 when v(p0)=$&vhalf rise=7 td=112.759n
let f_w4 = 6/(tb_w4-ta_w4)
* w5: wide 5 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w5 when v(p0)=$&vhalf rise=1 td=120.461n
meas tran tb_w5 when v(p0)=$&vhalf rise=7 td=120.461n
let f_w5 = 6/(tb_w5-ta_w5)
* w6: wide 6 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w6 when v(p0)=$&vhalf rise=1 td=127.961n
meas tran tb_w6 when v(p0)=$&vhalf rise=7 td=127.961n
let f_w6 = 6/(tb_w6-ta_w6)
* w7: wide 7 mid 8 narrow 8 fine 32 gain 16
meas tran ta_w7 when v(p0)=$&vhalf rise=1 td=135.287n
meas tran tb_w7 when v(p0)=$&vhalf rise=7 td=135.287n
let f_w7 = 6/(tb_w7-ta_w7)

* phases, swing and power at the mid code
let per = 1/f_mid
meas tran tp1 when v(p1)=$&vhalf rise=1 td=$&ta_mid
meas tran tp2 when v(p2)=$&vhalf rise=1 td=$&ta_mid
meas tran tp3 when v(p3)=$&vhalf rise=1 td=$&ta_mid
meas tran tp4 when v(p4)=$&vhalf rise=1 td=$&ta_mid
meas tran tp5 when v(p5)=$&vhalf rise=1 td=$&ta_mid
meas tran tp6 when v(p6)=$&vhalf rise=1 td=$&ta_mid
meas tran tp7 when v(p7)=$&vhalf rise=1 td=$&ta_mid
let pherr = 0
let e1 = abs((tp1-ta_mid)/per - 1/8)
let pherr = pherr > e1 ? pherr : e1
let e2 = abs((tp2-ta_mid)/per - 2/8)
let pherr = pherr > e2 ? pherr : e2
let e3 = abs((tp3-ta_mid)/per - 3/8)
let pherr = pherr > e3 ? pherr : e3
let e4 = abs((tp4-ta_mid)/per - 4/8)
let pherr = pherr > e4 ? pherr : e4
let e5 = abs((tp5-ta_mid)/per - 5/8)
let pherr = pherr > e5 ? pherr : e5
let e6 = abs((tp6-ta_mid)/per - 6/8)
let pherr = pherr > e6 ? pherr : e6
let e7 = abs((tp7-ta_mid)/per - 7/8)
let pherr = pherr > e7 ? pherr : e7
meas tran pmax max v(p0) from=20n to=22.8846n
meas tran pmin min v(p0) from=20n to=22.8846n
meas tran idco avg i(vdco) from=$&ta_mid to=$&tb_mid
meas tran ibias avg i(vbias) from=$&ta_mid to=$&tb_mid
meas tran vrmid avg v(xdco.vr) from=$&ta_mid to=$&tb_mid
meas tran tstart when v(p0)=$&vhalf rise=2 td=2.1n

* figures
let kdco = (f_fine48-f_fine16)/32
let kunit = kdco/16
let ovl = 100*(f_m8n15-f_m9n0)/(f_m8n15-f_m8n0)
let fmid_ghz = f_mid/1e9
echo "dco_f_mid_ghz = $&fmid_ghz"
echo "dco_f_mid_ghz_hand = 3.5"
let fw = f_w0/1e9
echo "dco_f_wide0_ghz = $&fw"
echo "dco_f_wide0_ghz_hand = 2.30"
let fw = f_w1/1e9
echo "dco_f_wide1_ghz = $&fw"
echo "dco_f_wide1_ghz_hand = 2.65"
let fw = f_w2/1e9
echo "dco_f_wide2_ghz = $&fw"
echo "dco_f_wide2_ghz_hand = 3.04"
let fw = f_w3/1e9
echo "dco_f_wide3_ghz = $&fw"
echo "dco_f_wide3_ghz_hand = 3.50"
let fw = f_w4/1e9
echo "dco_f_wide4_ghz = $&fw"
echo "dco_f_wide4_ghz_hand = 4.02"
let fw = f_w5/1e9
echo "dco_f_wide5_ghz = $&fw"
echo "dco_f_wide5_ghz_hand = 4.63"
let fw = f_w6/1e9
echo "dco_f_wide6_ghz = $&fw"
echo "dco_f_wide6_ghz_hand = 5.32"
let fw = f_w7/1e9
echo "dco_f_wide7_ghz = $&fw"
echo "dco_f_wide7_ghz_hand = 6.12"
let dg = (f_g31-f_g8)/1e6
echo "dco_f_gain_step_mhz = $&dg"
echo "dco_f_gain_step_mhz_hand = 0"
let kd = kdco/1e6
let ku = kunit/1e6
echo "dco_kdco_g16_mhz = $&kd"
echo "dco_kdco_g16_mhz_hand = 1.9"
echo "dco_kunit_mhz = $&ku"
echo "dco_kunit_mhz_hand = 0.12"
let fr = f_m78/1e9
echo "dco_f_after_mid_7_to_8_ghz = $&fr"
let dm = (f_m78-f_mid)/1e6
echo "dco_mid_7_to_8_error_mhz = $&dm"
echo "dco_mid_7_to_8_error_mhz_hand = 0"
let ms = (f_m9n0-f_m8n0)/1e6
let ns = (f_m8n15-f_m8n0)/15e6
echo "dco_mid_step_mhz = $&ms"
echo "dco_mid_step_mhz_hand = 105"
echo "dco_narrow_step_mhz = $&ns"
echo "dco_narrow_step_mhz_hand = 10.5"
echo "dco_band_overlap_pct = $&ovl"
echo "dco_band_overlap_pct_hand = 33"
let ph1 = (tp1-ta_mid)/per
let phe = pherr*per*1e12
echo "dco_phase1_ui = $&ph1"
echo "dco_phase1_ui_hand = 0.125"
echo "dco_phase_error_ps = $&phe"
echo "dco_phase_error_ps_hand = 0"
let swing = pmax-pmin
echo "dco_swing_v = $&swing"
echo "dco_swing_v_hand = 0.7"
let pw = -idco*vnom*1e3
echo "dco_power_mw = $&pw"
echo "dco_power_mw_hand = 1.5"
echo "dco_power_budget_mw = 6"
let pb = -ibias*vnom*1e3
echo "dco_bias_power_mw = $&pb"
echo "dco_bias_power_mw_hand = 0.05"
let dsup = (f_low-f_ref)/1e6
echo "dco_supply_step_mhz = $&dsup"
echo "dco_supply_step_mhz_hand = 0"
echo "dco_supply_step_limit_mhz = 64"
let ts = tstart*1e9 - 2
echo "dco_start_ns = $&ts"
echo "dco_start_ns_hand = 5"
echo "dco_vr_mid_v = $&vrmid"
echo "dco_vr_mid_v_hand = 0.45"
echo "dco_finfets = 374"
echo "dco_finfets_limit = 700"

* the mid code again at 125 C
set fmid = "$&f_mid"
option temp=125
tran 1p 22.8846n 0 5p
meas tran ta_hot when v(p0)=$&vhalf rise=1 td=20n
meas tran tb_hot when v(p0)=$&vhalf rise=7 td=20n
let f_hot = 6/(tb_hot-ta_hot)
let dhot = (f_hot-$fmid)/1e6
echo "dco_temp_to_125c_mhz = $&dhot"
echo "dco_temp_to_125c_mhz_hand = 700"
rusage all
.endc
.end
