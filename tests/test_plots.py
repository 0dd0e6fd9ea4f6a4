import numpy as np
from PIL import Image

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


def test_datasheet_panels_fit_in_800_by_500(tmp_path):
    frequency = np.geomspace(1e6, 2e8, 50)
    panels = [plots.Panel("a", "f (Hz)", "ohm", [(frequency, 300 + 0 * frequency, {"label": "typ"})], [(225, "limit")],
                          (2e6, 100e6), xlog=True),
              plots.Panel("b", "q (fC)", "%", [([2, 25, 60], [0.3, 0.2, 0.1], {})], xticks=[2, 25, 60], xlog=True)]
    out = tmp_path / "panels.png"
    plots.draw(out, panels, ["first run", "second run"], size=(8, 5))
    with Image.open(out) as image:
        assert image.format == "PNG" and image.size[0] <= 800 and image.size[1] <= 500
