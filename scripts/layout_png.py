# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
import os

import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
shown = {(69, 20), (70, 20), (71, 20), (89, 44), (69, 44), (70, 44), (70, 5), (71, 5)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# only the routing layers, so that the grid and the wiring stay readable
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 820)
