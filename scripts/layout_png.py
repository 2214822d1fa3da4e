# ==========================================================================
# layout_png.py  drawn block GDS to a small PNG
# ==========================================================================
"""Usage: python3 scripts/layout_png.py OUTDIR GDS [GDS ...]

Writes OUTDIR/layout_<cell>.png for each GDS, drawn with the kit's layer
colours.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX   = 800
MARGIN     = 0.04
BACKGROUND = 0xffffff

# Fill, diffusion and implant layers hide the wiring at this scale.
HIDDEN = {(14, 0), (7, 0), (31, 0), (46, 21), (7, 21), (40, 0), (235, 4),
          (6, 0), (44, 0), (5, 23)}


def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("layout_png: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        sys.exit(f"layout_png: no layer properties at {path}")
    return path


def render(gds, outdir, properties):
    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    layout = view.active_cellview().layout()
    top = layout.top_cells()
    if len(top) != 1:
        sys.exit(f"layout_png: {gds} has {len(top)} top cells")
    top = top[0]

    # only layers that hold shapes are drawn
    used = {(info.layer, info.datatype) for info in
            (layout.get_info(index) for index in layout.layer_indexes()
             if not top.bbox_per_layer(index).empty())}
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in used and key not in HIDDEN

    box = top.dbbox()
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    view.zoom_box(box)
    height = max(1, round(WIDTH_PX * box.height() / box.width()))

    path = os.path.join(outdir, f"layout_{top.name}.png")
    view.save_image_with_options(path, WIDTH_PX, height, 0, 0, 0, box, False)
    print(f"layout_png: {path} {WIDTH_PX}x{height}")


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__.strip())
    outdir = argv[1]
    os.makedirs(outdir, exist_ok=True)
    properties = layer_file()
    for gds in argv[2:]:
        if not os.path.isfile(gds):
            sys.exit(f"layout_png: no GDS file {gds}")
        render(gds, outdir, properties)


if __name__ == "__main__":
    main(sys.argv)
