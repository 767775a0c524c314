import math
from pathlib import Path

import pytest

import conftest
from olosh import startup
from olosh.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"

STEP = 0.5e-6
STOP = 500e-6
FINAL = 0.5e-6
EXPECTED = FINAL / 1.2


def times():
    return [k * STEP for k in range(int(round(STOP / STEP)) + 1)]


def first_order(delay, tau, final=FINAL):
    return [0.0 if t < delay else final * (1 - math.exp(-(t - delay) / tau)) for t in times()]


ROOM_K = 300.15
PHIT_ROOM = startup.BOLTZMANN_OVER_CHARGE * ROOM_K


def write_table(path, ramp, dead, expected=None, drain=1e-6, drain_dead=1e-6, kelvin=ROOM_K):
    count = len(ramp)
    return conftest.write_table(path, times(), ramp, dead, expected or [EXPECTED] * count,
                                [drain] * count, [drain_dead] * count, [kelvin] * count)


def test_first_order_settling(tmp_path):
    # 2 % of a first-order step is reached ln(50) time constants after it starts
    ramp = first_order(100e-6, 10e-6)
    dead = first_order(1e-6, 0.5e-6)
    result = startup.figures(write_table(tmp_path / "startup.txt", ramp, dead))
    assert result["startup_us"] == pytest.approx(100 + 10 * math.log(50), abs=0.1)
    assert result["dead_start_us"] == pytest.approx(1 + 0.5 * math.log(50), abs=0.1)
    assert result["ibias_ua"] == pytest.approx(FINAL * 1e6, rel=1e-6)
    assert result["ibias_ratio"] == pytest.approx(1.2, rel=1e-6)


def test_ramp_and_dead_columns_are_not_mixed(tmp_path):
    fast = first_order(10e-6, 5e-6)
    slow = first_order(100e-6, 20e-6)
    one = startup.figures(write_table(tmp_path / "one.txt", fast, slow))
    other = startup.figures(write_table(tmp_path / "other.txt", slow, fast))
    assert one["startup_us"] == pytest.approx(other["dead_start_us"])
    assert one["dead_start_us"] == pytest.approx(other["startup_us"])
    assert one["startup_us"] < one["dead_start_us"]


def test_overshoot_counts_the_last_exit(tmp_path):
    # rises to 1.2 * final by 110 us, enters the band at 108.2 us on the way up,
    # and leaves it for the last time when 0.2 * exp(-x / 20 us) falls to 0.02
    ramp = []
    for t in times():
        if t < 100e-6:
            ramp.append(0.0)
        elif t < 110e-6:
            ramp.append(1.2 * FINAL * (t - 100e-6) / 10e-6)
        else:
            ramp.append(FINAL * (1 + 0.2 * math.exp(-(t - 110e-6) / 20e-6)))
    result = startup.figures(write_table(tmp_path / "startup.txt", ramp, ramp))
    assert result["startup_us"] == pytest.approx(110 + 20 * math.log(10), abs=0.1)


def test_undershoot_counts_the_last_exit():
    time = [0.0, 100e-6, 110e-6, 120e-6, 300e-6]
    current = [0.0, 0.9 * FINAL, 0.97 * FINAL, FINAL, FINAL]
    assert startup.settle_time(time, current) == pytest.approx(110e-6 + 10e-6 / 3)


def test_negative_current_fails(tmp_path):
    ramp = [-value for value in first_order(100e-6, 10e-6)]
    with pytest.raises(MeasurementError, match="negative"):
        startup.figures(write_table(tmp_path / "startup.txt", ramp, first_order(1e-6, 0.5e-6)))


def test_reversed_time_fails():
    with pytest.raises(MeasurementError, match="not increasing"):
        startup.settle_time([2e-6, 1e-6, 0.0], [FINAL, 0.5 * FINAL, 0.0])


@pytest.mark.parametrize("offset", [0.0, EXPECTED])
def test_expected_in_the_current_column_fails(tmp_path, offset):
    ramp = [offset + value for value in first_order(100e-6, 10e-6)]
    with pytest.raises(MeasurementError, match="positive constant"):
        startup.figures(write_table(tmp_path / "startup.txt", [EXPECTED] * len(ramp), ramp, expected=ramp))


def test_current_that_never_ramped_fails():
    with pytest.raises(MeasurementError, match="never ramped"):
        startup.settle_time(times(), [FINAL] * len(times()))


def test_ringing_current_has_no_time(tmp_path):
    ramp = [value * (1 + 0.05 * math.sin(2 * math.pi * t / 20e-6)) for t, value in zip(times(), first_order(100e-6, 10e-6))]
    result = startup.figures(write_table(tmp_path / "startup.txt", ramp, first_order(1e-6, 0.5e-6)))
    assert "startup_us" not in result
    assert "dead_start_us" in result


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_start_outside_the_window_has_no_time(tmp_path, scale):
    ramp = first_order(100e-6, 10e-6, final=scale * EXPECTED)
    result = startup.figures(write_table(tmp_path / "startup.txt", ramp, ramp))
    assert "startup_us" not in result
    assert "dead_start_us" not in result
    assert result["ibias_ratio"] == pytest.approx(scale, rel=1e-6)


def test_dead_bias_prints_no_time(tmp_path, capsys):
    dead = [1e-12] * len(times())
    path = write_table(tmp_path / "startup.txt", first_order(100e-6, 10e-6), dead)
    assert startup.main(["startup", str(path)]) == 0
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.splitlines())
    assert set(lines) == {"startup_us", "ibias_ua", "ibias_ratio", "dead_ratio", "chain_ratio"}
    assert "no dead_start_us" in captured.err


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_table(tmp_path / "startup.txt", first_order(100e-6, 10e-6), first_order(1e-6, 0.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["startup_us"]) == pytest.approx(139.1, abs=0.1)


# START-UP CHAIN
def test_chain_ratio_of_a_tenth():
    # the sense device sinks 1 - exp(-V/phiT) of the branch
    assert startup.chain_ratio(PHIT_ROOM * math.log(10 / 9), ROOM_K) == pytest.approx(0.1, rel=1e-6)
    assert startup.chain_ratio(PHIT_ROOM * math.log(2), ROOM_K) == pytest.approx(0.5, rel=1e-6)


def test_chain_ratio_follows_temperature():
    drain = PHIT_ROOM * math.log(2)
    hot = startup.chain_ratio(drain, 398.15)
    assert hot == pytest.approx(1 - 2 ** -(ROOM_K / 398.15), rel=1e-6)
    assert hot < 0.45


def test_worst_chain_of_the_two_copies(tmp_path):
    low, high = PHIT_ROOM * math.log(10 / 9), PHIT_ROOM * math.log(2)
    ramp, dead = first_order(100e-6, 10e-6), first_order(1e-6, 0.5e-6)
    one = startup.figures(write_table(tmp_path / "one.txt", ramp, dead, drain=low, drain_dead=high))
    other = startup.figures(write_table(tmp_path / "other.txt", ramp, dead, drain=high, drain_dead=low))
    assert one["chain_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert other["chain_ratio"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("drain, kelvin, message", [(ROOM_K, 0.01, "columns swapped"),
                                                    (-0.1, ROOM_K, "below VSS")])
def test_chain_ratio_of_bad_columns_fails(drain, kelvin, message):
    with pytest.raises(MeasurementError, match=message):
        startup.chain_ratio(drain, kelvin)


@pytest.mark.parametrize(
    "name, message",
    [
        ("startup_garbled.txt", "not a number"),
        ("startup_short_row.txt", "columns"),
        ("startup_empty.txt", "no data"),
        ("absent.txt", "no such"),
    ],
)
def test_bad_files_fail(name, message, capsys):
    assert startup.main(["startup", str(CASES / name)]) == 1
    assert message in capsys.readouterr().err
