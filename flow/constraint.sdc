# ============================================================================
# constraint.sdc   Timing constraints of tumvane_ctrl, ps and fF
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name ckref -period 4000 [get_ports ckref]

# Setup: 40 ps (1 % of the period) for the reference's period jitter and the
# tree's supply noise, which are not yet measured. Hold: 10 ps of skew between
# the tree's branches beyond the derate.
set_clock_uncertainty -setup 40 [get_clocks ckref]
set_clock_uncertainty -hold  10 [get_clocks ckref]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------------
# TDC samples
# ----------------------------------------------------------------------------
# The samplers are clocked by cks, which is ckref through the dtc and the
# TDC's clock buffer, and hold their result on a dynamic node that is not
# regenerated once cks falls. The retiming flops take the samples on the
# falling edge of ckref, so each sample gets two budgets: its latest arrival
# after the rising edge (setup), and the moment it goes away after the falling
# edge (hold, checked against the same falling edge).
#
# Both budgets come from the TDC window bench (flow/tdc_window.sh), a
# transient of the ref_rx, dtc and tdc schematics at ss, tt and ff with every
# dither and span bit at 0 and at 1, timed from ckref at the logic's pin.
#
# Latest arrival, 120 ps after the rising edge: the sample settled 113 ps
#   after ckref rose at ss with the longest dtc code.
# Earliest loss, 35 ps after the falling edge: the samplers' own clock fell
#   39.6 ps after ckref fell at ff with the shortest code, less 5 ps for the
#   route from the TDC to the logic, which the schematic does not hold.
set tdc_samples [get_ports {th[*] cs[*] chs[*]}]
set_input_delay -clock ckref -max 120 $tdc_samples
set_input_delay -clock ckref -clock_fall -min 35 -add_delay $tdc_samples
set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y $tdc_samples

# ----------------------------------------------------------------------------
# Codes to the DCO, divider, bias and dtc
# ----------------------------------------------------------------------------
# Every code lands on a kit inverter at the analog block's edge, taken with
# its wire as 2 fF. The codes launched on the rising edge leave half a period
# to the route and the banks' drivers.
set dco_codes [get_ports {wide[*] mid[*] narrow[*] fctl[*] dctl[*] md[*]
                          div_rst bias_en dco_en bias_bypass locked span[*]}]
set_output_delay -clock ckref -max 2000 $dco_codes
set_output_delay -clock ckref -min 0    $dco_codes
set_load 2 $dco_codes

# The dtc code moves on the falling edge and must settle in the dtc before the
# next rising edge. The dtc bench settles it in 0.8 ns, so 800 ps is held back.
set_output_delay -clock ckref -max 800 [get_ports {dtc[*]}]
set_output_delay -clock ckref -min 0   [get_ports {dtc[*]}]
set_load 2 [get_ports {dtc[*]}]

# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------
# Synchronous to ckref, with half a period left to the host on each side.
set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay  -clock ckref -max 2000 $register_inputs
set_input_delay  -clock ckref -min 0    $register_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $register_inputs

set_output_delay -clock ckref -max 2000 [get_ports {reg_read_data[*]}]
set_output_delay -clock ckref -min 0    [get_ports {reg_read_data[*]}]
set_load 2 [get_ports {reg_read_data[*]}]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# reset_n asserts asynchronously and is released through the two-stage
# synchroniser, so only its path into that synchroniser is left untimed.
set_false_path -from [get_ports reset_n]
