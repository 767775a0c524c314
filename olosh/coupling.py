import os
import re
import sys
from pathlib import Path

from olosh.wrdata import MeasurementError

CELL = "olosh_core"
HOLD = "HOLD"
# SMP, TIE, their complements, Mp's gate and the input gate's delayed drive,
# as the flat extraction names them
SWITCHING = ("SMP", "TIE", "xsw_tie_b", "xsw_gp", "xin_late_b", "xin_late", "xin_gpb", "xin_gn")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$")


def value(word):
    """A SPICE capacitance in farads: a number with an optional scale letter."""
    match = VALUE.match(word.lower())
    if not match:
        raise MeasurementError(f"capacitance '{word}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuit(text, cell=CELL):
    """The element lines of one .subckt block, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                lines.append(line)
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            return lines
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise MeasurementError(f"no complete subcircuit {cell} in the netlist")


def couplings(text, victim=HOLD, aggressors=SWITCHING, cell=CELL):
    """Capacitance in fF from `victim` to each aggressor, summed over every
    capacitor that joins the two. Net names are matched without case, as in
    SPICE."""
    lines = subcircuit(text, cell)
    nodes = {word.lower() for word in lines[0].split()[2:]}
    total = {name: 0.0 for name in aggressors}
    for line in lines[1:]:
        words = line.split()
        if words[0][0].upper() == "X":
            nodes.update(word.lower() for word in words[1:] if "=" not in word)
            continue
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise MeasurementError(f"capacitor line '{line}' is short")
        first, second = words[1].lower(), words[2].lower()
        nodes.update((first, second))
        farads = value(words[3])
        for name in aggressors:
            if {first, second} == {victim.lower(), name.lower()}:
                total[name] += farads * 1e15
    missing = [name for name in (victim, *aggressors) if name.lower() not in nodes]
    if missing:
        raise MeasurementError(f"nets not in {cell}: {', '.join(missing)}")
    return total


def figures(text):
    result = {f"coupling_{name}_ff": farads for name, farads in couplings(text).items()}
    result["coupling_max_ff"] = max(result.values())
    return result


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_NETLIST", ""))
    try:
        if not path.is_file():
            raise MeasurementError(f"{path}: no netlist")
        result = figures(path.read_text())
    except MeasurementError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for key, number in result.items():
        print(f"{key} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
