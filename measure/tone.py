import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, figure, read_waveform, sample_bits, signoff_path

BITSTREAM = "bitstream.txt"
CODE_PINS = ("d3", "d2", "d1", "d0")
CLOCKS = 256
TONE_BIN = 26  # 5.078125 MHz at 50 MHz over 256 clocks


def thermometer_level(bits):
    """DAC level in full scale from the thermometer code: -1, -1/2, 0, 1/2, 1."""
    total = sum(np.asarray(bits[pin]) for pin in CODE_PINS)
    return total / 2.0 - 1.0


def tone_phasor(levels, tone_bin):
    """Complex amplitude of a coherent tone: A e^(j phi) for A cos(w n + phi)."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels)
    if not 0 < tone_bin < count / 2:
        raise MeasureError(f"bin {tone_bin} is outside 1..{count // 2 - 1}")
    index = np.arange(count)
    return 2.0 / count * np.sum(levels * np.exp(-2j * np.pi * tone_bin * index / count))


def peak_bin(levels):
    """Strongest bin between DC and half the sample rate."""
    spectrum = np.abs(np.fft.rfft(np.asarray(levels, dtype=float)))
    spectrum[0] = 0.0
    spectrum[-1] = 0.0
    return int(np.argmax(spectrum))


def measure_tone(path, input_dbfs, clocks=CLOCKS, tone_bin=TONE_BIN):
    time, columns = read_waveform(path, ("clk",) + CODE_PINS)
    bits, period, _ = sample_bits(time, columns["clk"], {pin: columns[pin] for pin in CODE_PINS})
    levels = thermometer_level(bits)
    if len(levels) < clocks:
        raise MeasureError(f"{path}: {len(levels)} clocks, need {clocks}")
    levels = levels[-clocks:]
    phasor = tone_phasor(levels, tone_bin)
    amplitude = abs(phasor)
    if amplitude == 0.0:
        raise MeasureError(f"{path}: no tone at bin {tone_bin}")
    input_amplitude = 10.0 ** (input_dbfs / 20.0)
    return {
        "tone_dbfs": 20.0 * np.log10(amplitude),
        "tone_error_db": abs(20.0 * np.log10(amplitude / input_amplitude)),
        "tone_phase_deg": float(np.degrees(np.angle(phasor))),
        "peak_mhz": peak_bin(levels) / (clocks * period) / 1e6,
        "amplitude": amplitude,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone", description="Tone level of the modulator bitstream at a coherent bin.")
    parser.add_argument("--input-dbfs", type=float, required=True, help="input tone level, dB full scale")
    parser.add_argument("--file", help=f"waveform table (default $SIGNOFF_DIR/{BITSTREAM})")
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="clocks analysed, counted from the end")
    parser.add_argument("--bin", type=int, default=TONE_BIN, help="coherent tone bin")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.file or signoff_path(BITSTREAM)
        result = measure_tone(path, arguments.input_dbfs, arguments.clocks, arguments.bin)
        figure("tone_dbfs", result["tone_dbfs"])
        figure("tone_error_db", result["tone_error_db"])
        figure("peak_mhz", result["peak_mhz"])
    except MeasureError as error:
        print(f"measure.tone: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
