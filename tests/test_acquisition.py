import math

import pytest

from olosh import acquisition


def stepped_run(tau_rise, tau_fall):
    time = [k * 1e-6 for k in range(0, 1001)]
    # 2 us ramps centred on the steps
    source = [0.9 + 0.3 * min(max((t - 99e-6) / 2e-6, 0.0), 1.0) - 0.3 * min(max((t - 549e-6) / 2e-6, 0.0), 1.0) for t in time]
    out = []
    for t in time:
        if t < 100e-6:
            out.append(0.9)
        elif t < 550e-6:
            out.append(1.2 - 0.3 * math.exp(-(t - 100e-6) / tau_rise))
        else:
            out.append(0.9 + 0.3 * math.exp(-(t - 550e-6) / tau_fall))
    return time, out, source


@pytest.mark.parametrize("tau_rise, tau_fall", [(10e-6, 5e-6), (5e-6, 10e-6)])
def test_rising_and_falling_errors_in_order(table, tau_rise, tau_fall):
    time, out, source = stepped_run(tau_rise, tau_fall)
    result = acquisition.figures(table(time, out, source))
    rise = 300 * (math.exp(-50e-6 / tau_rise) - math.exp(-400e-6 / tau_rise))
    fall = 300 * (math.exp(-50e-6 / tau_fall) - math.exp(-400e-6 / tau_fall))
    assert result["settle_rise_mv"] == pytest.approx(rise, rel=1e-3)
    assert result["settle_fall_mv"] == pytest.approx(fall, rel=1e-3)
    assert result["settle_error_mv"] == [result["settle_rise_mv"], result["settle_fall_mv"]]


def test_missing_falling_step_fails(table):
    time, out, source = stepped_run(5e-6, 5e-6)
    source = [max(value, 1.2) if t >= 100e-6 else value for t, value in zip(time, source)]
    with pytest.raises(Exception, match="no fall"):
        acquisition.figures(table(time, out, source))
