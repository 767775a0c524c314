import re

from olosh import wave
from olosh.wrdata import MeasurementError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(text, name):
    """The number printed as `name = value` in a simulator's log; exactly one such line."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise MeasurementError(f"{name}: '{match.group(2)}' is not a number") from None
    if len(values) != 1:
        raise MeasurementError(f"{name}: printed {len(values)} times, expected once")
    return values[0]


def leakage(offset, current):
    """G and G3 of I = G*Vos + G3*Vos^3, least squares over the whole sweep.

    The term in Vos^2 and the constant are left out on purpose: with Vos = 0 the
    channel and the drain junction carry nothing, and an even term would be a
    sweep error, not leakage.
    """
    if len(offset) != len(current) or len(offset) < 4:
        raise MeasurementError(f"leakage fit needs at least 4 points, got {len(offset)}")
    if min(offset) >= 0 or max(offset) <= 0:
        raise MeasurementError("leakage fit needs offsets on both sides of zero")
    s2 = sum(v**2 for v in offset)
    s4 = sum(v**4 for v in offset)
    s6 = sum(v**6 for v in offset)
    b1 = sum(v * i for v, i in zip(offset, current))
    b3 = sum(v**3 * i for v, i in zip(offset, current))
    determinant = s2 * s6 - s4 * s4
    if determinant <= 0:
        raise MeasurementError("leakage fit: offsets too few or all of one size")
    g_linear = (b1 * s6 - b3 * s4) / determinant
    g_cubic = (s2 * b3 - s4 * b1) / determinant
    if g_linear <= 0:
        raise MeasurementError(f"leakage fit: G = {g_linear:.3e} S is not positive, current sign or offset sense swapped")
    return g_linear, g_cubic


def fit_residual(offset, current, g_linear, g_cubic):
    """Largest |measured - fitted| current over the sweep, A."""
    return max(abs(i - (g_linear * v + g_cubic * v**3)) for v, i in zip(offset, current))


def step_time_constant(time, level, step_time, settle_time):
    """First-moment time constant of a step: area between level and its final value over the swing.

    The final value is the level at step_time + settle_time and the initial value
    the level just before step_time; for a single pole this is exactly tau.
    """
    start = wave.value_at(time, level, step_time)
    final = wave.value_at(time, level, step_time + settle_time)
    swing = final - start
    if abs(swing) < 1e-3:
        raise MeasurementError(f"step at {step_time:.6g} s moves only {swing * 1e3:.3g} mV")
    points = [(step_time, start)]
    points += [(t, v) for t, v in zip(time, level) if step_time < t < step_time + settle_time]
    points.append((step_time + settle_time, final))
    area = sum((t1 - t0) * ((final - v0) + (final - v1)) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    tau = area / swing
    if tau <= 0:
        raise MeasurementError(f"step at {step_time:.6g} s: time constant {tau:.3g} s is not positive")
    return tau


def sample_time_constant(time, out, source, settle_time):
    """Slower of the rising and the falling step's time constants, s."""
    middle = 0.5 * (min(source) + max(source))
    rise = wave.first_crossing(time, source, middle, "rise")
    fall = wave.first_crossing(time, source, middle, "fall", after=rise)
    return max(step_time_constant(time, out, rise, settle_time), step_time_constant(time, out, fall, settle_time))


def agreement(model_mv, transistor_mv, share=0.25, floor_mv=0.05):
    """Model error over the larger of share * |transistor| and floor_mv; signed droops in."""
    return abs(model_mv - transistor_mv) / max(share * abs(transistor_mv), floor_mv)
