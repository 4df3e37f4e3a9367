import argparse
import json
import os
import sys

from measure.waveform import MeasureError, figure
from model import equations, run
from model.blocks import BlockError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.calibrate",
                                     description="Block simulations of this corner and sample, then the model's calibration.")
    parser.add_argument("--target-mhz", type=float, required=True, help="notch target in MHz")
    parser.add_argument("--c2", type=int, required=True, help="band code C2")
    parser.add_argument("--out", required=True, help="JSON file for the result")
    parser.add_argument("--params", help="use this parameter file instead of running the block simulations")
    arguments = parser.parse_args(argv)
    try:
        settings = run.signoff_settings()
        folder = settings["SIGNOFF_DIR"]
        if arguments.params:
            params = arguments.params
            values = equations.read_parameters(params)
        else:
            values, info = run.build_parameters(settings, os.path.join(folder, "blocks"))
            params = os.path.join(folder, "model.params")
            equations.write_parameters(values, params)
            figure("model_block_cpu_s", info["block_cpu_s"])
        result = run.calibrate(params, folder, arguments.target_mhz, arguments.c2, run.seed_number(settings))
        notch_hz, radius = equations.poles(values, result["g"], arguments.c2)
        record = {"g": result["g"], "a2": run.signed_a2(result["a2"]), "error": bool(result["error"] or not result["done"]),
                  "notch_mhz": notch_hz / 1e6, "radius": radius, "target_half_counts": result["target"]}
        with open(arguments.out, "w") as handle:
            json.dump(record, handle, indent=1)
        figure("model_g", record["g"])
        figure("model_a2", record["a2"])
        figure("model_error", int(record["error"]))
        figure("model_notch_mhz", record["notch_mhz"])
        figure("model_radius", radius)
    except (run.ModelError, BlockError, MeasureError, ValueError, OSError) as error:
        print(f"model.calibrate: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
