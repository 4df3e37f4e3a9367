import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model.equations import CLOCK_HZ, NAMES, coded, ideal_parameters, read_parameters

# CALIBRATOR READING
# d[2] shows the comparator decision of the state before each clock edge, and the
# calibrator compares each read with the one before from the last clock of its
# four-clock wait, so the first compared pair is ring states 2 and 3 (state 0 is
# the ring just after the kick edge).
FIRST_PAIR = 2
WINDOW = 1024
DEAD = 32

TABLE = Path(__file__).resolve().with_name("target_table.json")
TABLE_STEP_MHZ = 0.1


def g_for(frequency, c2):
    """Continuous g that puts the ideal resonator at frequency for band code c2."""
    return (2.0 - 2.0 * math.cos(2.0 * math.pi * frequency / CLOCK_HZ)) / (c2 / 8.0)


def band_code(frequency):
    """Smallest C2 that keeps the nominal g at or below 1.875."""
    for code in range(1, 16):
        if g_for(frequency, code) <= 1.875:
            return code
    raise ValueError(f"no band code reaches {frequency} Hz")


def reading(count, lead, since):
    """The calibrator's reading in quarter counts: N - 1 half periods between the first
    and last sign change, and (lead + since + 1) N/1024 more outside them."""
    return 4 * (count - 1) + (((min(lead, DEAD - 1) + since + 1) * count) >> 8)


def ring_signs(terms, g, c2):
    """Comparator 2's decision on each test-mode ring state from the kick on, with the
    loop model's arithmetic and its noise left out; g is the test-mode g."""
    l1, e1, l2 = terms["l1_test"], terms["e1_test"], terms["l2"]
    a1, threshold = terms["a1"], terms["threshold2_test"]
    swing1, swing2 = terms["x1_swing"], terms["x2_swing"]
    kick = terms["dac3"] + terms["dac2"] + terms["dac1"] - terms["dac0"]
    x1 = x2 = 0.0
    signs = []
    for state in range(FIRST_PAIR + WINDOW + 1):
        step = -kick - g * x2 if state == 0 else -(g * x2)
        sampled = min(max(l1 * x1 + (1.0 - e1) * step, -swing1), swing1)
        x1 = min(max(sampled + e1 * step, -swing1), swing1)
        x2 = min(max(l2 * x2 + c2 * sampled, -swing2), swing2)
        signs.append(a1 * x1 > threshold)
    return signs


def read_signs(signs):
    """Count, clocks before the first and since the last sign change, and reading, as the
    calibrator latches them over its window; the reading is None for a dead ring."""
    count = lead = since = 0
    for index in range(FIRST_PAIR + 1, FIRST_PAIR + 1 + WINDOW):
        if signs[index] != signs[index - 1]:
            count += 1
            since = 0
        else:
            if count == 0:
                lead = min(lead + 1, DEAD - 1)
            since = min(since + 1, DEAD)
    if since >= DEAD:
        return count, lead, since, None
    return count, lead, since, reading(count, lead, since)


def read_model_ring(terms, g, c2):
    """The calibrator's reading of the model's test-mode ring at test-mode g and c2."""
    return read_signs(ring_signs(terms, g, c2))


def read_code(terms, g_code, c2_code):
    """The calibrator's reading of the model's ring at a code pair."""
    g, c2, _ = coded(terms, g_code, c2_code, test=True)
    return read_model_ring(terms, g, c2)


def read_ring(g, c2):
    """The calibrator's reading of the ideal ring with real g and c2."""
    return read_model_ring(ideal_parameters(), g, c2)


def half_counts(measure, what):
    if measure is None:
        raise ValueError(f"{what}: the ring is dead in the window")
    return (measure + 1) // 2


def ideal_target(frequency, c2_code):
    """The ideal ring's reading at frequency, rounded to a half count."""
    return half_counts(read_ring(g_for(frequency, c2_code), c2_code / 8.0)[3], f"ideal ring at {frequency} Hz")


def normal_notch(terms, g_static, c2):
    """Normal-mode notch in Hz of the model's resonator with a continuous static g."""
    g = g_static * terms["g_scale_normal"]
    l1, l2, e1 = terms["l1"], terms["l2"], terms["e1_normal"]
    eigen = np.linalg.eigvals(np.array([[l1, -g], [c2 * l1, l2 - c2 * (1.0 - e1) * g]]))
    pole = eigen[np.argmax(eigen.imag)]
    return float(np.angle(pole)) / (2.0 * math.pi) * CLOCK_HZ if pole.imag > 0.0 else 0.0


def static_g_for(terms, frequency, c2_code):
    """Continuous static g that puts the model's normal-mode notch at frequency."""
    _, c2, _ = coded(terms, 0, c2_code)
    low, high = 0.0, 3.9 / c2
    if not normal_notch(terms, low, c2) < frequency < normal_notch(terms, high, c2):
        raise ValueError(f"no g puts the normal-mode notch at {frequency} Hz with C2 = {c2_code}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if normal_notch(terms, middle, c2) < frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def model_target(terms, frequency, c2_code):
    """The model's test-mode ring, read the calibrator's way, at the g whose normal-mode
    notch is frequency, in half counts."""
    _, c2, _ = coded(terms, 0, c2_code)
    g_test = static_g_for(terms, frequency, c2_code) * terms["g_scale_test"]
    return half_counts(read_model_ring(terms, g_test, c2)[3], f"model ring at {frequency} Hz")


# TARGET TABLE
# The chip's targets come from the typical corner's model, not from the ideal ring. Its
# ring reads differently from the ideal one, and its normal-mode g lies 0.4 % above its
# test-mode g, which together put the ideal ring's 10 MHz target a code too high.
def table_key(frequency):
    return f"{frequency / 1e6:.1f}"


def load_table(path=TABLE):
    with open(path) as handle:
        table = json.load(handle)
    missing = [name for name in NAMES if name not in table.get("terms", {})]
    if missing or "targets" not in table:
        raise ValueError(f"{path}: no terms {', '.join(missing)} or no targets")
    return table


def table_terms(path=TABLE):
    """The model terms that the target table was generated from."""
    return dict(load_table(path)["terms"])


def target_half_counts(frequency, c2_code, path=TABLE):
    """Calibrator target for a notch at frequency, from the target table."""
    key = table_key(frequency)
    if abs(float(key) * 1e6 - frequency) > 1.0:
        raise ValueError(f"{frequency} Hz is not on the target table's {TABLE_STEP_MHZ} MHz grid")
    entry = load_table(path)["targets"].get(key)
    if entry is None:
        raise ValueError(f"the target table has no entry at {key} MHz")
    if entry["c2"] != c2_code:
        raise ValueError(f"the target table holds {key} MHz with C2 = {entry['c2']}, not {c2_code}")
    return entry["target"]


def generate(terms, source):
    targets = {}
    for step in range(int(round(8.0 / TABLE_STEP_MHZ)) + 1):
        frequency = (2.0 + step * TABLE_STEP_MHZ) * 1e6
        c2_code = band_code(frequency)
        targets[table_key(frequency)] = {"c2": c2_code, "target": model_target(terms, frequency, c2_code),
                                         "ideal": ideal_target(frequency, c2_code)}
    return {"generator": "written by python3 -m model.targets from the terms below",
            "source": source, "terms": {name: terms[name] for name in NAMES}, "targets": targets}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.targets",
                                     description="Generate the calibrator's target table from a model's terms.")
    parser.add_argument("--params", help="parameter file of the typical corner's model; the table's own terms without it")
    parser.add_argument("--source", help="where the parameter file came from, stored in the table")
    parser.add_argument("--out", default=str(TABLE))
    arguments = parser.parse_args(argv)
    if arguments.params:
        if not arguments.source:
            parser.error("--params needs --source")
        terms, source = read_parameters(arguments.params), arguments.source
    else:
        table = load_table()
        terms, source = table["terms"], table["source"]
    table = generate(terms, source)
    with open(arguments.out, "w") as handle:
        json.dump(table, handle, indent=1)
        handle.write("\n")
    print("| notch (MHz) | C2 | target (half counts) | ideal ring (half counts) |")
    print("|---|---|---|---|")
    for key, entry in table["targets"].items():
        print(f"| {key} | {entry['c2']} | {entry['target']} | {entry['ideal']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
