import math
from pathlib import Path


class MeasurementError(Exception):
    """A result file is missing, garbled or does not hold what a figure needs."""


def read(path, vectors):
    """Return (scale, [vector, ...]) from a wrdata file holding `vectors` vectors.

    wrdata writes the scale before every vector, so each line has 2 * vectors
    numbers, and every scale copy must agree with the first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such result file")
    scale = []
    columns = [[] for _ in range(vectors)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number row") from None
        if len(values) != 2 * vectors:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {2 * vectors}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value not finite")
        if any(values[2 * k] != values[0] for k in range(vectors)):
            raise MeasurementError(f"{path}:{number}: scale columns disagree")
        scale.append(values[0])
        for k in range(vectors):
            columns[k].append(values[2 * k + 1])
    if not scale:
        raise MeasurementError(f"{path}: no data rows")
    return scale, columns
