#!/usr/bin/env bash
# Sequencer and model testbenches in Icarus
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"
total=0

# Compile, run and count the failures of one testbench
run_bench() {
  local top=$1
  shift
  echo "logic_bench: compiling $top"
  iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@"
  echo "logic_bench: running $top"
  vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1 || true
  grep -E "^FAIL" "$out/$top.log" | head -20 || true
  local count
  count=$(grep -E "^failures = [0-9]+$" "$out/$top.log" | tail -1 | sed 's/failures = //' || true)
  if [[ -z "$count" ]]; then
    echo "logic_bench: $top printed no failure count; see $out/$top.log" >&2
    exit 1
  fi
  echo "logic_bench: $top, $count failures"
  total=$((total + count))
}

run_bench wake_seq_tb rtl/wake_seq.sv rtl/wake_seq_tb.sv
run_bench sa_model_tb rtl/wake_seq.sv rtl/sa_model.sv rtl/sa_model_tb.sv

echo "failures = $total"
