import pytest

from olosh import system
from olosh.wrdata import MeasurementError

STEP = 1e-6
VDD = 1.8


def refresh_run(errors_mv, lead_na=20.0, outside_na=5000.0):
    """Lead of 40 us, then refreshes of sample 80 us, gap, hold 160 us, gap."""
    time, out, level, smp, tie, wake, current = [], [], [], [], [], [], []
    t0 = 100e-6
    holds = [(t0 + 40e-6 + k * 260e-6) for k in range(len(errors_mv))]
    for n in range(int((holds[-1] + 400e-6) / STEP)):
        t = n * STEP
        index = max([k for k, start in enumerate(holds) if t >= start] or [0])
        start = holds[index]
        in_sample = start <= t < start + 80e-6
        in_hold = start + 90e-6 <= t < start + 250e-6
        source = 0.9 if index % 2 == 0 else 1.2
        time.append(t)
        level.append(source)
        smp.append(VDD if in_sample else 0.0)
        tie.append(VDD if in_hold else 0.0)
        wake.append(VDD if t >= t0 and not in_hold else 0.0)
        out.append(source + (errors_mv[index] * 1e-3 if in_hold or t >= start + 250e-6 else 0.0))
        current.append(lead_na * 1e-9 if t0 <= t < holds[0] else outside_na * 1e-9)
    return time, out, level, smp, tie, wake, current


@pytest.mark.parametrize("errors", [[1.0, -3.0, 2.0, 0.5], [-0.5, 2.0, -3.0, 1.0, 4.0]])
def test_error_of_every_hold(table, errors):
    result = system.figures(table(*refresh_run(errors)))
    assert result["error_mv"] == pytest.approx(errors, abs=1e-6)


def test_lead_current_only_inside_the_lead(table):
    result = system.figures(table(*refresh_run([1.0, 1.0, 1.0, 1.0], lead_na=-40.0)))
    assert result["lead_current_na"] == pytest.approx(40.0, rel=1e-6)


def test_too_few_holds_fail(table):
    with pytest.raises(MeasurementError, match="complete holds"):
        system.figures(table(*refresh_run([1.0, 1.0, 1.0])))


@pytest.mark.parametrize("before_edge_s, expected_na", [(0.1e-6, 20.0), (0.3e-6, 300.0)])
def test_lead_current_ends_before_the_sample_edge(table, before_edge_s, expected_na):
    time, out, level, smp, tie, wake, current = refresh_run([1.0, 1.0, 1.0, 1.0])
    edge = next(k for k in range(1, len(time)) if smp[k - 1] == 0.0 and smp[k] == VDD)
    for vector, value in zip(
        (time, out, level, smp, tie, wake, current),
        (time[edge] - before_edge_s, out[edge - 1], level[edge - 1], 0.0, 0.0, VDD, 300e-9),
    ):
        vector.insert(edge, value)
    result = system.figures(table(time, out, level, smp, tie, wake, current))
    assert result["lead_current_na"] == pytest.approx(expected_na, rel=1e-6)
