import pytest

from olosh import records
from olosh.wrdata import MeasurementError

BASE = {"C_HOLD": 10e-12, "G_LEAK": 0.0, "G_CUBIC": 0.0, "V_OFFSET": 1e-3,
        "V_PEDESTAL": 0.5e-3, "V_TIE_DROP": 0.0, "TAU_SAMPLE": 1e-6}


def test_record_without_leakage_holds_offset_and_pedestal(tmp_path):
    refreshes, worst = records.record(BASE, 0, tmp_path, duration=0.01)
    # first sample about 0.1 ms after reset, then one every 26 cycles (260 us)
    assert refreshes == 39
    assert worst == pytest.approx(1.5, abs=1e-3)


def test_record_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    refreshes, _ = records.record(BASE, 0, "build/records/tt_1.8", duration=0.01)
    assert refreshes == 39


@pytest.mark.parametrize("offset, pedestal, tie_drop, expected", [
    # end of hold worst: 100 pS x 2 mV over 10.5 ms on 10 pF adds 0.21 mV
    (2e-3, 0.5e-3, 0.0, 2.5 + 0.2099),
    (-2e-3, -0.5e-3, 0.0, -2.5 - 0.2099),
    # start of hold worst: the drop reverses Mp's voltage, so HOLD droops back
    (0.2e-3, 2e-3, 1.2e-3, 2.2),
    (-0.2e-3, -2e-3, -1.2e-3, -2.2),
])
def test_record_picks_the_worst_end_of_any_hold(tmp_path, offset, pedestal, tie_drop, expected):
    values = dict(BASE, G_LEAK=100e-12, V_OFFSET=offset, V_PEDESTAL=pedestal, V_TIE_DROP=tie_drop)
    _, worst = records.record(values, 6, tmp_path, duration=0.05)
    assert worst == pytest.approx(expected, abs=0.01)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no model parameters"):
        records.parameters_in(tmp_path / "model_parameters.json")


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"C_HOLD": 9.3e-12,')
    with pytest.raises(MeasurementError):
        records.parameters_in(path)


def test_record_with_missing_parameter_fails(tmp_path):
    values = dict(BASE)
    del values["V_TIE_DROP"]
    with pytest.raises(KeyError):
        records.record(values, 0, tmp_path, duration=0.01)


@pytest.mark.parametrize("results, expected", [
    ({6: [(True, True)], 11: [(True, True)], 14: [(True, True)], 15: [(True, False)]}, 14),
    # a miss at one interval ends the run of holds, whatever follows
    ({6: [(True, True)], 11: [(True, False)], 14: [(True, True)], 15: [(True, True)]}, 6),
    # one run of ten that misses is a miss of the set, in either order
    ({6: [(True, True), (True, True)], 12: [(True, False), (True, True)]}, 6),
    ({6: [(True, True), (True, True)], 12: [(True, True), (True, False)]}, 6),
    ({6: [(True, False)], 11: [(True, True)]}, None),
    # a record that could not run is not a hold
    ({6: [(True, True)], 11: [(False, False)]}, 6),
])
def test_longest_holding_interval(results, expected):
    assert records.longest_holding(results) == expected


def test_summary_groups_runs_by_their_records_folder():
    cases = [(f"build/records/{name}/spec/model/run_{k}/model_parameters.json", interval)
             for name in ("samples", "trimmed") for k in (1, 2) for interval in (13, 14)]
    holds = {("samples", 13): True, ("samples", 14): False, ("trimmed", 13): True, ("trimmed", 14): True}
    results = [(None, True, holds[(records.group(path), interval)]) for path, interval in cases]
    lines = records.summary(cases, results).splitlines()
    assert lines == ["- samples (2 runs): interval 13 (1.31 s) holds",
                     "- trimmed (2 runs): interval 14 (2.62 s) holds"]


def test_run_outside_a_records_folder_fails():
    with pytest.raises(MeasurementError, match="not under a records folder"):
        records.group("build/signoff/olosh/model_parameters.json")
