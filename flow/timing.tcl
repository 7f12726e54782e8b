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

# Check that every reset pin and every output is timed both ways
set endpoints {}
foreach pin [all_registers -async_pins] {
  lappend endpoints recovery removal [get_full_name $pin] $pin
}
foreach port [all_outputs] {
  lappend endpoints output_setup output_hold [get_full_name $port] $port
}
if {[llength $endpoints] == 0} {
  fail "no reset pin and no output to time"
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
