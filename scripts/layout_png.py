# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG [-rd layers=devices]
import os

import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
shown = {(69, 20), (70, 20), (71, 20), (89, 44), (69, 44), (70, 44), (70, 5), (71, 5)}

# a block of transistors also shows its wells, diffusion, poly, local interconnect and metal 1
if globals().get("layers") == "devices":
    shown |= {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (68, 5), (67, 5)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# the routing layers by default, so that the array's grid and wiring stay readable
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
box = view.active_cellview().layout().top_cell().dbbox()
scale = min(900 / box.width(), 820 / box.height())
view.save_image(png, max(300, round(scale * box.width())), max(200, round(scale * box.height())))
