import math
from pathlib import Path

import pytest

from conftest import write_table
from olosh import leakage
from olosh.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def sweep():
    return [k * 1e-3 for k in range(-10, 11)]


def test_known_conductance(tmp_path):
    offsets = sweep()
    # 68 pS and a cubic term; a fit over the whole sweep would read 101 pS
    current = [6.8e-11 * v + 5e-7 * v ** 3 for v in offsets]
    fitted = 6.8e-11 + 5e-7 * 1e-6
    result = leakage.figures(write_table(tmp_path / "leak.txt", offsets, current))
    assert result["g_total_ns"] == pytest.approx(fitted * 1e9, rel=1e-4)
    assert result["leak_1mv_pa"] == pytest.approx((6.8e-11 * 1e-3 + 5e-7 * 1e-9) * 1e12, rel=1e-6)
    assert result["leak_5mv_pa"] == pytest.approx((6.8e-11 * 5e-3 + 5e-7 * 125e-9) * 1e12, rel=1e-6)
    assert result["leak_10mv_pa"] == pytest.approx((6.8e-11 * 1e-2 + 5e-7 * 1e-6) * 1e12, rel=1e-6)
    assert result["offset_bound_mv"] == pytest.approx(2e-3 * 8.81e-12 / 10e-3 / fitted * 1e3, rel=1e-4)


def test_allowance_is_the_droop_row_on_cap_low():
    assert leakage.ALLOWANCE_A == pytest.approx(1.762e-12, rel=1e-3)


def test_swapped_current_sign_fails(tmp_path):
    offsets = sweep()
    current = [-6.8e-11 * v for v in offsets]
    with pytest.raises(MeasurementError, match="sign"):
        leakage.figures(write_table(tmp_path / "leak.txt", offsets, current))


@pytest.mark.parametrize("negative_side_larger", [True, False])
def test_worst_leakage_picks_larger_side(negative_side_larger):
    offsets = [-5e-3, 0.0, 5e-3]
    small, large = 0.30e-12, 0.34e-12
    current = [-large, 0.0, small] if negative_side_larger else [-small, 0.0, large]
    assert leakage.worst_leakage(offsets, current, 5e-3) == pytest.approx(large)


def test_missing_offset_point_fails():
    with pytest.raises(MeasurementError, match="offset"):
        leakage.at_offset([-1e-3, 0.0, 1e-3], [1.0, 0.0, 1.0], 5e-3)


def test_one_sided_fit_fails():
    with pytest.raises(MeasurementError, match="both sides"):
        leakage.conductance([0.0, 1e-3], [0.0, 1e-12])


def test_two_vector_table_fails():
    with pytest.raises(MeasurementError, match="columns"):
        leakage.figures(CASES / "leak_scale_mismatch.txt")


def test_main_reports_missing_file(tmp_path, capsys):
    assert leakage.main(["leakage", str(tmp_path / "absent.txt")]) == 1
    assert "no such result file" in capsys.readouterr().err


def test_main_reports_garbled_file(capsys):
    assert leakage.main(["leakage", str(CASES / "leak_garbled_single.txt")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    offsets = sweep()
    path = write_table(tmp_path / "leak.txt", offsets, [1e-10 * v for v in offsets])
    assert leakage.main(["leakage", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(lines) == {"g_total_ns", "leak_1mv_pa", "leak_5mv_pa", "leak_10mv_pa", "offset_bound_mv"}
    assert math.isclose(float(lines["g_total_ns"]), 0.1, rel_tol=1e-6)
    assert math.isclose(float(lines["leak_10mv_pa"]), 1.0, rel_tol=1e-6)
