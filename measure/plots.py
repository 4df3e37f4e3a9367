import argparse
import sys

import numpy as np

from measure.tone import CODE_PINS, thermometer_level
from measure.waveform import MeasureError, read_waveform, sample_bits


def spectrum(path, clocks):
    """Output spectrum in dBFS of the last clocks of a loop bitstream, no window (coherent tone)."""
    time, columns = read_waveform(path, ("clk",) + CODE_PINS)
    bits, period, _ = sample_bits(time, columns["clk"], {pin: columns[pin] for pin in CODE_PINS})
    levels = thermometer_level(bits)
    if len(levels) < clocks:
        raise MeasureError(f"{path}: {len(levels)} clocks, need {clocks}")
    levels = levels[-clocks:]
    amplitude = 2.0 / clocks * np.abs(np.fft.rfft(levels))
    frequency = np.arange(len(amplitude)) / (clocks * period)
    with np.errstate(divide="ignore"):
        return frequency, 20.0 * np.log10(amplitude), levels


def plot_spectrum(path, output, title, clocks=256):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, level_db, levels = spectrum(path, clocks)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(frequency / 1e6, np.maximum(level_db, -120.0), drawstyle="steps-mid", linewidth=0.9)
    upper.set_xlabel("frequency (MHz)")
    upper.set_ylabel("level (dBFS)")
    upper.set_xlim(0, frequency[-1] / 1e6)
    upper.set_ylim(-80, 5)
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.step(np.arange(len(levels)), levels, where="post", linewidth=0.7)
    lower.set_xlabel("clock")
    lower.set_ylabel("DAC level (FS)")
    lower.set_yticks([-1, -0.5, 0, 0.5, 1])
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots", description="Datasheet plot of a loop bitstream.")
    parser.add_argument("bitstream", help="bitstream.txt written by the loop bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        plot_spectrum(arguments.bitstream, arguments.output, arguments.title)
    except MeasureError as error:
        print(f"measure.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
