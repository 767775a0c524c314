from pathlib import Path

import pytest

from olosh import coupling
from olosh.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_known_couplings_in_both_node_orders():
    result = coupling.couplings(read("core_coupling.spice"))
    assert result["xsw_gp"] == pytest.approx(0.089)
    assert result["SMP"] == pytest.approx(0.07)  # 0.05 fF and 0.02 fF, HOLD first and last
    assert result["TIE"] == pytest.approx(0.003)
    assert result["xin_gn"] == 0.0
    assert "OUT" not in result


def test_worst_net_first_or_last():
    text = read("core_coupling.spice")
    assert coupling.figures(text)["coupling_max_ff"] == pytest.approx(0.089)
    larger = text.replace("Cw4 HOLD\n+ TIE 3e-18", "Cw4 HOLD\n+ TIE 3e-16")
    assert coupling.figures(larger)["coupling_max_ff"] == pytest.approx(0.3)


def test_other_subcircuit_is_not_read():
    assert coupling.couplings(read("core_coupling.spice"))["SMP"] < 1.0


def test_scale_letters():
    assert coupling.value("0.05f") == pytest.approx(5e-17)
    assert coupling.value("50aF") == pytest.approx(5e-17)
    assert coupling.value("5e-17") == pytest.approx(5e-17)


@pytest.mark.parametrize("name", ["core_coupling_garbled.spice", "core_coupling_missing_net.spice",
                                  "core_coupling_unended.spice"])
def test_garbled_or_incomplete_netlist_fails(name):
    with pytest.raises(MeasurementError):
        coupling.couplings(read(name))


def test_missing_netlist_fails(tmp_path, capsys):
    assert coupling.main(["coupling", str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_net_names_match_without_case():
    text = read("core_coupling.spice").replace("HOLD", "hold").replace("SMP", "smp")
    result = coupling.couplings(text)
    assert result["SMP"] == pytest.approx(0.07)
    assert result["xsw_gp"] == pytest.approx(0.089)
