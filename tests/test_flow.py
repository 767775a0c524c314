import json
import shutil
from pathlib import Path

import pytest

from olosh import flow
from olosh.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_metrics(path, drc):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 172, flow.ROUTE_DRC_KEY: drc}))
    return path


def flow_folder(root, slow="flow_slack_hold_negative.txt", fast="flow_slack_setup_negative.txt",
                drc=3, antennas="flow_antennas_violations.txt"):
    """A flow folder as run.sh leaves it, from the cases."""
    write_metrics(root / flow.ROUTE_METRICS, drc)
    for corner, slack in (("slow", slow), ("fast", fast), ("typical", slow)):
        reports = root / "corners" / corner
        reports.mkdir(parents=True)
        (reports / "check_setup.rpt").write_text("")
        shutil.copy(CASES / slack, reports / "slack.rpt")
        shutil.copy(CASES / "flow_cells.txt", reports / "cells.rpt")
        shutil.copy(CASES / "flow_power.txt", reports / "power.rpt")
        shutil.copy(CASES / antennas, reports / "antennas.rpt")
    typical = root / "corners" / "typical"
    shutil.copy(CASES / "flow_activity.txt", typical / "activity.rpt")
    shutil.copy(CASES / "flow_power_vcd.txt", typical / "power_vcd.rpt")
    return root


# SLACK
def test_negative_hold_is_the_worst():
    assert flow.slacks(CASES / "flow_slack_hold_negative.txt") == (9.3668, -0.0312)
    assert flow.worst_slack(CASES / "flow_slack_hold_negative.txt") == -0.0312


def test_negative_setup_is_the_worst():
    assert flow.slacks(CASES / "flow_slack_setup_negative.txt") == (-1.25, 0.2011)
    assert flow.worst_slack(CASES / "flow_slack_setup_negative.txt") == -1.25


def test_setup_and_hold_follow_their_labels_not_their_order():
    assert flow.slacks(CASES / "flow_slack_min_first.txt") == (-1.25, 0.2011)


@pytest.mark.parametrize("name", ["flow_slack_garbled.txt", "flow_slack_no_hold.txt",
                                  "flow_slack_unconstrained.txt", "flow_no_such_report.txt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(MeasurementError):
        flow.slacks(CASES / name)


def test_unconstrained_design_fails(tmp_path):
    with pytest.raises(MeasurementError, match="check_setup"):
        flow.check_constrained(CASES / "flow_check_setup_unconstrained.txt")
    (tmp_path / "clean.rpt").write_text("\n")
    flow.check_constrained(tmp_path / "clean.rpt")
    with pytest.raises(MeasurementError):
        flow.check_constrained(tmp_path / "missing.rpt")


# ROUTE
def test_route_drc_count(tmp_path):
    assert flow.route_drc(write_metrics(tmp_path / "route.json", 0)) == 0
    assert flow.route_drc(write_metrics(tmp_path / "route.json", 7)) == 7


def test_route_metrics_without_the_final_count_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    with pytest.raises(MeasurementError, match="drc_errors"):
        flow.route_drc(path)
    path.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(MeasurementError, match="JSON"):
        flow.route_drc(path)
    path.write_text(json.dumps({flow.ROUTE_DRC_KEY: -1}))
    with pytest.raises(MeasurementError):
        flow.route_drc(path)
    with pytest.raises(MeasurementError):
        flow.route_drc(tmp_path / "missing.json")


def test_antenna_nets():
    assert flow.antenna_nets(CASES / "flow_antennas.txt") == 0
    assert flow.antenna_nets(CASES / "flow_antennas_violations.txt") == 2
    with pytest.raises(MeasurementError):
        flow.antenna_nets(CASES / "flow_antennas_garbled.txt")
    with pytest.raises(MeasurementError):
        flow.antenna_nets(CASES / "flow_power.txt")


# CELLS AND POWER
def test_cells_leave_out_fill_and_taps():
    count, area = flow.cells(CASES / "flow_cells.txt")
    assert count == 5 + 16 + 11 + 3 + 48 + 213
    assert area == pytest.approx(125.12 + 120.12 + 41.29 + 37.54 + 1203.65 + 1463.90, abs=1e-6)


def test_cells_that_do_not_add_up_fail():
    with pytest.raises(MeasurementError, match="add up"):
        flow.cells(CASES / "flow_cells_row_missing.txt")
    with pytest.raises(MeasurementError):
        flow.cells(CASES / "flow_power.txt")


def test_power_in_microwatts():
    assert flow.power_uw(CASES / "flow_power.txt") == pytest.approx(0.48433, rel=1e-6)


def test_garbled_power_fails():
    with pytest.raises(MeasurementError):
        flow.power_uw(CASES / "flow_power_garbled.txt")
    with pytest.raises(MeasurementError):
        flow.power_uw(CASES / "flow_cells.txt")


# ACTIVITY FROM THE VCD
def test_vcd_pins():
    assert flow.vcd_pins(CASES / "flow_activity.txt") == (1143, 0)


@pytest.mark.parametrize("name", ["flow_activity_none.txt", "flow_activity_garbled.txt", "flow_power.txt"])
def test_activity_without_vcd_pins_fails(name):
    with pytest.raises(MeasurementError):
        flow.vcd_pins(CASES / name)


# WHOLE FOLDER
def test_figures_of_a_flow_folder(tmp_path):
    result = flow.figures(flow_folder(tmp_path))
    assert result["route_violations"] == 3 + 2
    assert result["slack_slow_ns"] == -0.0312
    assert result["slack_fast_ns"] == -1.25
    assert result["hold_slack_slow_ns"] == -0.0312
    assert result["setup_slack_fast_ns"] == -1.25
    assert result["cell_count"] == 296
    assert result["power_uw"] == pytest.approx(0.48433, rel=1e-6)
    assert result["power_vcd_uw"] == pytest.approx(0.40266, rel=1e-6)
    assert result["vcd_pins"] == 1143


def test_corners_are_not_swapped(tmp_path):
    result = flow.figures(flow_folder(tmp_path, slow="flow_slack_setup_negative.txt",
                                      fast="flow_slack_hold_negative.txt"))
    assert result["slack_slow_ns"] == -1.25
    assert result["slack_fast_ns"] == -0.0312


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(["flow", str(flow_folder(tmp_path, drc=0, antennas="flow_antennas.txt"))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "slack_slow_ns = -0.0312" in lines
    assert "slack_fast_ns = -1.25" in lines


@pytest.mark.parametrize("missing", ["corners/fast/slack.rpt", "corners/slow/check_setup.rpt",
                                     "corners/typical/power.rpt", "corners/typical/antennas.rpt",
                                     "corners/typical/power_vcd.rpt", "corners/typical/activity.rpt",
                                     flow.ROUTE_METRICS])
def test_missing_report_fails(tmp_path, capsys, missing):
    folder = flow_folder(tmp_path)
    (folder / missing).unlink()
    assert flow.main(["flow", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_folder_fails(tmp_path):
    assert flow.main(["flow", str(tmp_path / "none")]) == 1
