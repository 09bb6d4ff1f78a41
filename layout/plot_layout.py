import os
import sys

import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/th_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc/plots/th_core_layout.png")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# LAYERS SHOWN
# GDS layer/datatype, fill colour, dither pattern index; drawn bottom to top.
shown = [
    ("64/20", 0xa0c0a0, 1, "nwell"),
    ("65/20", 0x00a000, 0, "diff"),
    ("65/44", 0x70d070, 0, "tap"),
    ("66/20", 0xd02020, 0, "poly"),
    ("67/20", 0xb060f0, 1, "li"),
    ("68/20", 0x2070ff, 1, "m1"),
    ("69/20", 0xff60c0, 2, "m2"),
    ("70/20", 0x30d0d0, 3, "m3"),
    ("89/44", 0xffa000, 5, "capm"),
    ("71/20", 0xe0e020, 4, "m4"),
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for spec, colour, dither, name in shown:
    props = lay.LayerPropertiesNode()
    props.source = spec
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
