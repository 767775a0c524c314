from pathlib import Path

import pytest

from olosh import acquisition, droop, supply, system

CASES = Path(__file__).parent / "cases"
MODULES = [droop, supply, acquisition, system]


@pytest.mark.parametrize("module", MODULES)
def test_missing_file_fails(module, tmp_path, capsys):
    assert module.figures.__module__ == module.__name__
    from olosh import post

    assert post.main(module.figures, "absent.txt", ["post", str(tmp_path / "absent.txt")]) == 1
    assert "no such result file" in capsys.readouterr().err


@pytest.mark.parametrize("module", MODULES)
def test_garbled_file_fails(module, capsys):
    from olosh import post

    assert post.main(module.figures, "x", ["post", str(CASES / "wave_garbled.txt")]) == 1
    assert capsys.readouterr().err


def test_list_prints_one_line_a_value(capsys):
    from olosh import post

    assert post.main(lambda path: {"error_mv": [1.5, -2.0], "lead_current_na": 3.0}, "x", ["post", "x"]) == 0
    assert capsys.readouterr().out.splitlines() == ["error_mv = 1.5", "error_mv = -2", "lead_current_na = 3"]
