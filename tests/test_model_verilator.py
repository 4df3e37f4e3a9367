import numpy as np

from measure.spectrum import coherent_bin
from model import equations, run


def test_verilator_model_follows_the_equations(tmp_path):
    terms = equations.ideal_parameters()
    terms.update({"l1": 0.998, "l2": 0.999, "e1_normal": 0.004, "g_scale_normal": 0.98, "dac0": 0.26,
                  "threshold1": -0.27})
    params = tmp_path / "model.params"
    equations.write_parameters(terms, params)
    points = 4096
    tone_bin = coherent_bin(5e6, equations.CLOCK_HZ, points)
    out, _ = run.run_binary([f"+params={params}", "+mode=loop", "+g=49", "+c2=2", "+a2=20", f"+clocks={points}",
                             f"+bin={tone_bin}", f"+amplitude={run.INPUT_LEVEL}"], str(tmp_path), "loop.txt")
    table = np.loadtxt(out)
    u = run.INPUT_LEVEL * np.sin(2 * np.pi * tone_bin * np.arange(points) / points)
    codes, _, x1, x2 = equations.run(terms, 49, 2, 20, u)
    assert np.array_equal(table[:, 0].astype(int), codes)
    assert np.max(np.abs(table[:, 1] - x1)) < 1e-6
    assert np.max(np.abs(table[:, 2] - x2)) < 1e-6


def test_kick_steps_x1_down_by_half_full_scale(tmp_path):
    params = tmp_path / "model.params"
    equations.write_parameters(equations.ideal_parameters(), params)
    x1, d2, _ = run.ring_samples(str(params), str(tmp_path), 49, 2, 8)
    # the first sample is the clock after the kick, about -0.31 FS
    assert x1[0] < -0.25
    assert d2[0] == 0
    assert np.ptp(x1) > 0.7
