import shutil
import subprocess
from pathlib import Path

import pytest

from weytail import post

DECK = Path(__file__).parents[1] / "benches" / "checks" / "zin_reference.sp"


def test_zin_deck_reads_an_ideal_300_ohm(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is needed"
    (tmp_path / "lib").mkdir()
    shutil.copy(DECK.parents[1] / "lib" / "fixtures.spice", tmp_path / "lib")
    (tmp_path / "run").mkdir()
    shutil.copy(DECK, tmp_path / "run")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path / "run", capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert post.main(["zin", "--dir", str(tmp_path / "run")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["min_ohm"]) == pytest.approx(300, rel=0.01)
    assert float(printed["max_ohm"]) == pytest.approx(300, rel=0.01)
