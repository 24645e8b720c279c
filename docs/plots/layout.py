#!/usr/bin/env python3
"""Draws docs/plots/layout.png: the drawn cells of layout/ord_line.tcl side by side, from their GDS.

Usage: $PYTHON_EXE docs/plots/layout.py [GDS ...] [--out PNG] [--label TEXT]
GDS defaults to build/gds/ord_dmux2.gds and build/gds/ord_bias.gds, which `make layout` writes. $PYTHON_EXE is
the Python that has the klayout module; the picture is rendered by KLayout's own layout view (klayout.lay), with
the title written into the picture as text shapes of KLayout's default font. The title says which cells are drawn
and from what: "layout/ord_line.tcl (Magic), GDS of <cells>" and the LABEL (e.g. the commit and the date).
The script exits non-zero if a GDS is missing or holds no top cell of its file's name, so a stale folder draws
nothing.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = [ROOT / "build/gds/ord_dmux2.gds", ROOT / "build/gds/ord_bias.gds"]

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
    ("title", 1000, 0, 0x000000, 0),
]
TITLE = (1000, 0)


def build(gds_files, label):
    """One layout with each cell placed left to right and a title of text shapes above them."""
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("layout_plot")
    x = 0.0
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
        top.insert(db.DCellInstArray(dst.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0
        names.append(f"{path.stem} ({box.width():.1f} x {box.height():.1f} um)")
    height = top.dbbox().height()
    text = f"layout/ord_line.tcl (Magic), GDS of {', '.join(names)}"
    if label:
        text += f"; {label}"
    gen = db.TextGenerator.default_generator()
    title = gen.text(text, out.dbu, max(1.5, height / 14.0))
    layer = out.layer(*TITLE)
    top.shapes(layer).insert(title.moved(0, int((height + 2.0) / out.dbu)))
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
    args = ap.parse_args(argv)
    layout, top = build(args.gds, args.label)
    render(layout, top, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
