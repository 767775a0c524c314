"""Type out the crossings table of doc/crossings_table.rst from a signoff run's values.csv."""
import csv
import sys
import tomllib
from collections import defaultdict

CONFIG = "signoff/crossings/olosh_crossings.toml"


def worst(values, low, high):
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))


def main(path):
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    rows = {row["name"]: row for row in config["spec"]}
    values = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in rows:
                corner = record["where"].split()[0]
                values[record["row"], corner].append(float(record["value"]))

    print(".. Typed out by doc/crossings_table.py from the values.csv of")
    print("   signoff run signoff/crossings/olosh_crossings.toml (make crossings).")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row (limit)")
    for corner in corners:
        print(f"     - {corner}")
    for name, row in rows.items():
        low, high = row.get("min"), row.get("max")
        limit = " to ".join(str(bound) for bound in (low, high) if bound is not None)
        kind = "at least" if high is None else "at most" if low is None else "from"
        print(f"   * - {name} ({kind} {limit} {row.get('unit', '')})")
        for corner in corners:
            found = values.get((name, corner))
            if not found:
                print("     - not measured")
                continue
            value = worst(found, low, high)
            missed = (low is not None and value < low) or (high is not None and value > high)
            print(f"     - {value:.4g}{' (missed)' if missed else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
