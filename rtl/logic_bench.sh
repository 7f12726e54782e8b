#!/usr/bin/env bash
# Sequencer testbench in Icarus
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"

# Compile and run
echo "logic_bench: compiling rtl/wake_seq_tb.sv"
iverilog -g2012 -Wall -s wake_seq_tb -o "$out/wake_seq_tb.vvp" rtl/wake_seq.sv rtl/wake_seq_tb.sv
echo "logic_bench: running"
vvp -n "$out/wake_seq_tb.vvp" > "$out/wake_seq_tb.log" 2>&1 || true
grep -E "^FAIL" "$out/wake_seq_tb.log" | head -20 || true

# Report the count, which the testbench prints last
count=$(grep -E "^failures = [0-9]+$" "$out/wake_seq_tb.log" | tail -1 || true)
if [[ -z "$count" ]]; then
  echo "logic_bench: the testbench printed no failure count; see $out/wake_seq_tb.log" >&2
  exit 1
fi
echo "$count"
