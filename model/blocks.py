import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Leaf cells come from $SIGNOFF_NETLIST, so a deck's own includes of them
# are dropped; the parent levels stay.
LEAF_CELLS = ("phases", "bias", "ota", "bank_g", "bank_c2", "summer", "ladder", "comparator", "dac", "integrator_fe")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BlockError(Exception):
    """A block simulation that failed or printed no figure."""


def _leaf_include(line):
    match = re.match(r"^\s*\.include\s+spice/(\w+)\.spice\s*$", line, re.IGNORECASE)
    return bool(match) and match.group(1) in LEAF_CELLS


def _expand(path, depth=0):
    """Deck text with benches/*.inc inlined and leaf-cell includes dropped,
    so that every cell comes from the signoff netlist."""
    if depth > 4:
        raise BlockError(f"{path}: includes nest too deep")
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            if _leaf_include(line):
                continue
            match = re.match(r"^\s*\.include\s+(benches/\S+\.inc)\s*$", line, re.IGNORECASE)
            if match:
                lines.extend(_expand(match.group(1), depth + 1))
                continue
            match = re.match(r"^\s*\.include\s+(spice/\S+)\s*$", line, re.IGNORECASE)
            if match:
                lines.append(f".include {os.path.join(ROOT, match.group(1))}\n")
                continue
            lines.append(line)
    return lines


def compose(deck, header, netlist):
    """A command deck from a plain deck: its title line, the signoff header
    and netlist, and the rest of the deck."""
    lines = _expand(deck)
    return "".join([lines[0], f".include {header}\n", f".include {netlist}\n"] + lines[1:])


def run_measured(command, folder, log):
    """Run a command and return its exit status and its own CPU seconds."""
    process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_deck(name, deck, folder, header, netlist):
    """Run one deck on one thread in its own folder; figures and CPU seconds."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(compose(deck, header, netlist))
    started = time.time()
    with open(os.path.join(work, "run.log"), "w") as log:
        returncode, cpu = run_measured(["ngspice", "-b", "run.sp"], work, log)
    wall = time.time() - started
    figures = {}
    errors = []
    with open(os.path.join(work, "run.log")) as log:
        for line in log:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
            if re.search(r"\berror\b", line, re.IGNORECASE) and "gmin" not in line.lower():
                errors.append(line.strip())
    if returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {returncode}, see {work}/run.log")
    if errors:
        raise BlockError(f"{name}: {errors[0]} ({work}/run.log)")
    return {"figures": figures, "folder": work, "cpu_s": cpu, "wall_s": wall}


def run_blocks(decks, folder, header, netlist, workers=2):
    """Run {name: deck} with at most `workers` single-thread ngspice runs at
    once; the results and the CPU seconds of all of them."""
    os.makedirs(folder, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, name, deck, folder, header, netlist) for name, deck in decks.items()}
        results = {name: future.result() for name, future in futures.items()}
    return results, sum(result["cpu_s"] for result in results.values())


def need(figures, name, deck):
    if name not in figures:
        raise BlockError(f"{deck} printed no {name}")
    value = figures[name]
    if value != value or abs(value) == float("inf"):
        raise BlockError(f"{deck} printed {name} = {value}")
    return value


if __name__ == "__main__":
    header, netlist, folder = sys.argv[1:4]
    names = sys.argv[4:]
    results, total = run_blocks({os.path.splitext(os.path.basename(n))[0]: n for n in names}, folder, header, netlist)
    for name, result in results.items():
        print(name, f"{result['wall_s']:.1f} s", result["figures"])
    print(f"cpu {total:.1f} s")
