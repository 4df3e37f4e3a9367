import numpy as np

from measure.waveform import MeasureError

# A Hann window spreads a coherent tone over its bin and one either side.
TONE_HALF_WIDTH = 2
BAND_HALF_DEFAULT_HZ = 100e3


def coherent_bin(frequency_hz, clock_hz, points):
    """Nearest odd bin to a frequency, so that the tone is coherent and
    shares no factor with a power-of-two record."""
    lower = int(np.floor(frequency_hz / clock_hz * points))
    return lower if lower % 2 else lower + 1


def sndr_db(levels, clock_hz, tone_bin, centre_hz, band_hz):
    """Signal to noise and distortion of a coherent tone in band_hz around
    centre_hz, from a Hann-windowed spectrum of the levels."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels)
    if count < 64:
        raise MeasureError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("the samples hold a value that is not a number")
    if not 0 < tone_bin < count // 2:
        raise MeasureError(f"tone bin {tone_bin} is outside 1..{count // 2 - 1}")
    window = np.hanning(count)
    power = np.abs(np.fft.rfft((levels - np.mean(levels)) * window)) ** 2
    resolution = clock_hz / count
    low = int(np.ceil((centre_hz - band_hz / 2.0) / resolution))
    high = int(np.floor((centre_hz + band_hz / 2.0) / resolution))
    if not low <= tone_bin <= high:
        raise MeasureError(f"tone bin {tone_bin} lies outside the band {low}..{high}")
    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = float(np.sum(power[tone]))
    noise = float(np.sum(power[low:high + 1]) - signal)
    if signal <= 0.0:
        raise MeasureError(f"no tone at bin {tone_bin}")
    if noise <= 0.0:
        raise MeasureError("no noise in the band, so the record is not a modulator output")
    return 10.0 * np.log10(signal / noise)
