# ----------------------------------------------------------------------------
# test_layout_plot.py  layout pictures from small written GDS files
# ----------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest
from PIL import Image

from slatone import layout_plot
from slatone.layout_plot import LayoutError
from tests.signals import ROOT

ACTIV  = (1, 0)
METAL1 = (8, 0)


def write_gds(path, rectangles):
    """One top cell holding rectangles given in um as (layer, left, bottom, right, top)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("two_shapes")
    for (layer, datatype), *corners in rectangles:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def run_script(*args):
    return subprocess.run([sys.executable, "-m", "slatone.layout_plot", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ============================================================================
# Pictures
# ============================================================================
# A cell 8 um wide and 4 um high fills the 704 px drawing width at 352 px,
# and the margins add 88 px of height.

def test_two_rectangles(tmp_path):
    gds = write_gds(tmp_path / "two_shapes.gds", [(ACTIV, 0, 0, 8, 4), (METAL1, 1, 1, 3, 3)])
    png = tmp_path / "two_shapes.png"
    result = run_script(gds, png, "--title", "two shapes")
    assert result.returncode == 0, result.stderr

    image = Image.open(png)
    assert image.format == "PNG"
    assert image.size == (800, 440)
    assert png.stat().st_size < layout_plot.MAX_BYTES

    # the drawing holds more than the background and the frame
    assert len(image.convert("RGB").getcolors(maxcolors=4096)) > 4


def test_tall_cell_is_narrowed(tmp_path):
    gds = write_gds(tmp_path / "tall.gds", [(ACTIV, 0, 0, 2, 40)])
    png = tmp_path / "tall.png"
    layout_plot.layout_plot(gds, png)
    width, height = Image.open(png).size
    assert width == 800
    assert height == layout_plot.MAX_DRAW_PX + layout_plot.TOP_PX + layout_plot.BOTTOM_PX


# ============================================================================
# Refusals
# ============================================================================

def test_missing_file(tmp_path):
    png = tmp_path / "none.png"
    result = run_script(tmp_path / "none.gds", png)
    assert result.returncode != 0
    assert "none.gds: no such file" in result.stderr
    assert not png.exists()


def test_empty_file(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    png = tmp_path / "empty.png"
    result = run_script(gds, png)
    assert result.returncode != 0
    assert "empty.gds: file is empty" in result.stderr
    assert not png.exists()


def test_unreadable_file(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(LayoutError, match="unreadable"):
        layout_plot.layout_plot(gds, tmp_path / "garbled.png")


def test_no_top_cell(tmp_path):
    gds = tmp_path / "no_cell.gds"
    db.Layout().write(str(gds))
    with pytest.raises(LayoutError, match="exactly one top cell, has none"):
        layout_plot.layout_plot(gds, tmp_path / "no_cell.png")


def test_empty_top_cell(tmp_path):
    gds = tmp_path / "blank.gds"
    layout = db.Layout()
    layout.create_cell("blank")
    layout.write(str(gds))
    with pytest.raises(LayoutError, match="draws nothing"):
        layout_plot.layout_plot(gds, tmp_path / "blank.png")


def test_without_kit(tmp_path, monkeypatch):
    gds = write_gds(tmp_path / "two_shapes.gds", [(ACTIV, 0, 0, 8, 4)])
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        layout_plot.layout_plot(gds, tmp_path / "two_shapes.png")
