import argparse
import os
import re
import sys

from measure.ring import CALIBRATION_CLOCKS, FIT_CLOCKS, fit_ring, measure_ring, ring_after_kick
from measure.waveform import MeasureError, figure
from model import equations, run
from model.blocks import SPICEINIT, BlockError, compose, run_measured

RING_DECK = "benches/ring.sp"
RING_CODES = (49, 2)
# The kick falls in clock 8 and the count of 128 clocks starts after a wait
# of four, so its last read is in clock 140; elsewhere 64 clocks of fit after
# the kick end in clock 72, and a few more are kept for the last p2.
COUNT_CLOCKS = 141
FIT_ONLY_CLOCKS = 77
COUNT_WINDOW = 128


def transistor_ring(settings, clocks):
    """The test-mode ring on transistors, as the ring deck with the signoff
    header and netlist, cut to the given number of clocks."""
    folder = os.path.join(settings["SIGNOFF_DIR"], "ring")
    os.makedirs(folder, exist_ok=True)
    deck = compose(RING_DECK, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    stop = f"{clocks * 20 + 2}n"
    deck, count = re.subn(r"^\.csparam ring_stop=\S+$", f".csparam ring_stop={stop}", deck, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{RING_DECK} has no .csparam ring_stop line to set the run length")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        returncode, cpu = run_measured(["ngspice", "-b", "run.sp"], folder, log)
    if returncode != 0:
        raise MeasureError(f"the transistor ring failed, see {folder}/run.log")
    with open(os.path.join(folder, "run.log")) as log:
        for line in log:
            if re.search(r"\berror\b", line, re.IGNORECASE):
                raise MeasureError(f"the transistor ring: {line.strip()}")
    return os.path.join(folder, "ring.txt"), cpu


def testmode_bench(settings):
    corner = settings["SIGNOFF_CORNER"]
    clocks = COUNT_CLOCKS if corner == "tt" else FIT_ONLY_CLOCKS

    folder = settings["SIGNOFF_DIR"]
    path, ring_cpu = transistor_ring(settings, clocks)
    samples, period = ring_after_kick(path, FIT_CLOCKS)
    ring = fit_ring(samples)
    ring_mhz = ring["cycles_per_clock"] / period / 1e6
    figure("ring_mhz", ring_mhz)
    figure("ring_radius", ring["radius"])
    figure("ring_after_1028", ring["radius"] ** CALIBRATION_CLOCKS)
    figure("ring_amplitude_mv", ring["amplitude"] * 1e3)
    figure("ring_fit_rms_mv", ring["rms_error"] * 1e3)
    figure("ring_cpu_s", ring_cpu)
    if corner == "tt":
        count = measure_ring(path, *RING_CODES, window=COUNT_WINDOW)
        figure("count", count["count"])
        figure("count_error", count["count_error"])

    # MODEL RING
    # Built from the block simulations of this corner, never from the ring
    # above, and fitted over the same 64 clocks after the kick.
    values, info = run.build_parameters(settings, os.path.join(folder, "blocks"))
    params = os.path.join(folder, "model.params")
    equations.write_parameters(values, params)
    figure("block_cpu_s", info["block_cpu_s"])
    x1, _, _ = run.ring_samples(params, folder, *RING_CODES, FIT_CLOCKS, run.seed_number(settings))
    model = fit_ring(x1)
    model_mhz = model["cycles_per_clock"] / period / 1e6
    figure("model_ring_mhz", model_mhz)
    figure("model_ring_radius", model["radius"])
    pole_hz, pole_radius = equations.poles(values, *RING_CODES, test=True)
    figure("model_pole_mhz", pole_hz / 1e6)
    figure("model_pole_radius", pole_radius)
    figure("frequency_error_pct", abs(model_mhz / ring_mhz - 1.0) * 100.0)
    figure("radius_difference", model["radius"] - ring["radius"])

    # LOOP COEFFICIENTS OF THE MODEL
    for name in ("c1", "l1", "l1_test", "l2", "e1_normal", "e1_test"):
        figure(f"model_{name}", values[name])
    g_normal, c2, _ = equations.coded(values, *RING_CODES, 20)
    g_test, _, _ = equations.coded(values, *RING_CODES, 20, test=True)
    figure("model_g_normal", g_normal)
    figure("model_g_test", g_test)
    figure("model_c2", c2)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.testmode",
                                     description="Test-mode ring on transistors against the model's ring at G = 49, C2 = 2.")
    parser.parse_args(argv)
    try:
        return testmode_bench(run.signoff_settings())
    except (run.ModelError, BlockError, MeasureError, ValueError, OSError) as error:
        print(f"model.testmode: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
