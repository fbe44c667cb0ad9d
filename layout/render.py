"""Draw a PNG of one or more drawn blocks, side by side, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 10.0  # um between blocks

*sources, png = sys.argv[1:]
if not sources:
    sys.exit("usage: render.py GDS [GDS ...] PNG")

# one layout holding each block's top cell, left to right
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("blocks")
x = 0.0
for source in sources:
    block = db.Layout()
    block.read(source)
    cell = layout.create_cell(block.top_cell().name)
    cell.copy_tree(block.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
# a wide row of blocks gets a short picture
height = max(200, min(730, round(1100 * top.dbbox().height() / top.dbbox().width())))
view.save_image(png, 1000, height)
