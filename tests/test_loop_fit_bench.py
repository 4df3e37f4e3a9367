import json
import os
import subprocess

import pytest

from measure import MeasureError, loop_bench
from tests.loop_equations import run_loop, write_loop_file

LOG_FIGURES = "power_mw = 5.3\ndead_time_min_ns = 0.4\ndead_time_max_ns = 0.5\np2_gap_max_ns = 1.1\n"


class FakeRuns:
    """Stands in for the model's calibration and for ngspice."""

    def __init__(self, folder, record, calibration_status=0, log=LOG_FIGURES, write_waveform=True):
        self.folder, self.record, self.calibration_status = folder, record, calibration_status
        self.log, self.write_waveform = log, write_waveform
        self.decks = []

    def __call__(self, command, cwd=None, stdout=None, stderr=None):
        if "model.calibrate" in command:
            if self.record is not None:
                with open(command[command.index("--out") + 1], "w") as handle:
                    handle.write(self.record if isinstance(self.record, str) else json.dumps(self.record))
            return subprocess.CompletedProcess(command, self.calibration_status)
        assert command[0] == "ngspice"
        with open(command[2]) as handle:
            self.decks.append(handle.read())
        if self.write_waveform:
            write_loop_file(os.path.join(self.folder, "loop.txt"), run_loop(clocks=300, seed=1))
        with open(command[command.index("-o") + 1], "w") as handle:
            handle.write(self.log)
        return subprocess.CompletedProcess(command, 0)


def bench(tmp_path, monkeypatch, capsys, **options):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = FakeRuns(str(tmp_path), **options)
    monkeypatch.setattr(loop_bench.subprocess, "run", runs)
    status = loop_bench.main([])
    captured = capsys.readouterr()
    values = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, values, captured.err, runs.decks


def test_calibrated_codes_run_the_loop(tmp_path, monkeypatch, capsys):
    record = {"g": 51, "a2": 17, "error": False, "notch_mhz": 5.02}
    status, values, _, decks = bench(tmp_path, monkeypatch, capsys, record=record)
    assert status == 0
    assert ".param g_code=51 c2_code=2 a2_code=17" in decks[0]
    assert os.environ["SIGNOFF_NETLIST"] in decks[0] and "integrator_fe.spice" not in decks[0]
    assert float(values["g_code"]) == 51 and float(values["a2_code"]) == 17
    assert values["calibrated_tone_error_db"] == values["tone_error_db"]
    assert float(values["power_mw"]) == pytest.approx(5.3)
    # the waveform is the nominal loop, 5.0057 MHz
    assert float(values["notch_error_khz"]) == pytest.approx(5.73, abs=0.01)
    assert float(values["model_calibrated_notch_mhz"]) == pytest.approx(5.02)


def test_error_runs_the_nominal_codes_without_a_calibrated_figure(tmp_path, monkeypatch, capsys):
    status, values, err, decks = bench(tmp_path, monkeypatch, capsys, record={"g": 63, "a2": 0, "error": True})
    assert status == 0
    assert ".param g_code=49 c2_code=2 a2_code=20" in decks[0]
    assert "calibrated_tone_error_db" not in values and "notch_error_khz" not in values
    assert float(values["calibrated"]) == 0 and "tone_error_db" in values and "notch_mhz" in values
    assert "ERROR" in err


def test_negative_a2_in_sign_and_magnitude(tmp_path, monkeypatch, capsys):
    status, values, _, decks = bench(tmp_path, monkeypatch, capsys, record={"g": 59, "a2": 36, "error": False})
    assert status == 0
    assert "a2_code=-4" in decks[0]
    assert float(values["a2_code"]) == -4


@pytest.mark.parametrize("value, signed", [(20, 20), (-4, -4), (36, -4), (63, -31), (0, 0)])
def test_signed_a2(value, signed):
    assert loop_bench.signed_a2(value) == signed


@pytest.mark.parametrize("value", [64, -32, 2.5, "20", True])
def test_a2_that_is_no_code(value):
    with pytest.raises(MeasureError):
        loop_bench.signed_a2(value)


@pytest.mark.parametrize("options", [
    {"record": None, "calibration_status": 1},
    {"record": None},
    {"record": "not json"},
    {"record": {"g": 49, "error": False}},
    {"record": {"g": 64, "a2": 20, "error": False}},
    {"record": {"g": 49, "a2": 20, "error": "no"}},
    {"record": {"g": 49, "a2": 20, "error": False}, "log": "power_mw = 5.3\n"},
    {"record": {"g": 49, "a2": 20, "error": False}, "log": LOG_FIGURES + "Error: unknown subckt: integrator_fe\n"},
    {"record": {"g": 49, "a2": 20, "error": False}, "write_waveform": False},
    {"record": {"g": 49, "a2": 20, "error": False},
     "log": "Warning : IC on non-existent node - xmodulator.xfe.xota_cmfb, ignored\n" + LOG_FIGURES},
])
def test_failures_exit_non_zero(tmp_path, monkeypatch, capsys, options):
    status, values, err, _ = bench(tmp_path, monkeypatch, capsys, **options)
    assert status != 0
    assert "error:" in err
    assert "tone_error_db" not in values


def test_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loop_bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
