* dco start bench: ring start at the sequencer's codes, enabled after its bias has settled
* ============================================================================
* dco_start_tb.sp   DCO start from the sequencer's enables
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp
.include ../spice/dco.sp
.include ../spice/tdc.sp

* ----------------------------------------------------------------------------
* Supply, enables and codes
* ----------------------------------------------------------------------------
* The sequencer leaves reset in its BIAS state with wide, mid and narrow at 0,
* fine at its mid code, G 16, one dithered cell and the filter bypass closed.
* The ring is enabled when BIAS ends, 250 reference cycles (1 us) after the
* bias, so the run starts with the bias at its own operating point and raises
* the ring's enable at 1 ns. The sequencer as written still enables both at
* once (DCO design failures, item 16).
Vdd      vdd      0        {vdd}
Vhigh    high_s   0        {vdd}
Vlow     low_s    0        0
Ven      en_s     0        pwl(0 0 1n 0 1.02n {vdd})
Ren      en_s     en       {100*rscale}

* The bias's enable and bypass are held from ideal sources, because the bias's
* operating point failed on gmin and source stepping at ss and -40 C with
* 100 ohm before each.
Vben     bias_en  0        {vdd}
Vby      bypass   0        {vdd}

* wide 0, mid 0, narrow 0
Rw0      low_s    w0       {100*rscale}
Rw1      low_s    w1       {100*rscale}
Rw2      low_s    w2       {100*rscale}
Rm0      low_s    m0       {100*rscale}
Rm1      low_s    m1       {100*rscale}
Rm2      low_s    m2       {100*rscale}
Rm3      low_s    m3       {100*rscale}
Rn0      low_s    n0       {100*rscale}
Rn1      low_s    n1       {100*rscale}
Rn2      low_s    n2       {100*rscale}
Rn3      low_s    n3       {100*rscale}

* fine 32 at gain 16 and one dithered cell: f25 to f29 and d0 to d4 high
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
* The first analysis solves the header bias alone (bias_alone = 1), because
* the operating point of the whole deck fails at ff.
.param bias_alone = 0

Xbias    bias_en  bypass   vbp      vdd      0        header_bias

.if (bias_alone < 0.5)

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

.endif

* bias at its operating point
* Every node of the header bias starts at the bias's own operating point,
* solved at the run's corner before the transient. The values below are
* replaced.
.param bias_vbp = 0
.param bias_vbd = 0
.param bias_g1  = 0
.param bias_pc  = 0
.param bias_s2  = 0
.param bias_hd  = 0
.param bias_sx  = 0
.param bias_cd  = 0
.param bias_cf  = 0
.param bias_cg  = 0
.param bias_cn  = 0
.param bias_enx = 0
.param bias_byx = 0
.ic v(vdd)={vdd} v(vbp)={bias_vbp} v(xbias.vbd)={bias_vbd} v(xbias.g1)={bias_g1}
+   v(xbias.pc)={bias_pc} v(xbias.s2)={bias_s2} v(xbias.hd)={bias_hd} v(xbias.sx)={bias_sx}
+   v(xbias.cd)={bias_cd} v(xbias.cf)={bias_cf} v(xbias.cg)={bias_cg} v(xbias.cn)={bias_cn}
+   v(xbias.enx)={bias_enx} v(xbias.byx)={bias_byx}

.csparam vhalf={0.5*vdd}
.csparam ten=1.02e-9
.csparam tstop=13e-9
.csparam tlast=9e-9

* KLU and trap, set here because reset drops options given in .control
.option klu method=trap

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1

* ----------------------------------------------------------------------------
* Header bias operating point
* ----------------------------------------------------------------------------
alterparam bias_alone = 1
reset
op
let level = v(vbp)
alterparam bias_vbp = $&level
foreach node vbd g1 pc s2 hd sx cd cf cg cn enx byx
  let level = v(xbias.$node)
  alterparam bias_$node = $&level
end
alterparam bias_alone = 0

* ----------------------------------------------------------------------------
* Ring enabled at 1 ns, twelve ns from there
* ----------------------------------------------------------------------------
rusage time
reset
save v(p0) v(xdco.vr) v(vbp) v(xdco.x0) v(xdco.xb0)
tran 1p $&tstop 0 5p uic

* ----------------------------------------------------------------------------
* Start time and the last window
* ----------------------------------------------------------------------------
* A run that stops early prints no figures. Otherwise the figures come from
* the vectors, so a ring that never starts still prints them: the start time
* is the third rise of p0 through vdd/2 after en, or the end of the run when
* there is none.
let tend = time[length(time)-1]
if tend < $&tstop - 1e-12
  echo "dco_start: transient stopped at $&tend s"
  quit 1
end

let pv = v(p0)
let tv = time
let count = length(tv)
let k = 1
let rises = 0
let tstart = $&tstop - 1e-12
let late = 0
let tlate_first = 0
let tlate_last = 0
while k < count
  if pv[k] >= $&vhalf
    if pv[k-1] < $&vhalf
      let cross = tv[k-1] + ($&vhalf - pv[k-1])*(tv[k] - tv[k-1])/(pv[k] - pv[k-1])
      let rises = rises + 1
      if rises = 3
        let tstart = cross
      end
      if cross >= $&tlast
        let late = late + 1
        if late = 1
          let tlate_first = cross
        end
        let tlate_last = cross
      end
    end
  end
  let k = k + 1
end

let diff = v(xdco.x0) - v(xdco.xb0)
let apart = abs(diff)
meas tran diff_max max diff from=$&tlast to=$&tstop
meas tran diff_min min diff from=$&tlast to=$&tstop
meas tran apart_avg avg apart from=$&tlast to=$&tstop
meas tran vr_end avg v(xdco.vr) from=$&tlast to=$&tstop
meas tran vbp_end avg v(vbp) from=$&tlast to=$&tstop
meas tran vr_start find v(xdco.vr) at=$&tstart

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The differential mode runs when p0 toggles over the last window and x0 and
* xb0 swing against each other by more than vr. The common-mode state has
* x0 = xb0 and no toggle.
let swing = diff_max - diff_min
let f_ghz = 0
if late > 2
  let f_ghz = (late - 1)/(tlate_last - tlate_first)/1e9
end
let ok = 0
if late > 2
  if swing > vr_end
    let ok = 1
  end
end
let start_ns = (tstart - $&ten)*1e9
echo "dco_start_ok = $&ok"
echo "dco_start_ns = $&start_ns"
echo "dco_start_vr_at_start_v = $&vr_start"
echo "dco_start_swing_v = $&swing"
echo "dco_start_pair_apart_v = $&apart_avg"
echo "dco_start_vr_end_v = $&vr_end"
echo "dco_start_vbp_end_v = $&vbp_end"
echo "dco_start_f_ghz = $&f_ghz"
rusage all
.endc
.end
