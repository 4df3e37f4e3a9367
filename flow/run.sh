#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/calibrator/base
logs=$work/logs/sky130hd/calibrator/base

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# TOOLS
for tool in make yosys openroad; do
    command -v $tool > /dev/null || fail "$tool not found"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"

# FLOW
# yosys-abc hangs under a long TMPDIR, so the flow gets /tmp.
rm -rf "$work"
mkdir -p "$work"
orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=2 TMPDIR=/tmp "$@"
}
orfs > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

# REPORTS
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "$file is missing"
done
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || fail "the route log has no violation count"

# SLACK
# The routed netlist is timed again with its extracted parasitics, one corner at a time.
slow=$(orfs --no-print-directory print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast=$(orfs --no-print-directory print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
[ -f "$slow" ] && [ -f "$fast" ] || fail "slow or fast Liberty not found"
RESULTS="$results" SLOW_LIB_FILES="$slow" FAST_LIB_FILES="$fast" \
    openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
    || { tail -20 "$work/slack.log" >&2; fail "OpenSTA failed, see $work/slack.log"; }
grep -E '^(setup|hold)_slack_ns = -?[0-9.]+$' "$work/slack.log" > "$work/figures.txt" || true
[ "$(wc -l < "$work/figures.txt")" -eq 2 ] || fail "no slack in $work/slack.log"
cat "$work/figures.txt"
echo "violations = $violations"
