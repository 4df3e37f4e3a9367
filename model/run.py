import fcntl
import math
import os
import subprocess
import time

import numpy as np

from measure.spectrum import coherent_bin, sndr_db
from model import equations, noise, terms
from model.blocks import ROOT, run_blocks, run_measured
from model.targets import target_half_counts

BINARY = os.path.join(ROOT, "build", "model", "model_top")
SOURCES = ("model/loop_model.sv", "model/model_top.sv", "rtl/calibrator.sv", "model/build.sh")

# Block decks of one model run, each on one thread. They run one after the
# other by default, so that a bench run takes one core as signoff assumes.
DECKS = {
    "ratios_fe": "benches/mismatch_fe.sp",
    "mismatch_be": "benches/mismatch_be.sp",
    "summer": "benches/mismatch_summer.sp",
    "comparators": "benches/blocks/comparators.sp",
    "resonator": "benches/blocks/resonator.sp",
    "noise": "benches/blocks/noise.sp",
    "swing": "benches/blocks/swing.sp",
}

# BAND PLAN
# target: C2, nominal G, A2 (signed)
BAND_PLAN = {2: (1, 16, 31), 5: (2, 49, 20), 10: (6, 59, -4)}
BAND_HZ = 200e3
SPECTRUM_POINTS = 65536
INPUT_LEVEL = 0.5

class ModelError(Exception):
    """A model run that cannot give its figures."""


def signoff_settings():
    settings = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        value = os.environ.get(name)
        if not value:
            raise ModelError(f"{name} is not set; run this inside a signoff command bench")
        settings[name] = value
    settings["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return settings


def model_binary():
    """The Verilator binary, built once under a lock if it is missing or
    older than its sources."""
    os.makedirs(os.path.dirname(BINARY), exist_ok=True)
    with open(BINARY + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        newest = max(os.path.getmtime(os.path.join(ROOT, path)) for path in SOURCES)
        if not os.path.isfile(BINARY) or os.path.getmtime(BINARY) < newest:
            result = subprocess.run(["sh", os.path.join(ROOT, "model", "build.sh")], cwd=ROOT,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if result.returncode != 0:
                raise ModelError(f"model build failed:\n{result.stdout[-2000:]}")
    return BINARY


def noise_swing_terms(noise_folder, swing_folder, header, values, g_static):
    """Per-clock noise at x1 and x2 in FS rms (a .noise estimate: kT/C of
    the simulated ratios and the OTAs' sampled noise) and both output
    swings, with their parts."""
    kelvin = noise.header_temperature(header) + 273.15
    c2 = values["c2_1"]
    g = g_static * values["g_scale_normal"]
    dac_total = sum(values[f"dac{k}"] for k in range(4))
    ktc1, ktc2 = noise.ktc_variances(kelvin, values["c1"], dac_total, g, c2)
    parts = {"kelvin": kelvin}
    for stage, name, ktc in ((1, "fe", ktc1), (2, "be", ktc2)):
        frequency, density_in, density_out = noise.read_spectrum(os.path.join(noise_folder, f"noise_{name}.txt"))
        ota, floor = noise.sampled_ota_noise(frequency, density_in, density_out)
        parts[f"x{stage}_ktc"] = math.sqrt(ktc) / noise.FULL_SCALE_V
        parts[f"x{stage}_ota"] = ota / noise.FULL_SCALE_V
        parts[f"ota{stage}_density"] = floor
        parts[f"n{stage}"] = math.sqrt(ktc + ota ** 2) / noise.FULL_SCALE_V
    parts["in_band_ktc"] = noise.in_band_input(parts["x1_ktc"], parts["x2_ktc"], values["c1"], g)
    parts["in_band"] = noise.in_band_input(parts["n1"], parts["n2"], values["c1"], g)

    table = noise.read_table(os.path.join(swing_folder, "swing.txt"), 5, 5)
    for stage in (1, 2):
        swing, gain = noise.output_swing(table[:, 2 * stage - 1], table[:, 2 * stage])
        parts[f"x{stage}_swing"] = swing
        parts[f"ota{stage}_ramp_gain"] = gain
    return parts


def build_parameters(settings, folder, workers=1):
    """Block simulations of this corner and sample, and the model's terms."""
    started = time.time()
    results, cpu = run_blocks(DECKS, folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], workers)
    figures = {name: result["figures"] for name, result in results.items()}
    values = terms.static_terms(figures["ratios_fe"], figures["mismatch_be"], figures["summer"],
                                figures["comparators"])
    resonator = results["resonator"]["folder"]
    rows = terms.phase_ends(os.path.join(resonator, "resonator.txt"))
    ring = terms.ring_terms(rows)
    dac = [values[f"dac{k}"] for k in range(4)]
    loop = terms.loop_terms(rows, values["c1"], dac)

    # g of each mode over the static ratio at the ring's code
    g_static = sum(values[f"g{k}"] for k in range(6) if terms.RING_CODES[0] >> k & 1)
    values["g_scale_test"] = ring["g_test"] / g_static
    values["g_scale_normal"] = loop["g_normal"] / g_static
    # x2 takes x1 as the c2 bank samples it, less the share that x1 loses
    # while the bank loads it, so the ring's c2 scales the static bits.
    for k in range(4):
        values[f"c2_{k}"] *= ring["c2_scale"]

    # Cs1 and the DAC in the loop's own timing, references included
    values["c1"] *= loop["c1_scale"]
    for k in range(4):
        values[f"dac{k}"] *= loop["dac_scale"]
    values["l1"] = loop["l1"]
    values["l1_test"] = ring["l1"]
    values["l2"] = ring["l2"]
    values["e1_test"] = ring["e1_test"]
    values["e1_normal"] = loop["e1_normal"]
    parts = noise_swing_terms(results["noise"]["folder"], results["swing"]["folder"], settings["SIGNOFF_HEADER"],
                              values, g_static)
    values["x1_swing"] = parts["x1_swing"]
    values["x2_swing"] = parts["x2_swing"]
    values["n1_rms"] = parts["n1"]
    values["n2_rms"] = parts["n2"]
    info = {"ring": ring, "loop": loop, "block_cpu_s": cpu, "block_wall_s": time.time() - started,
            "g_static": g_static, "noise": parts}
    return values, info


def run_binary(arguments, folder, name):
    out = os.path.join(folder, name)
    binary = model_binary()
    with open(out + ".log", "w") as log:
        returncode, cpu = run_measured([binary] + arguments + [f"+out={out}"], folder, log)
    if returncode != 0 or not os.path.isfile(out):
        with open(out + ".log") as log:
            raise ModelError(f"model run {name} failed:\n{log.read()[-2000:]}")
    return out, cpu


def calibrate(params_path, folder, target_mhz, c2_code, seed=1):
    target = target_half_counts(target_mhz * 1e6, c2_code)
    out, cpu = run_binary([f"+params={params_path}", "+mode=calibrate", f"+c2={c2_code}", f"+target={target}",
                           "+clocks=20000", f"+seed={seed}"], folder, f"calibrate_{target_mhz:g}mhz.txt")
    result = {}
    with open(out) as handle:
        for line in handle:
            key, value = line.split()
            result[key] = int(value)
    for key in ("g", "a2", "done", "error"):
        if key not in result:
            raise ModelError(f"{out} has no {key}")
    result["target"] = target
    result["cpu_s"] = cpu
    return result


def signed_a2(code):
    return -(code & 31) if code & 32 else code & 31


def a2_code(value):
    return (32 | -value) if value < 0 else value


def spectrum_sndr(params_path, folder, g_code, c2_code, a2, centre_hz, seed=1, name="loop"):
    tone_bin = coherent_bin(centre_hz, equations.CLOCK_HZ, SPECTRUM_POINTS)
    out, cpu = run_binary([f"+params={params_path}", "+mode=loop", f"+g={g_code}", f"+c2={c2_code}", f"+a2={a2}",
                           f"+clocks={SPECTRUM_POINTS}", f"+bin={tone_bin}", f"+amplitude={INPUT_LEVEL}",
                           f"+seed={seed}"], folder, f"{name}.txt")
    table = np.loadtxt(out)
    if table.shape != (SPECTRUM_POINTS, 3):
        raise ModelError(f"{out}: {table.shape} values, expected {SPECTRUM_POINTS} rows of 3")
    levels = table[:, 0] / 2.0 - 1.0
    return sndr_db(levels, equations.CLOCK_HZ, tone_bin, centre_hz, BAND_HZ), levels, cpu


def ring_samples(params_path, folder, g_code, c2_code, clocks, seed=1):
    out, cpu = run_binary([f"+params={params_path}", "+mode=ring", f"+g={g_code}", f"+c2={c2_code}",
                           f"+clocks={clocks}", f"+seed={seed}"], folder, "ring.txt")
    table = np.loadtxt(out)
    if table.ndim != 2 or table.shape[0] != clocks:
        raise ModelError(f"{out}: {table.shape} values, expected {clocks} rows")
    return table[:, 1], table[:, 0].astype(int), cpu


def seed_number(settings):
    seed = settings["SIGNOFF_SEED"]
    return int(seed) if seed.strip().isdigit() else 1
