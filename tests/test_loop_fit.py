import math

import numpy as np
import pytest

from measure import MeasureError
from measure.coefficients import fit_loop, input_delay, phase_samples
from tests.loop_equations import NOMINAL, PERIOD, run_loop, true_notch, write_loop_file

WINDOW = 256


def fitted_notch(run):
    fit = fit_loop({name: values[-WINDOW:] for name, values in run.items()})
    return fit, fit["pole_angle"] / (2 * math.pi * PERIOD)


def g_for_notch(hertz, l1=1.0, l2=1.0, residual=0.0, **changes):
    """g that puts the notch of the loop with these terms at hertz."""
    low, high = 0.5, 2.5
    for _ in range(100):
        middle = 0.5 * (low + high)
        if true_notch(l1=l1, l2=l2, residual=residual, g=middle, **changes)[0] < hertz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# KNOWN COEFFICIENTS
# The slow-cold fit of the transistor loop read l1 0.959 and g 15 % low; the
# residual is the part of the p2 step that arrives in p1.
CASES = {
    "nominal": {},
    "lossy_x1": {"l1": 0.96},
    "g_short": {"g": 0.85 * NOMINAL["g"]},
    "slow_cold": {"l1": 0.959, "l2": 0.995, "g": 1.307},
    "late_step": {"residual": 0.007, "l2": 0.998},
    "growing": {"l1": 1.005, "residual": 0.004},
    "c2_early": {"early": 0.012, "l2": 0.998, "residual": 0.004},
}


@pytest.mark.parametrize("case", CASES)
def test_terms_and_notch_of_known_loops(case):
    changes = CASES[case]
    fit, notch = fitted_notch(run_loop(seed=1, **changes))
    expected, radius = true_notch(**changes)
    terms = dict(NOMINAL, **changes)
    residual = changes.get("residual", 0.0)
    assert fit["l1"] == pytest.approx(changes.get("l1", 1.0), abs=1e-9)
    assert fit["l2"] == pytest.approx(changes.get("l2", 1.0), abs=1e-9)
    assert fit["g"] == pytest.approx((1 - residual) * terms["g"], rel=1e-9)
    assert fit["g_late"] == pytest.approx(residual * terms["g"], abs=1e-9)
    assert fit["c2"] == pytest.approx(terms["c2"], rel=1e-9)
    assert fit["c2_early"] == pytest.approx(changes.get("early", 0.0) * terms["c2"], abs=1e-9)
    assert notch == pytest.approx(expected, abs=1.0)
    assert fit["pole_radius"] == pytest.approx(radius, abs=1e-9)


def test_losses_move_the_notch():
    # The radius and the angle both follow the losses, so a fit that took
    # l1 = l2 = 1 would misplace the slow-cold notch by tens of kHz.
    lossy, _ = true_notch(l1=0.959, l2=0.995, g=1.307)
    lossless, _ = true_notch(g=1.307)
    assert abs(lossy - lossless) > 20e3
    _, notch = fitted_notch(run_loop(seed=1, l1=0.959, l2=0.995, g=1.307))
    assert notch == pytest.approx(lossy, abs=1.0)


@pytest.mark.parametrize("changes", [{}, {"l1": 0.96}, {"l1": 0.96, "l2": 0.995, "residual": 0.007, "early": 0.01}])
def test_ten_khz_apart(changes):
    notches = []
    for hertz in (5.00e6, 5.01e6):
        g = g_for_notch(hertz, **changes)
        notches.append(fitted_notch(run_loop(seed=1, g=g, **changes))[1])
    assert notches[1] - notches[0] == pytest.approx(10e3, abs=0.1e3)
    assert notches[0] == pytest.approx(5.00e6, abs=0.1e3)


# NOISE
# White noise on x1 and x2 scatters the fitted g, and with it the notch,
# roughly as the noise over the x2 swing times the square root of the
# clocks. With 1 mV on x1 the scatter stays within 10 kHz, and the printed
# standard error follows it.
def test_scatter_with_one_millivolt_of_noise():
    expected, _ = true_notch(l1=0.96, g=1.40)
    errors, standard = [], []
    for seed in range(1, 21):
        fit, notch = fitted_notch(run_loop(seed=seed, noise=(1e-3, 2e-4), l1=0.96, g=1.40))
        errors.append(notch - expected)
        standard.append(fit["pole_angle_error"] / (2 * math.pi * PERIOD))
    scatter = float(np.sqrt(np.mean(np.square(errors))))
    assert scatter < 10e3
    assert 0.5 < float(np.mean(standard)) / scatter < 2.0


def test_standard_error_grows_with_noise():
    quiet, _ = fitted_notch(run_loop(seed=3, noise=(1e-3, 2e-4)))
    loud, _ = fitted_notch(run_loop(seed=3, noise=(1e-2, 2e-3)))
    assert loud["pole_angle_error"] > 5 * quiet["pole_angle_error"]


def test_noiseless_fit_has_no_standard_error():
    fit, _ = fitted_notch(run_loop(seed=1))
    assert fit["pole_angle_error"] / (2 * math.pi * PERIOD) < 1.0


def test_state_noise_needs_a_seed():
    with pytest.raises(ValueError):
        run_loop(noise=(1e-3, 0.0))


# INPUT DELAY
# The input switches and Cs1 delay the tone on its way to the first
# integrator, by about 2 ns at ss_cold, and u read at the nominal instant
# then misplaces the notch.
@pytest.mark.parametrize("delay", [0.0, 0.6e-9, 2.2e-9])
def test_input_delay_is_found(tmp_path, delay):
    changes = {"l1": 0.96, "l2": 0.995, "g": 1.35}
    run = run_loop(seed=1, **changes)
    samples = phase_samples(write_loop_file(tmp_path / "loop.txt", run, input_delay=delay))
    found, u = input_delay(samples, WINDOW)
    assert found == pytest.approx(delay, abs=0.01e-9)
    window = {name: samples[name][-WINDOW:] for name in ("x1", "x2", "x1_next", "y", "bits")}
    window["u"] = u
    fit = fit_loop(window)
    assert fit["pole_angle"] / (2 * math.pi * PERIOD) == pytest.approx(true_notch(**changes)[0], abs=1e3)


def test_input_read_late_misplaces_the_notch(tmp_path):
    changes = {"l1": 0.96, "l2": 0.995, "g": 1.35}
    samples = phase_samples(write_loop_file(tmp_path / "loop.txt", run_loop(seed=1, **changes), input_delay=2.2e-9))
    fit = fit_loop({name: samples[name][-WINDOW:] for name in ("u", "x1", "x2", "x1_next", "y", "bits")})
    assert abs(fit["pole_angle"] / (2 * math.pi * PERIOD) - true_notch(**changes)[0]) > 50e3


def test_input_delay_past_the_search_fails(tmp_path):
    samples = phase_samples(write_loop_file(tmp_path / "loop.txt", run_loop(seed=1), input_delay=7e-9))
    with pytest.raises(MeasureError, match="end of the search"):
        input_delay(samples, WINDOW)
