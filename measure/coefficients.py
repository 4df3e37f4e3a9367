import numpy as np
from scipy.optimize import brentq, minimize_scalar

from measure.waveform import MeasureError, crossings, read_waveform, sample_bits

CODE_PINS = ("d3", "d2", "d1", "d0")
PHASE_LINES = ("p1", "p1e", "p2")
ANALOG = ("u", "x1", "x2", "y")
NOMINAL_LEVELS = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
NOMINAL_THRESHOLDS = np.array([-0.75, -0.25, 0.25, 0.75])
COEFFICIENTS = ("c1", "g", "c2", "a1", "a2")
LEVEL_CLOCKS = 8  # fewest clocks at a DAC level for its value to count


def nominal_coefficients(g_code, c2_code, a2_code):
    return {"c1": 1.0, "g": g_code / 32.0, "c2": c2_code / 8.0, "a1": 1.0, "a2": a2_code / 8.0}


# SAMPLING AT THE PHASE ENDS
def first_event(events, anchors, start, stop):
    """For each anchor, the first event in [anchor + start, anchor + stop), else nan."""
    found = np.full(len(anchors), np.nan)
    if len(events) == 0:
        return found
    index = np.minimum(np.searchsorted(events, anchors + start), len(events) - 1)
    chosen = events[index]
    inside = (chosen >= anchors + start) & (chosen < anchors + stop)
    found[inside] = chosen[inside]
    return found


def phase_samples(path):
    """u, x1, x2, y and the code of every clock, each read at the end of the
    phase in which the loop equations take it:

    - u and y when p1e falls, which is when Cs1's top plate opens. y is still
      tracking there; the charge that the summer's switches inject as they
      open and the comparators' kickback come after it and so count in the
      fitted thresholds.
    - x1 and x2 when p1 falls (x1[n], x2[n]), and x1 again when p2 falls (x1[n+1])
    - D[3:0] once it is valid in the same clock
    """
    names = ("clk",) + PHASE_LINES + CODE_PINS + ANALOG
    time, columns = read_waveform(path, names)
    bits, period, falls = sample_bits(time, columns["clk"], {pin: columns[pin] for pin in CODE_PINS})
    quarter = period / 4.0
    ends = {
        "p1": first_event(crossings(time, columns["p1"], rising=False), falls, -quarter, quarter),
        "p1e": first_event(crossings(time, columns["p1e"], rising=False), falls, -quarter, quarter),
        "p2": first_event(crossings(time, columns["p2"], rising=False), falls, quarter, 3 * quarter),
    }
    complete = np.all([np.isfinite(value) for value in ends.values()], axis=0)
    if not np.any(complete):
        raise MeasureError(f"{path}: no clock has all of p1, p1e and p2")
    last = int(np.nonzero(complete)[0][-1])
    missing = np.nonzero(~complete[: last + 1])[0]
    if len(missing):
        clock = int(missing[0])
        absent = ", ".join(name for name, value in ends.items() if not np.isfinite(value[clock]))
        raise MeasureError(f"{path}: no {absent} edge in the clock that falls at {falls[clock] * 1e9:.2f} ns")
    keep = slice(0, last + 1)
    return {
        "u": np.interp(ends["p1e"][keep], time, columns["u"]),
        "u_time": ends["p1e"][keep],
        "u_wave": (time, columns["u"]),
        "x1": np.interp(ends["p1"][keep], time, columns["x1"]),
        "x2": np.interp(ends["p1"][keep], time, columns["x2"]),
        "x1_next": np.interp(ends["p2"][keep], time, columns["x1"]),
        "y": np.interp(ends["p1e"][keep], time, columns["y"]),
        "bits": np.column_stack([bits[f"d{index}"][keep] for index in range(4)]),
        "period": period,
    }


# LEAST SQUARES
def solve(columns, target, what, covariance=False):
    """Least-squares solution and rms residual, and on request the
    solution's covariance for a white residual."""
    matrix = np.column_stack(columns)
    count, unknowns = matrix.shape
    if count <= unknowns:
        raise MeasureError(f"{what}: {count} clocks for {unknowns} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < unknowns:
        raise MeasureError(f"{what}: the clocks do not determine every unknown (rank {rank} of {unknowns})")
    residual = target - matrix @ solution
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not covariance:
        return solution, rms
    variance = float(residual @ residual) / (count - unknowns)
    return solution, rms, variance * np.linalg.pinv(matrix.T @ matrix)


def level_columns(codes):
    """One column a DAC level that occurs, and the list of levels that do."""
    present = [level for level in range(5) if np.any(codes == level)]
    return [(codes == level).astype(float) for level in present], present


def input_delay(samples, clocks, low=-1e-9, high=5e-9):
    """Delay of the input as the first integrator takes it, behind u at the
    pins when Cs1's top plate lets go, and u read that much earlier for the
    last clocks. The delay is the one that leaves the smallest residual in
    the first integrator's step.

    The input switches and Cs1 form a low-pass that delays the tone by
    about 2 ns at ss_cold. Read at the nominal instant, u is then wrong by
    its slope times the delay, and since u is correlated with x1 and x2 the
    error moves the fitted g and l1 and with them the notch (about 200 kHz
    a nanosecond at ss_cold)."""
    time, wave = samples["u_wave"]
    anchors = np.asarray(samples["u_time"][-clocks:], dtype=float)
    x1, x2, x1_next = (np.asarray(samples[name][-clocks:], dtype=float) for name in ("x1", "x2", "x1_next"))
    levels, _ = level_columns(np.asarray(samples["bits"][-clocks:], dtype=int).sum(axis=1))

    def residual(delay):
        u = np.interp(anchors - delay, time, wave)
        return solve([u, -x2, x1] + [-column for column in levels], x1_next - x1, "input delay")[1]

    grid = np.linspace(low, high, 61)
    spread = [residual(delay) for delay in grid]
    best = int(np.argmin(spread))
    step = grid[1] - grid[0]
    found = minimize_scalar(residual, bounds=(grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]),
                            method="bounded", options={"xatol": 1e-12})
    delay = float(found.x) if found.fun <= spread[best] else float(grid[best])
    if delay <= low + step / 2 or delay >= high - step / 2:
        raise MeasureError(f"the input delay that fits best lies at the end of the search, {delay * 1e9:.2f} ns")
    return delay, np.interp(anchors - delay, time, wave)


def fit_threshold(y, bit):
    """Threshold that minimises the squared distance of every misread clock to
    it; the middle of the gap where no clock is misread. None if the bit never
    changes."""
    high, low = y[bit == 1], y[bit == 0]
    if len(high) == 0 or len(low) == 0:
        return None
    if np.max(low) < np.min(high):
        return 0.5 * (np.max(low) + np.min(high))

    def slope(threshold):
        return np.sum(np.clip(threshold - high, 0, None)) - np.sum(np.clip(low - threshold, 0, None))

    return brentq(slope, float(np.min(y)), float(np.max(y)))


def resonator_poles(transition):
    """Radius and angle (radians a clock) of the dominant pole of a two-state
    transition matrix. A dead resonator leaves real poles, at angle 0 or pi."""
    poles = np.linalg.eigvals(np.asarray(transition, dtype=float))
    dominant = poles[np.argmax(np.abs(poles))]
    return float(abs(dominant)), float(abs(np.angle(dominant)))


def transition_matrix(terms):
    """State matrix from one p1 end to the next of the fitted loop, terms
    being l1, g, p1_gain, g_late, c2 - c2_early, l2 and c2_early as fit_loop
    defines them. x1 at the end of p2 is l1 x1 - g x2, and x1 at the end of
    p1 is (1 + p1_gain) times that, less g_late x2."""
    l1, g, p1_gain, g_late, c2_late, l2, c2_early = terms
    return [[(1.0 + p1_gain) * l1, -((1.0 + p1_gain) * g + g_late)],
            [c2_late * l1 + c2_early, l2 - c2_late * g]]


def fit_loop(samples):
    """Fit the loop equations to one run's phase-end samples, x1s being x1 at
    the end of p2:

    x1s[n+1] = l1 x1[n] + c1 u[n] - g x2[n] - c1 v[n]
    x1[n+1]  = (1 + h) x1s[n+1] + e_u u[n] - e_g x2[n] - e_v v[n]
    x2[n+1]  = l2 x2[n] + (c2 - c2_early) x1s[n+1] + c2_early x1[n] + offset
    y[n]     = k (u[n] + a1 x1[n] + a2 x2[n]) + offset
    """
    u, x1, x2, x1_next, y = (np.asarray(samples[name], dtype=float) for name in ("u", "x1", "x2", "x1_next", "y"))
    bits = np.asarray(samples["bits"], dtype=int)
    count = len(u)
    if count < 16:
        raise MeasureError(f"{count} clocks are too few to fit the loop")
    codes = bits.sum(axis=1)
    ones = np.ones(count)
    levels, present = level_columns(codes)

    # FIRST INTEGRATOR IN P2
    solution, x1_rms, x1_covariance = solve([u, -x2, x1] + [-column for column in levels], x1_next - x1,
                                            "first integrator", covariance=True)
    c1, g, x1_loss = solution[0], solution[1], -solution[2]
    # A level seen in a handful of clocks still takes part in the fit, so that
    # it does not bias the others, but its own value is left undetermined.
    dac_levels = np.full(5, np.nan)
    dac_levels[present] = solution[3:] / c1
    level_clocks = np.bincount(codes, minlength=5)
    dac_levels[level_clocks < LEVEL_CLOCKS] = np.nan

    # FIRST INTEGRATOR IN P1
    # The part of the p2 step that arrives after the c2 bank has sampled x1,
    # and any droop of x1 while it is held.
    late_levels, _ = level_columns(codes[:-1])
    late, p1_rms, p1_covariance = solve([x1_next[:-1], u[:-1], -x2[:-1]] + [-column for column in late_levels],
                                        x1[1:] - x1_next[:-1], "first integrator in p1", covariance=True)
    p1_gain, g_late = late[0], late[2]

    # SECOND INTEGRATOR
    # The c2 bank lets go of x1 before p2 ends, so it takes x1 with part of
    # the p2 step still to come. That part is c2_early x1[n] here; without
    # it the second integrator read 0.5 % a clock of gain at tt.
    solution, x2_rms, x2_covariance = solve([x1_next[:-1], x2[:-1], x1[:-1], ones[:-1]], x2[1:] - x2[:-1],
                                            "second integrator", covariance=True)
    c2_late, x2_loss, c2_early = solution[0], -solution[1], solution[2]
    c2 = c2_late + c2_early
    l1, l2 = 1.0 - x1_loss, 1.0 - x2_loss

    # SUMMER
    # The summer takes u at the pins, not through Cs1's input delay.
    u_summer = np.asarray(samples.get("u_summer", u), dtype=float)
    solution, y_rms = solve([u_summer, x1, x2, ones], y, "summer")
    scale, offset = solution[0], solution[3]
    a1, a2 = solution[1] / scale, solution[2] / scale

    # QUANTIZER
    thresholds = np.full(4, np.nan)
    for index in range(4):
        found = fit_threshold(y, bits[:, index])
        if found is not None:
            thresholds[index] = (found - offset) / scale

    # RESONATOR POLES
    # From one p1 end to the next, with the losses and the late part of the
    # step as fitted above. These poles are the NTF zeros.
    terms = np.array([l1, g, p1_gain, g_late, c2_late, l2, c2_early])
    radius, angle = resonator_poles(transition_matrix(terms))

    # Standard error of the angle, with the three fits taken as independent
    # and each residual as white. It understates the error when the
    # residual is not white.
    covariance = np.zeros((7, 7))
    covariance[:2, :2] = x1_covariance[np.ix_([2, 1], [2, 1])]
    covariance[2:4, 2:4] = p1_covariance[np.ix_([0, 2], [0, 2])]
    covariance[4:, 4:] = x2_covariance[:3, :3]
    slope = np.zeros(7)
    for index in range(7):
        step = np.zeros(7)
        step[index] = 1e-7
        slope[index] = (resonator_poles(transition_matrix(terms + step))[1]
                        - resonator_poles(transition_matrix(terms - step))[1]) / 2e-7
    angle_error = float(np.sqrt(max(slope @ covariance @ slope, 0.0)))

    # A free two-state fit over the same clocks, for comparison. It has four
    # state terms where the fit above has five physical ones shared with the
    # coefficients, and it scatters more on the same clocks.
    inputs = [u[:-1]] + [column for column in late_levels]
    state = [x1[:-1], x2[:-1]]
    first, _ = solve(state + inputs, x1[1:], "pole fit of x1")
    second, _ = solve(state + inputs, x2[1:], "pole fit of x2")
    free_radius, free_angle = resonator_poles([first[:2], second[:2]])

    return {
        "c1": c1, "g": g, "c2": c2, "a1": a1, "a2": a2, "l1": l1, "l2": l2,
        "p1_gain": p1_gain, "g_late": g_late, "c2_early": c2_early,
        "dac_levels": dac_levels, "level_clocks": level_clocks, "thresholds": thresholds,
        "pole_radius": radius, "pole_angle": angle, "pole_angle_error": angle_error, "free_pole_radius": free_radius, "free_pole_angle": free_angle,
        "summer_scale": scale, "x1_loss": x1_loss, "x2_loss": x2_loss,
        "x1_rms": x1_rms, "x1_p1_rms": p1_rms, "x2_rms": x2_rms, "y_rms": y_rms, "clocks": count,
    }


# DEVIATIONS FROM NOMINAL
def coefficient_error_pct(fit, nominal):
    """Worst deviation of c1, g, c2, a1, a2 in percent of their nominal values
    and of the DAC levels that occur in percent of full scale."""
    errors = [abs(fit[name] / nominal[name] - 1.0) * 100.0 for name in COEFFICIENTS]
    levels = fit["dac_levels"]
    known = np.isfinite(levels)
    errors += list(np.abs(levels[known] - NOMINAL_LEVELS[known]) * 100.0)
    return max(errors)


def threshold_error_pct(fit):
    """Worst threshold deviation in percent of its nominal value, or None if
    a comparator never changed state and its threshold is unknown."""
    thresholds = fit["thresholds"]
    if not np.all(np.isfinite(thresholds)):
        return None
    return float(np.max(np.abs(thresholds / NOMINAL_THRESHOLDS - 1.0)) * 100.0)


def comparator_activity(bits, clocks=256):
    """Clocks each comparator spent high over the last clocks, and how many
    comparators never changed state there."""
    bits = np.asarray(bits, dtype=int)
    if len(bits) < clocks:
        raise MeasureError(f"{len(bits)} clocks, need {clocks}")
    window = bits[-clocks:]
    high = window.sum(axis=0)
    stuck = int(np.count_nonzero((high == 0) | (high == clocks)))
    return high, stuck
