import shutil
import subprocess

import numpy as np
import pytest

from weytail import loops, measure

# An inverting gain of 1000 with an RC pole, an output resistance and an RC load, broken at the load.
TOY = """toy loop
E1 x 0 0 inp 1000
Rx x y 1k
Cy y 0 1p
Ro y drv 1k
Vprobe {plus} {minus} dc 0 ac 0
Iprobe {node} 0 dc 0 ac 0
Rin inp 0 10k
Cin inp 0 1p
.control
set wr_singlescale
set wr_vecnames
alter vprobe acmag=1
ac dec 20 1meg 10g
let vdrive = v(drv)
let vinput = v(inp)
wrdata v.dat vdrive vinput
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1meg 10g
let iprobe = i(vprobe)
wrdata i.dat iprobe
.endc
.end
"""


def exact(frequency):
    s = 2j * np.pi * frequency
    cy, cin = 1 / (s * 1e-12), 1 / (s * 1e-12)
    thevenin = 1000 * cy / (1e3 + cy)
    source = 1e3 + 1e3 * cy / (1e3 + cy)
    load = 1e4 * cin / (1e4 + cin)
    return thevenin * load / (source + load)


@pytest.mark.parametrize("drive_is_plus", [True, False])
@pytest.mark.parametrize("inject_at_input", [True, False])
def test_tian_matches_the_exact_loop_gain(tmp_path, drive_is_plus, inject_at_input):
    assert shutil.which("ngspice"), "ngspice is needed"
    plus, minus = ("drv", "inp") if drive_is_plus else ("inp", "drv")
    deck = TOY.format(plus=plus, minus=minus, node="inp" if inject_at_input else "drv")
    (tmp_path / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    voltages = measure.read_table(tmp_path / "v.dat")
    currents = measure.read_table(tmp_path / "i.dat")
    loop = loops.tian(voltages["vdrive"], voltages["vinput"], currents["iprobe"], -1, drive_is_plus, inject_at_input)
    frequency = voltages["frequency"].real
    assert np.allclose(loop, exact(frequency), rtol=1e-3)
    expected = measure.phase_margin_deg(frequency, exact(frequency))
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.2)
