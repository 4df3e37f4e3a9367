import numpy as np

from measure.waveform import MeasureError, crossings, read_waveform, sample_bits
from model.blocks import need

FULL_SCALE_V = 1.0
RING_CODES = (49, 2)
KICK_CLOCK = 15
LOOP_CLOCKS = (1, 12)


def phase_ends(path):
    """Per clock (indexed by its CLK fall): x1 and x2 at the end of the p1
    before its p2, x1 at the end of the p2, x1 and x2 at the end of the next
    p1, u and its change over 1 ns where Cs1 lets go of it, and the DAC code
    latched for that p2."""
    time, columns = read_waveform(path, ("clk", "d3", "d2", "d1", "d0", "p1", "p1e", "p2", "u", "x1", "x2"))
    bits, period, falls = sample_bits(time, columns["clk"], {pin: columns[pin] for pin in ("d3", "d2", "d1", "d0")})
    p2_ends = crossings(time, columns["p2"], rising=False)
    p1_ends = crossings(time, columns["p1"], rising=False)
    # Cs1 takes u when its top plate lets go, at the early copy of p1
    samples = crossings(time, columns["p1e"], rising=False)
    rows = []
    for k, fall in enumerate(falls):
        after = p2_ends[p2_ends > fall]
        if len(after) == 0 or after[0] > fall + period:
            break
        p2_end = after[0]
        next_p1 = p1_ends[p1_ends > p2_end]
        last_p1 = p1_ends[(p1_ends < p2_end) & (p1_ends > fall - 0.5 * period)]
        if len(next_p1) == 0 or next_p1[0] > p2_end + period:
            break
        if len(last_p1) == 0:
            continue
        at = lambda name, t: float(np.interp(t, time, columns[name])) / FULL_SCALE_V
        taken = samples[samples < p2_end][-1]
        rows.append({
            "clock": k,
            "x1_before": at("x1", last_p1[-1]),
            "x2_before": at("x2", last_p1[-1]),
            "u": at("u", taken),
            "u_slope": (at("u", taken + 0.5e-9) - at("u", taken - 0.5e-9)),
            "x1_p2": at("x1", p2_end),
            "x1_after": at("x1", next_p1[0]),
            "x2_after": at("x2", next_p1[0]),
            "code": [int(bits[f"d{k3}"][k]) for k3 in range(4)],
        })
    if len(rows) < 8:
        raise MeasureError(f"{path}: {len(rows)} whole clocks, too few")
    return rows


def _solve(matrix, target, what):
    matrix = np.asarray(matrix, dtype=float)
    target = np.asarray(target, dtype=float)
    if matrix.shape[0] <= matrix.shape[1]:
        raise MeasureError(f"{what}: {matrix.shape[0]} clocks for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError(f"{what}: the clocks do not separate the unknowns")
    residual = target - matrix @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def standard_errors(matrix, rms):
    """Standard error of each fitted term for white residuals of the given rms."""
    matrix = np.asarray(matrix, dtype=float)
    count, unknowns = matrix.shape
    variance = rms ** 2 * count / max(count - unknowns, 1)
    return np.sqrt(np.diag(np.linalg.inv(matrix.T @ matrix)) * variance)


def late_terms(rows, l1):
    """Share of each step that arrives only in the next p1 (e1). Over p1 x1
    also recovers a share of itself that it loses while the c2 bank loads it
    in p2, so that share is fitted beside e1."""
    steps = [r["x1_after"] - l1 * r["x1_before"] for r in rows]
    (e1, sag, _), _ = _solve([[step, r["x1_p2"], 1.0] for step, r in zip(steps, rows)],
                             [r["x1_after"] - r["x1_p2"] for r in rows], "late charge")
    return e1, sag, steps


def ring_terms(rows, c2_code=RING_CODES[1]):
    """l1, g in test mode, e1 after the g bank's kick, l2 and the c2 that x2
    takes from the model's x1 at the end of p2, from the test-mode ring."""
    ring = [row for row in rows if row["clock"] > KICK_CLOCK]
    if len(ring) < 5:
        raise MeasureError(f"{len(ring)} ring clocks after the kick, too few")
    # x1 across one clock: (l1 - 1) x1 - g x2 + offset
    matrix = [[r["x1_before"], -r["x2_before"], 1.0] for r in ring]
    (loss1, g_test, _), rms1 = _solve(matrix, [r["x1_after"] - r["x1_before"] for r in ring], "ring x1")
    errors = standard_errors(matrix, rms1)
    l1 = 1.0 + loss1
    e1_test, sag, steps = late_terms(ring, l1)
    # x2 across one clock: l2 x2 + c2 x1s + offset, where x1s is the model's
    # x1 at the end of p2; the sag above is then part of c2
    sampled = [r["x1_after"] - e1_test * step for r, step in zip(ring, steps)]
    (l2, c2, _), rms2 = _solve([[r["x2_before"], x, 1.0] for r, x in zip(ring, sampled)],
                               [r["x2_after"] for r in ring], "ring x2")
    kick = [row for row in rows if row["clock"] == KICK_CLOCK]
    if not kick:
        raise MeasureError("the ring has no kick clock")
    kick_step = kick[0]["x1_after"] - kick[0]["x1_before"]
    return {
        "l1": l1, "l1_error": float(errors[0]), "g_test": g_test, "g_test_error": float(errors[1]), "e1_test": e1_test, "l2": l2, "c2_scale": c2 / (c2_code / 8.0),
        "x1_sag": sag, "x2_test_amplitude": max(abs(r["x2_before"]) for r in ring), "ring_x1_rms": rms1,
        "ring_x2_rms": rms2, "kick_step": kick_step,
        "kick_late": (kick[0]["x1_after"] - kick[0]["x1_p2"]) / kick_step,
    }


def loop_terms(rows, c1, dac, clocks=LOOP_CLOCKS):
    """l1, g, the Cs1 and DAC charge against their static ratios, and e1 of
    normal operation, from the loop with a tone. Cs1 takes u a little before
    p1e falls, so the fit holds a share of u's slope as well."""
    loop = [row for row in rows if clocks[0] <= row["clock"] <= clocks[1]]
    matrix = []
    for r in loop:
        level = sum(dac[k] if r["code"][k] else -dac[k] for k in range(4))
        matrix.append([r["x1_before"], -r["x2_before"], c1 * r["u"], -level, c1 * r["u_slope"], 1.0])
    (l1, g_normal, c1_scale, dac_scale, lead, _), rms = _solve(matrix, [r["x1_after"] for r in loop], "loop step")
    errors = standard_errors(matrix, rms)
    e1_normal, sag, steps = late_terms(loop, l1)
    return {
        "l1": l1, "l1_error": float(errors[0]), "g_normal": g_normal, "g_normal_error": float(errors[1]),
        "c1_scale": c1_scale, "dac_scale": dac_scale, "e1_normal": e1_normal, "loop_x1_rms": rms,
        "u_lead_ns": lead, "loop_sag": sag, "x2_normal_amplitude": max(abs(r["x2_before"]) for r in loop),
        "largest_step": max(abs(s) for s in steps),
    }


def static_terms(fe, be, summer, comparators):
    """Ratios, thresholds and offsets from the block decks' figures."""
    terms = {"c1": need(fe, "cs1_ci1", "ratios_fe")}
    for k in range(4):
        terms[f"dac{k}"] = need(fe, f"dac{k}_cs1", "ratios_fe") * terms["c1"]
        terms[f"c2_{k}"] = need(be, f"c2_{k}_ci2", "mismatch_be")
    for k in range(6):
        terms[f"g{k}"] = need(fe, f"g{k}_ci1", "ratios_fe")
    scale = need(summer, "summer_scale", "summer")
    terms["a1"] = need(summer, "summer_a1", "summer")
    for k in range(5):
        terms[f"a2_{k}"] = need(summer, f"summer_a2_bit{k}", "summer")
    outer = need(summer, "threshold_outer_fs", "summer")
    inner = need(summer, "threshold_inner_fs", "summer")
    # A comparator offset at its input pins moves its threshold in y by the
    # offset over the summer's scale.
    offsets = [need(comparators, f"offset{k}_mv", "comparators") * 1e-3 / (scale * FULL_SCALE_V) for k in range(4)]
    terms["threshold0"] = -outer + offsets[0]
    terms["threshold1"] = -inner + offsets[1]
    terms["threshold2"] = inner + offsets[2]
    terms["threshold3"] = outer + offsets[3]
    terms["threshold2_test"] = offsets[2]
    terms["summer_scale"] = scale
    return terms
