import pytest

from olosh import supply


def test_mean_current_over_sample_and_hold(table):
    time = [k * 1e-6 for k in range(0, 500)]
    smp = [1.8 if 50e-6 <= t < 130e-6 else 0.0 for t in time]
    # 8 uA while sampling, 4 uA in hold, 100 uA outside the window
    current = [-8e-6 if 50e-6 <= t < 130e-6 else -4e-6 if 130e-6 <= t < 330e-6 else -100e-6 for t in time]
    expected = (8 * 80 + 4 * 200) / 280
    assert supply.figures(table(time, current, smp))["idd_ua"] == pytest.approx(expected, rel=0.02)


def test_no_sample_fails(table):
    time = [k * 1e-6 for k in range(0, 10)]
    with pytest.raises(Exception, match="no rise"):
        supply.figures(table(time, [-1e-6] * 10, [0.0] * 10))
