# Sequencer synthesis to sky130_fd_sc_hd

set cells_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells_dir/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/seq/wake_seq_synth.v

set wake_cycles 1
if {[info exists ::env(WAKE_CYCLES)]} {
    set wake_cycles $::env(WAKE_CYCLES)
}

# Collect the Liberty cells and the SPICE subcircuits
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set spice_cells {}
foreach netlist [glob $cells_dir/spice/*.spice] {
    foreach {match name} [regexp -all -nocase -inline -line -- {^\.subckt\s+(\S+)} [read_text $netlist]] {
        lappend spice_cells [string tolower $name]
    }
}

# Bar every cell that has no SPICE netlist
set dont_use {}
set missing 0
foreach {match name} [regexp -all -inline -- {cell\s*\(\s*"?(\w+)"?\s*\)} [read_text $liberty]] {
    if {[lsearch -exact $spice_cells [string tolower $name]] < 0} {
        lappend dont_use -dont_use $name
        incr missing
    }
}
puts "synth: $missing Liberty cells have no SPICE netlist and are barred"

# Bar the low-power family and probe cells
# Their extra supply pins (KAPWR, VPWRIN) do not exist on the VDDS domain.
lappend dont_use -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*

# Read the cells and the design
puts "synth: reading rtl/wake_seq.sv with WAKE_CYCLES=$wake_cycles"
yosys read_liberty -lib $liberty
yosys read_slang rtl/wake_seq.sv --top wake_seq -G WAKE_CYCLES=$wake_cycles
yosys hierarchy -check -top wake_seq
yosys synth -flatten -top wake_seq

# Map to kit cells
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Tie constants and buffer port-to-port wires
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys splitnets -ports
yosys opt_clean -purge

# Check and write
yosys check -assert -mapped
yosys tee -o build/seq/synth_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
puts "synth: wrote $output"
