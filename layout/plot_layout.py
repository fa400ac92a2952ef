# Renders build/gds/vdga_core.gds to doc/vdga_core_layout.png, in two strips, with the kit's layer colours.
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vdga_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/vdga_core_layout.png"
STRIPS_GDS = os.path.join(os.path.dirname(GDS), "vdga_core_strips.gds")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
STRIPS = 2
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (125, 44)}

# STRIPS: the array cut in two and stacked
layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()
bbox = top.bbox()
plot = layout.create_cell("strips")
step = bbox.width() // STRIPS + 1
gap = bbox.height() // 4
for index in range(STRIPS):
    window = db.Box(bbox.left + index * step, bbox.bottom, bbox.left + (index + 1) * step, bbox.top)
    piece = layout.clip(top.cell_index(), window)
    shift = db.Vector(-index * step, -index * (bbox.height() + gap))
    plot.insert(db.CellInstArray(piece, db.Trans(shift)))
plot_layout = db.Layout()
plot_layout.dbu = layout.dbu
plot_layout.create_cell("strips").copy_tree(plot)
plot_layout.write(STRIPS_GDS)

# VIEW: drawing layers only
view = lay.LayoutView()
view.load_layout(STRIPS_GDS, True)
view.load_layer_props(LYP)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1500, 960)
