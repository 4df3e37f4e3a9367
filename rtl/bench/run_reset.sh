#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/calibrator_reset}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v $tool > /dev/null || { echo "run_reset.sh: $tool not found" >&2; exit 1; }
done
iverilog -g2012 -o "$work/reset.vvp" "$root/rtl/calibrator.sv" "$root/rtl/bench/reset_tb.sv" \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; exit 1; }
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || { cat "$work/reset.log" >&2; exit 1; }

# A run that did not go through its sequence proves nothing about reset.
if grep -q 'sequence fault' "$work/reset.log" || ! grep -q '^finished = 1$' "$work/reset.log"; then
    cat "$work/reset.log" >&2
    exit 1
fi
grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log" || { echo "run_reset.sh: no figure" >&2; exit 1; }
