# wake_seq constraints

# Clock at the macro's CLK pin
# Every delay below counts from the CLK edge at the pin, where the benches measure it,
# so the clock is propagated from the port once the tree is built. The flow's synthesis
# takes its clock target from the line that sets clk_period.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.08 [get_ports clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Name the measured release of the VDDS detector in sa_ctrl
# release_slow and release_fast are the standby bench's release_ns, from the CLK edge to
# seq_rst_n's rise, at ss_cold and ff_hot (signoff sim of standby on 2026-12-26, analog top
# extracted, this flow's netlist on VDDS), with PD launched pd_measured after the edge,
# rounded outwards. The slews are the 20 to 80% rise of seq_rst_n in the same two runs'
# waveforms. seq_rst_n also drives the latch clock gate in sa_ctrl, which slows its edge.
set release_slow 1.080
set release_fast 0.600
set release_slew_slow 0.427
set release_slew_fast 0.208
set pd_measured 0.1

# Name the PD launch window after the edge
set pd_earliest 0.1
set pd_latest 1.0

# Release the reset within the launch window
# Each end of the release moves with PD's launch. Recovery is timed against the
# flip-flop's next active edge (the falling edge at 5 ns when WAKE_CYCLES is 0) and
# removal against the one before.
set_input_delay -clock clk -max [expr {$release_slow + $pd_latest - $pd_measured}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {$release_fast - ($pd_measured - $pd_earliest)}] [get_ports rst_n]
set_input_transition -max $release_slew_slow [get_ports rst_n]
set_input_transition -min $release_slew_fast [get_ports rst_n]

# Load the outputs with sa_ctrl
# Each drives one isolated gate stage of sa_ctrl (about 2 fF of gate) and its wire.
set_load 0.004 [get_ports {ready pch_hold}]

# Reach sa_ctrl with ready by 9 ns after the edge
# sa_ctrl's isolation stage and the READY pin need the rest of the cycle, so READY is
# at the pin before the next edge.
set_output_delay -clock clk -max [expr {$clk_period - 9.0}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# Release precharge by 1.5 ns after the edge
# This applies only where a register drives pch_hold. At WAKE_CYCLES of 0 a tie cell
# holds it low, and flow/timing.tcl checks that tie cell.
set registers [lmap cell [all_registers -cells] {get_full_name $cell}]
set hold_registers {}
foreach cell [get_fanin -to [get_ports pch_hold] -flat -only_cells] {
  if {[get_full_name $cell] in $registers} {
    lappend hold_registers [get_full_name $cell]
  }
}
if {[llength $hold_registers] > 0} {
  set_output_delay -clock clk -max [expr {$clk_period - 1.5}] [get_ports pch_hold]
  set_output_delay -clock clk -min 0.0 [get_ports pch_hold]
}
