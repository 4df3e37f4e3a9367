import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl" / "bench"))

from model import targets  # noqa: E402
from run_calibrator import a2_expected, search_rule  # noqa: E402


def test_ideal_reading_follows_the_ring_frequency():
    # 2 f0 1024/fs in quarter counts, within the half-sample resolution at each end
    for frequency, band in ((2e6, 1), (5e6, 2), (10e6, 6)):
        count, lead, since, measure = targets.read_ring(targets.g_for(frequency, band), band / 8.0)
        assert abs(measure - 8.0 * frequency * 1024 / 50e6) <= 2.0
        assert count in (int(2 * frequency * 1024 / 50e6), int(2 * frequency * 1024 / 50e6) + 1)


def test_ideal_targets_of_the_band_plan():
    assert targets.ideal_target(2e6, 1) == 164
    assert targets.ideal_target(5e6, 2) == 410
    assert targets.ideal_target(10e6, 6) == 820


def test_reading_arithmetic():
    assert targets.reading(205, 4, 0) == 4 * 204 + (5 * 205 >> 8)
    assert targets.reading(82, 7, 2) == 4 * 81 + (10 * 82 >> 8)
    # the lead count saturates at 31 clocks, as the calibrator's 5-bit counter does
    assert targets.reading(10, 40, 3) == targets.reading(10, 31, 3)


def test_dead_ring_has_no_target():
    # 0.2 MHz: a half period of 125 clocks leaves the last 32 clocks of the window silent
    _, _, since, measure = targets.read_ring(targets.g_for(0.2e6, 1), 1 / 8.0)
    assert since == targets.DEAD and measure is None
    with pytest.raises(ValueError):
        targets.ideal_target(0.2e6, 1)


def test_band_codes_and_a2_table():
    assert [targets.band_code(f) for f in (2e6, 5e6, 10e6)] == [1, 2, 6]
    assert a2_expected(16, 1) == 31
    assert a2_expected(49, 2) == 20
    assert a2_expected(59, 6) == -4
    # 264/C2 near 10 MHz holds A2 at -4 up to G = 62
    assert a2_expected(62, 6) == -4
    assert a2_expected(59, 5) == -1


def readings(target, codes_and_measures):
    """Readings of a search in the bench's form, from (G, reading) pairs of live rings."""
    out = []
    for code, measure in codes_and_measures:
        count = measure // 4 + 1
        out.append((code, count, 0, 0, 4 * (count - 1) + (count >> 8)))
    return out


def test_search_rule_keeps_and_chooses():
    problems = []
    # every trial at or under the target: G = 63 and done when 63 reaches it
    trials = [(32, 400), (48, 600), (56, 700), (60, 760), (62, 790), (63, 804)]
    assert search_rule(readings(400, trials), 400, problems)[:3] == (1, 0, 63)
    # 63 still short of the target: ERROR
    assert search_rule(readings(410, trials), 410, problems) == (0, 1, 63)
    assert problems == []


def test_search_rule_dead_rings():
    live = (32, 1, 0, 0, 0)
    dead = (32, 0, 0, targets.DEAD, 0)
    # G = 0 would not ring, so a first trial dead twice leaves G = 1
    assert search_rule([dead, dead], 410, []) == (0, 1, 1)
    problems = []
    search_rule([dead, live], 410, problems)
    assert problems == []


def test_search_rule_flags_a_wrong_code():
    problems = []
    search_rule([(16, 100, 0, 0, 4 * 99)], 410, problems)
    assert any("search is at G = 32" in problem for problem in problems)


def test_garbled_simulation_output_is_no_result(tmp_path):
    from model.equations import ideal_parameters
    from run_calibrator import simulate
    fake = tmp_path / "fake"
    fake.write_text("#!/bin/sh\necho 'result done=1 error=0 g=49'\n")
    fake.chmod(0o755)
    _, found = simulate(fake, tmp_path, "garbled", ideal_parameters(), 410, 2)
    assert found is None
    fake.write_text("#!/bin/sh\necho 'result done=1 error=0 g=49 a2=20 kicks=6 clocks=6338 faults=0'\nexit 3\n")
    _, found = simulate(fake, tmp_path, "crashed", ideal_parameters(), 410, 2)
    assert found is None
