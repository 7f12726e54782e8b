#!/usr/bin/env bash
# Sequencer flow and timing
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/wake_seq/base
reports=$work/reports/sky130hd/wake_seq/base
timing=$work/timing
stage=${1:-all}

fail() {
    echo "flow: error: $*" >&2
    exit 1
}

case $stage in
    all|flow) ;;
    *) fail "unknown stage '$stage' (all or flow)" ;;
esac
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
mkdir -p "$work" "$timing"

# Start afresh when the configuration changed
# The flow's targets depend on the RTL and the SDC but not on config.mk, pdn.tcl or WAKE_CYCLES.
export WAKE_CYCLES=${WAKE_CYCLES:-0}
stamp="$(cat "$root/flow/config.mk" "$root/flow/pdn.tcl" | sha256sum | cut -d ' ' -f 1) WAKE_CYCLES=$WAKE_CYCLES"
if [[ -e "$work/results" && "$(cat "$work/configuration" 2>/dev/null)" != "$stamp" ]]; then
    echo "flow: flow/config.mk, flow/pdn.tcl or WAKE_CYCLES changed since the last run, so every stage is redone"
    rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
fi
echo "$stamp" > "$work/configuration"

# Run the stock flow
# A make that calls this script passes its own flags and variables, which the flow must not see.
# abc hangs when TMPDIR is a long path, so it is pointed at /tmp.
unset MAKEFLAGS MFLAGS MAKELEVEL
echo "flow: running the stock flow into build/flow, WAKE_CYCLES=$WAKE_CYCLES (log build/flow/flow.log)"
if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped; see build/flow/flow.log"
fi
for file in 6_final.odb 6_final.v 6_final.gds; do
    [[ -s "$results/$file" ]] || fail "the flow left no $file"
done
echo "flow: final design in build/flow/results/sky130hd/wake_seq/base"
[[ $stage == flow ]] && exit 0

# Count the detailed router's violations
drc=$reports/5_route_drc.rpt
[[ -f "$drc" ]] || fail "the detailed router's report $drc is missing"
violations=$(grep -c '^[[:space:]]*violation type:' "$drc" || true)
echo "flow: $violations violations in build/flow/reports/sky130hd/wake_seq/base/5_route_drc.rpt"

# Time each corner alone with its own wire extraction
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
declare -A library=([slow]=$cells/sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=$cells/sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A extraction=([slow]=$rules/rules.openrcx.sky130A.max.calibre [fast]=$rules/rules.openrcx.sky130A.min.calibre)
for corner in slow fast; do
    echo "flow: timing the $corner corner (log build/flow/timing/$corner.log)"
    if ! TIMING_CORNER=$corner TIMING_LIB=${library[$corner]} TIMING_RCX=${extraction[$corner]} \
            TIMING_ODB=$results/6_final.odb TIMING_SDC=$root/flow/wake_seq.sdc TIMING_OUT=$timing \
            openroad -no_init -exit "$root/flow/timing.tcl" > "$timing/$corner.log" 2>&1; then
        grep -E '^timing:|ERROR' "$timing/$corner.log" >&2 || tail -n 20 "$timing/$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi
    grep '^timing:' "$timing/$corner.log" || fail "the $corner corner's log has no timing lines"
done

# Print the worse corner of each
worst() {
    local name=$1 values
    values=$(sed -n "s/^timing: [a-z]*: $name \([-0-9.eE+]*\)$/\1/p" "$timing"/slow.log "$timing"/fast.log)
    [[ $(wc -l <<< "$values") -eq 2 && -n $values ]] || fail "$name is missing from a corner's log"
    sort -g <<< "$values" | head -n 1
}
setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
