import argparse
import math
import sys

import numpy as np

from measure.waveform import MeasureError, figure, read_waveform, sample_bits, signoff_path

RING_FILE = "ring.txt"
WAIT_CLOCKS = 4
WINDOW_CLOCKS = 1024


def sign_changes(bits):
    bits = np.asarray(bits)
    return int(np.count_nonzero(bits[1:] != bits[:-1]))


def resonator_ratio(g_code, c2_code):
    """Notch frequency over the sample rate for g = G/32 and c2 = C2/8."""
    cosine = (2.0 - (c2_code / 8.0) * (g_code / 32.0)) / 2.0
    if not -1.0 <= cosine <= 1.0:
        raise MeasureError(f"G = {g_code}, C2 = {c2_code} gives no resonance")
    return math.acos(cosine) / (2.0 * math.pi)


def expected_count(g_code, c2_code, window=WINDOW_CLOCKS):
    return 2.0 * resonator_ratio(g_code, c2_code) * window


def measure_ring(path, g_code, c2_code, wait=WAIT_CLOCKS, window=WINDOW_CLOCKS):
    """Count over the window that starts after the kick clock and the wait.
    The count compares each read with the one before, window times."""
    time, columns = read_waveform(path, ("clk", "kick", "d2"))
    bits, period, falls = sample_bits(time, columns["clk"], {"kick": columns["kick"], "d2": columns["d2"]})
    kicked = np.nonzero(bits["kick"])[0]
    if len(kicked) == 0:
        raise MeasureError(f"{path}: KICK is never high in a clock")
    first = int(kicked[0]) + wait + 1
    last = first + window
    if last > len(bits["d2"]):
        raise MeasureError(f"{path}: {len(bits['d2'])} clocks, the window needs {last}")
    ring = bits["d2"][first - 1:last]
    count = sign_changes(ring)
    expected = expected_count(g_code, c2_code, window)
    return {
        "count": count,
        "expected": expected,
        "count_error": abs(count - expected),
        "ring_mhz": count / (2.0 * window * period) / 1e6,
        "late_changes": sign_changes(ring[-33:]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ring", description="Test-mode ring count: sign changes of D[2] after the kick.")
    parser.add_argument("--file", help=f"waveform table (default $SIGNOFF_DIR/{RING_FILE})")
    parser.add_argument("--g", type=int, default=49, help="g code G (g = G/32)")
    parser.add_argument("--c2", type=int, default=2, help="c2 code C2 (c2 = C2/8)")
    parser.add_argument("--window", type=int, default=WINDOW_CLOCKS, help="clocks counted after the wait")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.file or signoff_path(RING_FILE)
        result = measure_ring(path, arguments.g, arguments.c2, window=arguments.window)
        if result["late_changes"] == 0:
            print("measure.ring: no sign change in the last 32 clocks, the ring has died", file=sys.stderr)
        figure("count", result["count"])
        figure("expected", result["expected"])
        figure("count_error", result["count_error"])
        figure("ring_mhz", result["ring_mhz"])
    except MeasureError as error:
        print(f"measure.ring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
