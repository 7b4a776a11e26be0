* ============================================================================
* delay_tb.sp   Inverter delay and energy against supply and load
* ============================================================================

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

.param vdd    = 0.70
.param nfin   = 1
.param period = 2n
.param step   = 2p
.param cscale = 1

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

* lvt
.subckt inv_lvt a y vdd vss params: nfin=1 len=20n
Nn  y  a  vss  vss  nmos_lvt  l={len}  nfin={nfin}
Np  y  a  vdd  vdd  pmos_lvt  l={len}  nfin={nfin}
.ends inv_lvt

* rvt
.subckt inv_rvt a y vdd vss params: nfin=1 len=20n
Nn  y  a  vss  vss  nmos_rvt  l={len}  nfin={nfin}
Np  y  a  vdd  vdd  pmos_rvt  l={len}  nfin={nfin}
.ends inv_rvt

* slvt
.subckt inv_slvt a y vdd vss params: nfin=1 len=20n
Nn  y  a  vss  vss  nmos_slvt  l={len}  nfin={nfin}
Np  y  a  vdd  vdd  pmos_slvt  l={len}  nfin={nfin}
.ends inv_slvt

* Each flavour drives four copies of the device under test from a same-size
* inverter, so every copy sees the input edge of a fan-out of 4. The copies
* drive four of themselves (fo4) or a fixed capacitor (c2, c8, c30 in fF),
* each from its own supply so its energy can be read.
.subckt stage_lvt in vpre vfo4 vc2 vc8 vc30 ofo4 oc2 oc8 oc30 dx params: nfin=1 len=20n
Xshape  in    sx    vpre  0  inv_lvt  nfin={nfin} len={len}
Xpre    sx    dx    vpre  0  inv_lvt  nfin={nfin} len={len}
Xfo4    dx    ofo4  vfo4  0  inv_lvt  nfin={nfin} len={len}
Xc2     dx    oc2   vc2   0  inv_lvt  nfin={nfin} len={len}
Xc8     dx    oc8   vc8   0  inv_lvt  nfin={nfin} len={len}
Xc30    dx    oc30  vc30  0  inv_lvt  nfin={nfin} len={len}
Xl1     ofo4  l1    vpre  0  inv_lvt  nfin={nfin} len={len}
Xl2     ofo4  l2    vpre  0  inv_lvt  nfin={nfin} len={len}
Xl3     ofo4  l3    vpre  0  inv_lvt  nfin={nfin} len={len}
Xl4     ofo4  l4    vpre  0  inv_lvt  nfin={nfin} len={len}
C2      oc2   0     {2f*cscale}
C8      oc8   0     {8f*cscale}
C30     oc30  0     {30f*cscale}
.ends stage_lvt

.subckt stage_rvt in vpre vfo4 vc2 vc8 vc30 ofo4 oc2 oc8 oc30 dx params: nfin=1 len=20n
Xshape  in    sx    vpre  0  inv_rvt  nfin={nfin} len={len}
Xpre    sx    dx    vpre  0  inv_rvt  nfin={nfin} len={len}
Xfo4    dx    ofo4  vfo4  0  inv_rvt  nfin={nfin} len={len}
Xc2     dx    oc2   vc2   0  inv_rvt  nfin={nfin} len={len}
Xc8     dx    oc8   vc8   0  inv_rvt  nfin={nfin} len={len}
Xc30    dx    oc30  vc30  0  inv_rvt  nfin={nfin} len={len}
Xl1     ofo4  l1    vpre  0  inv_rvt  nfin={nfin} len={len}
Xl2     ofo4  l2    vpre  0  inv_rvt  nfin={nfin} len={len}
Xl3     ofo4  l3    vpre  0  inv_rvt  nfin={nfin} len={len}
Xl4     ofo4  l4    vpre  0  inv_rvt  nfin={nfin} len={len}
C2      oc2   0     {2f*cscale}
C8      oc8   0     {8f*cscale}
C30     oc30  0     {30f*cscale}
.ends stage_rvt

.subckt stage_slvt in vpre vfo4 vc2 vc8 vc30 ofo4 oc2 oc8 oc30 dx params: nfin=1 len=20n
Xshape  in    sx    vpre  0  inv_slvt  nfin={nfin} len={len}
Xpre    sx    dx    vpre  0  inv_slvt  nfin={nfin} len={len}
Xfo4    dx    ofo4  vfo4  0  inv_slvt  nfin={nfin} len={len}
Xc2     dx    oc2   vc2   0  inv_slvt  nfin={nfin} len={len}
Xc8     dx    oc8   vc8   0  inv_slvt  nfin={nfin} len={len}
Xc30    dx    oc30  vc30  0  inv_slvt  nfin={nfin} len={len}
Xl1     ofo4  l1    vpre  0  inv_slvt  nfin={nfin} len={len}
Xl2     ofo4  l2    vpre  0  inv_slvt  nfin={nfin} len={len}
Xl3     ofo4  l3    vpre  0  inv_slvt  nfin={nfin} len={len}
Xl4     ofo4  l4    vpre  0  inv_slvt  nfin={nfin} len={len}
C2      oc2   0     {2f*cscale}
C8      oc8   0     {8f*cscale}
C30     oc30  0     {30f*cscale}
.ends stage_slvt

* ----------------------------------------------------------------------------
* Stimulus and supplies
* ----------------------------------------------------------------------------

Vin    in    0  pulse(0 {vdd} {0.1*period} 20p 20p {0.5*period-20p} {period})
Vpre   vpre  0  {vdd}
Vsup   vref  0  {vdd}
Vper   tref  0  {period}
Vstep  sref  0  {step}

Vlvt20_fo4   vlvt20_fo4   0  {vdd}
Vlvt20_c2    vlvt20_c2    0  {vdd}
Vlvt20_c8    vlvt20_c8    0  {vdd}
Vlvt20_c30   vlvt20_c30   0  {vdd}
Vlvt40_fo4   vlvt40_fo4   0  {vdd}
Vlvt40_c2    vlvt40_c2    0  {vdd}
Vlvt40_c8    vlvt40_c8    0  {vdd}
Vlvt40_c30   vlvt40_c30   0  {vdd}
Vrvt20_fo4   vrvt20_fo4   0  {vdd}
Vrvt20_c2    vrvt20_c2    0  {vdd}
Vrvt20_c8    vrvt20_c8    0  {vdd}
Vrvt20_c30   vrvt20_c30   0  {vdd}
Vrvt40_fo4   vrvt40_fo4   0  {vdd}
Vrvt40_c2    vrvt40_c2    0  {vdd}
Vrvt40_c8    vrvt40_c8    0  {vdd}
Vrvt40_c30   vrvt40_c30   0  {vdd}
Vslvt20_fo4  vslvt20_fo4  0  {vdd}
Vslvt20_c2   vslvt20_c2   0  {vdd}
Vslvt20_c8   vslvt20_c8   0  {vdd}
Vslvt20_c30  vslvt20_c30  0  {vdd}
Vslvt40_fo4  vslvt40_fo4  0  {vdd}
Vslvt40_c2   vslvt40_c2   0  {vdd}
Vslvt40_c8   vslvt40_c8   0  {vdd}
Vslvt40_c30  vslvt40_c30  0  {vdd}

* ----------------------------------------------------------------------------
* Devices under test (nfin from the generator, two lengths a flavour)
* ----------------------------------------------------------------------------

Xlvt20   in  vpre  vlvt20_fo4 vlvt20_c2 vlvt20_c8 vlvt20_c30  olvt20_fo4 olvt20_c2 olvt20_c8 olvt20_c30  dlvt20  stage_lvt  nfin={nfin} len=20n
Xlvt40   in  vpre  vlvt40_fo4 vlvt40_c2 vlvt40_c8 vlvt40_c30  olvt40_fo4 olvt40_c2 olvt40_c8 olvt40_c30  dlvt40  stage_lvt  nfin={nfin} len=40n
Xrvt20   in  vpre  vrvt20_fo4 vrvt20_c2 vrvt20_c8 vrvt20_c30  orvt20_fo4 orvt20_c2 orvt20_c8 orvt20_c30  drvt20  stage_rvt  nfin={nfin} len=20n
Xrvt40   in  vpre  vrvt40_fo4 vrvt40_c2 vrvt40_c8 vrvt40_c30  orvt40_fo4 orvt40_c2 orvt40_c8 orvt40_c30  drvt40  stage_rvt  nfin={nfin} len=40n
Xslvt20  in  vpre  vslvt20_fo4 vslvt20_c2 vslvt20_c8 vslvt20_c30  oslvt20_fo4 oslvt20_c2 oslvt20_c8 oslvt20_c30  dslvt20  stage_slvt  nfin={nfin} len=20n
Xslvt40  in  vpre  vslvt40_fo4 vslvt40_c2 vslvt40_c8 vslvt40_c30  oslvt40_fo4 oslvt40_c2 oslvt40_c8 oslvt40_c30  dslvt40  stage_slvt  nfin={nfin} len=40n

* ----------------------------------------------------------------------------
* Starting point
* ----------------------------------------------------------------------------

* Without these the operating point at ff and -40 C runs into NaN from the
* models and fails, so every node is started at its level for in = 0.
.nodeset v(xlvt20.sx)={vdd} v(dlvt20)=0 v(olvt20_fo4)={vdd} v(olvt20_c2)={vdd} v(olvt20_c8)={vdd} v(olvt20_c30)={vdd}
.nodeset v(xlvt20.l1)=0 v(xlvt20.l2)=0 v(xlvt20.l3)=0 v(xlvt20.l4)=0
.nodeset v(xlvt40.sx)={vdd} v(dlvt40)=0 v(olvt40_fo4)={vdd} v(olvt40_c2)={vdd} v(olvt40_c8)={vdd} v(olvt40_c30)={vdd}
.nodeset v(xlvt40.l1)=0 v(xlvt40.l2)=0 v(xlvt40.l3)=0 v(xlvt40.l4)=0
.nodeset v(xrvt20.sx)={vdd} v(drvt20)=0 v(orvt20_fo4)={vdd} v(orvt20_c2)={vdd} v(orvt20_c8)={vdd} v(orvt20_c30)={vdd}
.nodeset v(xrvt20.l1)=0 v(xrvt20.l2)=0 v(xrvt20.l3)=0 v(xrvt20.l4)=0
.nodeset v(xrvt40.sx)={vdd} v(drvt40)=0 v(orvt40_fo4)={vdd} v(orvt40_c2)={vdd} v(orvt40_c8)={vdd} v(orvt40_c30)={vdd}
.nodeset v(xrvt40.l1)=0 v(xrvt40.l2)=0 v(xrvt40.l3)=0 v(xrvt40.l4)=0
.nodeset v(xslvt20.sx)={vdd} v(dslvt20)=0 v(oslvt20_fo4)={vdd} v(oslvt20_c2)={vdd} v(oslvt20_c8)={vdd} v(oslvt20_c30)={vdd}
.nodeset v(xslvt20.l1)=0 v(xslvt20.l2)=0 v(xslvt20.l3)=0 v(xslvt20.l4)=0
.nodeset v(xslvt40.sx)={vdd} v(dslvt40)=0 v(oslvt40_fo4)={vdd} v(oslvt40_c2)={vdd} v(oslvt40_c8)={vdd} v(oslvt40_c30)={vdd}
.nodeset v(xslvt40.l1)=0 v(xslvt40.l2)=0 v(xslvt40.l3)=0 v(xslvt40.l4)=0

* ----------------------------------------------------------------------------
* Run and measure the second cycle
* ----------------------------------------------------------------------------

.control
pre_osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
option method=gear

* Above about 2 ps of maximum step, BSIM-CMG in ngspice can stop at an edge
* with a time step too small or settle on a node far outside the rails, so
* the step is held at 2 ps and the generator retries at 1 ps. Gear is used
* because trap rings by +-170 nA in the supply currents between edges,
* which hides the leakage.
op
let tstop = 2.02*v(tref)
let tmax  = v(sref)
tran 1p $&tstop 0 $&tmax

let half = v(vref)[0]/2
let low  = 0.2*v(vref)[0]
let high = 0.8*v(vref)[0]
let t1   = v(tref)[0]
let t3   = 2*v(tref)[0]
let ta   = 1.09*v(tref)[0]
let tb   = 1.59*v(tref)[0]

foreach g lvt20 lvt40 rvt20 rvt40 slvt20 slvt40
  foreach ld fo4 c2 c8 c30
    meas tran tpr_{$g}_{$ld} trig v(d{$g}) val=$&half fall=2 targ v(o{$g}_{$ld}) val=$&half rise=2
    meas tran tpf_{$g}_{$ld} trig v(d{$g}) val=$&half rise=2 targ v(o{$g}_{$ld}) val=$&half fall=2
    meas tran tr_{$g}_{$ld} trig v(o{$g}_{$ld}) val=$&low rise=2 targ v(o{$g}_{$ld}) val=$&high rise=2
    meas tran tf_{$g}_{$ld} trig v(o{$g}_{$ld}) val=$&high fall=2 targ v(o{$g}_{$ld}) val=$&low fall=2
    meas tran q_{$g}_{$ld} integ i(v{$g}_{$ld}) from=$&t1 to=$&t3
    meas tran va_{$g}_{$ld} find v(o{$g}_{$ld}) at=$&ta
    meas tran vb_{$g}_{$ld} find v(o{$g}_{$ld}) at=$&tb
    meas tran ia_{$g}_{$ld} find i(v{$g}_{$ld}) at=$&ta
    meas tran ib_{$g}_{$ld} find i(v{$g}_{$ld}) at=$&tb
    meas tran hi_{$g}_{$ld} max v(o{$g}_{$ld})
    meas tran lo_{$g}_{$ld} min v(o{$g}_{$ld})
  end
end

echo delay_done = 1
.endc

.end
