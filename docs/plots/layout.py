#!/usr/bin/env python3
"""Draws docs/plots/layout.png: the drawn cells of layout/ord_line.tcl side by side, from their GDS.

Usage: $PYTHON_EXE docs/plots/layout.py [GDS ...] [--out PNG] [--label TEXT] [--row-width UM]
GDS defaults to build/gds/ord_line.gds, the whole line, which `make layout` writes. $PYTHON_EXE is
the Python that has the klayout module; the picture is rendered by KLayout's own layout view (klayout.lay), with
the title written into the picture as text shapes of KLayout's default font. The title says which cells are drawn
and from what: "layout/ord_line.tcl (Magic), GDS of <cells>" and the LABEL (e.g. the commit and the date).
The cells go left to right in rows of at most --row-width um (240 by default), the rows from the top down.
The script exits non-zero if a GDS is missing or holds no top cell of its file's name, so a stale folder draws
nothing.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = [ROOT / "build/gds/ord_line.gds"]

# sky130 GDS layer/datatype, fill colour, drawn as: (name, layer, datatype, colour, dither pattern index)
LAYERS = [
    ("nwell", 64, 20, 0x7f7f00, 5),
    ("diff", 65, 20, 0x00a000, 1),
    ("tap", 65, 44, 0x008060, 1),
    ("poly", 66, 20, 0xd00000, 1),
    ("li1", 67, 20, 0x8040ff, 9),
    ("met1", 68, 20, 0x3060ff, 9),
    ("met2", 69, 20, 0xff60c0, 10),
    ("met3", 70, 20, 0x40d0d0, 11),
    ("capm", 89, 44, 0xffa000, 12),
    ("met4", 71, 20, 0xa0a0a0, 13),
    ("met5", 72, 20, 0xc08040, 14),
    ("title", 1000, 0, 0x000000, 0),
]
TITLE = (1000, 0)
ROW_WIDTH = 240.0  # um: the cells wrap onto a new row past this width
GAP = 5.0  # um between cells and between rows


def build(gds_files, label, row_width=ROW_WIDTH):
    """One layout with the cells placed left to right in rows of at most row_width um (a cell wider than that has
    a row of its own), rows from the top down, and a title of text shapes above them."""
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("layout_plot")
    x = 0.0
    y = 0.0
    row_height = 0.0
    names = []
    for path in gds_files:
        path = Path(path)
        if not path.is_file():
            raise SystemExit(f"missing GDS: {path}")
        src = db.Layout()
        src.read(str(path))
        cell = src.cell(path.stem)
        if cell is None:
            raise SystemExit(f"{path} holds no cell {path.stem}")
        dst = out.create_cell(path.stem)
        dst.copy_tree(cell)
        box = dst.dbbox()
        if x > 0.0 and x + box.width() > row_width:
            y -= row_height + GAP
            x = 0.0
            row_height = 0.0
        top.insert(db.DCellInstArray(dst.cell_index(), db.DTrans(x - box.left, y - box.top)))
        x += box.width() + GAP
        row_height = max(row_height, box.height())
        names.append(f"{path.stem} ({box.width():.1f} x {box.height():.1f} um)")
    height = top.dbbox().height()
    y_top = top.dbbox().top
    text = f"layout/ord_line.tcl (Magic), GDS of {', '.join(names)}"
    if label:
        text += f"; {label}"
    gen = db.TextGenerator.default_generator()
    # the title's letters a fourteenth of the cells' height, or smaller where the line would pass their width
    size = max(1.5, height / 14.0)
    width = top.dbbox().width()
    probe = gen.text(text, out.dbu, size).bbox().width() * out.dbu
    if probe > width:
        size *= width / probe
    title = gen.text(text, out.dbu, size)
    layer = out.layer(*TITLE)
    top.shapes(layer).insert(title.moved(0, int((y_top + 2.0) / out.dbu)))
    return out, top


def render(layout, top, png, width=1600):
    view = lay.LayoutView()
    cv = view.create_layout(True)
    view.cellview(cv).layout().assign(layout)
    view.cellview(cv).cell_name = top.name
    for name, lnum, dnum, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{lnum}/{dnum}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width() * 1.1) + 40
    view.save_image(str(png), width, height)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="*", default=DEFAULT)
    ap.add_argument("--out", default=str(ROOT / "docs/plots/layout.png"))
    ap.add_argument("--label", default="")
    ap.add_argument("--row-width", type=float, default=ROW_WIDTH, help="um of cells in a row before the next row")
    args = ap.parse_args(argv)
    if args.row_width <= 0:
        ap.error("--row-width must be positive")
    layout, top = build(args.gds, args.label, args.row_width)
    render(layout, top, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
