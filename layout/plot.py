import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [
    ((64, 20), 0x9a9a9a, False), ((65, 20), 0x2e9e2e, False), ((65, 44), 0x2e6e9e, False),
    ((66, 20), 0xd02020, False), ((68, 20), 0x3050ff, False), ((69, 20), 0xd0a000, True),
    ((70, 20), 0x20b0b0, True), ((89, 44), 0xa040c0, True), ((71, 20), 0xe070c0, True),
]
HEIGHT = 1200

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.clear_layers()
for (number, datatype), color, upper in SHOWN:
    properties = lay.LayerProperties()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = properties.frame_color = color
    properties.dither_pattern = 1 if upper else 0
    properties.transparent = upper
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

# the longer side gets the fixed size, so a wide array stays legible
box = top.dbbox()
if box.height() >= box.width():
    size = (int(HEIGHT * box.width() / box.height()) + 40, HEIGHT)
else:
    size = (HEIGHT, int(HEIGHT * box.height() / box.width()) + 40)
view.save_image(sys.argv[2], *size)
