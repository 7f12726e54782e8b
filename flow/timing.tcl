# Sequencer timing at one corner

set corner $::env(TIMING_CORNER)
set out $::env(TIMING_OUT)

proc fail {message} {
  puts "timing: $::corner: error: $message"
  exit 1
}

proc finite {value} {
  return [expr {[string is double -strict $value] && abs($value) < 1e29}]
}

# Time recovery and removal as setup and hold
# This is OpenSTA's default, set here so that the figures never depend on it.
set sta_recovery_removal_checks_enabled 1

# Read the routed design at this corner alone
define_corners $corner
read_liberty -corner $corner $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# Write the path reports
report_checks -path_delay max -group_path_count 10 -fields {slew cap input_pins} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap input_pins} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.drv.rpt

# Find the tie cell that drives an output, if any
# These are the platform's TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT, with the value each gives.
set tie_pins {sky130_fd_sc_hd__conb_1/HI 1 sky130_fd_sc_hd__conb_1/LO 0}

proc tie_driver {port_name} {
  set net [[[ord::get_db_block] findBTerm $port_name] getNet]
  set drivers {}
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} {
      lappend drivers $iterm
    }
  }
  if {[llength $drivers] != 1} {
    return {}
  }
  set iterm [lindex $drivers 0]
  set inst [$iterm getInst]
  set lib_pin "[[$inst getMaster] getName]/[[$iterm getMTerm] getName]"
  if {![dict exists $::tie_pins $lib_pin]} {
    return {}
  }
  return [list [$inst getName] $lib_pin [dict get $::tie_pins $lib_pin]]
}

# Check that every reset pin and every output is timed both ways
# An output that a tie cell drives is constant and has no path, so it is listed apart.
set endpoints {}
set constants {}
foreach pin [all_registers -async_pins] {
  lappend endpoints recovery removal [get_full_name $pin] $pin
}
foreach port [all_outputs] {
  set tie [tie_driver [get_full_name $port]]
  if {[llength $tie] > 0} {
    lappend constants [get_full_name $port] $tie
  } else {
    lappend endpoints output_setup output_hold [get_full_name $port] $port
  }
}
if {[llength $endpoints] == 0} {
  fail "no reset pin and no output to time"
}
foreach {name tie} $constants {
  lassign $tie instance lib_pin value
  puts [format "timing: %s: %-12s %-26s %s, tie cell %s (%s)" $corner constant $name $value $instance $lib_pin]
}
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {late early name object} $endpoints {
  set slack_late [get_property $object slack_max]
  set slack_early [get_property $object slack_min]
  puts [format "timing: %s: %-12s %-26s %s ns" $corner $late $name $slack_late]
  puts [format "timing: %s: %-12s %-26s %s ns" $corner $early $name $slack_early]
  if {![finite $slack_late] || ![finite $slack_early]} {
    fail "$name is not constrained both ways"
  }
  set setup [expr {min($setup, $slack_late)}]
  set hold [expr {min($hold, $slack_early)}]
}

# Report the worst of each kind
if {![finite $setup] || ![finite $hold]} {
  fail "no constrained path"
}
puts [format "timing: %s: setup_slack_ns %.4f" $corner $setup]
puts [format "timing: %s: hold_slack_ns %.4f" $corner $hold]
