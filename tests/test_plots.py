# ----------------------------------------------------------------------------
# test_plots.py  datasheet curves from run folders
# ----------------------------------------------------------------------------

import pytest

from slatone.measure import MeasureError
from slatone.plots import loop_plot, startup_plot


def loop_log(folder, gain_min=True):
    lines = []
    for tag, own, other in (("0p05", 3.0, 2.9), ("0p6", 1.4, 1.8), ("1p2", 0.8, 1.1)):
        lines += [f"gain_hi_at_{tag} = {own}", f"gain_lo_against_hi_{tag} = {other}",
                  f"gain_lo_at_{tag} = {own}", f"gain_hi_against_lo_{tag} = {other}"]
    if gain_min:
        lines.append("gain_min = 1.5")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_loop_plot_writes_a_png(tmp_path):
    loop_log(tmp_path)
    target = tmp_path / "loop.png"
    loop_plot(tmp_path, target, "tt, schematic")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_loop_plot_without_figures_fails(tmp_path):
    loop_log(tmp_path, gain_min=False)
    with pytest.raises(MeasureError):
        loop_plot(tmp_path, tmp_path / "loop.png", "tt, schematic")


def test_startup_plot_without_records_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup_plot(tmp_path, tmp_path / "startup.png", "tt, schematic")
