"""Type out an rst table of each row's worst value at each corner from a signoff run's values.csv."""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path


def load(path):
    """A configuration with its included files' corners and rows, in order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    corners, rows = [], []
    for name in [included] if isinstance(included, str) else included:
        part = load(name)
        corners += part["corner"]
        rows += part["spec"]
    return {"corner": corners + config.get("corner", []), "spec": rows + config.get("spec", [])}


def worst(values, low, high):
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is None:
        text = f"at most {high}"
    elif high is None:
        text = f"at least {low}"
    elif low == -high:
        text = f"within ±{high}"
    else:
        text = f"{low} to {high}"
    return f"{text} {unit}".strip() + (", stretch" if row.get("stretch") else "")


def main(config_path, values_path, command):
    config = load(config_path)
    corners = [corner["name"] for corner in config["corner"]]
    values = defaultdict(list)
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values[record["row"], corner].append(float(record["value"]))

    print(f".. Typed out by doc/values_table.py from the values.csv of {command}.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    for corner in corners:
        print(f"     - {corner}")
    for row in config["spec"]:
        low, high = row.get("min"), row.get("max")
        print(f"   * - {row['name']}")
        print(f"     - {limit_text(row)}")
        for corner in corners:
            found = values.get((row["name"], corner))
            if not found:
                run_here = corner in row.get("corners", corners)
                print("     - not measured" if run_here else "     -")
                continue
            value = worst(found, low, high)
            missed = (low is not None and value < low) or (high is not None and value > high)
            print(f"     - {value:.4g}{' (missed)' if missed else ''}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: values_table.py CONFIG VALUES_CSV 'COMMAND THAT MADE IT'", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
