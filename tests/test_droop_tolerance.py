import shutil
import subprocess
from pathlib import Path

from olosh import droop

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = ".option reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-17"
TIGHTER = ".option reltol=1e-6 vntol=1e-7 abstol=1e-16 chgtol=1e-17"
AGREEMENT_MV = 0.010


def droop_at_ff_low_supply(project):
    subprocess.run(
        ["signoff", "sim", "signoff/olosh.toml", "droop", "--corner", "ff_hot", "--at", "vdd=1.62", "--samples", "0"],
        cwd=project, check=True, capture_output=True, text=True,
    )
    (result,) = (project / "build/signoff/olosh.sim.droop/spec/droop").glob("*/droop.txt")
    return droop.figures(result)["droop_signed_mv"]


def project_copy(destination, options):
    for folder in ("benches", "circuit", "olosh", "signoff", "build/layout"):
        shutil.copytree(ROOT / folder, destination / folder)
    deck = destination / "benches/droop.sp"
    text = deck.read_text()
    assert text.count(OPTIONS) == 1, "the droop deck's tolerance line has changed"
    deck.write_text(text.replace(OPTIONS, options))
    return destination


def test_droop_holds_at_tenfold_tighter_tolerances(tmp_path):
    plain = droop_at_ff_low_supply(project_copy(tmp_path / "plain", OPTIONS))
    tight = droop_at_ff_low_supply(project_copy(tmp_path / "tight", TIGHTER))
    assert abs(plain - tight) <= AGREEMENT_MV
