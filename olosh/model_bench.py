import json
import os
import re
import subprocess
import sys
from pathlib import Path

from olosh import droop, fits, wrdata
from olosh.wrdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__inv_1"
CORE_INCLUDE = re.compile(r"^\.include\s+\.\./circuit/olosh_core\.spice\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b", re.MULTILINE)

ACQUISITION_SETTLE_S = 300e-6  # steps at 100 and 550 us
PARAMETERS = ("C_HOLD", "G_LEAK", "G_CUBIC", "V_OFFSET", "V_PEDESTAL", "V_TIE_DROP", "TAU_SAMPLE")
MODEL_SOURCES = ["model/olosh_channel.sv", "model/olosh_channel_bench.sv"]


# DECKS
def kit_subcircuit(library, name):
    """One .subckt ... .ends block of the kit's standard-cell netlist."""
    text = Path(library).read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"{library}: no subcircuit {name}")
    return match.group(0) + "\n"


def deck(bench, header, netlist, driver):
    """A bench deck with signoff's corner header and netlist. The netlist holds
    olosh_core (its extraction, or its schematic with --schematic), so the
    deck's own include of the core's schematic is dropped."""
    lines = Path(bench).read_text().splitlines(keepends=True)
    body = "".join(lines[1:])
    body, count = CORE_INCLUDE.subn("", body)
    if count > 1:
        raise MeasurementError(f"{bench}: {count} includes of the core")
    return lines[0] + f".include {header}\n.include {netlist}\n.include {driver}\n" + body


def simulate(name, text, directory):
    """Run one deck in its own folder; return its log."""
    folder = Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or ERROR_LINE.search(log):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return log


# FITS
def core_deck(bench, header, netlist, driver, code=None):
    """A bench deck; with CODE, a deck of the core gets it on the trim pins."""
    text = deck(ROOT / "benches" / f"{bench}.sp", header, netlist, driver)
    if code is None:
        return text
    from olosh import trim
    return trim.at_code(text, code) if trim.UNTRIMMED in text else text


def parameters(directory, header, netlist, driver, code=None):
    """The model's parameters from the block decks at this corner, at the trim CODE if given."""
    def run(bench):
        return simulate(bench, core_deck(bench, header, netlist, driver, code), directory)

    run("switch_leakage")
    offset, (current,) = wrdata.read(Path(directory) / "switch_leakage" / "leak.txt", 1)
    g_linear, g_cubic = fits.leakage(offset, current)

    c_hold = fits.printed(run("hold_cap"), "c_hold_pf") * 1e-12
    hold_error_log = run("hold_error")
    offset_mv = fits.printed(hold_error_log, "offset_mv")
    pedestal_mv = fits.printed(run("gate_timing"), "pedestal_mv")
    tie_drop_mv = fits.printed(run("tie_drop"), "tie_drop_mv")

    run("acquisition")
    time, (out, source) = wrdata.read(Path(directory) / "acquisition" / "acquisition.txt", 2)
    tau = fits.sample_time_constant(time, out, source, ACQUISITION_SETTLE_S)

    return {
        "C_HOLD": c_hold,
        "G_LEAK": g_linear,
        "G_CUBIC": g_cubic,
        "V_OFFSET": offset_mv * 1e-3,
        "V_PEDESTAL": pedestal_mv * 1e-3,
        "V_TIE_DROP": tie_drop_mv * 1e-3,
        "TAU_SAMPLE": tau,
        "fit_residual_pa": fits.fit_residual(offset, current, g_linear, g_cubic) * 1e12,
    }


# MODEL
def icarus(top, sources, parameters, folder, name):
    """Compile TOP with its parameters overridden, run it in FOLDER, and return what it printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-P{top}.{key}={value:.9e}" if isinstance(value, float) else f"-P{top}.{key}={value}"
                 for key, value in parameters.items()]
    image = folder / f"{name}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *overrides, *[str(ROOT / s) for s in sources]],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError(f"vvp failed, see {folder / name}.log")
    return run.stdout


def model_figures(values, directory, top="olosh_channel_bench", sources=MODEL_SOURCES):
    """The model bench's droop and held error with the fitted parameters."""
    printed = icarus(top, sources, {key: float(values[key]) for key in PARAMETERS}, Path(directory) / "model", "channel")
    return fits.printed(printed, "model_droop_mv"), fits.printed(printed, "model_held_error_mv")


def main(argv):
    """The model bench; with --trimmed, every parameter at the code of a hot trim search."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    driver = directory / "driver.spice"
    driver.write_text(kit_subcircuit(Path(os.environ["PDK_ROOT"]) / KIT_CELLS, DRIVER))

    code = None
    if argv == ["--trimmed"]:
        from olosh import trim
        errors, _ = trim.Bench(directory, header, netlist, os.environ["SIGNOFF_TEMP"]).search("search")
        code = trim.pick(errors)
    elif argv:
        raise MeasurementError(f"unknown arguments {argv}; the only one is --trimmed")

    values = parameters(directory, header, netlist, driver, code)
    model_droop_mv, model_held_error_mv = model_figures(values, directory)

    simulate("droop", core_deck("droop", header, netlist, driver, code), directory)
    transistor_droop_mv = droop.figures(directory / "droop" / "droop.txt")["droop_signed_mv"]

    (directory / "model_parameters.json").write_text(json.dumps(values, indent=2) + "\n")
    figures = {"code": code} if code is not None else {}
    figures.update({
        "model_droop_mv": abs(model_droop_mv),
        "transistor_droop_mv": abs(transistor_droop_mv),
        "model_droop_signed_mv": model_droop_mv,
        "transistor_droop_signed_mv": transistor_droop_mv,
        "droop_agreement": fits.agreement(model_droop_mv, transistor_droop_mv),
        "model_held_error_mv": model_held_error_mv,
        "g_leak_ps": values["G_LEAK"] * 1e12,
        "g_cubic_pa_per_mv3": values["G_CUBIC"] * 1e12 * 1e-9,
        "fit_residual_pa": values["fit_residual_pa"],
        "c_hold_pf": values["C_HOLD"] * 1e12,
        "offset_mv": values["V_OFFSET"] * 1e3,
        "pedestal_mv": values["V_PEDESTAL"] * 1e3,
        "tie_drop_mv": values["V_TIE_DROP"] * 1e3,
        "tau_sample_us": values["TAU_SAMPLE"] * 1e6,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
