# Picture of the routed calibration logic for doc/logic_layout.png (klayout -zz -r scripts/plot_logic.py)
import os

import pya

GDS = os.environ.get("LOGIC_GDS", "build/flow/results/ihp-sg13g2/yards_cal/base/6_final.gds")
PNG = os.environ.get("LOGIC_PNG", "doc/logic_layout.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Only the metals are drawn, as outlines with a light fill, so that the routing and
# the power ring on the two top metals stay readable over the cells.
shown = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    props.dither_pattern = 1
    props.transparent = True
    view.set_layer_properties(iterator, props)
    iterator.next()

view.zoom_fit()
view.save_image(PNG, 800, 830)
print(f"wrote {PNG}")
