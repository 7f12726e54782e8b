# wake_seq constraints

# Clock at the macro's CLK pin
# Every delay below counts from the CLK edge at the pin, where the benches measure it,
# so the clock is propagated from the port once the tree is built.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.08 [get_ports clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reset release by the VDDS detector in sa_ctrl
# The standby bench prints release_ns, from the CLK edge to seq_rst_n's rise, with PD launched
# 0.2 ns after the edge: 1.284 ns at ss_cold and 0.755 ns at ff_hot (signoff sim of standby on
# the extracted core, with this flow's final netlist on VDDS). PD may come from 0 to 1 ns
# after the edge, so the release lies between 0.755 - 0.2 and 1.284 + 0.8 ns. Recovery is
# timed against the next edge and removal against the launching one. The slews are the
# 20 to 80% rise of seq_rst_n in the same two runs' decks, rerun with that one measure added.
set_input_delay -clock clk -max [expr {1.284 + 0.8}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.755 - 0.2}] [get_ports rst_n]
set_input_transition -max 0.19 [get_ports rst_n]
set_input_transition -min 0.10 [get_ports rst_n]

# Outputs into sa_ctrl
# Each drives one isolated gate stage of sa_ctrl (about 2 fF of gate) and its wire.
set_load 0.004 [get_ports {ready pch_hold}]

# Release precharge by 1.5 ns and raise ready by 5 ns after the edge
set_output_delay -clock clk -max [expr {$period - 1.5}] [get_ports pch_hold]
set_output_delay -clock clk -max [expr {$period - 5.0}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports {ready pch_hold}]
