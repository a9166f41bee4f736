# ----------------------------------------------------------------------------
# layout_plot.py  datasheet picture of a GDS top cell
# ----------------------------------------------------------------------------

import argparse
import io
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

import klayout.lay as lay  # noqa: E402

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

WIDTH_PX    = 800
DPI         = 100
LEFT_PX     = 72
RIGHT_PX    = 24
TOP_PX      = 40
BOTTOM_PX   = 48
MAX_DRAW_PX = 900
MARGIN      = 0.02
COLOURS     = 64
MAX_BYTES   = 150_000


class LayoutError(Exception):
    """A layout picture could not be made."""


# ============================================================================
# Layout view
# ============================================================================

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise LayoutError(f"no layer properties file at {path}")
    return path


def open_view(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"{gds}: no such file")
    if gds.stat().st_size == 0:
        raise LayoutError(f"{gds}: file is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise LayoutError(f"{gds}: unreadable ({error})") from None

    # unknown layers are still drawn, in the view's default colours
    view.load_layer_props(str(layer_properties()), True)

    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{gds}: needs exactly one top cell, has {names}")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{gds}: top cell {top.name} draws nothing")
    view.max_hier()
    return view, top


# ============================================================================
# Picture
# ============================================================================

def drawing_size(box):
    """Pixel size of the drawing at one pixel per pixel of the picture."""
    width = WIDTH_PX - LEFT_PX - RIGHT_PX
    height = round(width * box.height() / box.width())
    if height > MAX_DRAW_PX:
        height = MAX_DRAW_PX
        width = round(height * box.width() / box.height())
    return max(width, 1), max(height, 1)


def render(view, top, title):
    # a margin keeps the outermost frames inside the picture
    box = top.dbbox()
    box = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    width, height = drawing_size(box)
    pixels = view.get_pixels_with_options(width, height, 1, 2, 0.0, box)
    drawing = plt.imread(io.BytesIO(pixels.to_png_data()))

    figure_height = height + TOP_PX + BOTTOM_PX
    figure = plt.figure(figsize=(WIDTH_PX / DPI, figure_height / DPI), dpi=DPI)
    left = LEFT_PX + (WIDTH_PX - LEFT_PX - RIGHT_PX - width) // 2
    axis = figure.add_axes((left / WIDTH_PX, BOTTOM_PX / figure_height,
                            width / WIDTH_PX, height / figure_height))
    axis.imshow(drawing, extent=(box.left, box.right, box.bottom, box.top),
                interpolation="nearest", aspect="auto")
    axis.set_xlabel("x (um)", fontsize=9)
    axis.set_ylabel("y (um)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.set_title(title if title is not None else top.name, fontsize=10)

    figure.canvas.draw()
    picture = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    return picture


def save(picture, png):
    """Write the picture with an adaptive palette, which keeps stipples small."""
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    image = Image.fromarray(picture).quantize(colors=COLOURS)
    image.save(png, optimize=True)
    size = png.stat().st_size
    if size > MAX_BYTES:
        png.unlink()
        raise LayoutError(f"{png}: {size} bytes, over the {MAX_BYTES} bytes a picture may take")


def layout_plot(gds, png, title=None):
    view, top = open_view(gds)
    save(render(view, top, title), png)


def main():
    parser = argparse.ArgumentParser(description="datasheet picture of a GDS top cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title")
    arguments = parser.parse_args()
    try:
        layout_plot(arguments.gds, arguments.png, arguments.title)
    except (LayoutError, OSError) as error:
        sys.exit(f"slatone.layout_plot: {error}")


if __name__ == "__main__":
    main()
