# =============================================================================
# png.py                   Plot of a drawn block for the documents
# =============================================================================
# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/png.py
import os

import pya

layout = pya.Layout()
layout.read(gds)
block = layout.top_cell()

# Tall blocks are turned on their side so that they fill the width
frame = layout.create_cell("frame")
box = block.dbbox()
turn = pya.Trans.R90 if box.height() > box.width() else pya.Trans.R0
frame.insert(pya.CellInstArray(block.cell_index(), pya.Trans(turn, 0, 0)))
long_side, short_side = max(box.width(), box.height()), min(box.width(), box.height())

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = frame
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, max(200, min(1000, int(1600 * short_side / long_side) + 40)))
