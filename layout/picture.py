# PICTURE OF A DRAWN CELL
# Run as: klayout -zz -r layout/picture.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL.png
import os

import pya

layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.max_hier()

# Wells, implants and markers hide the devices at this scale, so only diffusion,
# poly, the metals and the MIM plate are shown.
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, 1200, 800)
