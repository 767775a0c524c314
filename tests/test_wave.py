import pytest

from olosh import wave
from olosh.wrdata import MeasurementError

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 1.0, 2.0, 1.0, 0.0]


def test_value_at_interpolates():
    assert wave.value_at(TIME, RAMP, 1.25) == pytest.approx(1.25)
    assert wave.value_at(TIME, RAMP, 2.5) == pytest.approx(1.5)
    assert wave.value_at(TIME, RAMP, 4.0) == 0.0


def test_value_outside_run_fails():
    with pytest.raises(MeasurementError, match="outside"):
        wave.value_at(TIME, RAMP, 4.5)


def test_crossings_keep_edges_apart():
    assert wave.crossings(TIME, RAMP, 1.5, "rise") == [pytest.approx(1.5)]
    assert wave.crossings(TIME, RAMP, 1.5, "fall") == [pytest.approx(2.5)]


def test_first_crossing_after_time():
    square = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert wave.first_crossing(TIME, square, 0.5, "rise", after=1.0) == pytest.approx(2.5)
    with pytest.raises(MeasurementError, match="no fall"):
        wave.first_crossing(TIME, square, 0.5, "fall", after=3.6)


def test_mean_of_ramp_window():
    assert wave.mean(TIME, RAMP, 0.0, 2.0) == pytest.approx(1.0)
    assert wave.mean(TIME, RAMP, 0.5, 1.5) == pytest.approx(1.0)
    assert wave.mean(TIME, [3.0] * 5, 0.2, 3.7) == pytest.approx(3.0)


def test_empty_window_fails():
    with pytest.raises(MeasurementError, match="empty"):
        wave.mean(TIME, RAMP, 2.0, 2.0)


@pytest.mark.parametrize("values, expected", [([0.0, -3.0, 1.0, 2.0, 0.0], 3.0), ([0.0, 3.0, -1.0, -2.0, 0.0], 3.0)])
def test_peak_takes_magnitude_either_sign(values, expected):
    assert wave.peak(TIME, values, 0.0, 4.0) == expected
