* header_bias bench: vbp, settling after enable, power and supply step

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp

* ----------------------------------------------------------------------------
* Supply: corner value, then 0.700 V from 1.6 us and 0.665 V from 2.0 us
* ----------------------------------------------------------------------------
Vdd      vdd      0        pwl(0 {vdd} 1.6u {vdd} 1.601u 0.7 2.0u 0.7 2.001u 0.665 2.4u 0.665 2.401u {vdd})

* ----------------------------------------------------------------------------
* Enable and bypass: logic levels through 100 ohm with 20 ps edges
* ----------------------------------------------------------------------------
* The bypass stays closed, as during the band search, so vbp follows the
* supply steps without the time constant of the filter.
Ven      en_s     0        pwl(0 0 2n 0 2.02n {vdd} 2.5u {vdd} 2.50002u 0)
Ren      en_s     en       {100*rscale}
Vby      by_s     0        pwl(0 {vdd})
Rby      by_s     bypass   {100*rscale}

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
Xbias    en       bypass   vbp      vdd      0        header_bias

* The dco header gates load vbp: 1854 fins of pmos_lvt at l=60n (about 0.1 fF a
* fin in moderate inversion) and the segment pass gates, taken as 0.25 pF to vdd.
Cgates   vbp      vdd      {250f*cscale}

.csparam vnom={vdd}

.control
set num_threads=1
option klu
option method=trap
tran 10p 3.5u 0 50p

* settled bias, settling time after en rises at 2 ns
meas tran vbp_nom find v(vbp) at=1.59u
meas tran vdd_nom find v(vdd) at=1.59u
let vth = vbp_nom + 1e-3
meas tran tset when v(vbp)=$&vth fall=last from=2n to=1.59u
let settle = (tset - 2e-9)*1e9
meas tran vbp_on find v(vbp) at=1.99u
meas tran vdd_on find v(vdd) at=1.99u

* supply step from 0.700 to 0.665 V, power and replica drain at the corner supply
meas tran vbp_low find v(vbp) at=2.39u
meas tran vdd_low find v(vdd) at=2.39u
meas tran idd avg i(vdd) from=1.5u to=1.59u
meas tran vbp_off find v(vbp) at=3.49u
meas tran hd_on find v(xbias.hd) at=1.59u

let vsg = (vdd_nom - vbp_nom)*1e3
let vsg_on = (vdd_on - vbp_on)*1e3
let vsg_low = (vdd_low - vbp_low)*1e3
let dvsg = vsg_low - vsg_on
let pw = -idd*vnom*1e3
let voff = vnom - vbp_off
echo "header_bias_vsg_mv = $&vsg"
echo "header_bias_vsg_mv_hand = 353"
echo "header_bias_settle_ns = $&settle"
echo "header_bias_settle_ns_hand = 420"
echo "header_bias_vsg_supply_step_mv = $&dvsg"
echo "header_bias_vsg_supply_step_mv_hand = 0"
echo "header_bias_power_mw = $&pw"
echo "header_bias_power_mw_hand = 0.15"
echo "header_bias_power_budget_mw = 0.2"
echo "header_bias_replica_drain_v = $&hd_on"
echo "header_bias_replica_drain_v_hand = 0.53"
echo "header_bias_off_gate_drive_v = $&voff"
echo "header_bias_off_gate_drive_v_hand = 0"
echo "header_bias_finfets = 35"
echo "header_bias_finfets_hand = 35"
rusage all
.endc
.end
