# =============================================================================
# gct_core_png.py          Generator of doc/gct_core.png from the GDS
# =============================================================================
# Run as: klayout -zz -rd gds=GDS -rd png=PNG -r layout/gct_core_png.py
import os

import pya

layout = pya.Layout()
layout.read(gds)
core = layout.top_cell()

# turned on its side so that the 300 um strips fill the width
frame = layout.create_cell("frame")
frame.insert(pya.CellInstArray(core.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = frame
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 280)
