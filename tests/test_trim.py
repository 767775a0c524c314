from pathlib import Path

import pytest

from olosh import model_bench, trim
from olosh.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"
BENCHES = model_bench.ROOT / "benches"
T_CODE = 20e-6


def line(offset_mv, step_mv):
    return {code: (offset_mv + step_mv * code) * 1e-3 for code in range(-31, 32)}


# CODES
@pytest.mark.parametrize("code, levels", [(0, [0, 0, 0, 0, 0, 0]), (5, [0, 0, 0, 1, 0, 1]),
                                          (-3, [1, 0, 0, 0, 1, 1]), (-31, [1, 1, 1, 1, 1, 1]), (16, [0, 1, 0, 0, 0, 0])])
def test_pins_sign_then_magnitude(code, levels):
    assert trim.pins(code) == levels


@pytest.mark.parametrize("code", [32, -32, 1.0])
def test_pins_out_of_range_fails(code):
    with pytest.raises(MeasurementError, match="not an integer"):
        trim.pins(code)


def test_counter_order():
    assert [trim.counted(n) for n in (0, 1, 31, 32, 33, 63)] == [0, 1, 31, 0, -1, -31]


@pytest.mark.parametrize("code, cold, hot, expected", [(10, 0.125, 0.157, 8), (-10, 0.125, 0.157, -8),
                                                        (1, 0.25, 0.1, 3), (-1, 0.25, 0.1, -3),
                                                        (31, 0.2, 0.1, 31), (-31, 0.2, 0.1, -31), (0, 0.1, 0.2, 0)])
def test_scaled_code_rounds_half_away_and_clips(code, cold, hot, expected):
    assert trim.scaled(code, cold, hot) == expected


# SEARCH
@pytest.mark.parametrize("name, code, untrimmed_mv", [("plus", -3, 0.5), ("minus", 3, -0.5)])
def test_search_known_curve(name, code, untrimmed_mv):
    errors = trim.curve(CASES / f"trim_search_{name}.txt", T_CODE)
    found = trim.search_figures(errors)
    assert found["code"] == code
    assert found["step"] * 1e3 == pytest.approx(0.15, rel=1e-6)
    assert found["step_min"] * 1e3 == pytest.approx(0.15, rel=1e-6)
    # -0 in the file reads 0.9 mV and must not replace +0
    assert found["untrimmed"] * 1e3 == pytest.approx(untrimmed_mv, rel=1e-6)
    assert found["residual"] * 1e3 == pytest.approx(untrimmed_mv + 0.15 * code, abs=1e-9)


def test_search_wrong_sign_is_reported():
    errors = trim.curve(CASES / "trim_search_swapped.txt", T_CODE)
    with pytest.raises(MeasurementError, match="sign is swapped"):
        trim.search_figures(errors)


@pytest.mark.parametrize("name, message", [("garbled", "not a number"), ("short", "outside the run"),
                                           ("nowhere", "no such result file")])
def test_search_output_garbled_short_or_missing_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        trim.curve(CASES / f"trim_search_{name}.txt", T_CODE)


def test_search_read_with_the_wrong_code_time_fails():
    with pytest.raises(MeasurementError, match="outside the run"):
        trim.curve(CASES / "trim_search_plus.txt", 2 * T_CODE)


@pytest.mark.parametrize("best, other", [(-3, 3), (3, -3)])
def test_pick_unequal_in_both_orders(best, other):
    errors = line(0.0, 0.15)
    errors[best], errors[other] = 1e-6, 2e-6
    errors[0] = 5e-6
    assert trim.pick(errors) == best
    assert trim.pick(dict(reversed(list(errors.items())))) == best


@pytest.mark.parametrize("tied, expected", [((2, 3), 2), ((-3, -2), -2), ((4, -4), -4)])
def test_pick_tie_goes_to_smaller_magnitude_then_negative(tied, expected):
    errors = {code: 1e-3 for code in range(-31, 32)}
    for code in tied:
        errors[code] = -1e-5 if code < 0 else 1e-5
    assert trim.pick(errors) == expected


def test_pick_missing_code_fails():
    errors = line(0.5, 0.15)
    del errors[7]
    with pytest.raises(MeasurementError, match="62 codes"):
        trim.pick(errors)


@pytest.mark.parametrize("small_at", [-20, 20])
def test_smallest_step_found_at_either_end(small_at):
    errors = line(0.0, 0.15)
    for code in range(small_at, 32):
        errors[code] -= 0.1e-3  # the step into small_at is 0.05 mV
    found = trim.search_figures(errors)
    assert found["step_min"] * 1e3 == pytest.approx(0.05, rel=1e-6)


# DROOP DECK
def test_sample_error_read_ahead_of_smp_fall():
    assert trim.sample_error(CASES / "trim_sample.txt") * 1e3 == pytest.approx(0.2, rel=1e-6)


def test_sample_error_without_smp_fall_fails():
    with pytest.raises(MeasurementError, match="no fall"):
        trim.sample_error(CASES / "trim_sample_no_fall.txt")


@pytest.mark.parametrize("differences", [{"a": 2.0, "b": -12.0}, {"a": -12.0, "b": 2.0}])
def test_within_names_the_worst_in_both_orders(differences):
    with pytest.raises(MeasurementError, match="= -12 uV"):
        trim.within(differences, 10.0, "disagree")
    trim.within(differences, 12.0, "disagree")


# DECKS
def test_at_code_drives_the_pins():
    text = trim.at_code((BENCHES / "droop.sp").read_text(), -3)
    lines = text.splitlines()
    assert [f"vtrim{k} trim{k} 0 {level}" for k, level in zip(range(5, -1, -1), ["{vdd}", 0, 0, 0, "{vdd}", "{vdd}"])] == \
        [entry for entry in lines if entry.startswith("vtrim")]
    assert trim.TRIMMED in lines and trim.UNTRIMMED not in text


def test_at_code_without_an_untrimmed_core_fails():
    with pytest.raises(MeasurementError, match="0 untrimmed cores"):
        trim.at_code((BENCHES / "trim_search.sp").read_text(), 1)


def test_every_deck_of_a_run_holds_the_same_devices():
    decks = {"search": (BENCHES / "trim_search.sp").read_text(),
             "droop": trim.sample_reading(trim.at_code((BENCHES / "droop.sp").read_text(), 5)),
             "held": trim.at_code((BENCHES / "trim_held.sp").read_text(), -31)}
    trim.same_devices(decks)
    assert len(trim.devices(decks["search"])) == 6


def test_a_deck_with_another_device_fails():
    search = (BENCHES / "trim_search.sp").read_text()
    extra = search.replace("cload out 0 10p", "cload out 0 10p\nrleak out 0 1g")
    with pytest.raises(MeasurementError, match="differs from search at device 7"):
        trim.same_devices({"search": search, "extra": extra})
    with pytest.raises(MeasurementError, match="differs from extra at device 7"):
        trim.same_devices({"extra": extra, "search": search})


def test_sample_reading_adds_in_and_smp():
    text = trim.sample_reading((BENCHES / "droop.sp").read_text())
    assert "save out tie in smp" in text.splitlines()
    assert "wrdata sample.txt v(out) v(in) v(smp)\n.endc" in text


def test_sample_reading_without_save_line_fails():
    with pytest.raises(MeasurementError, match="save out tie"):
        trim.sample_reading((BENCHES / "trim_held.sp").read_text())


def test_code_time_doubles_the_hold():
    text = trim.code_time(8e-05)((BENCHES / "trim_search.sp").read_text())
    assert ".param t_code=8e-05" in text.splitlines()
    with pytest.raises(MeasurementError, match="t_code"):
        trim.code_time(4e-05)((BENCHES / "droop.sp").read_text())
