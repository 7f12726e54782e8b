#!/usr/bin/env bash
# Sequencer builds
set -euo pipefail

output=build/seq
wake_cycles=${WAKE_CYCLES:-0}
final_netlist=build/flow/results/sky130hd/wake_seq/base/6_final.v

if [[ ! -f rtl/wake_seq.sv ]]; then
    echo "build.sh: run from the repository root" >&2
    exit 1
fi
if [[ -z "${PDK_ROOT:-}" ]]; then
    echo "build.sh: PDK_ROOT is not set" >&2
    exit 1
fi
for tool in iverilog python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "build.sh: $tool is not on PATH" >&2
        exit 1
    fi
done
mkdir -p "$output"
rm -f "$output"/wake_seq.vvp "$output"/wake_seq.spice "$output"/kit_cells.spice \
    "$output"/wake_seq_synth.v "$output"/synth.log "$output"/synth_stat.txt

# Compile for d_cosim
echo "build.sh: compiling $output/wake_seq.vvp for ivlng (WAKE_CYCLES=$wake_cycles)"
iverilog -g2012 -Wall -P "wake_seq.WAKE_CYCLES=$wake_cycles" -s wake_seq -o "$output/wake_seq.vvp" rtl/wake_seq.sv

# Run the stock OpenROAD flow to the final netlist
echo "build.sh: running the OpenROAD flow"
WAKE_CYCLES=$wake_cycles bash flow/run.sh flow

# Write the transistor netlist
# The pins follow the order in which spice/ragsensewake.spice instantiates wake_seq.
echo "build.sh: writing the kit-cell netlist from the flow's final netlist"
python3 ragsensewake/seqnet.py "$final_netlist" --ports "clk rst_n ready pch_hold" \
    --netlist "$output/wake_seq.spice" --cells "$output/kit_cells.spice"

echo "build.sh: done"
