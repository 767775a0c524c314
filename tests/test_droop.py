import pytest

from olosh import droop


def hold_run(rate_v_per_s, tie_at=100e-6):
    time = [k * 20e-6 for k in range(0, 560)]
    tie = [0.0 if t < tie_at else 1.8 for t in time]
    out = [1.2 if t < tie_at else 1.2 + rate_v_per_s * (t - tie_at) for t in time]
    return time, out, tie


@pytest.mark.parametrize("rate, expected", [(-0.1, 1.0), (0.05, 0.5)])
def test_droop_over_ten_ms(table, rate, expected):
    time, out, tie = hold_run(rate)
    result = droop.figures(table(time, out, tie))
    assert result["droop_mv"] == pytest.approx(expected, rel=1e-6)
    assert result["droop_signed_mv"] == pytest.approx(rate * 10.0, rel=1e-6)


def test_reading_starts_at_tie_edge(table):
    # a step before tie rises must not count; one after the window must not either
    time = [k * 10e-6 for k in range(0, 1200)]
    tie = [0.0 if t < 200e-6 else 1.8 for t in time]
    out = [1.0 if t < 150e-6 else 1.2 if t < 10.5e-3 else 1.5 for t in time]
    assert droop.figures(table(time, out, tie))["droop_mv"] == pytest.approx(0.0, abs=1e-9)


def test_short_run_fails(table):
    time, out, tie = hold_run(-0.1)
    with pytest.raises(Exception, match="outside"):
        droop.figures(table(time[:300], out[:300], tie[:300]))
