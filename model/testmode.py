import argparse
import os
import re
import sys

from measure.ring import CALIBRATION_CLOCKS, FIT_CLOCKS, fit_ring, measure_ring, ring_after_kick
from measure.waveform import MeasureError, figure
from model import equations, run
from model.blocks import SPICEINIT, BlockError, compose, run_measured

# Each ring: its deck and its G and C2 codes. The 5 MHz ring is counted at
# tt as well as fitted; the 10 MHz ring, where c2 g is largest, is fitted.
RINGS = {
    "5mhz": ("benches/ring.sp", (49, 2)),
    "10mhz": ("benches/ring_10mhz.sp", (59, 6)),
}
# The kick falls in clock 8 and the count of 128 clocks starts after a wait
# of four, so its last read is in clock 140; elsewhere 64 clocks of fit after
# the kick end in clock 72, and a few more are kept for the last p2.
COUNT_CLOCKS = 141
FIT_ONLY_CLOCKS = 77
COUNT_WINDOW = 128


def transistor_ring(settings, deck_path, clocks):
    """The test-mode ring on transistors, as the ring deck with the signoff
    header and netlist, cut to the given number of clocks."""
    folder = os.path.join(settings["SIGNOFF_DIR"], "ring")
    os.makedirs(folder, exist_ok=True)
    deck = compose(deck_path, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    stop = f"{clocks * 20 + 2}n"
    deck, count = re.subn(r"^\.csparam ring_stop=\S+$", f".csparam ring_stop={stop}", deck, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"{deck_path} has no .csparam ring_stop line to set the run length")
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


def testmode_bench(settings, ring_name="5mhz"):
    deck_path, codes = RINGS[ring_name]
    corner = settings["SIGNOFF_CORNER"]
    counted = ring_name == "5mhz" and corner == "tt"
    clocks = COUNT_CLOCKS if counted else FIT_ONLY_CLOCKS

    folder = settings["SIGNOFF_DIR"]
    path, ring_cpu = transistor_ring(settings, deck_path, clocks)
    samples, period = ring_after_kick(path, FIT_CLOCKS)
    ring = fit_ring(samples)
    ring_mhz = ring["cycles_per_clock"] / period / 1e6
    figure("ring_mhz", ring_mhz)
    figure("ring_radius", ring["radius"])
    figure("ring_after_1028", ring["radius"] ** CALIBRATION_CLOCKS)
    figure("ring_amplitude_mv", ring["amplitude"] * 1e3)
    figure("ring_fit_rms_mv", ring["rms_error"] * 1e3)
    figure("ring_cpu_s", ring_cpu)
    if counted:
        count = measure_ring(path, *codes, window=COUNT_WINDOW)
        figure("count", count["count"])
        figure("count_error", count["count_error"])

    # MODEL RING
    # Built from the block simulations of this corner, never from the ring
    # above, and fitted over the same 64 clocks after the kick.
    values, info = run.build_parameters(settings, os.path.join(folder, "blocks"))
    params = os.path.join(folder, "model.params")
    equations.write_parameters(values, params)
    figure("block_cpu_s", info["block_cpu_s"])
    x1, _, _ = run.ring_samples(params, folder, *codes, FIT_CLOCKS, run.seed_number(settings))
    model = fit_ring(x1)
    model_mhz = model["cycles_per_clock"] / period / 1e6
    figure("model_ring_mhz", model_mhz)
    figure("model_ring_radius", model["radius"])
    pole_hz, pole_radius = equations.poles(values, *codes, test=True)
    figure("model_pole_mhz", pole_hz / 1e6)
    figure("model_pole_radius", pole_radius)
    figure("frequency_error_pct", abs(model_mhz / ring_mhz - 1.0) * 100.0)
    figure("radius_difference", model["radius"] - ring["radius"])
    figure("model_after_1028", model["radius"] ** CALIBRATION_CLOCKS)
    if ring_name != "5mhz":
        return 0

    # LOOP COEFFICIENTS OF THE MODEL
    for name in ("c1", "l1", "l1_test", "l2", "e1_normal", "e1_test"):
        figure(f"model_{name}", values[name])
    g_normal, c2, _ = equations.coded(values, *codes, 20)
    g_test, _, _ = equations.coded(values, *codes, 20, test=True)
    figure("model_g_normal", g_normal)
    figure("model_g_test", g_test)
    figure("model_c2", c2)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.testmode",
                                     description="Test-mode ring on transistors against the model's ring, at the 5 MHz codes "
                                                 "(G = 49, C2 = 2) or the 10 MHz codes (G = 59, C2 = 6).")
    parser.add_argument("--ring", choices=sorted(RINGS), default="5mhz", help="which codes to ring (default 5mhz)")
    arguments = parser.parse_args(argv)
    try:
        return testmode_bench(run.signoff_settings(), arguments.ring)
    except (run.ModelError, BlockError, MeasureError, ValueError, OSError) as error:
        print(f"model.testmode: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
