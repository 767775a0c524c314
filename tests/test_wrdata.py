from pathlib import Path

import pytest

from olosh import wrdata
from olosh.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_reads_pairs(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0.0 1.0 0.0 -2.0\n 1.0e-3 3.0 1.0e-3 4.5\n")
    scale, (first, second) = wrdata.read(path, 2)
    assert scale == [0.0, 1e-3]
    assert first == [1.0, 3.0]
    assert second == [-2.0, 4.5]


@pytest.mark.parametrize(
    "name, message",
    [
        ("leak_garbled.txt", "not a number"),
        ("leak_short_row.txt", "columns"),
        ("leak_scale_mismatch.txt", "scale"),
        ("leak_empty.txt", "no data"),
        ("absent.txt", "no such"),
    ],
)
def test_bad_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(CASES / name, 2)


def test_nan_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0.0 nan 0.0 1.0\n")
    with pytest.raises(MeasurementError, match="finite"):
        wrdata.read(path, 2)
