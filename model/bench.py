import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasureError, figure
from model import equations, run
from model.blocks import BlockError


def print_terms(values, info):
    """Every block-simulated term, so that a corner's model can be read from
    its log."""
    for name in equations.NAMES:
        figure(f"term_{name}", values[name])
    ring, loop = info["ring"], info["loop"]
    figure("g_test", ring["g_test"])
    figure("g_test_stderr", ring["g_test_error"])
    figure("l1_test_stderr", ring["l1_error"])
    figure("l1_stderr", loop["l1_error"])
    figure("g_normal", loop["g_normal"])
    figure("g_normal_stderr", loop["g_normal_error"])
    figure("g_static_49", info["g_static"])
    figure("g_normal_error_pct", (loop["g_normal"] / (49 / 32) - 1.0) * 100.0)
    figure("g_test_error_pct", (ring["g_test"] / (49 / 32) - 1.0) * 100.0)
    figure("x2_test_amplitude_fs", ring["x2_test_amplitude"])
    figure("x2_normal_amplitude_fs", loop["x2_normal_amplitude"])
    figure("largest_normal_step_fs", loop["largest_step"])
    figure("c2_scale", ring["c2_scale"])
    figure("x1_sag_pct", ring["x1_sag"] * 100.0)
    figure("u_lead_ns", loop["u_lead_ns"])
    figure("c1_scale", loop["c1_scale"])
    figure("dac_scale", loop["dac_scale"])
    figure("kick_late_pct", ring["kick_late"] * 100.0)
    figure("ring_fit_x1_rms_mfs", ring["ring_x1_rms"] * 1e3)
    figure("loop_fit_x1_rms_mfs", loop["loop_x1_rms"] * 1e3)
    figure("block_cpu_s", info["block_cpu_s"])


def model_bench(settings):
    folder = settings["SIGNOFF_DIR"]
    seed = run.seed_number(settings)
    values, info = run.build_parameters(settings, os.path.join(folder, "blocks"))
    params = os.path.join(folder, "model.params")
    equations.write_parameters(values, params)
    print_terms(values, info)
    model_cpu = 0.0

    # RADIUS
    test_hz, test_radius = equations.poles(values, 49, 2, test=True)
    normal_hz, normal_radius = equations.poles(values, 49, 2, test=False)
    figure("radius_test", test_radius)
    figure("radius_normal", normal_radius)
    figure("ring_test_mhz", test_hz / 1e6)
    figure("notch_normal_49_mhz", normal_hz / 1e6)

    # NOISE ESTIMATE AND SWING
    # Per-clock steps at x1 and x2 from .noise runs and kT/C, in FS rms; the
    # in-band figures are input referred over 200 kHz at OSR 125.
    parts = info["noise"]
    figure("noise_temperature_c", parts["kelvin"] - 273.15)
    for stage in (1, 2):
        figure(f"noise_x{stage}_ktc_estimate_ufs", parts[f"x{stage}_ktc"] * 1e6)
        figure(f"noise_x{stage}_ota_estimate_ufs", parts[f"x{stage}_ota"] * 1e6)
        figure(f"noise_x{stage}_estimate_ufs", values[f"n{stage}_rms"] * 1e6)
        figure(f"ota{stage}_input_noise_5mhz_nv", parts[f"ota{stage}_density"] * 1e9)
    figure("noise_in_band_ktc_estimate_uv", parts["in_band_ktc"] * 1e6)
    figure("noise_in_band_estimate_uv", parts["in_band"] * 1e6)
    for stage in (1, 2):
        figure(f"x{stage}_swing_fs", values[f"x{stage}_swing"])
        figure(f"ota{stage}_ramp_gain_db", 20.0 * np.log10(parts[f"ota{stage}_ramp_gain"]))

    # NOTCH BEFORE AND AFTER CALIBRATION
    calibrated = {}
    for mhz, (c2, g_nominal, a2_nominal) in run.BAND_PLAN.items():
        target = mhz * 1e6
        before_hz, _ = equations.poles(values, g_nominal, c2)
        figure(f"notch_error_before_{mhz}mhz_khz", abs(before_hz - target) / 1e3)
        result = run.calibrate(params, folder, mhz, c2, seed)
        model_cpu += result["cpu_s"]
        figure(f"calibration_error_{mhz}mhz", result["error"])
        figure(f"g_{mhz}mhz", result["g"])
        figure(f"a2_{mhz}mhz", run.signed_a2(result["a2"]))
        if result["error"] or not result["done"]:
            print(f"model: calibration at {mhz} MHz ended in ERROR; no calibrated figure", file=sys.stderr)
            continue
        after_hz, after_radius = equations.poles(values, result["g"], c2)
        figure(f"notch_{mhz}mhz_mhz", after_hz / 1e6)
        figure(f"radius_{mhz}mhz", after_radius)
        figure(f"notch_error_{mhz}mhz_khz", abs(after_hz - target) / 1e3)
        if mhz == 10:
            figure("g10_code", result["g"])
        calibrated[mhz] = result

    # SPECTRA
    for mhz, name in ((5, "sndr_db"), (10, "sndr_10mhz_db")):
        if mhz not in calibrated:
            continue
        c2 = run.BAND_PLAN[mhz][0]
        sndr, levels, cpu = run.spectrum_sndr(params, folder, calibrated[mhz]["g"], c2, calibrated[mhz]["a2"],
                                              mhz * 1e6, seed, name=f"spectrum_{mhz}mhz")
        model_cpu += cpu
        figure(name, sndr)
        np.save(os.path.join(folder, f"spectrum_{mhz}mhz.npy"), levels)
    figure("model_cpu_s", model_cpu)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Model bench: block simulations, calibration at 2, 5 and 10 MHz, spectra.")
    parser.parse_args(argv)
    try:
        return model_bench(run.signoff_settings())
    except (run.ModelError, BlockError, MeasureError, ValueError, OSError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
