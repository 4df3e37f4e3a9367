#!/bin/sh
set -e
cd "$(dirname "$0")/.."

# CALIBRATOR names another calibrator source, for a planted fault
calibrator=${CALIBRATOR:-rtl/calibrator.sv}
out=${MODEL_BUILD:-build/model}
if [ ! -f "$calibrator" ]; then
    echo "model/build.sh: $calibrator does not exist" >&2
    exit 1
fi
mkdir -p "$out"
verilator --binary --timing --build-jobs 1 -Wno-fatal -Wno-lint -Wno-style -O2 \
    -CFLAGS -O2 --Mdir "$out/obj" -o ../model_top --top-module model_top \
    model/loop_model.sv model/model_top.sv "$calibrator" > "$out/build.log" 2>&1 || {
    tail -30 "$out/build.log" >&2
    exit 1
}
echo "model/build.sh: $out/model_top"
