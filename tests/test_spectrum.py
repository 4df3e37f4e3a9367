import numpy as np
import pytest

from measure.spectrum import coherent_bin, sndr_db
from measure.waveform import MeasureError

CLOCK = 50e6
POINTS = 8192


def tone_with_noise(snr_db, seed=3):
    rng = np.random.default_rng(seed)
    tone_bin = coherent_bin(5e6, CLOCK, POINTS)
    index = np.arange(POINTS)
    tone = 0.5 * np.sin(2 * np.pi * tone_bin * index / POINTS)
    # white noise whose share in a 200 kHz band gives the wanted ratio
    band_share = 200e3 / (CLOCK / 2)
    noise_rms = np.sqrt(0.125 / 10 ** (snr_db / 10) / band_share)
    return tone + noise_rms * rng.standard_normal(POINTS), tone_bin


def test_known_ratio():
    levels, tone_bin = tone_with_noise(60.0)
    assert sndr_db(levels, CLOCK, tone_bin, 5e6, 200e3) == pytest.approx(60.0, abs=1.5)


def test_halved_tone_reads_six_db_lower():
    levels, tone_bin = tone_with_noise(60.0)
    tone = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(POINTS) / POINTS)
    lower = sndr_db(levels - tone / 2, CLOCK, tone_bin, 5e6, 200e3)
    assert lower == pytest.approx(sndr_db(levels, CLOCK, tone_bin, 5e6, 200e3) - 6.02, abs=0.1)


def test_coherent_bin_is_odd():
    assert coherent_bin(5e6, CLOCK, 65536) % 2 == 1
    assert abs(coherent_bin(5e6, CLOCK, 65536) * CLOCK / 65536 - 5e6) < CLOCK / 65536


def test_tone_outside_band_fails():
    levels, tone_bin = tone_with_noise(60.0)
    with pytest.raises(MeasureError):
        sndr_db(levels, CLOCK, tone_bin, 8e6, 200e3)


def test_garbled_input_fails():
    levels, tone_bin = tone_with_noise(60.0)
    levels[100] = np.nan
    with pytest.raises(MeasureError):
        sndr_db(levels, CLOCK, tone_bin, 5e6, 200e3)
    with pytest.raises(MeasureError):
        sndr_db(levels[:10], CLOCK, tone_bin, 5e6, 200e3)


def test_noiseless_record_fails():
    tone_bin = coherent_bin(5e6, CLOCK, POINTS)
    silent = np.zeros(POINTS)
    with pytest.raises(MeasureError):
        sndr_db(silent, CLOCK, tone_bin, 5e6, 200e3)
