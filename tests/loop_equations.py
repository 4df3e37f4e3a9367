import math

import numpy as np

PERIOD = 20e-9
EDGE = 0.1e-9
VDD = 1.8
NOMINAL = {"c1": 1.0, "g": 49 / 32, "c2": 0.25, "a1": 1.0, "a2": 2.5}
THRESHOLDS = (-0.75, -0.25, 0.25, 0.75)
LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)


def run_loop(clocks=300, amplitude=0.5, tone_bin=26, phase=0.3, scale=0.156, offset=0.0,
             thresholds=THRESHOLDS, levels=LEVELS, residual=0.0, loss=0.0, l1=None, l2=None,
             early=0.0, noise=(0.0, 0.0), seed=None, **changes):
    """Phase-end samples of the loop equations with chosen coefficients.

    residual is the part of each first-integrator step that arrives in the
    next p1, after the c2 bank has sampled x1. loss is the share of x1 and x2
    lost each clock, unless l1 or l2 gives what each keeps. seed adds 0.5 mV
    of comparator noise to each decision, so that a decision near a threshold
    is not exact, and noise (rms, in FS) is added to x1 at the end of p2 and
    to x2 each clock. early is the part of the p2 step that the c2 bank
    misses because it lets go of x1 before p2 ends.
    """
    k = dict(NOMINAL, **changes)
    keep1 = 1 - loss if l1 is None else l1
    keep2 = 1 - loss if l2 is None else l2
    rng = np.random.default_rng(seed)
    if seed is None and any(noise):
        raise ValueError("state noise needs a seed")
    x1 = x2 = 0.0
    rows = {name: [] for name in ("u", "x1", "x2", "x1_next", "y", "bits")}
    for n in range(clocks):
        u = amplitude * math.cos(2 * math.pi * tone_bin * n / 256 + phase)
        y_summer = scale * (u + k["a1"] * x1 + k["a2"] * x2) + offset
        y_seen = y_summer - offset
        if seed is not None:
            y_seen += 5e-4 * rng.standard_normal()
        y_seen /= scale
        bits = [int(y_seen > threshold) for threshold in thresholds]
        v = levels[sum(bits)]
        step = k["c1"] * (u - v) - k["g"] * x2
        x1_next = keep1 * x1 + (1 - residual) * step
        if noise[0]:
            x1_next += noise[0] * rng.standard_normal()
        for name, value in (("u", u), ("x1", x1), ("x2", x2), ("x1_next", x1_next), ("y", y_summer), ("bits", bits)):
            rows[name].append(value)
        x2 = keep2 * x2 + k["c2"] * (x1_next - early * (x1_next - x1))
        if noise[1]:
            x2 += noise[1] * rng.standard_normal()
        x1 = x1_next + residual * step
    return {name: np.array(values) for name, values in rows.items()}


def true_notch(l1=1.0, l2=1.0, residual=0.0, early=0.0, period=PERIOD, **changes):
    """Notch (Hz) and pole radius of the loop that run_loop simulates."""
    k = dict(NOMINAL, **changes)
    transition = np.array([[l1, -k["g"]],
                           [k["c2"] * ((1 - early) * l1 + early), l2 - k["c2"] * (1 - early) * (1 - residual) * k["g"]]])
    poles = np.linalg.eigvals(transition)
    dominant = poles[np.argmax(np.abs(poles))]
    return abs(np.angle(dominant)) / (2 * math.pi * period), abs(dominant)


# WAVEFORM FILES
# Clock n rises at 1 ns + n T. p1 ends 0.3 ns after the fall and p1e 0.1 ns
# after it, and p2 ends 0.3 ns after the next rise. y jumps 0.2 ns after p1e
# falls, as the summer's switches inject charge.
def rise_time(clock):
    return clock * PERIOD + 1e-9


def fall_time(clock):
    return rise_time(clock) + PERIOD / 2


def logic_wave(events, start=0):
    times, values, level = [0.0], [start * VDD], start
    for time, bit in events:
        times += [time, time + EDGE]
        values += [level * VDD, bit * VDD]
        level = bit
    return np.array(times), np.array(values)


def ramp_wave(steps, start=0.0):
    """Analog signal moving linearly to each value over (begin, end, value)."""
    times, values = [0.0], [start]
    for begin, end, value in steps:
        times += [begin, end]
        values += [values[-1], value]
    return np.array(times), np.array(values)


def write_loop_file(path, samples, swap_phases=False, tone=(0.5, 26, 0.3), input_delay=0.0):
    """Waveform table of a run_loop run. u is the continuous tone of
    (amplitude, bin, phase), which the loop took input_delay before p1e
    falls."""
    clocks = len(samples["u"])
    events = {name: [] for name in ("clk", "p1", "p1e", "p2")}
    codes = {f"d{index}": [] for index in range(4)}
    x1_steps, x2_steps, y_steps = [], [], []
    for n in range(clocks + 1):
        rise, fall = rise_time(n), fall_time(n)
        events["clk"] += [(rise, 1), (fall, 0)]
        events["p1"] += [(rise + 0.3e-9, 1), (fall + 0.3e-9, 0)]
        events["p1e"] += [(rise + 0.2e-9, 1), (fall + 0.1e-9, 0)]
        events["p2"] += [(fall + 1e-9, 1), (rise_time(n + 1) + 0.3e-9, 0)]
        if n == clocks:
            break
        # x1 holds through p1 after the residual has arrived, x2 moves in p1
        x1_steps += [(rise + 1e-9, rise + 3e-9, samples["x1"][n]), (fall + 2e-9, fall + 8e-9, samples["x1_next"][n])]
        x2_steps += [(rise + 1e-9, rise + 6e-9, samples["x2"][n])]
        y_steps += [(rise + 1e-9, rise + 4e-9, samples["y"][n]), (fall + 0.3e-9, fall + 0.4e-9, samples["y"][n] + 0.01),
                    (fall + 1.5e-9, fall + 2e-9, 0.0)]
        for index in range(4):
            codes[f"d{index}"] += [(fall + 1e-9, int(samples["bits"][n][index]))]
    if swap_phases:
        events["p1"], events["p2"] = events["p2"], events["p1"]
    columns = {name: logic_wave(value) for name, value in events.items()}
    columns.update({name: logic_wave(value) for name, value in codes.items()})
    amplitude, tone_bin, phase = tone
    first_sample = fall_time(0) + 0.1e-9 + EDGE / 2  # p1e crosses half its swing
    u_time = np.arange(0.0, rise_time(clocks + 1), 0.25e-9)
    u_time = np.union1d(u_time, first_sample + PERIOD * np.arange(clocks))
    cycles = tone_bin * (u_time - first_sample + input_delay) / (256 * PERIOD)
    columns["u"] = (u_time, amplitude * np.cos(2 * math.pi * cycles + phase))
    columns["x1"] = ramp_wave(x1_steps)
    columns["x2"] = ramp_wave(x2_steps)
    columns["y"] = ramp_wave(y_steps)
    grid = np.unique(np.concatenate([times for times, _ in columns.values()]))
    table = [grid] + [np.interp(grid, times, values) for times, values in columns.values()]
    header = "time " + " ".join(f"v({name})" if name.startswith("d") or name == "clk" else name for name in columns)
    np.savetxt(path, np.column_stack(table), fmt="%.9e", header=header, comments=" ")
    return path
