# ============================================================================
# power.tcl   Logic power from the routed layout and a lock run
# ============================================================================

foreach name {POWER_ODB POWER_SDC POWER_VCD POWER_DIR POWER_TOOL PLATFORM_DIR} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set dir $::env(POWER_DIR)

# ----------------------------------------------------------------------------
# Routed database at the typical corner
# ----------------------------------------------------------------------------

read_db $::env(POWER_ODB)
set block [ord::get_db_block]

# The flow times the logic at its slow and fast corners, and the power is read
# at the typical one (TT, 0.70 V, 25 C), with the libraries of every threshold
# flavour that the routed cells use.
set flavours {}
foreach inst [$block getInsts] {
  if { [regexp {_ASAP7_75t_(R|L|SL)$} [[$inst getMaster] getName] -> tag] } {
    dict set flavours $tag 1
  }
}
if { [dict size $flavours] == 0 } {
  error "no ASAP7 standard cell in the routed database"
}
set library $::env(PLATFORM_DIR)/lib/NLDM
foreach tag [dict keys $flavours] {
  foreach pattern {
    asap7sc7p5t_AO_%sVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_INVBUF_%sVT_TT_nldm_220122.lib.gz
    asap7sc7p5t_OA_%sVT_TT_nldm_211120.lib.gz
    asap7sc7p5t_SEQ_%sVT_TT_nldm_220123.lib
    asap7sc7p5t_SIMPLE_%sVT_TT_nldm_211120.lib.gz
  } {
    read_liberty $library/[format $pattern $tag]
  }
}

# Every cell with signal pins must have a timing model, or its power is lost.
set missing 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set signals 0
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] eq "SIGNAL" } {
      incr signals
    }
  }
  if { $signals > 0 && [sta::find_liberty_cell [$master getName]] eq "NULL" } {
    puts "no typical liberty for [$inst getName] ([$master getName])"
    incr missing
  }
}
if { $missing > 0 } {
  error "$missing cells have no typical liberty"
}

read_sdc $::env(POWER_SDC)
if { [llength [all_clocks]] == 0 } {
  error "the SDC defines no clock"
}

# parasitics
if { [info exists ::env(POWER_SPEF)] && $::env(POWER_SPEF) ne "" } {
  read_spef $::env(POWER_SPEF)
  puts "parasitics: extracted, $::env(POWER_SPEF)"
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
  puts "parasitics: estimated from the placement with the platform's wire RC"
}

# ----------------------------------------------------------------------------
# Pins that the lock run can annotate
# ----------------------------------------------------------------------------

set clock_sources {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    lappend clock_sources [get_full_name $source]
  }
}

# A filter on port direction crashes this OpenROAD, so input ports are found
# through all_inputs, each on the top-level net of its own name.
set input_nets {}
foreach port [all_inputs] {
  dict set input_nets [get_full_name $port] $port
}

set stream [open $dir/pins.txt w]
set signal_nets {}
foreach net [get_nets *] {
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if { [llength $drivers] == 1 } {
    set driver [lindex $drivers 0]
  } elseif { [llength $drivers] == 0 && [dict exists $input_nets [get_full_name $net]] } {
    set driver [dict get $input_nets [get_full_name $net]]
  } else {
    continue
  }
  lappend signal_nets [list $net $driver]
  puts $stream "net [get_full_name $net] [get_full_name $driver]"
}

# A flop is named after its register bit. Its QN pin carries the bit inverted.
foreach cell [all_registers -cells] {
  foreach pin [get_pins -quiet -of_objects $cell -filter "direction == output"] {
    set port [get_property $pin lib_pin_name]
    if { $port eq "QN" } {
      puts $stream "register [get_full_name $cell] QN inverted"
    } elseif { $port eq "Q" } {
      puts $stream "register [get_full_name $cell] Q direct"
    }
  }
}
close $stream

set flatten [list python3 $::env(POWER_TOOL) flatten --vcd $::env(POWER_VCD) --pins $dir/pins.txt \
               --out $dir/activity.vcd --design-scope tumvane_ctrl/tumvane_ctrl --out-scope tumvane_ctrl]
foreach source $clock_sources {
  lappend flatten --clock $source
}
puts "== flatten =="
puts [exec {*}$flatten]

# ----------------------------------------------------------------------------
# Activity and power
# ----------------------------------------------------------------------------

read_vcd -scope tumvane_ctrl $dir/activity.vcd

puts "== annotation =="
report_activity_annotation

# Each net is counted by the origin of its driver's activity.
set origins {}
set densities {}
foreach pair $signal_nets {
  lassign [get_property [lindex $pair 1] activity] density duty origin
  dict incr origins $origin
  dict set densities $origin [expr { [dict get [dict merge [list $origin 0.0] $densities] $origin] + $density }]
}
puts "== nets =="
foreach origin [lsort [dict keys $origins]] {
  puts "origin $origin [dict get $origins $origin] density_sum [dict get $densities $origin]"
}
set annotated [expr { [dict exists $origins vcd] ? [dict get $origins vcd] : 0 }]
set clocked   [expr { [dict exists $origins clock] ? [dict get $origins clock] : 0 }]
set defaulted 0
foreach origin {input unknown user} {
  if { [dict exists $origins $origin] } {
    incr defaulted [dict get $origins $origin]
  }
}
# mean transitions per microsecond of each kind of net
foreach {origin name} {vcd annotated propagated propagated input default} {
  if { [dict exists $origins $origin] } {
    set mean [expr { [dict get $densities $origin] / [dict get $origins $origin] * 1e-6 }]
  } else {
    set mean 0.0
  }
  puts [format "activity_%s_per_us = %.3f" $name $mean]
}
puts "activity_nets = [llength $signal_nets]"
puts "activity_annotated_nets = $annotated"
puts "activity_default_nets = $defaulted"
puts "activity_clock_nets = $clocked"

puts "== power =="
report_power

puts "== end =="
