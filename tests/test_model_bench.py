from pathlib import Path

import pytest

from olosh import model_bench
from olosh.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


# DECKS
def test_kit_subcircuit_takes_one_cell():
    text = model_bench.kit_subcircuit(CASES / "kit_cells_small.spice", "sky130_fd_sc_hd__inv_1")
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 ")
    assert text.rstrip().endswith(".ends")
    assert "buf_1" not in text and text.count("X") == 2


def test_kit_subcircuit_missing_cell_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        model_bench.kit_subcircuit(CASES / "kit_cells_small.spice", "sky130_fd_sc_hd__inv_4")


def test_deck_keeps_title_and_takes_the_core_from_the_netlist():
    text = model_bench.deck(model_bench.ROOT / "benches" / "droop.sp", "h.spice", "n.spice", "d.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* OLOSH droop")
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".include d.spice"]
    assert "olosh_core.spice" not in text
    assert "xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core" in lines


def test_deck_with_two_cores_fails():
    with pytest.raises(MeasurementError, match="2 includes"):
        model_bench.deck(CASES / "deck_two_cores.sp", "h", "n", "d")


# MODEL
NOMINAL = {"C_HOLD": 9.3e-12, "G_LEAK": 100e-12, "G_CUBIC": 0.0, "V_OFFSET": 2e-3,
           "V_PEDESTAL": 0.7e-3, "V_TIE_DROP": 0.5e-3, "TAU_SAMPLE": 1.4e-6}


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_model_droop_and_held_error_known_answer(tmp_path, offset):
    values = dict(NOMINAL, V_OFFSET=offset)
    droop_mv, held_error_mv = model_bench.model_figures(values, tmp_path)
    expected_droop = 100e-12 * (offset - 0.5e-3) * 10e-3 / 9.3e-12 * 1e3
    assert droop_mv == pytest.approx(expected_droop, rel=0.005)
    # offset and pedestal, with 90 us of droop
    expected_error = (offset + 0.7e-3) * 1e3 + expected_droop * 90e-6 / 10e-3
    assert held_error_mv == pytest.approx(expected_error, abs=2e-4)


def test_model_missing_source_fails(tmp_path):
    with pytest.raises(MeasurementError, match="iverilog failed"):
        model_bench.model_figures(NOMINAL, tmp_path, sources=["model/nowhere.sv"])


# TRIMMED
def test_core_deck_takes_the_code_only_where_the_core_is():
    held = model_bench.core_deck("hold_error", "h", "n", "d", code=-5)
    assert "xcore vdd 0 in out smp tie trim5 trim4 trim3 trim2 trim1 trim0 olosh_core" in held.splitlines()
    # sign, then 5 = 00101
    for pin, level in zip(range(5, -1, -1), ["{vdd}", 0, 0, "{vdd}", 0, "{vdd}"]):
        assert f"vtrim{pin} trim{pin} 0 {level}" in held.splitlines()
    leak = model_bench.core_deck("switch_leakage", "h", "n", "d", code=-5)
    assert leak == model_bench.core_deck("switch_leakage", "h", "n", "d")


def test_core_deck_at_code_zero_differs_from_untrimmed_only_in_sources():
    untrimmed = model_bench.core_deck("droop", "h", "n", "d")
    zero = model_bench.core_deck("droop", "h", "n", "d", code=0)
    assert zero != untrimmed
    assert [line for line in zero.splitlines() if not line.startswith(("vtrim", "xcore"))] == \
        [line for line in untrimmed.splitlines() if not line.startswith("xcore")]


def test_model_bench_refuses_unknown_arguments(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    monkeypatch.setattr(model_bench, "KIT_CELLS", "kit_cells_small.spice")
    with pytest.raises(MeasurementError, match="unknown arguments"):
        model_bench.main(["--trim"])
