import numpy as np

from weytail import plots


def test_plot_writes_a_png(tmp_path):
    time = np.linspace(0, 100e-9, 50)
    (tmp_path / "p.dat").write_text("time vout\n" + "\n".join(f"{t:e} {np.sin(t * 1e8):e}" for t in time) + "\n")
    out = tmp_path / "p.png"
    assert plots.main([str(out), f"typ={tmp_path / 'p.dat'}"]) == 0
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_plot_fails_on_a_missing_record(tmp_path):
    assert plots.main([str(tmp_path / "p.png"), f"typ={tmp_path / 'missing.dat'}"]) == 1
    assert plots.main([str(tmp_path / "p.png"), "no-label"]) == 1
