import argparse
import json
import os
import re
import subprocess
import sys

from measure import loop
from measure.waveform import MeasureError, figure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOMINAL_G, NOMINAL_A2, C2_CODE = 49, 20, 2
TARGET_MHZ = 5.0
INPUT_DBFS = -6.0
LEVELS = ("integrator_be", "quantizer", "modulator")
DECK_FIGURES = ("power_mw", "dead_time_min_ns", "dead_time_max_ns", "p2_gap_max_ns")
# the settings that signoff gives its own deck runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SIMULATION_FAILED = re.compile(r"(?i)^\s*(error|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set; run this through signoff")
    return value


# CALIBRATION
def signed_a2(value):
    """A2 as a signed code. The calibration may write it signed (-31 to 31)
    or as the pins' sign and magnitude (bit 5 set = negative); the two
    agree from 0 to 31 and do not overlap elsewhere."""
    if isinstance(value, bool) or not isinstance(value, int) or not -31 <= value <= 63:
        raise MeasureError(f"calibrated A2 {value!r} is not a code")
    return -(value - 32) if value >= 32 else value


def calibrate(folder):
    """The model's 5 MHz codes at this corner: (G, A2, calibration record).
    A calibration that ends in ERROR gives None for both codes."""
    record_path = os.path.join(folder, "calibration.json")
    if os.path.exists(record_path):
        os.remove(record_path)
    command = [sys.executable, "-m", "model.calibrate", "--target-mhz", f"{TARGET_MHZ:g}", "--c2", str(C2_CODE),
               "--out", record_path]
    with open(os.path.join(folder, "calibration.log"), "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model's calibration exited with {result.returncode} (see calibration.log)")
    try:
        with open(record_path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"no calibration record: {error}") from None
    missing = [key for key in ("g", "a2", "error") if key not in record]
    if missing:
        raise MeasureError(f"calibration record lacks {', '.join(missing)}")
    if not isinstance(record["error"], bool):
        raise MeasureError(f"calibration error flag {record['error']!r} is not true or false")
    if record["error"]:
        return None, None, record
    g_code = record["g"]
    if isinstance(g_code, bool) or not isinstance(g_code, int) or not 1 <= g_code <= 63:
        raise MeasureError(f"calibrated G {g_code!r} is not a code")
    return g_code, signed_a2(record["a2"]), record


# TRANSISTOR LOOP
def write_deck(folder, g_code, a2_code, clocks):
    includes = [environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")]
    includes += [os.path.join(ROOT, "spice", f"{name}.spice") for name in LEVELS]
    includes += [os.path.join(ROOT, "benches", name) for name in ("modulator_board.inc", "loop_run.inc")]
    lines = [f"whole modulator, -6 dBFS tone at 5.078125 MHz, G = {g_code}, A2 = {a2_code:+d}",
             f".param vin_peak=0.25 loop_clocks={clocks}",
             f".param g_code={g_code} c2_code={C2_CODE} a2_code={a2_code}"]
    lines += [f".include {path}" for path in includes]
    lines.append(".end")
    path = os.path.join(folder, "loop.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(folder, deck):
    log_path = os.path.join(folder, "loop.log")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    for stale in ("loop.txt", "loop.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    result = subprocess.run(["ngspice", "-b", deck, "-o", log_path], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if not os.path.isfile(log_path):
        raise MeasureError("ngspice wrote no log")
    with open(log_path, errors="replace") as handle:
        log = handle.read().splitlines()
    failures = [line for line in log if SIMULATION_FAILED.match(line)]
    # The initial conditions name a node of the extracted first integrator,
    # and ngspice only warns when one is missing.
    failures += [line for line in log if "non-existent node" in line.lower()]
    if result.returncode != 0 or failures:
        detail = failures[0].strip() if failures else f"exit status {result.returncode}"
        raise MeasureError(f"the loop simulation failed: {detail} (see loop.log)")
    figures = {}
    for line in log:
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in DECK_FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"loop.log: unreadable figure line '{line.strip()}'") from None
    absent = [name for name in DECK_FIGURES if name not in figures]
    if absent:
        raise MeasureError(f"loop.log has no {', '.join(absent)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop_bench",
                                     description="The model's 5 MHz calibration at this corner, then the whole loop on transistors at its codes.")
    parser.add_argument("--clocks", type=int, default=300, help="clocks simulated; the last 256 (fewer in a short run) are analysed")
    arguments = parser.parse_args(argv)
    if arguments.clocks < 40:
        parser.error("at least 40 clocks")
    window = min(loop.CLOCKS, arguments.clocks - 16)
    try:
        folder = environment("SIGNOFF_DIR")
        g_code, a2_code, record = calibrate(folder)
        calibrated = g_code is not None
        if not calibrated:
            print("measure.loop_bench: the calibration ended in ERROR, so the loop runs the nominal codes", file=sys.stderr)
            g_code, a2_code = NOMINAL_G, NOMINAL_A2
        deck = write_deck(folder, g_code, a2_code, arguments.clocks)
        deck_figures = simulate(folder, deck)

        # CODES
        figure("g_code", g_code)
        figure("a2_code", a2_code)
        figure("calibrated", int(calibrated))
        if calibrated and isinstance(record.get("notch_mhz"), (int, float)):
            figure("model_calibrated_notch_mhz", float(record["notch_mhz"]))

        # LOOP
        for name in DECK_FIGURES:
            figure(name, deck_figures[name])
        notes, results = loop.report(os.path.join(folder, loop.LOOP_FILE), INPUT_DBFS, g_code, C2_CODE, a2_code, window)
        if calibrated:
            if results["tone_error_db"] is not None:
                figure("calibrated_tone_error_db", results["tone_error_db"])
            figure("notch_error_khz", (results["notch_mhz"] - TARGET_MHZ) * 1e3)
    except MeasureError as error:
        print(f"measure.loop_bench: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"measure.loop_bench: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
