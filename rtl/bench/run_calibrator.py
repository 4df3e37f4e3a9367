import os

# numpy's BLAS starts a thread per host core and spins them on tiny matrices.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import argparse  # noqa: E402
import math  # noqa: E402
import re  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import targets  # noqa: E402
from model.equations import CLOCK_HZ, ideal_parameters, poles, write_parameters  # noqa: E402

SOURCES = ["rtl/calibrator.sv", "model/loop_model.sv", "rtl/bench/calibrator_tb.sv"]
COUNT_HZ = CLOCK_HZ / 2.0 / targets.WINDOW      # one count of the window, 24.4 kHz
NOTCH_LIMIT_HZ = 75e3

# A2 TABLE, EXPECTED
# Offsets in quarter steps of A2, the same as the RTL's table.
A2_OFFSETS = {1: 256, 2: 128, 3: 85, 4: 64, 5: 53, 6: 44, 7: 37, 8: 32,
              9: 28, 10: 26, 11: 23, 12: 21, 13: 20, 14: 18, 15: 17}


def a2_expected(g_code, c2_code, offsets=A2_OFFSETS):
    """A2 as a signed integer from the table offsets."""
    return max(-31, min(31, (offsets[c2_code] - g_code + 2) // 4))


def build(work):
    for tool in ("verilator", "make", "c++"):
        if shutil.which(tool) is None:
            sys.exit(f"run_calibrator: {tool} not found")
    for source in SOURCES:
        if not (ROOT / source).is_file():
            sys.exit(f"run_calibrator: {source} does not exist")
    objects = work / "obj"
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-fatal",
               "-Wno-lint", "-Wno-style", "-O1", "--build-jobs", "1", "--Mdir", str(objects),
               "--top-module", "calibrator_tb"] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        sys.exit("run_calibrator: Verilator build failed")
    return objects / "Vcalibrator_tb"


def notch_hz(terms, g_code, c2_code):
    """The model's normal-mode notch of a code pair."""
    return poles(terms, g_code, c2_code)[0]


def exact_replica(terms):
    """The replica leaves out only the model's noise."""
    return terms["n1_rms"] == 0.0 and terms["n2_rms"] == 0.0


def simulate(binary, work, name, terms, target, band, bench=None):
    """One calibration; the result line's fields, or None when the run crashed."""
    params = work / f"{name}.params"
    write_parameters(terms, params)
    arguments = [str(binary), f"+params={params}", f"+target={target}", f"+c2={band}"]
    arguments += [f"+{key}={value}" for key, value in (bench or {}).items()]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    found = re.search(r"^result done=(\d) error=(\d) g=(\d+) a2=(-?\d+) kicks=(\d+) clocks=(-?\d+) "
                      r"faults=(\d+)$", result.stdout, re.M)
    if result.returncode != 0:
        found = None
    return result, found


def search_rule(measures, target, problems):
    """Done, error and G that the plan's search gives for these readings."""
    kept, probe, retried, low, high = 0, 32, False, 0, 0
    for index, (code, count, lead, since, measure) in enumerate(measures):
        if code != kept | probe:
            problems.append(f"reading {index} at G = {code} where the search is at G = {kept | probe}")
        if since >= targets.DEAD:
            if retried:
                return 0, 1, kept or 1
            retried = True
            continue
        retried = False
        if measure != targets.reading(count, lead, since):
            problems.append(f"reading {index}: {measure} from count {count}, {lead} and {since} clocks")
        if measure <= 2 * target:
            kept |= probe
            low = measure
        else:
            high = measure
        if probe == 1:
            break
        probe >>= 1
    else:
        return 0, 0, None
    if kept == 63:
        # ERROR when the target is more than three counts above 63's reading
        return (0, 1, 63) if low + 12 < 2 * target else (1, 0, 63)
    if kept == 0:
        return 0, 1, 1
    return 1, 0, kept + 1 if low + high < 4 * target else kept


def run_case(binary, work, case, ideal):
    if case.get("table"):
        # The table's typical terms with the noise off, so that the replica reads the model exactly
        terms = targets.table_terms()
        terms.update({"n1_rms": 0.0, "n2_rms": 0.0})
    else:
        terms = dict(ideal)
    terms.update(case.get("terms", {}))
    for name, factor in case.get("scale", {}).items():
        for key in [k for k in terms if re.fullmatch(name, k)]:
            terms[key] *= factor
    frequency, band = case["mhz"] * 1e6, case["c2"]
    if case.get("table"):
        target = targets.target_half_counts(frequency, band)
    else:
        target = targets.ideal_target(frequency, band)
    # Targets on one code's reading, or midway between two, pin the comparisons' ties.
    if "on_codes" in case:
        total = sum(targets.read_code(terms, code, band)[3] for code in case["on_codes"])
        if total % (2 * len(case["on_codes"])):
            sys.exit(f"run_calibrator: codes {case['on_codes']} read {total} together, no whole half count")
        target = total // (2 * len(case["on_codes"]))
    if "past_63" in case:
        # the last target still in reach at G = 63, three counts above its reading, or the next
        top = targets.read_code(terms, 63, band)[3]
        target = (top + 12) // 2 + case["past_63"]
    result, found = simulate(binary, work, case["name"], terms, target, band, case.get("tb", {}))
    if found is None:
        return [f"simulation crashed or printed no result (exit {result.returncode})"], target, None

    done, error, g_code, a2, kicks, clocks, faults = (int(x) for x in found.groups())
    search = result.stdout.split("reset released")[-1]
    trials = [int(x) for x in re.findall(r"^trial \d+ g=(\d+)$", search, re.M)]
    measures = [tuple(int(x) for x in m) for m in
                re.findall(r"^measure g=(\d+) count=(\d+) lead=(\d+) since=(\d+) reading=(\d+)$", search, re.M)]
    problems = []
    if faults:
        problems.append(f"{faults} protocol faults")

    # SEARCH RULE
    # The codes tried and the end state must follow from the calibrator's own readings.
    if len(trials) != len(measures):
        problems.append(f"{len(trials)} kicks but {len(measures)} readings")
    rule = search_rule(measures, target, problems)
    if rule != (done, error, g_code):
        problems.append(f"done {done}, error {error}, G = {g_code} where the readings give "
                        f"done {rule[0]}, error {rule[1]}, G = {rule[2]}")

    # MEASUREMENTS
    frozen = range(case.get("tb", {}).get("dead_first", -1),
                   case.get("tb", {}).get("dead_first", -1) + case.get("tb", {}).get("dead_count", 0))
    if exact_replica(terms):
        for index, (code, count, lead, since, measure) in enumerate(measures):
            if index in frozen:
                continue
            want = targets.read_code(terms, code, band)
            got = (count, lead, since, measure if want[3] is not None else None)
            if got != want:
                problems.append(f"reading {index} at G = {code} gave {got} where the replica gives {want}")

    # OUTCOME
    expect = case["expect"]
    if kicks != case.get("kicks", kicks):
        problems.append(f"{kicks} kicks, {case['kicks']} expected")
    if expect == "tuned":
        distances = {code: abs(notch_hz(terms, code, band) - frequency) for code in range(1, 64)}
        best = min(distances.values())
        if g_code not in distances or distances[g_code] > best + COUNT_HZ / 2.0:
            problems.append(f"G = {g_code} is {distances.get(g_code, math.inf) / 1e3:.1f} kHz off, "
                            f"the best code {best / 1e3:.1f} kHz")
        elif distances[g_code] > NOTCH_LIMIT_HZ and 2e6 <= frequency <= 10e6:
            problems.append(f"G = {g_code} is {distances[g_code] / 1e3:.1f} kHz off")
    if expect in ("tuned", "search") and (not done or error):
        problems.append(f"done {done}, error {error}")
    if expect == "error" and (not error or done):
        problems.append(f"done {done}, error {error} where ERROR is expected")
    if expect == "error":
        if "g" in case and g_code != case["g"]:
            problems.append(f"G = {g_code}, {case['g']} expected")
    want_a2 = a2_expected(g_code, band)
    if (done or error) and a2 != want_a2:
        problems.append(f"A2 = {a2}, the table gives {want_a2}")
    return problems, target, (g_code, a2, kicks, clocks)


def cases():
    tuned = [("2mhz", 2.0), ("3p3mhz", 3.3), ("5mhz", 5.0), ("6p4mhz", 6.4),
             ("7p5mhz", 7.5), ("8p7mhz", 8.7), ("9p4mhz", 9.4), ("10mhz", 10.0)]
    for name, mhz in tuned:
        yield {"name": name, "mhz": mhz, "c2": targets.band_code(mhz * 1e6), "expect": "tuned", "kicks": 6}
    for mhz in (2.0, 5.0, 10.0):
        yield {"name": f"typical_{mhz:g}mhz", "mhz": mhz, "c2": targets.band_code(mhz * 1e6), "table": True,
               "expect": "tuned", "kicks": 6}
    yield {"name": "g_5pct_short_10mhz", "mhz": 10.0, "c2": 6, "scale": {r"g\d": 0.95},
           "expect": "tuned", "kicks": 6}
    yield {"name": "dead_once", "mhz": 5.0, "c2": 2, "tb": {"dead_first": 0, "dead_count": 1},
           "expect": "tuned", "kicks": 7}
    yield {"name": "dead_once_late", "mhz": 10.0, "c2": 6,
           "tb": {"dead_first": 3, "dead_count": 1, "dead_clock": 900}, "expect": "tuned", "kicks": 7}
    yield {"name": "dead_twice", "mhz": 5.0, "c2": 2, "tb": {"dead_first": 2, "dead_count": 2},
           "expect": "error", "kicks": 4}
    yield {"name": "dead_twice_first_trial", "mhz": 5.0, "c2": 2, "tb": {"dead_first": 0, "dead_count": 2},
           "expect": "error", "g": 1, "kicks": 2}
    yield {"name": "decaying_ring", "mhz": 5.0, "c2": 2, "expect": "error", "kicks": 2,
           "terms": {"l1": 0.995, "l1_test": 0.995, "l2": 0.995, "threshold2_test": 0.01}}
    yield {"name": "out_of_reach_63", "mhz": 10.6, "c2": 6, "expect": "error", "g": 63, "kicks": 6}
    yield {"name": "target_on_63", "mhz": 8.26, "c2": 4, "on_codes": [63], "expect": "tuned", "kicks": 6}
    yield {"name": "last_in_reach_63", "mhz": 8.32, "c2": 4, "past_63": 0, "expect": "tuned", "kicks": 6}
    yield {"name": "first_out_of_reach_63", "mhz": 8.34, "c2": 4, "past_63": 1, "expect": "error", "g": 63,
           "kicks": 6}
    yield {"name": "g_8pct_short_10mhz", "mhz": 10.0, "c2": 6, "scale": {r"g\d": 0.92},
           "expect": "error", "g": 63, "kicks": 6}
    yield {"name": "below_reach_1", "mhz": 1.5, "c2": 15, "expect": "error", "g": 1, "kicks": 6}
    yield {"name": "slow_ring_1mhz", "mhz": 1.0, "c2": 1, "expect": "tuned", "kicks": 6}
    yield {"name": "target_on_a_count", "mhz": 5.05, "c2": 2, "on_codes": [50], "expect": "tuned", "kicks": 6}
    yield {"name": "target_between_codes", "mhz": 5.02, "c2": 2, "on_codes": [49, 50], "expect": "tuned",
           "kicks": 6}
    yield {"name": "last_change_31_clocks", "mhz": 5.0, "c2": 2, "expect": "search", "kicks": 6,
           "tb": {"square": 4, "dead_first": 0, "dead_count": 1, "dead_clock": 996}}
    yield {"name": "last_change_32_clocks", "mhz": 5.0, "c2": 2, "expect": "tuned", "kicks": 7,
           "tb": {"square": 5, "dead_first": 0, "dead_count": 1, "dead_clock": 995}}
    yield {"name": "reset_mid_search", "mhz": 5.0, "c2": 2, "tb": {"reset_clock": 3000},
           "expect": "tuned", "kicks": 6}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrator testbench around the loop model.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/calibrator_bench"))
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    binary = build(work)
    ideal = ideal_parameters()

    failures = 0
    for case in cases():
        problems, target, outcome = run_case(binary, work, case, ideal)
        if outcome is None:
            print(f"{case['name']}: target {target}: {problems[0]}")
            sys.exit(1)
        g_code, a2, kicks, clocks = outcome
        state = "FAIL" if problems else "pass"
        print(f"{case['name']}: {state}, target {target}, G {g_code}, A2 {a2:+d}, {kicks} kicks, "
              f"{clocks} clocks")
        for problem in problems:
            print(f"    {problem}")
        failures += len(problems)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
