#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
python3 "$root/rtl/bench/run_calibrator.py"
sh "$root/rtl/bench/run_reset.sh"
