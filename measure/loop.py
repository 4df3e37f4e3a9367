import argparse
import math
import sys

import numpy as np

from measure import coefficients
from measure.coefficients import NOMINAL_LEVELS, NOMINAL_THRESHOLDS
from measure.ring import resonator_ratio
from measure.tone import measure_tone
from measure.waveform import MeasureError, figure, signoff_path

LOOP_FILE = "loop.txt"
CLOCKS = 256


def report(path, input_dbfs, g_code, c2_code, a2_code, clocks=CLOCKS):
    """Print every figure of one whole-loop run. Returns the notes on what
    could not be determined, and the tone error and notch."""
    # The tone lies on a bin of a 256-clock record only.
    tone = None
    if clocks == CLOCKS:
        tone = measure_tone(path, input_dbfs, clocks)
        figure("tone_dbfs", tone["tone_dbfs"])
        figure("tone_error_db", tone["tone_error_db"])
        figure("peak_mhz", tone["peak_mhz"])

    samples = coefficients.phase_samples(path)
    high, stuck = coefficients.comparator_activity(samples["bits"], clocks)
    for index in range(4):
        figure(f"comparator{index}_high_clocks", high[index])
    figure("stuck_comparators", stuck)

    window = {name: samples[name][-clocks:] for name in ("u", "x1", "x2", "x1_next", "y", "bits")}
    window["u_summer"] = window["u"]
    delay, window["u"] = coefficients.input_delay(samples, clocks)
    figure("input_delay_ns", delay * 1e9)
    fit = coefficients.fit_loop(window)
    nominal = coefficients.nominal_coefficients(g_code, c2_code, a2_code)
    for name in coefficients.COEFFICIENTS:
        figure(name, fit[name])
    notes = []
    for level in range(5):
        value = fit["dac_levels"][level]
        if math.isfinite(value):
            figure(f"dac_level{level}", value)
        else:
            seen = int(fit["level_clocks"][level])
            notes.append(f"DAC level {NOMINAL_LEVELS[level]:+g} FS is undetermined: code {level} occurs in {seen} of {fit['clocks']} clocks")
    for index in range(4):
        value = fit["thresholds"][index]
        if math.isfinite(value):
            figure(f"threshold{index}", value)
        else:
            notes.append(f"threshold {index} ({NOMINAL_THRESHOLDS[index]:+g} FS) is undetermined: D[{index}] never changes")
    figure("coefficient_error_pct", coefficients.coefficient_error_pct(fit, nominal))
    worst_threshold = coefficients.threshold_error_pct(fit)
    if worst_threshold is not None:
        figure("threshold_error_pct", worst_threshold)
    else:
        notes.append("threshold_error_pct is not printed because a threshold is undetermined")

    # RESONATOR
    # The poles of the fitted loop are the NTF zeros. A dead resonator (no c2
    # or no g) leaves them real, at 0 or fs/2.
    clock_mhz = 1.0 / samples["period"] / 1e6
    notch_mhz = fit["pole_angle"] / (2.0 * math.pi) * clock_mhz
    figure("l1", fit["l1"])
    figure("l2", fit["l2"])
    figure("p1_gain", fit["p1_gain"])
    figure("g_late", fit["g_late"])
    figure("c2_early", fit["c2_early"])
    figure("pole_radius", fit["pole_radius"])
    figure("notch_mhz", notch_mhz)
    figure("notch_se_khz", fit["pole_angle_error"] / (2.0 * math.pi) * clock_mhz * 1e3)
    figure("free_pole_radius", fit["free_pole_radius"])
    figure("free_notch_mhz", fit["free_pole_angle"] / (2.0 * math.pi) * clock_mhz)
    figure("model_notch_mhz", resonator_ratio(g_code, c2_code) * clock_mhz)

    figure("summer_scale", fit["summer_scale"])
    figure("x1_fit_rms_mv", fit["x1_rms"] * 1e3)
    figure("x1_p1_fit_rms_mv", fit["x1_p1_rms"] * 1e3)
    figure("x2_fit_rms_mv", fit["x2_rms"] * 1e3)
    figure("y_fit_rms_mv", fit["y_rms"] * 1e3)
    figure("x1_peak", float(np.max(np.abs(window["x1"]))))
    figure("x2_peak", float(np.max(np.abs(window["x2"]))))
    if tone is None:
        notes.append(f"no tone figure from {clocks} clocks, since the tone needs {CLOCKS}")
    return notes, {"tone_error_db": tone["tone_error_db"] if tone else None, "notch_mhz": notch_mhz}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop", description="Tone, comparator activity and fitted loop coefficients of one whole-loop run.")
    parser.add_argument("--input-dbfs", type=float, required=True, help="input tone level, dB full scale")
    parser.add_argument("--file", help=f"waveform table (default $SIGNOFF_DIR/{LOOP_FILE})")
    parser.add_argument("--g", type=int, default=49, help="g code G (g = G/32)")
    parser.add_argument("--c2", type=int, default=2, help="c2 code C2 (c2 = C2/8)")
    parser.add_argument("--a2", type=int, default=20, help="signed a2 code A2 (a2 = A2/8)")
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="clocks analysed, counted from the end")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.file or signoff_path(LOOP_FILE)
        notes, _ = report(path, arguments.input_dbfs, arguments.g, arguments.c2, arguments.a2, arguments.clocks)
    except MeasureError as error:
        print(f"measure.loop: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"measure.loop: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
