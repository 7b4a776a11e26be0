* header_bias bench: vbp, settling after enable, power and supply step

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/header_bias.sp

* ----------------------------------------------------------------------------
* Supply: ramped up, then 0.700 V from 20 ns and 0.665 V from 40 ns
* ----------------------------------------------------------------------------
Vdd      vdd      0        pwl(0 0 1n {vdd} 20n {vdd} 21n 0.7 40n 0.7 41n 0.665 60n 0.665 61n {vdd})

* ----------------------------------------------------------------------------
* Enable: logic level through 100 ohm with 20 ps edges, high from 2 ns to 80 ns
* ----------------------------------------------------------------------------
Ven      en_s     0        pwl(0 0 2n 0 2.02n {vdd} 80n {vdd} 80.02n 0)
Ren      en_s     en       {100*rscale}

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
Xbias    en       vbp      vdd      0        header_bias

* The dco header gates load vbp: 1854 fins of pmos_lvt at l=60n (about 0.1 fF a
* fin in moderate inversion) and the bias pass gates, taken as 0.25 pF to vdd.
Cgates   vbp      vdd      {250f*cscale}

.csparam vnom={vdd}

.control
set num_threads=1
option klu
option method=trap
tran 10p 100n 0 50p uic

* settled bias, settling time after en rises at 2 ns
meas tran vbp_nom find v(vbp) at=19n
meas tran vdd_nom find v(vdd) at=19n
let vth = vbp_nom + 1e-3
meas tran tset when v(vbp)=$&vth fall=last from=2n to=19n
let settle = (tset - 2e-9)*1e9
meas tran vbp_on find v(vbp) at=38n
meas tran vdd_on find v(vdd) at=38n

* supply step from 0.700 to 0.665 V, power and replica drain at the corner supply
meas tran vbp_low find v(vbp) at=58n
meas tran vdd_low find v(vdd) at=58n
meas tran idd avg i(vdd) from=12n to=19n
meas tran vbp_off find v(vbp) at=95n
meas tran hd_on find v(xbias.hd) at=19n

let vsg = (vdd_nom - vbp_nom)*1e3
let vsg_on = (vdd_on - vbp_on)*1e3
let vsg_low = (vdd_low - vbp_low)*1e3
let dvsg = vsg_low - vsg_on
let pw = -idd*vnom*1e3
let voff = vnom - vbp_off
echo "header_bias_vsg_mv = $&vsg"
echo "header_bias_vsg_mv_hand = 350"
echo "header_bias_settle_ns = $&settle"
echo "header_bias_settle_ns_hand = 4"
echo "header_bias_vsg_supply_step_mv = $&dvsg"
echo "header_bias_vsg_supply_step_mv_hand = 0"
echo "header_bias_power_mw = $&pw"
echo "header_bias_power_mw_hand = 0.05"
echo "header_bias_power_budget_mw = 0.2"
echo "header_bias_replica_drain_v = $&hd_on"
echo "header_bias_replica_drain_v_hand = 0.53"
echo "header_bias_off_gate_drive_v = $&voff"
echo "header_bias_off_gate_drive_v_hand = 0"
echo "header_bias_finfets = 17"
echo "header_bias_finfets_hand = 17"
rusage all
.endc
.end
