import csv
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from olosh import acquisition, droop, leakage, startup, system, wave, wrdata
from olosh.wrdata import MeasurementError

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "fs_hot": "tab:orange"}
SIZE_IN = (6.4, 4.0)
DPI = 100

HOT = "temp_125.0_vdd_1.62"  # --at temp=125 --at vdd=1.62
LOOP_VIN = "vin_1.05"


# RUN FOLDERS
def run_folder(runs, bench, corner, where=""):
    """The run of BENCH at CORNER under the conditions WHERE, the only run in its folder."""
    parent = runs / f"{bench}_{corner}" / "spec" / bench
    expected = "_".join(part for part in (corner, where) if part)
    found = sorted(path.name for path in parent.iterdir() if path.is_dir()) if parent.is_dir() else []
    if found != [expected]:
        raise MeasurementError(f"{parent}: runs {found}, expected only {expected}")
    return parent / expected


def netlists(folder):
    """OLOSH cell name to 'extracted' or 'schematic', from the headers of the run's cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    kinds = {}
    for header, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or not words[1].startswith("olosh_"):
            continue
        if not header.startswith(f"* {words[1]}"):
            raise MeasurementError(f"{path}: no header above .subckt {words[1]}")
        kinds[words[1]] = "extracted" if "extracted" in header else "schematic"
    if not kinds:
        raise MeasurementError(f"{path}: no OLOSH cell")
    return kinds


def netlist_note(folders):
    kinds = {}
    for folder in folders:
        for cell, kind in netlists(folder).items():
            if kinds.setdefault(cell, kind) != kind:
                raise MeasurementError(f"{cell} is extracted in one run and schematic in another")
    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    schematic = [cell for cell, kind in kinds.items() if kind == "schematic"]
    parts = []
    if extracted:
        parts.append("extracted layout of " + ", ".join(extracted))
    if schematic:
        parts.append("schematic of " + ", ".join(schematic))
    return "Netlist: " + "; ".join(parts) + "."


# FIGURE
def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


def finish(fig, path, benches, folders, conditions):
    names = ", ".join(f"signoff sim signoff/olosh.toml {bench}" for bench in benches)
    note = [f"Made by doc/plots.py from {names} runs, nominal devices.", conditions, netlist_note(folders)]
    fig.text(0.01, 0.01, "\n".join(note), fontsize=6, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, 0.075, 1, 1))
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def small(axis):
    axis.tick_params(labelsize=7)
    axis.grid(True, color="0.9", linewidth=0.6)
    axis.xaxis.label.set_size(8)
    axis.yaxis.label.set_size(8)
    axis.title.set_size(8)


# DROOP
def held_change(path):
    """Time into hold and level change from the droop measurement's first reading."""
    time, (level, edge) = wrdata.read(path, 2)
    start = wave.first_crossing(time, edge, 0.5 * max(edge), "rise") + droop.SETTLE_S
    begin = wave.value_at(time, level, start)
    time = np.array(time)
    inside = (time >= start) & (time <= start + droop.HOLD_S)
    return (time[inside] - start) * 1e3, (np.array(level)[inside] - begin)


def plot_droop(runs, doc):
    fig, (left, right) = figure(1, 2)
    folders = []
    for corner in CORNERS:
        for bench, axis, scale in (("droop", left, 1e6), ("plain_gate", right, 1e3)):
            folder = run_folder(runs, bench, corner, HOT)
            folders.append(folder)
            time_ms, change = held_change(folder / "droop.txt")
            figure_mv = droop.figures(folder / "droop.txt")["droop_mv"]
            label = f"{corner}, {figure_mv * 1e3:.1f} uV" if scale == 1e6 else f"{corner}, {figure_mv:.0f} mV"
            axis.plot(time_ms, change * scale, color=COLORS[corner], linewidth=1.2, label=label)
    left.set_title("OLOSH, OUT")
    left.set_ylabel("change from hold start (uV)")
    right.set_title("plain minimum lvt transmission gate, HOLD")
    right.set_ylabel("change from hold start (mV)")
    for axis in (left, right):
        axis.set_xlabel("time in hold (ms)")
        small(axis)
        axis.legend(fontsize=7, title="droop over 10 ms", title_fontsize=7)
    finish(fig, doc / "plot_droop.png", ["droop", "plain_gate"], folders,
           "At 125 C and 1.62 V, 1.2 V held, the source at 0 V in hold. Both hold nodes are the olosh_hold_cap cell.")


# LEAKAGE
def plot_leakage(runs, doc):
    fig, axis = figure()
    folders = []
    for corner in CORNERS:
        folder = run_folder(runs, "switch_leakage", corner, HOT)
        folders.append(folder)
        offset, (current,) = wrdata.read(folder / "leak.txt", 1)
        conductance_ps = leakage.figures(folder / "leak.txt")["g_total_ns"] * 1e3
        axis.plot(np.array(offset) * 1e3, np.array(current) * 1e12, marker="o", markersize=3,
                  color=COLORS[corner], linewidth=1.2, label=f"{corner}, {conductance_ps:.0f} pS")
    axis.axhspan(-1.76, 1.76, color="0.93", zorder=0, label="droop allowance, 1.76 pA")
    axis.set_xlabel("offset, OUT minus HOLD (mV)")
    axis.set_ylabel("leakage into HOLD (pA)")
    axis.set_title("olosh_hold_switch in hold, HOLD at 1.2 V")
    small(axis)
    axis.legend(fontsize=7)
    finish(fig, doc / "plot_leakage.png", ["switch_leakage"], folders, "At 125 C and 1.62 V.")


# ACQUISITION
def plot_acquisition(runs, doc):
    fig, axes = figure(2, 2, sharex=True)
    folders = []
    for corner in CORNERS:
        folder = run_folder(runs, "acquisition", corner)
        folders.append(folder)
        time, (out, source) = wrdata.read(folder / "acquisition.txt", 2)
        errors = acquisition.figures(folder / "acquisition.txt")["settle_error_mv"]
        middle = 0.5 * (min(source) + max(source))
        rise = wave.first_crossing(time, source, middle, "rise")
        fall = wave.first_crossing(time, source, middle, "fall", after=rise)
        time, out = np.array(time), np.array(out)
        for column, edge, error in ((0, rise, errors[0]), (1, fall, errors[1])):
            inside = (time >= edge - 10e-6) & (time <= edge + 100e-6)
            final = wave.value_at(list(time), list(out), edge + acquisition.FINAL_S)
            since_us = (time[inside] - edge) * 1e6
            axes[0][column].plot(since_us, out[inside], color=COLORS[corner], linewidth=1.2, label=corner)
            axes[1][column].plot(since_us, (out[inside] - final) * 1e3, color=COLORS[corner], linewidth=1.2,
                                 label=f"{corner}, {error:.1g} mV at 50 us")
    for column, title in ((0, "rising step, 0.9 to 1.2 V"), (1, "falling step, 1.2 to 0.9 V")):
        axes[0][column].set_title(title)
        axes[0][column].set_ylabel("OUT (V)")
        axes[1][column].set_ylabel("OUT minus final (mV)")
        axes[1][column].set_ylim(-1, 1)
        axes[1][column].set_xlabel("time from step (us)")
        for row in (0, 1):
            axes[row][column].axvline(acquisition.READ_S * 1e6, color="0.5", linewidth=0.8, linestyle=":")
            small(axes[row][column])
        axes[1][column].axhspan(-0.5, 0.5, color="0.93", zorder=0)
    axes[0][0].legend(fontsize=7)
    axes[1][1].legend(fontsize=6)
    finish(fig, doc / "plot_acquisition.png", ["acquisition"], folders,
           "At each corner's own supply and temperature, sampling through both steps.")


# LOOP
def phase_margin(runs, corner):
    """The phase_margin row's figure in the run's values.csv."""
    path = runs / f"loop_{corner}" / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        found = [float(record["value"]) for record in csv.DictReader(handle) if record["row"] == "phase_margin"]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} phase_margin values, expected 1")
    return found[0]


def plot_loop(runs, doc):
    fig, (gain, phase) = figure(2, 1, sharex=True)
    folders = []
    for corner in CORNERS:
        folder = run_folder(runs, "loop", corner, LOOP_VIN)
        folders.append(folder)
        frequency, (loop_db, loop_deg) = wrdata.read(folder / "loop.txt", 2)
        margin = phase_margin(runs, corner)
        gain.semilogx(frequency, loop_db, color=COLORS[corner], linewidth=1.2, label=f"{corner}, {margin:.1f} deg")
        phase.semilogx(frequency, loop_deg, color=COLORS[corner], linewidth=1.2)
    gain.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("olosh_buffer as a follower, loaded by 10 pF and its next stage, vin 1.05 V")
    gain.set_ylim(-60, 100)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        small(axis)
    gain.legend(fontsize=7, title="phase margin", title_fontsize=7)
    finish(fig, doc / "plot_loop.png", ["loop"], folders, "At each corner's own supply and temperature.")


# STARTUP
def plot_startup(runs, doc):
    fig, axis = figure()
    folders = []
    for corner in CORNERS:
        folder = run_folder(runs, "startup", corner)
        folders.append(folder)
        time, (ramp, _, expected, *_) = wrdata.read(folder / "startup.txt", 6)
        settled = startup.figures(folder / "startup.txt").get("startup_us")
        label = f"{corner}, settled at {settled:.0f} us" if settled is not None else f"{corner}, not settled"
        axis.plot(np.array(time) * 1e6, np.array(ramp) * 1e6, color=COLORS[corner], linewidth=1.2, label=label)
        axis.axhline(expected[0] * 1e6, color=COLORS[corner], linewidth=0.7, linestyle="--")
    axis.axvspan(0, 100, color="0.93", zorder=0, label="supply ramp")
    axis.set_xlim(-10, 300)
    axis.set_xlabel("time from ramp start (us)")
    axis.set_ylabel("bias cell supply current (uA)")
    axis.set_title("olosh_bias start-up, dashed at four times n phiT ln(K)/R")
    small(axis)
    axis.legend(fontsize=7)
    finish(fig, doc / "plot_startup.png", ["startup"], folders,
           "A 100 us ramp to each corner's own supply, at its own temperature.")


# BIAS AGAINST TEMPERATURE
def bias_point(folder):
    """Settled supply current of the cell (uA), four times n phiT ln(K)/R (uA)
    and temperature (C) of one startup run."""
    _, (ramp, _, expected, _, _, kelvin) = wrdata.read(folder / "startup.txt", 6)
    return ramp[-1] * 1e6, expected[0] * 1e6, kelvin[-1] - 273.15


def plot_bias_temp(runs, doc):
    parent = runs / "bias_temp_tt" / "spec" / "startup"
    folders = sorted(path for path in parent.iterdir() if path.is_dir()) if parent.is_dir() else []
    if len(folders) < 3:
        raise MeasurementError(f"{parent}: {len(folders)} temperature runs, expected at least 3")
    points = sorted((bias_point(folder) for folder in folders), key=lambda point: point[2])
    current, expected, temp = (np.array(column) for column in zip(*points))
    fig, axis = figure()
    axis.plot(temp, current, "o-", color=COLORS["tt"], linewidth=1.2, label="tt, 1.8 V")
    axis.plot(temp, expected, "--", color=COLORS["tt"], linewidth=0.8, label="tt, four times n phiT ln(K)/R")
    corner_folders = []
    for corner in CORNERS:
        folder = run_folder(runs, "startup", corner)
        corner_folders.append(folder)
        value, _, celsius = bias_point(folder)
        axis.plot([celsius], [value], "s", color=COLORS[corner], label=f"{corner}, {value * 1e3:.0f} nA")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("bias cell supply current (uA)")
    axis.set_ylim(bottom=0)
    axis.set_title("olosh_bias supply current, four times one core branch")
    small(axis)
    axis.legend(fontsize=7)
    finish(fig, doc / "plot_bias_temp.png", ["startup"], folders + corner_folders,
           "Settled value 400 us after a 100 us supply ramp; the corners at their own supply and temperature.")


# REFRESH
def plot_refresh(runs, doc):
    folder = run_folder(runs, "system", "tt")
    time, (out, level, smp, tie, wake, _) = wrdata.read(folder / "system.txt", 6)
    errors = system.figures(folder / "system.txt")["error_mv"]
    fig, (analog, logic) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    time_us = np.array(time) * 1e6
    analog.plot(time_us, level, color="0.55", linewidth=1.0, label="level, the source while wake is high")
    analog.plot(time_us, out, color="tab:green", linewidth=1.2, label="OUT")
    analog.set_ylabel("V")
    analog.set_title(f"whole circuit with its sequencer at tt, held error {min(errors):.2f} to {max(errors):.2f} mV")
    analog.legend(fontsize=7, loc="lower right")
    supply = max(max(smp), max(tie), max(wake))
    for offset, (name, values) in enumerate((("tie", tie), ("smp", smp), ("wake", wake))):
        logic.plot(time_us, np.array(values) / supply * 0.8 + offset, color="0.2", linewidth=1.0)
        logic.text(-20, offset + 0.3, name, fontsize=7, ha="right")
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    logic.set_xlim(left=0)
    for axis in (analog, logic):
        small(axis)
    finish(fig, doc / "plot_refresh.png", ["system"], [folder],
           "At 1.8 V and 27 C from a 100 us supply ramp, interval 0, the sequencer in Icarus through d_cosim.")


# TRIM
def trim_curve(path):
    """Codes, OUT - IN (mV) and signed droop (mV) from the trim_curve bench's droop_curve.txt."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or any(len(row) != 3 for row in rows):
        raise MeasurementError(f"{path}: expected rows of code, error and droop")
    try:
        return [int(row[0]) for row in rows], [float(row[1]) for row in rows], [float(row[2]) for row in rows]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None


def plot_trim(runs, doc):
    folder = run_folder(runs, "trim_curve", "fs_hot", HOT)
    codes, errors, droops = trim_curve(folder / "droop_curve.txt")
    chosen = codes[min(range(len(codes)), key=lambda k: (abs(errors[k]), abs(codes[k]), codes[k]))]
    fig, (left, right) = figure(1, 2)
    left.plot(codes, droops, marker="o", markersize=3, color=COLORS["fs_hot"], linewidth=1.2)
    left.axhspan(-0.05, 0.05, color="0.93", zorder=0, label="trimmed droop row, 0.05 mV")
    left.set_ylabel("droop over 10 ms (mV)")
    left.set_title("droop against code")
    right.plot(codes, errors, marker="o", markersize=3, color=COLORS["fs_hot"], linewidth=1.2)
    right.set_ylabel("OUT minus IN, sample phase (mV)")
    right.set_title("the search's reading")
    for axis, values in ((left, droops), (right, errors)):
        k = codes.index(chosen)
        axis.plot([chosen], [values[k]], marker="s", markersize=6, color="black", linestyle="none",
                  label=f"code {chosen:+d}, found hot")
        axis.set_xlabel("trim code")
        small(axis)
        axis.legend(fontsize=7)
    finish(fig, doc / "plot_trim.png", ["trim_curve"], [folder],
           "At fs_hot, 125 C, 1.62 V, 1.2 V held, the source at 0 V in hold; each droop point one 10 ms run at that code.")


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else Path("build/plots")
    doc = Path(argv[2]) if len(argv) > 2 else Path("doc")
    plt.switch_backend("Agg")
    try:
        for plot in (plot_droop, plot_leakage, plot_acquisition, plot_loop, plot_startup, plot_bias_temp,
                     plot_refresh, plot_trim):
            plot(runs, doc)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
