import math

import numpy as np

CLOCK_HZ = 50e6

NAMES = (
    "c1", "dac0", "dac1", "dac2", "dac3",
    "g0", "g1", "g2", "g3", "g4", "g5", "g_scale_normal", "g_scale_test",
    "c2_0", "c2_1", "c2_2", "c2_3",
    "a1", "a2_0", "a2_1", "a2_2", "a2_3", "a2_4",
    "threshold0", "threshold1", "threshold2", "threshold3", "threshold2_test",
    "l1", "l1_test", "l2", "e1_normal", "e1_test",
    "x1_swing", "x2_swing", "n1_rms", "n2_rms",
)


def ideal_parameters():
    terms = {"c1": 1.0, "a1": 1.0, "l1": 1.0, "l1_test": 1.0, "l2": 1.0, "e1_normal": 0.0, "e1_test": 0.0,
             "g_scale_normal": 1.0, "g_scale_test": 1.0, "x1_swing": 2.0, "x2_swing": 2.0,
             "n1_rms": 0.0, "n2_rms": 0.0, "threshold2_test": 0.0}
    for k in range(4):
        terms[f"dac{k}"] = 0.25
        terms[f"c2_{k}"] = 2 ** k / 8.0
        terms[f"threshold{k}"] = (-0.75, -0.25, 0.25, 0.75)[k]
    for k in range(6):
        terms[f"g{k}"] = 2 ** k / 32.0
    for k in range(5):
        terms[f"a2_{k}"] = 2 ** k / 8.0
    return terms


def write_parameters(terms, path):
    missing = [name for name in NAMES if name not in terms]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in NAMES:
            handle.write(f"{name} {terms[name]:.9g}\n")


def read_parameters(path):
    terms = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}: unreadable line {line!r}")
            terms[fields[0]] = float(fields[1])
    missing = [name for name in NAMES if name not in terms]
    if missing:
        raise ValueError(f"{path}: parameters missing: {', '.join(missing)}")
    return terms


def coded(terms, g_code, c2_code, a2_code=0, test=False):
    """g, c2 and a2 of the codes; a2_code is sign and magnitude (bit 5 negative)."""
    g = sum(terms[f"g{k}"] for k in range(6) if g_code >> k & 1)
    g *= terms["g_scale_test" if test else "g_scale_normal"]
    c2 = sum(terms[f"c2_{k}"] for k in range(4) if c2_code >> k & 1)
    a2 = sum(terms[f"a2_{k}"] for k in range(5) if a2_code >> k & 1)
    if a2_code >> 5 & 1:
        a2 = -a2
    return g, c2, a2


def resonator_matrix(terms, g_code, c2_code, test=False):
    """State matrix of (x1, x2) from one loop clock to the next, inputs off."""
    g, c2, _ = coded(terms, g_code, c2_code, test=test)
    e1 = terms["e1_test" if test else "e1_normal"]
    l1, l2 = terms["l1_test" if test else "l1"], terms["l2"]
    return np.array([[l1, -g], [c2 * l1, l2 - c2 * (1.0 - e1) * g]])


def poles(terms, g_code, c2_code, test=False):
    """Notch frequency in Hz and pole radius of the resonator."""
    eigen = np.linalg.eigvals(resonator_matrix(terms, g_code, c2_code, test))
    pole = eigen[np.argmax(eigen.imag)]
    if pole.imag <= 0.0:
        return 0.0, float(np.max(np.abs(eigen)))
    return float(np.angle(pole) / (2.0 * math.pi) * CLOCK_HZ), float(abs(pole))


def ideal_notch_hz(g_code, c2_code):
    cosine = (2.0 - (c2_code / 8.0) * (g_code / 32.0)) / 2.0
    return math.acos(cosine) / (2.0 * math.pi) * CLOCK_HZ


def run(terms, g_code, c2_code, a2_code, u, seed=1):
    """The loop equations over the samples of u; returns the number of
    comparators high, the DAC level v and x1, x2 at the end of each clock."""
    rng = np.random.default_rng(seed)
    g, c2, a2 = coded(terms, g_code, c2_code, a2_code)
    dac = np.array([terms[f"dac{k}"] for k in range(4)])
    levels = np.array([terms[f"threshold{k}"] for k in range(4)])
    c1, a1, l1, l2, e1 = terms["c1"], terms["a1"], terms["l1"], terms["l2"], terms["e1_normal"]
    swing1, swing2 = terms["x1_swing"], terms["x2_swing"]
    count = len(u)
    noise1 = terms["n1_rms"] * rng.standard_normal(count)
    noise2 = terms["n2_rms"] * rng.standard_normal(count)
    codes = np.empty(count, dtype=int)
    v = np.empty(count)
    x1_out = np.empty(count)
    x2_out = np.empty(count)
    x1 = x2 = 0.0
    for n in range(count):
        y = u[n] + a1 * x1 + a2 * x2
        high = y > levels
        level = float(np.sum(np.where(high, dac, -dac)))
        step = c1 * u[n] - level - g * x2
        sampled = min(max(l1 * x1 + (1.0 - e1) * step + noise1[n], -swing1), swing1)
        x1 = min(max(sampled + e1 * step, -swing1), swing1)
        x2 = min(max(l2 * x2 + c2 * sampled + noise2[n], -swing2), swing2)
        codes[n] = int(np.count_nonzero(high))
        v[n] = level
        x1_out[n] = sampled
        x2_out[n] = x2
    return codes, v, x1_out, x2_out
