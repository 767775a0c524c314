import os
import sys
from pathlib import Path

from olosh.wrdata import MeasurementError


def result_path(argv, name):
    """The file named on the command line, else `name` in $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def main(figures, name, argv):
    """Print each figure as signoff reads it; a list prints one line a value."""
    path = result_path(argv, name)
    try:
        result = figures(path)
    except MeasurementError as error:
        print(f"{Path(argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{key} = {item:.6g}")
    return 0
