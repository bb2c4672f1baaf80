# Picture of build/layout/integ1.gds for doc/integ1_layout.png (klayout -zz -r scripts/plot_layout.py)
import os

import pya

GDS = os.environ.get("INTEG1_GDS", "build/layout/integ1.gds")
PNG = os.environ.get("INTEG1_PNG", "doc/integ1_layout.png")
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Fill patterns make the picture noisy and large, so every layer is drawn as an outline
# with a light fill, and the marker and text layers are hidden.
hidden = {(63, 0), (51, 0), (40, 0), (32, 0), (14, 0), (129, 0)}
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown and key not in hidden
    props.dither_pattern = 1
    props.transparent = True
    view.set_layer_properties(iterator, props)
    iterator.next()

view.zoom_fit()
view.save_image(PNG, 900, 780)
print(f"wrote {PNG}")
