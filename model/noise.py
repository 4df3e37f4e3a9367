import math

import numpy as np

from measure.waveform import MeasureError

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 50e6
BAND_HZ = 200e3
OSR = CLOCK_HZ / (2.0 * BAND_HZ)
NOTCH_HZ = 5e6
FULL_SCALE_V = 1.0

# Absolute Ci1 and Ci2 are the drawn values; every other capacitance enters
# as its simulated ratio to them.
CI1_F = 0.5e-12
CI2_F = 0.4e-12


def header_temperature(path):
    """The .temp of a signoff header, in C."""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".temp":
                return float(fields[1])
    raise MeasureError(f"{path} sets no .temp")


def read_table(path, columns, rows):
    """A wrdata table with a header line, checked for its shape and for
    finite numbers."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if table.shape[1] != columns or table.shape[0] < rows:
        raise MeasureError(f"{path}: {table.shape} values, expected at least {rows} rows of {columns}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not numbers")
    return table


def read_spectrum(path):
    """Frequency, input density referred to the OTA's input and output
    density of one .noise run, in V/sqrt(Hz)."""
    table = read_table(path, 3, 20)
    frequency, density_in, density_out = table.T
    if np.any(np.diff(frequency) <= 0.0) or frequency[0] <= 0.0:
        raise MeasureError(f"{path}: frequencies do not rise")
    # A device model with a negative noise term can drive a density to zero
    # or below, so every point must be positive.
    if np.any(density_in <= 0.0) or np.any(density_out <= 0.0):
        raise MeasureError(f"{path}: noise density not positive")
    return frequency, density_in, density_out


def sampled_ota_noise(frequency, density_in, density_out, at_hz=NOTCH_HZ):
    """OTA noise sampled at the integrator's output at the end of its
    integrating phase, in V rms: the input density at at_hz, taken as white,
    through the closed loop's gain from the OTA input (output density over
    input density) over the whole sweep. The input density at at_hz is
    returned as well."""
    if not frequency[0] < at_hz < frequency[-1]:
        raise MeasureError(f"the sweep does not cover {at_hz:g} Hz")
    floor = math.exp(np.interp(math.log(at_hz), np.log(frequency), np.log(density_in)))
    gain_squared = (density_out / density_in) ** 2
    # over ln f, where the points are evenly spaced
    band = np.trapezoid(gain_squared * frequency, np.log(frequency))
    return floor * math.sqrt(band), floor


def ktc_variances(kelvin, c1, dac_total, g, c2):
    """kT/C of every branch that samples onto each integrator, as output
    variances in V^2: sampled and then integrated, on both sides."""
    kt = BOLTZMANN * kelvin
    x1 = 4.0 * kt * (c1 + dac_total + g) / CI1_F
    x2 = 4.0 * kt * c2 / CI2_F
    return x1, x2


def in_band_input(n1, n2, c1, g, notch_hz=NOTCH_HZ):
    """Input-referred noise in the band around the notch, in FS rms, for
    white steps n1 and n2 (FS rms a clock) at x1 and x2. x2's step reaches
    the input through g over the first integrator's |z - 1| at the notch."""
    through = g / (2.0 * math.sin(math.pi * notch_hz / CLOCK_HZ))
    return math.sqrt((n1 ** 2 + (through * n2) ** 2) / OSR) / c1


def output_swing(output, gate, step=0.05, near_zero=(0.05, 0.3), plateau=0.005):
    """Differential output, in FS, at which the OTA's incremental gain
    (output over gate voltage) has fallen to half its median near zero
    output, from a ramp that starts at zero output and drives it past its
    range. The gain is taken over output steps of `step` FS, so that the
    solver's tolerance on the small gate voltage stays out of it. The first
    steps are left out of the median because the ramp's own gate voltage is
    still building up over them. The ramp is cut where the output first comes
    within `plateau` FS of its largest value: past that the OTA is clipped
    and its output is flat within the solver's tolerance."""
    output = np.asarray(output, dtype=float) / FULL_SCALE_V
    gate = np.asarray(gate, dtype=float)
    if len(output) < 5 or len(output) != len(gate):
        raise MeasureError(f"swing ramp of {len(output)} points, too few")
    magnitude = np.abs(output)
    peak = float(np.max(magnitude))
    if magnitude[0] > 0.02 or peak < 2.0 * near_zero[1]:
        raise MeasureError("swing ramp does not start at zero output and run past its range")
    last = int(np.argmax(magnitude >= peak - plateau))
    magnitude, gate = magnitude[:last + 1], gate[:last + 1]
    # the first points hold zero output within the solver's tolerance
    rising = np.concatenate(([True], magnitude[1:] > np.maximum.accumulate(magnitude)[:-1]))
    magnitude, gate = magnitude[rising], gate[rising]
    if np.count_nonzero(rising) < 0.8 * len(rising):
        raise MeasureError("swing ramp output does not rise steadily")
    grid = np.arange(magnitude[0], magnitude[-1], step)
    # the OTA inverts, so the gain's sign is dropped
    gain = step / np.abs(np.diff(np.interp(grid, magnitude, gate)))
    middle = grid[1:] - 0.5 * step
    if not np.all(np.isfinite(gain)):
        raise MeasureError("swing ramp gives a gate voltage that does not move")
    window = (middle > near_zero[0]) & (middle < near_zero[1])
    if np.count_nonzero(window) < 2:
        raise MeasureError("swing ramp has too few steps near zero output")
    reference = float(np.median(gain[window]))
    if reference < 2.0:
        raise MeasureError(f"swing ramp gives a gain of {reference:g} near zero output")
    below = np.nonzero((gain < 0.5 * reference) & (middle > near_zero[1]))[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls to half over the swing ramp")
    k = below[0]
    # linear between the last step above half and the first below
    share = (gain[k - 1] - 0.5 * reference) / (gain[k - 1] - gain[k])
    return float(middle[k - 1] + share * step), reference
