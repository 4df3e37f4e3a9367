import math
import os

import numpy as np
import pytest

from measure.spectrum import coherent_bin, sndr_db
from measure.waveform import MeasureError
from model import equations, noise, terms
from model import targets

CLOCK = equations.CLOCK_HZ


def test_ideal_poles_follow_the_band_plan():
    ideal = equations.ideal_parameters()
    for g_code, c2_code in ((16, 1), (49, 2), (59, 6)):
        notch, radius = equations.poles(ideal, g_code, c2_code)
        assert notch == pytest.approx(equations.ideal_notch_hz(g_code, c2_code), rel=1e-9)
        assert radius == pytest.approx(1.0, abs=1e-12)


def test_losses_shrink_the_radius_and_late_charge_grows_it():
    lossy = equations.ideal_parameters()
    lossy["l1"] = 0.99
    assert equations.poles(lossy, 49, 2)[1] < 0.999
    late = equations.ideal_parameters()
    late["e1_normal"] = 0.01
    radius = equations.poles(late, 49, 2)[1]
    # about 1 + c2 g e / 2
    assert radius - 1.0 == pytest.approx(0.25 * 49 / 32 * 0.01 / 2, rel=0.1)


def test_ideal_sqnr_at_5mhz():
    points = 65536
    tone_bin = coherent_bin(5e6, CLOCK, points)
    u = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(points) / points)
    _, v, x1, x2 = equations.run(equations.ideal_parameters(), 49, 2, 20, u)
    sqnr = sndr_db(v, CLOCK, tone_bin, equations.ideal_notch_hz(49, 2), 200e3)
    assert 67.0 < sqnr < 71.0
    assert np.max(np.abs(x1)) < 0.6


def test_targets_lie_near_twice_f0():
    for mhz, c2 in ((2, 1), (5, 2), (10, 6)):
        expected = 2 * mhz * 1e6 * 1024 / CLOCK
        assert abs(targets.ideal_target(mhz * 1e6, c2) / 2 - expected) <= 1
        assert abs(targets.target_half_counts(mhz * 1e6, c2) / 2 - expected) <= 1


def test_ideal_model_gives_the_ideal_ring_target():
    ideal = equations.ideal_parameters()
    for mhz, c2 in ((2, 1), (5, 2), (10, 6)):
        assert targets.static_g_for(ideal, mhz * 1e6, c2) == pytest.approx(targets.g_for(mhz * 1e6, c2), rel=1e-9)
        assert targets.model_target(ideal, mhz * 1e6, c2) == targets.ideal_target(mhz * 1e6, c2)


def test_normal_mode_g_above_test_mode_lowers_the_target():
    # 2 % more g in normal mode puts the test-mode ring about 116 kHz, 9.5 half counts, low
    terms = equations.ideal_parameters()
    terms["g_scale_normal"] = 1.02
    shift = targets.ideal_target(10e6, 6) - targets.model_target(terms, 10e6, 6)
    assert 8 <= shift <= 11


def test_model_ring_reading_follows_its_losses():
    # a lossy ring reads the same frequency; a comparator offset moves lead and since, not the count
    terms = equations.ideal_parameters()
    g, c2 = targets.g_for(5e6, 2), 0.25
    ideal = targets.read_model_ring(terms, g, c2)
    terms.update({"l1_test": 0.999, "l2": 0.999})
    assert abs(targets.read_model_ring(terms, g, c2)[3] - ideal[3]) <= 1
    terms["threshold2_test"] = 2.0
    assert targets.read_model_ring(terms, g, c2)[3] is None


def test_target_table_regenerates_from_its_own_terms():
    table = targets.load_table()
    assert targets.generate(table["terms"], table["source"])["targets"] == table["targets"]
    assert table["targets"]["10.0"]["c2"] == 6


def test_target_table_lookup_fails_off_its_grid(tmp_path):
    with pytest.raises(ValueError):
        targets.target_half_counts(10.05e6, 6)
    with pytest.raises(ValueError):
        targets.target_half_counts(10e6, 5)
    with pytest.raises(ValueError):
        targets.target_half_counts(12e6, 6)
    with pytest.raises(OSError):
        targets.target_half_counts(10e6, 6, path=tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"targets": {}}')
    with pytest.raises(ValueError):
        targets.target_half_counts(10e6, 6, path=garbled)


def synthetic_rows(l1, g, e1, l2, c2, sag=0.0, clocks=terms.KICK_CLOCK + 10, kick_clock=terms.KICK_CLOCK):
    """A ring of known terms; x1 sags by a share of itself while the c2 bank
    samples it and recovers in p1."""
    rows = []
    x1 = x2 = 0.0
    for k in range(clocks):
        step = -0.5 if k == kick_clock else (-g * x2 if k > kick_clock else 0.0)
        sampled = l1 * x1 + (1 - e1) * step
        after = sampled + e1 * step
        x2_after = l2 * x2 + c2 * (1 - sag) * sampled
        rows.append({"clock": k, "x1_before": x1, "x2_before": x2, "u": 0.0, "u_slope": 0.0,
                     "x1_p2": (1 - sag) * sampled, "x1_after": after, "x2_after": x2_after, "code": [1, 1, 0, 0]})
        x1, x2 = after, x2_after
    return rows


def test_ring_terms_recover_known_coefficients():
    found = terms.ring_terms(synthetic_rows(0.995, 1.50, 0.004, 0.998, 0.26))
    assert found["l1"] == pytest.approx(0.995, abs=1e-9)
    assert found["g_test"] == pytest.approx(1.50, rel=1e-9)
    assert found["e1_test"] == pytest.approx(0.004, abs=1e-9)
    assert found["l2"] == pytest.approx(0.998, abs=1e-9)
    assert found["c2_scale"] == pytest.approx(0.26 / 0.25, rel=1e-9)


def test_sag_of_x1_goes_into_c2_not_e1():
    found = terms.ring_terms(synthetic_rows(0.995, 1.50, 0.004, 0.998, 0.25, sag=0.008))
    assert found["e1_test"] == pytest.approx(0.004, abs=1e-9)
    assert found["c2_scale"] == pytest.approx(1 - 0.008, rel=1e-9)
    assert found["l1"] == pytest.approx(0.995, abs=1e-9)


def test_ring_terms_need_a_ring():
    rows = synthetic_rows(0.995, 1.50, 0.004, 0.998, 0.26)
    with pytest.raises(MeasureError):
        terms.ring_terms([row for row in rows if row["clock"] <= terms.KICK_CLOCK + 2])


def test_parameter_file_must_be_whole(tmp_path):
    path = tmp_path / "model.params"
    ideal = equations.ideal_parameters()
    equations.write_parameters(ideal, path)
    assert equations.read_parameters(path) == pytest.approx(ideal)
    lines = path.read_text().splitlines()
    (tmp_path / "short.params").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ValueError):
        equations.read_parameters(tmp_path / "short.params")
    (tmp_path / "garbled.params").write_text("\n".join(lines + ["c1 0.5 extra"]) + "\n")
    with pytest.raises(ValueError):
        equations.read_parameters(tmp_path / "garbled.params")


def test_loop_terms_recover_g_and_the_dynamic_scales():
    rng = np.random.default_rng(5)
    dac = [0.25, 0.25, 0.25, 0.25]
    l1, g, c1_scale, dac_scale, e1 = 0.9995, 1.52, 1.004, 1.006, 0.003
    rows = []
    x1, x2 = 0.0, 0.0
    for k in range(terms.LOOP_CLOCKS[1] + 2):
        u = 0.5 * math.sin(2 * math.pi * 0.1 * k)
        code = [int(c) for c in rng.integers(0, 2, 4)]
        level = sum(d if c else -d for d, c in zip(dac, code))
        step = c1_scale * u - dac_scale * level - g * x2
        sampled = l1 * x1 + (1 - e1) * step
        after = sampled + e1 * step
        rows.append({"clock": k, "x1_before": x1, "x2_before": x2, "u": u, "u_slope": 0.0 if k % 3 else 0.01,
                     "x1_p2": sampled, "x1_after": after, "x2_after": x2 + 0.25 * sampled, "code": code})
        x1, x2 = 0.3 * after + 0.05 * math.sin(3 * k), 0.1 * math.cos(k)
    found = terms.loop_terms(rows, 1.0, dac)
    assert found["l1"] == pytest.approx(l1, abs=1e-9)
    assert found["g_normal"] == pytest.approx(g, rel=1e-6)
    assert found["c1_scale"] == pytest.approx(c1_scale, rel=1e-6)
    assert found["dac_scale"] == pytest.approx(dac_scale, rel=1e-6)
    assert found["e1_normal"] == pytest.approx(e1, abs=1e-6)


def test_each_ring_deck_sets_the_codes_that_its_bench_names():
    import re

    from model.testmode import RINGS

    for deck, (g_code, c2_code) in RINGS.values():
        with open(os.path.join(os.path.dirname(os.path.dirname(__file__)), deck)) as handle:
            text = handle.read()
        bits = {name: int(value) for name, value in re.findall(r"\bcode_([gc]\d)=(\d)\b", text)}
        assert sum(bits[f"g{k}"] << k for k in range(6)) == g_code
        assert sum(bits[f"c{k}"] << k for k in range(4)) == c2_code


def test_block_decks_take_every_leaf_cell_from_the_netlist():
    from model.blocks import compose
    from model.run import DECKS

    for deck in list(DECKS.values()) + ["benches/ring.sp", "benches/ring_10mhz.sp"]:
        text = compose(deck, "/run/header.spice", "/run/cells.spice")
        lines = text.splitlines()
        assert lines[1] == ".include /run/header.spice" and lines[2] == ".include /run/cells.spice"
        assert "spice/integrator_fe.spice" not in text
        assert "spice/comparator.spice" not in text


# NOISE ESTIMATE AND SWING

def test_white_density_through_a_single_pole_gives_its_rms():
    frequency = np.logspace(4, 10, 61)
    density_in = np.full_like(frequency, 4e-9)
    density_out = density_in * 5.0 / np.sqrt(1.0 + (frequency / 1e8) ** 2)
    rms, floor = noise.sampled_ota_noise(frequency, density_in, density_out)
    assert floor == pytest.approx(4e-9, rel=1e-9)
    assert rms == pytest.approx(4e-9 * 5.0 * math.sqrt(math.pi / 2 * 1e8), rel=0.02)


def test_ktc_of_cs1_and_c2_bank_give_the_planned_in_band_figures():
    x1, _ = noise.ktc_variances(358.15, 1.0, 0.0, 0.0, 0.0)
    assert noise.in_band_input(math.sqrt(x1), 0.0, 1.0, 49 / 32) == pytest.approx(17.8e-6, rel=0.01)
    _, x2 = noise.ktc_variances(358.15, 0.0, 0.0, 0.0, 0.25)
    assert noise.in_band_input(0.0, math.sqrt(x2), 1.0, 49 / 32) == pytest.approx(24.6e-6, rel=0.01)


def test_noise_spectrum_must_be_whole_and_positive():
    cases = os.path.join(os.path.dirname(__file__), "cases")
    for name in ("noise_garbled.txt", "noise_negative.txt", "empty.txt", "missing_noise.txt"):
        with pytest.raises(MeasureError):
            noise.read_spectrum(os.path.join(cases, name))


def test_swing_of_a_tanh_stage_is_where_its_gain_halves():
    gate = np.linspace(0.0, 0.004, 400)
    output = -1.2 * np.tanh(2000.0 * gate / 1.2)
    swing, gain = noise.output_swing(output, gate)
    assert gain == pytest.approx(2000.0, rel=0.05)
    assert swing == pytest.approx(1.2 * math.sqrt(0.5), rel=0.02)


def test_swing_ignores_a_wiggle_on_the_clipped_plateau():
    gate = np.linspace(0.0, 0.004, 400)
    output = -1.2 * np.tanh(2000.0 * gate / 1.2)
    wiggle = 0.0008 * np.sin(np.arange(400) * 2.1)
    output[300:] = output[300] + wiggle[300:]
    swing, _ = noise.output_swing(output, gate)
    assert swing == pytest.approx(1.2 * math.sqrt(0.5), rel=0.02)


def test_swing_fails_on_a_ramp_that_falls_back_before_clipping():
    gate = np.linspace(0.0, 0.004, 400)
    output = -1.2 * np.tanh(2000.0 * gate / 1.2)
    output[40:140] = output[40]
    output[60:100] *= 0.7
    with pytest.raises(MeasureError):
        noise.output_swing(output, gate)


def test_swing_needs_a_ramp_past_the_range():
    gate = np.linspace(0.0, 0.0005, 100)
    with pytest.raises(MeasureError):
        noise.output_swing(-1.2 * np.tanh(2000.0 * gate / 1.2), gate)


def test_header_must_set_a_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp -40\n.param vdd=1.8\n")
    assert noise.header_temperature(str(header)) == -40.0
    header.write_text("* ss_cold\n.param vdd=1.8\n")
    with pytest.raises(MeasureError):
        noise.header_temperature(str(header))
