#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   drawn layers of a cell as a PNG
# ============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[1]
GDS    = ROOT / "build" / "gds" / "pi6.gds"
OUTPUT = ROOT / "doc" / "plots" / "pi6_layout.png"

# ----------------------------------------------------------------------------
# Layers and picture
# ----------------------------------------------------------------------------
SHOWN_LAYERS = {
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
}
NOTE_LAYER    = (999, 0)       # title and scale bar, outside the kit's numbers
WIDTH_PX      = 1000
MAX_HEIGHT_PX = 1400
TITLE_PX      = 64
SCALE_PX      = 56
TITLE_TEXT_PX = 30
SCALE_TEXT_PX = 22
BAR_PX        = 8
MARGIN        = 0.03           # of the cell's larger side
MAX_BYTES     = 300_000


class PlotError(RuntimeError):
    pass


def layer_properties_file():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / pdk / "libs.tech" / "klayout" / "tech" / f"{pdk}.lyp"
    if not path.exists():
        raise PlotError(f"no layer properties at {path}")
    return path


def scale_length(width_um):
    """Longest 1, 2 or 5 times a power of ten that fits in a quarter of WIDTH_UM."""
    if width_um <= 0:
        raise PlotError("the cell has no width")
    limit = width_um / 4
    decade = 10.0 ** math.floor(math.log10(limit))
    return max(step * decade for step in (1, 2, 5) if step * decade <= limit * (1 + 1e-9))


def pick_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise PlotError(f"no cell {name} in the layout")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise PlotError("the layout has " + str(len(tops)) + " top cells, name one with --cell")
    return tops[0]


# ----------------------------------------------------------------------------
# Notes drawn as shapes
# ----------------------------------------------------------------------------
def add_text(layout, cell, layer, text, left_um, bottom_um, height_um):
    generator = db.TextGenerator.default_generator()
    region = generator.text(text, layout.dbu, height_um / generator.dheight())
    region.move(round(left_um / layout.dbu), round(bottom_um / layout.dbu))
    cell.shapes(layer).insert(region)
    return region.bbox().width() * layout.dbu


def add_notes(layout, cell, box, um_per_px, margin_um):
    layer = layout.layer(*NOTE_LAYER)
    title = f"{cell.name}   {box.width():.2f} um x {box.height():.2f} um"
    height = TITLE_TEXT_PX * um_per_px
    generator = db.TextGenerator.default_generator()
    width = generator.text(title, layout.dbu, height / generator.dheight()).bbox().width() * layout.dbu
    if width > box.width():
        height *= box.width() / width
    add_text(layout, cell, layer, title, box.left,
             box.top + margin_um + (TITLE_PX * um_per_px - height) / 2, height)

    length = scale_length(box.width())
    bottom = box.bottom - margin_um - (SCALE_PX + BAR_PX) / 2 * um_per_px
    bar = db.DBox(box.left, bottom, box.left + length, bottom + BAR_PX * um_per_px)
    cell.shapes(layer).insert(bar)
    add_text(layout, cell, layer, f"{length:g} um", bar.right + 10 * um_per_px,
             bottom + (BAR_PX - SCALE_TEXT_PX) / 2 * um_per_px, SCALE_TEXT_PX * um_per_px)
    return length


# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------
def show_only_drawn(view):
    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if not node.has_children():
            key = (node.source_layer, node.source_datatype)
            node.visible = key in SHOWN_LAYERS
            shown += key in SHOWN_LAYERS
        iterator.next()
    if shown == 0:
        raise PlotError("the layer properties name none of the drawn layers")

    notes = lay.LayerPropertiesNode()
    notes.source = f"{NOTE_LAYER[0]}/{NOTE_LAYER[1]}@1"
    notes.name = "notes"
    notes.fill_color = 0x000000
    notes.frame_color = 0x000000
    notes.dither_pattern = 0
    view.insert_layer(view.end_layers(), notes)


def plot(gds, output, cell_name=None):
    gds = Path(gds)
    if not gds.exists():
        raise PlotError(f"{gds} does not exist")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    cell = pick_cell(layout, cell_name)
    view.cellview(index).cell = cell
    view.load_layer_props(str(layer_properties_file()))

    found = [layout.find_layer(*key) for key in SHOWN_LAYERS]
    if not any(layer is not None and not cell.bbox_per_layer(layer).empty() for layer in found):
        raise PlotError(f"{cell.name} has no shapes on the drawn layers")
    box = cell.dbbox()

    margin_um = MARGIN * max(box.width(), box.height())
    frame_width = box.width() + 2 * margin_um
    frame_height = box.height() + 2 * margin_um
    px_per_um = min(WIDTH_PX / frame_width,
                    (MAX_HEIGHT_PX - TITLE_PX - SCALE_PX) / frame_height)
    um_per_px = 1 / px_per_um
    width_px = round(frame_width * px_per_um)
    height_px = round(frame_height * px_per_um) + TITLE_PX + SCALE_PX
    target = db.DBox(box.left - margin_um, box.bottom - margin_um - SCALE_PX * um_per_px,
                     box.right + margin_um, box.top + margin_um + TITLE_PX * um_per_px)

    length = add_notes(layout, cell, box, um_per_px, margin_um)
    show_only_drawn(view)
    view.max_hier()

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), width_px, height_px, 0, 1, 0, target, False)
    if not output.exists():
        raise PlotError(f"{output} was not written")
    size = output.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{output} is {size // 1000} kB, over {MAX_BYTES // 1000} kB")
    print(f"{output.name}: {cell.name} {box.width():.2f} um x {box.height():.2f} um, "
          f"{width_px} x {height_px} px, scale bar {length:g} um, {size // 1000} kB")
    return box.width(), box.height(), width_px, height_px


def main():
    parser = argparse.ArgumentParser(description="drawn layers of a cell as a PNG")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--cell", default=None, help="default: the layout's one top cell")
    arguments = parser.parse_args()
    plot(arguments.gds, arguments.out, arguments.cell)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        sys.exit(1)
