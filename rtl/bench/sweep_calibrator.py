import argparse
import itertools
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# run_calibrator holds numpy's BLAS to one thread, so it is imported first.
from run_calibrator import ROOT, NOTCH_LIMIT_HZ, build, simulate  # noqa: E402
from model import targets  # noqa: E402
from model.equations import poles, read_parameters  # noqa: E402

BANDS = [(2.0, 1, 16), (5.0, 2, 49), (10.0, 6, 59)]     # MHz, C2, nominal G
ERRORS = [-0.05, -0.03, 0.0, 0.03, 0.05]
# 3 sigma of the 2.8 mV comparator offset, over 156 mV of comparator input per FS
OFFSETS = [-0.054, 0.0, 0.054]


def injected(base, g_error, c2_error, ci1_error, offset):
    terms = dict(base)
    for k in range(6):
        terms[f"g{k}"] *= 1.0 + g_error
    for k in range(4):
        terms[f"c2_{k}"] *= 1.0 + c2_error
    # Ci1 sets every ratio of the first integrator.
    for name in ["c1"] + [f"dac{k}" for k in range(4)] + [f"g{k}" for k in range(6)]:
        terms[name] /= 1.0 + ci1_error
    terms["threshold2_test"] += offset
    for k in range(4):
        terms[f"threshold{k}"] += offset
    return terms


def sweep(binary, work, base):
    rows = []
    for (mhz, band, nominal), g_error, c2_error, ci1_error, offset in itertools.product(
            BANDS, ERRORS, ERRORS, ERRORS, OFFSETS):
        terms = injected(base, g_error, c2_error, ci1_error, offset)
        frequency = mhz * 1e6
        target = targets.target_half_counts(frequency, band)
        result, found = simulate(binary, work, "sweep", terms, target, band)
        if found is None:
            sys.exit(f"sweep_calibrator: the run at {mhz} MHz crashed, see {work / 'sweep.log'}")
        done, error, g_code = (int(x) for x in found.groups()[:3])
        before = poles(terms, nominal, band)[0] - frequency
        after = poles(terms, g_code, band)[0] - frequency
        rows.append({"mhz": mhz, "target": target, "g": g_error, "c2": c2_error, "ci1": ci1_error, "offset": offset,
                     "code": g_code, "done": done, "error": error, "before": before, "after": after,
                     "miss": not done or error or abs(after) > NOTCH_LIMIT_HZ})
    return rows


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def write_document(rows, path, base_name):
    if base_name:
        base = (f"Every other term is taken from ``{base_name}``, so the sweep shows what the search does with "
                "ratio errors and comparator offsets on top of that model.")
    else:
        base = ("Every other term is the typical corner's model term (block simulations at tt, nominal sample) "
                "as stored with the calibrator's target table, so the sweep shows what the search does with ratio "
                "errors and comparator offsets on top of the typical losses, settling residuals, noise and the "
                "shift of g between test mode and normal mode. The other corners and the mismatch samples are "
                "left to the model bench.")
    used = ", ".join(f"{row['target']} at {row['mhz']:g} MHz"
                     for row in [next(r for r in rows if r["mhz"] == mhz) for mhz, _, _ in BANDS])
    summary = []
    for mhz, band, nominal in BANDS:
        group = [row for row in rows if row["mhz"] == mhz]
        tuned = [row for row in group if not row["miss"]]
        summary.append([f"{mhz:g}", band, nominal, len(group), sum(row["miss"] for row in group),
                        f"{max(abs(row['before']) for row in group) / 1e3:.0f}",
                        f"{max(abs(row['after']) for row in tuned) / 1e3:.1f}" if tuned else "none"])
    misses = [[f"{row['mhz']:g}", f"{100 * row['g']:+.0f}", f"{100 * row['c2']:+.0f}",
               f"{100 * row['ci1']:+.0f}", f"{row['offset']:+.3f}", row["code"],
               "ERROR" if row["error"] else ("done" if row["done"] else "unfinished"),
               f"{row['after'] / 1e3:+.1f}"] for row in rows if row["miss"]]

    text = f"""Calibration sweep
=================

The calibrator was run in Verilator around the loop model with ratio errors injected into the
model's terms, and the normal-mode notch of the model at the calibrated G was compared with the
band's frequency. A calibration misses when it ends in ERROR or leaves the notch more than 75 kHz
from that frequency, which is the specification's limit for the notch after calibration.

{textwrap.fill(base, 96)}

Each of these was varied, in every combination:

- the g bank, every bit scaled by -5, -3, 0, +3 and +5 %;
- the c2 bank, every bit scaled by the same steps;
- Ci1, by the same steps, which divides c1, the DAC units and every g bit;
- every comparator threshold, comparator 2's test-mode threshold included, shifted by -0.054, 0
  and +0.054 FS (3 sigma of the 2.8 mV comparator offset).

{textwrap.fill("The target is the target table's entry for the band, the value the chip is given, since the "
                "calibrator does not know the errors. The table holds the typical model's test-mode ring, read "
                "the calibrator's way, at the g whose normal-mode notch is the wanted frequency, in half counts "
                f"({used}). The notch before calibration is the one at the band plan's nominal G.", 96)}

Results
-------

{table(["MHz", "C2", "nominal G", "runs", "misses", "worst before (kHz)", "worst after, done (kHz)"], summary)}

Misses
------

"""
    at_63 = [row for row in rows if row["miss"] and row["error"] and row["code"] == 63]
    if misses:
        note = ""
        if len(at_63) == len(misses):
            bands = " and ".join(sorted({f"{row['mhz']:g} MHz" for row in at_63}))
            note = (f"Every miss is at {bands} and ends in ERROR at G = 63, where the injected errors "
                    "leave the product of g and c2 too small for the target at the top of the g range "
                    "(G = 59 leaves 6.8 % of g range at 10 MHz). ")
        note += ("A run that ends in ERROR counts as a miss even where its notch lies within 75 kHz, "
                 "because the calibration reports failure. Errors are in percent and the offset in FS.")
        text += textwrap.fill(note, 96) + "\n\n"
        text += table(["MHz", "g", "c2", "Ci1", "offset", "G", "end", "notch error (kHz)"], misses) + "\n"
    else:
        text += "No run missed.\n"
    text += """
The sweep is run by ``make calibration-sweep``, which rewrites this note.
"""
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrator sweep of injected ratio errors on the loop model.")
    parser.add_argument("--work", default="build/calibration_sweep")
    parser.add_argument("--params", help="parameter file of the base terms; the target table's own terms without it")
    parser.add_argument("--doc", default="doc/calibration_sweep.rst")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    binary = build(work)
    base = read_parameters(arguments.params) if arguments.params else targets.table_terms()
    rows = sweep(binary, work, base)
    write_document(rows, ROOT / arguments.doc, arguments.params)
    for mhz, _, _ in BANDS:
        group = [row for row in rows if row["mhz"] == mhz]
        print(f"misses_{mhz:g}mhz = {sum(row['miss'] for row in group)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
