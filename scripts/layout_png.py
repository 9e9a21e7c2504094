#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown bottom up, as (layer, datatype) and fill colour
SHOWN = [
    ((64, 20), 0x9aa4ad),   # nwell
    ((65, 20), 0x3fa34d),   # diffusion
    ((66, 20), 0xd0342c),   # poly
    ((67, 20), 0xa35fc4),   # local interconnect
    ((68, 20), 0x2f6fd0),   # metal1
    ((69, 20), 0xe08a1e),   # metal2
    ((70, 20), 0x1aa6a6),   # metal3
    ((89, 44), 0x6b3e1f),   # MIM
    ((71, 20), 0xc9b11c),   # metal4
    ((72, 20), 0x8a8a8a),   # metal5
]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw a GDS as a small PNG in the kit's layer colours.")
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--cell", help="top cell (default: the GDS's only top cell)")
    ap.add_argument("--width", type=int, default=900, help="image width in pixels")
    ap.add_argument("--box", help="x1,y1,x2,y2 in um: draw this window only")
    a = ap.parse_args(argv)
    if not os.path.isfile(a.gds):
        print(f"layout_png: {a.gds}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(a.gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(a.cell) if a.cell else layout.top_cell()
    if top is None:
        print(f"layout_png: {a.gds}: no cell {a.cell}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if a.box:
        x1, y1, x2, y2 = (float(v) for v in a.box.split(","))
        box = db.DBox(x1, y1, x2, y2)
    else:
        box = top.dbbox()
    view.zoom_box(box)
    height = max(200, int(a.width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(a.png, a.width, height, 1, 2, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
