#!/usr/bin/env bash
# Sequencer builds
set -euo pipefail

output=build/seq
wake_cycles=${WAKE_CYCLES:-1}

if [[ ! -f rtl/wake_seq.sv ]]; then
    echo "build.sh: run from the repository root" >&2
    exit 1
fi
if [[ -z "${PDK_ROOT:-}" ]]; then
    echo "build.sh: PDK_ROOT is not set" >&2
    exit 1
fi
for tool in iverilog yosys python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "build.sh: $tool is not on PATH" >&2
        exit 1
    fi
done
mkdir -p "$output"
rm -f "$output"/wake_seq.vvp "$output"/wake_seq_synth.v "$output"/wake_seq.spice "$output"/kit_cells.spice

# Compile for d_cosim
echo "build.sh: compiling $output/wake_seq.vvp for ivlng (WAKE_CYCLES=$wake_cycles)"
iverilog -g2012 -Wall -P "wake_seq.WAKE_CYCLES=$wake_cycles" -s wake_seq -o "$output/wake_seq.vvp" rtl/wake_seq.sv

# Synthesise to kit cells
# abc hangs when TMPDIR is a long path, so it is pointed at /tmp.
echo "build.sh: synthesising to sky130_fd_sc_hd"
WAKE_CYCLES=$wake_cycles TMPDIR=/tmp yosys -q -l "$output/synth.log" -c rtl/synth.tcl
grep -E '^ +[0-9]+ +[0-9.]+ +sky130_fd_sc_hd__' "$output/synth_stat.txt" | sed 's/^/build.sh:   /'

# Write the transistor netlist
echo "build.sh: writing the kit-cell netlist"
python3 ragsensewake/seqnet.py "$output/wake_seq_synth.v" \
    --netlist "$output/wake_seq.spice" --cells "$output/kit_cells.spice"

echo "build.sh: done"
