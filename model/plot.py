import argparse
import sys

import numpy as np

from measure.spectrum import BAND_HALF_DEFAULT_HZ
from model.equations import CLOCK_HZ


def plot_spectrum(levels_path, output, title, centre_hz):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = np.load(levels_path)
    count = len(levels)
    window = np.hanning(count)
    amplitude = 2.0 / np.sum(window) * np.abs(np.fft.rfft((levels - np.mean(levels)) * window))
    frequency = np.arange(len(amplitude)) * CLOCK_HZ / count
    with np.errstate(divide="ignore"):
        level_db = 20.0 * np.log10(amplitude)
    figure, (whole, band) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    whole.plot(frequency / 1e6, np.maximum(level_db, -160.0), linewidth=0.5)
    whole.set_xlabel("frequency (MHz)")
    whole.set_ylabel("level (dBFS)")
    whole.set_xlim(0, CLOCK_HZ / 2e6)
    whole.set_ylim(-140, 5)
    whole.grid(alpha=0.3)
    whole.set_title(title, fontsize=9)
    near = np.abs(frequency - centre_hz) < 1e6
    band.plot(frequency[near] / 1e6, np.maximum(level_db[near], -160.0), linewidth=0.7)
    for edge in (centre_hz - BAND_HALF_DEFAULT_HZ, centre_hz + BAND_HALF_DEFAULT_HZ):
        band.axvline(edge / 1e6, color="grey", linewidth=0.7, linestyle="--")
    band.set_xlabel("frequency (MHz)")
    band.set_ylabel("level (dBFS)")
    band.set_ylim(-160, 5)
    band.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot", description="Spectrum of a model run, for the datasheet.")
    parser.add_argument("levels", help="spectrum_5mhz.npy written by the model bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--centre-mhz", type=float, default=5.0)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        plot_spectrum(arguments.levels, arguments.output, arguments.title, arguments.centre_mhz * 1e6)
    except (OSError, ValueError) as error:
        print(f"model.plot: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
