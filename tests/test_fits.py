import math

import pytest

from olosh import fits
from olosh.wrdata import MeasurementError


# PRINTED FIGURES
def test_printed_reads_one_figure():
    log = "Circuit: x\noffset_mv = 0.219\nz_hold              =  1.709530e+04\n"
    assert fits.printed(log, "offset_mv") == pytest.approx(0.219)
    assert fits.printed(log, "z_hold") == pytest.approx(17095.3)


@pytest.mark.parametrize("log", ["", "offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan-ish\n", "offset_mv_x = 1\n"])
def test_printed_missing_twice_or_garbled_fails(log):
    with pytest.raises(MeasurementError):
        fits.printed(log, "offset_mv")


# LEAKAGE
def sweep(g_linear, g_cubic):
    offset = [k * 1e-3 for k in range(-10, 11)]
    return offset, [g_linear * v + g_cubic * v**3 for v in offset]


def test_leakage_known_answer():
    offset, current = sweep(123e-12, 2.3e-8)
    g_linear, g_cubic = fits.leakage(offset, current)
    assert g_linear == pytest.approx(123e-12, rel=1e-6)
    assert g_cubic == pytest.approx(2.3e-8, rel=1e-4)
    assert fits.fit_residual(offset, current, g_linear, g_cubic) < 1e-18


def test_leakage_ignores_even_term():
    offset, current = sweep(100e-12, 0.0)
    current = [i + 1e-9 * v * v for v, i in zip(offset, current)]
    g_linear, _ = fits.leakage(offset, current)
    assert g_linear == pytest.approx(100e-12, rel=1e-6)


def test_leakage_swapped_sign_fails():
    offset, current = sweep(123e-12, 0.0)
    with pytest.raises(MeasurementError, match="not positive"):
        fits.leakage(offset, [-i for i in current])


@pytest.mark.parametrize("offset", [[0.001, 0.002, 0.003, 0.004], [-0.001, 0.001], []])
def test_leakage_one_sided_or_short_sweep_fails(offset):
    with pytest.raises(MeasurementError):
        fits.leakage(offset, [1e-12 * v for v in offset])


# SAMPLE TIME CONSTANT
def steps(tau_rise, tau_fall, low=0.9, high=1.2, rise_at=100e-6, fall_at=550e-6):
    time = [k * 0.1e-6 for k in range(10001)]
    out, source = [], []
    for t in time:
        if t < rise_at:
            level, src = low, low
        elif t < fall_at:
            level, src = high - (high - low) * math.exp(-(t - rise_at) / tau_rise), high
        else:
            top = high - (high - low) * math.exp(-(fall_at - rise_at) / tau_rise)
            level, src = low + (top - low) * math.exp(-(t - fall_at) / tau_fall), low
        out.append(level)
        source.append(src)
    return time, out, source


def test_step_time_constant_known_answer():
    time, out, _ = steps(2e-6, 2e-6)
    assert fits.step_time_constant(time, out, 100e-6, 300e-6) == pytest.approx(2e-6, rel=0.02)
    assert fits.step_time_constant(time, out, 550e-6, 300e-6) == pytest.approx(2e-6, rel=0.02)


@pytest.mark.parametrize("rise, fall", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_sample_time_constant_takes_the_slower_step(rise, fall):
    time, out, source = steps(rise, fall)
    assert fits.sample_time_constant(time, out, source, 300e-6) == pytest.approx(3e-6, rel=0.02)


def test_step_that_does_not_move_fails():
    time, out, _ = steps(2e-6, 2e-6)
    with pytest.raises(MeasurementError, match="moves only"):
        fits.step_time_constant(time, out, 50e-6, 30e-6)


# AGREEMENT
@pytest.mark.parametrize("model, transistor, expected", [
    (0.3, 0.2, 2.0),       # 25 % of 0.2 mV is below the 50 uV floor
    (1.2, 1.0, 0.8),       # 25 % of 1 mV
    (1.0, 1.2, 2 / 3),
    (0.03, 0.02, 0.2),
    (-0.2, 0.2, 8.0),      # sign swapped
])
def test_agreement(model, transistor, expected):
    assert fits.agreement(model, transistor) == pytest.approx(expected)
