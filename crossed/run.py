import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossed/crossed.toml")
BENCHES = ["comparator", "quantizer", "ota", "cmfb", "settle", "summer", "dac",
           "mismatch_fe", "mismatch_be", "mismatch_summer"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$")


def crossed_corners(config):
    # Only the corners written in this file; the included ones are the locked four.
    with open(config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def collect_figures(out, benches, corners):
    """Every figure that the decks printed, for the record; rows are judged by signoff."""
    rows = []
    missing = 0
    for bench in benches:
        for corner in corners:
            log = Path(out) / "spec" / bench / corner / "run.log"
            if not log.exists():
                print(f"no run log: {log}", file=sys.stderr)
                missing += 1
                continue
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    rows.append((bench, corner, match.group(1), match.group(2)))
    with open(Path(out) / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value"])
        writer.writerows(rows)
    return missing


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench once at the crossed corners.")
    parser.add_argument("--jobs", type=int, default=2, help="simultaneous ngspice runs")
    parser.add_argument("--out", default="build/crossed", help="folder for logs and the table")
    parser.add_argument("--bench", action="append", help="a bench to run (default: all of them)")
    parser.add_argument("--corner", action="append", help="a corner to run (default: all of them)")
    args = parser.parse_args()

    corners = args.corner or crossed_corners(CONFIG)
    if not corners:
        sys.exit(f"{CONFIG}: no corner found")
    benches = args.bench or BENCHES

    # Rows with samples are left out: mismatch is judged at the typical corner.
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(args.jobs), "--out", args.out]
    print(" ".join(command), flush=True)
    result = subprocess.run(command)
    missing = collect_figures(args.out, benches, corners)
    print(f"rows: {args.out}/spec/table.md, every figure: {args.out}/figures.csv")
    return result.returncode or (1 if missing else 0)


if __name__ == "__main__":
    sys.exit(main())
