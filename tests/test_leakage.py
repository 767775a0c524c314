import math

import pytest

from olosh import leakage
from olosh.wrdata import MeasurementError


def write_table(path, offsets, total, junction):
    rows = [f"{v: .8e} {i: .8e} {v: .8e} {j: .8e}" for v, i, j in zip(offsets, total, junction)]
    path.write_text("\n".join(rows) + "\n")
    return path


def sweep():
    return [k * 1e-3 for k in range(-10, 11)]


def test_known_conductance(tmp_path):
    offsets = sweep()
    # 6.4 nS channel, 20 pS junction, and a cubic term that the +-1 mV fit must not see
    total = [6.4e-9 * v + 2e-11 * v + 5e-6 * v ** 3 for v in offsets]
    junction = [2e-11 * v for v in offsets]
    result = leakage.figures(write_table(tmp_path / "leak.txt", offsets, total, junction))
    assert result["g_total_ns"] == pytest.approx(6.42, rel=1e-3)
    assert result["g_junction_ns"] == pytest.approx(0.02, rel=1e-3)
    assert result["g_channel_ns"] == pytest.approx(6.40, rel=1e-3)
    assert result["leak_5mv_pa"] == pytest.approx((6.42e-9 * 5e-3 + 5e-6 * 125e-9) * 1e12, rel=1e-6)
    assert result["offset_bound_mv"] == pytest.approx(2e-3 * 8.84e-12 / 10e-3 / 6.42e-9 * 1e3, rel=1e-3)


def test_allowance_is_the_droop_row_on_cap_low():
    assert leakage.ALLOWANCE_A == pytest.approx(1.768e-12, rel=1e-3)


def test_swapped_current_sign_fails(tmp_path):
    offsets = sweep()
    total = [-6.4e-9 * v for v in offsets]
    with pytest.raises(MeasurementError, match="sign"):
        leakage.figures(write_table(tmp_path / "leak.txt", offsets, total, [0.0] * len(offsets)))


@pytest.mark.parametrize("negative_side_larger", [True, False])
def test_worst_leakage_picks_larger_side(negative_side_larger):
    offsets = [-5e-3, 0.0, 5e-3]
    small, large = 30e-12, 34e-12
    current = [-large, 0.0, small] if negative_side_larger else [-small, 0.0, large]
    assert leakage.worst_leakage(offsets, current, 5e-3) == pytest.approx(large)


def test_missing_offset_point_fails():
    with pytest.raises(MeasurementError, match="offset"):
        leakage.at_offset([-1e-3, 0.0, 1e-3], [1.0, 0.0, 1.0], 5e-3)


def test_one_sided_fit_fails():
    with pytest.raises(MeasurementError, match="both sides"):
        leakage.conductance([0.0, 1e-3], [0.0, 1e-12])


def test_main_reports_missing_file(tmp_path, capsys):
    assert leakage.main(["leakage", str(tmp_path / "absent.txt")]) == 1
    assert "no such result file" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    offsets = sweep()
    path = write_table(tmp_path / "leak.txt", offsets, [1e-9 * v for v in offsets], [0.0] * len(offsets))
    assert leakage.main(["leakage", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(lines["g_total_ns"]), 1.0, rel_tol=1e-6)
    assert math.isclose(float(lines["leak_10mv_pa"]), 10.0, rel_tol=1e-6)
