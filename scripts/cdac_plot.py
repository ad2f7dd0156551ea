# ==============================================================================
# cdac_plot.py   generates doc/cdac_layout.png from the built CDAC
# ==============================================================================

import os
import sys

import klayout.lay as lay

GDS = "build/layout/texsar_cdac.gds"
PNG = "doc/cdac_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# tap, met1 lanes, met3 plates, MIM and the met4 grid; the met2 shield would
# hide the lanes
SHOWN = {"65/44", "68/20", "70/20", "89/44", "71/20"}

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: build the layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)

# hide the other layers
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = f"{props.source_layer}/{props.source_datatype}" in SHOWN
    view.set_layer_properties(node, props)
    node.next()

view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1200, 640)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
