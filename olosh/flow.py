import json
import math
import re
import sys
from pathlib import Path

from olosh import post
from olosh.wrdata import MeasurementError

ROUTE_METRICS = "logs/sky130hd/olosh_sequencer/base/5_2_route.json"
ROUTE_DRC_KEY = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
TYPICAL = "typical"

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"worst slack (max|min) ({NUMBER})")
ANTENNA_LINE = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.")
CELL_HEADER = re.compile(r"Cell type report:\s+Count\s+Area")
CELL_ROW = re.compile(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})")
POWER_TOTAL = re.compile(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%")
ANNOTATION_ROW = re.compile(r"(\w+)\s+(\d+)")

# physical-only classes of report_cell_usage, kept out of the cell count
PHYSICAL = {"Fill cell", "Tap cell", "Endcap cell", "Generic Physical", "Cover", "Bump"}
AREA_ROUNDING = 0.005  # report_cell_usage prints areas to 0.01 um2
UNCONSTRAINED_NS = 1e6  # OpenSTA's infinite slack, where no path is timed


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such report")
    return path, path.read_text().splitlines()


def slacks(path):
    """(setup, hold) in ns from report_worst_slack -max and -min."""
    path, lines = read_report(path)
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: not a worst-slack line: {line.strip()}")
        kind = match.group(1)
        if kind in found:
            raise MeasurementError(f"{path}:{number}: second worst slack {kind}")
        value = float(match.group(2))
        if abs(value) >= UNCONSTRAINED_NS:
            raise MeasurementError(f"{path}:{number}: worst slack {kind} {value:g}, no path timed")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasurementError(f"{path}: no worst slack {kind}")
    return found["max"], found["min"]


def worst_slack(path):
    return min(slacks(path))


def check_constrained(path):
    """check_setup -verbose prints nothing for a fully constrained design."""
    path, lines = read_report(path)
    text = [line.strip() for line in lines if line.strip()]
    if text:
        raise MeasurementError(f"{path}: check_setup is not clean: {text[0]}")


def route_drc(path):
    """Violations left by the detailed router's last iteration."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no route metrics")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON: {error}") from None
    value = metrics.get(ROUTE_DRC_KEY) if isinstance(metrics, dict) else None
    if value is None:
        raise MeasurementError(f"{path}: no {ROUTE_DRC_KEY}")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"{path}: {ROUTE_DRC_KEY} is {value!r}, not a count")
    return value


def antenna_nets(path):
    """Nets that break the antenna rule, from check_antennas."""
    path, lines = read_report(path)
    found = {}
    for number, line in enumerate(lines, start=1):
        if "ANT-000" not in line:
            continue
        match = ANTENNA_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: not an antenna count: {line.strip()}")
        kind = match.group(2)
        if kind in found:
            raise MeasurementError(f"{path}:{number}: second {kind} count")
        found[kind] = int(match.group(1))
    for kind in ("net", "pin"):
        if kind not in found:
            raise MeasurementError(f"{path}: no antenna {kind} count")
    if (found["net"] == 0) != (found["pin"] == 0):
        raise MeasurementError(f"{path}: {found['net']} nets but {found['pin']} pins in violation")
    return found["net"]


def cells(path):
    """(count, area in um2) of every cell but the physical-only ones."""
    path, lines = read_report(path)
    lines = [line for line in lines if line.strip()]
    if not lines or not CELL_HEADER.fullmatch(lines[0].strip()):
        raise MeasurementError(f"{path}: no report_cell_usage header")
    rows = {}
    for line in lines[1:]:
        match = CELL_ROW.fullmatch(line)
        if not match:
            raise MeasurementError(f"{path}: not a cell row: {line.strip()}")
        name = match.group(1)
        if name in rows:
            raise MeasurementError(f"{path}: second row {name}")
        rows[name] = int(match.group(2)), float(match.group(3))
    if "Total" not in rows:
        raise MeasurementError(f"{path}: no Total row")
    total_count, total_area = rows.pop("Total")
    if sum(count for count, _ in rows.values()) != total_count:
        raise MeasurementError(f"{path}: rows do not add up to the Total count {total_count}")
    if abs(sum(area for _, area in rows.values()) - total_area) > AREA_ROUNDING * (len(rows) + 1):
        raise MeasurementError(f"{path}: rows do not add up to the Total area {total_area}")
    count = sum(count for name, (count, _) in rows.items() if name not in PHYSICAL)
    area = sum(area for name, (_, area) in rows.items() if name not in PHYSICAL)
    if count == 0:
        raise MeasurementError(f"{path}: no logic cells")
    return count, area


def power_uw(path):
    """Total power in uW from report_power's Total row."""
    path, lines = read_report(path)
    totals = [POWER_TOTAL.fullmatch(line.strip()) for line in lines if line.strip().startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise MeasurementError(f"{path}: no single readable Total row")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if not total > 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise MeasurementError(f"{path}: Total row does not add up: {totals[0].group(0)}")
    return total * 1e6


def vcd_pins(path):
    """(annotated from the VCD, unannotated) pins from report_activity_annotation."""
    path, lines = read_report(path)
    rows = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = ANNOTATION_ROW.fullmatch(line.strip())
        if not match or match.group(1) in rows:
            raise MeasurementError(f"{path}:{number}: not an annotation row: {line.strip()}")
        rows[match.group(1)] = int(match.group(2))
    if rows.get("vcd", 0) == 0 or "unannotated" not in rows:
        raise MeasurementError(f"{path}: no pin annotated from the VCD")
    return rows["vcd"], rows["unannotated"]


def figures(work):
    work = Path(work)
    if not work.is_dir():
        raise MeasurementError(f"{work}: no flow folder")
    result = {}
    drc = route_drc(work / ROUTE_METRICS)
    antennas = antenna_nets(work / "corners" / TYPICAL / "antennas.rpt")
    result["route_violations"] = drc + antennas
    result["drc_violations"] = drc
    result["antenna_nets"] = antennas

    for corner in CORNERS:
        reports = work / "corners" / corner
        check_constrained(reports / "check_setup.rpt")
        setup, hold = slacks(reports / "slack.rpt")
        result[f"slack_{corner}_ns"] = worst_slack(reports / "slack.rpt")
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold

    typical = work / "corners" / TYPICAL
    result["cell_count"], result["area_um2"] = cells(typical / "cells.rpt")
    result["power_uw"] = power_uw(typical / "power.rpt")
    result["vcd_pins"], result["vcd_unannotated_pins"] = vcd_pins(typical / "activity.rpt")
    result["power_vcd_uw"] = power_uw(typical / "power_vcd.rpt")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m olosh.flow FLOW_FOLDER", file=sys.stderr)
        return 2
    return post.main(figures, None, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
