# ------------------------------------------------------------------
#  render_layout.py   GDS layout to a PNG for the datasheet
# ------------------------------------------------------------------
"""Usage: render_layout.py LAYOUT.gds OUT.png [--width PIXELS] [--cell NAME]"""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Boundary and marker layers that clutter a small picture
HIDDEN = {
    (235, 4),   # prBoundary written by Magic from FIXED_BBOX
    (75, 20),   # hvi, which covers the whole high-voltage area
}


def render(gds, png, width, cell):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    properties = os.path.join(pdk_root, LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        sys.exit(f"layer properties not found: {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(properties)
    layout = view.cellview(index).layout()
    if cell:
        view.cellview(index).cell = layout.cell(cell)
    view.max_hier()

    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    top = view.cellview(index).cell
    box = top.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height} px)")


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--cell", default=None)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"layout not found: {args.gds}")
    render(args.gds, args.png, args.width, args.cell)


if __name__ == "__main__":
    main()
