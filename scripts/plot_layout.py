# Picture of the drawn integrator
#
# Run inside KLayout: klayout -zz -r scripts/plot_layout.py -rd gds=IN.gds -rd png=OUT.png
import os

import pya

gds = globals().get("gds", "build/layout/lpf_integrator.gds")
png = globals().get("png", "doc/layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the layout with the kit's colours, every level of the hierarchy shown
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the marker and implant layers, which cover the devices
hidden = {(64, 18), (93, 44), (94, 20), (95, 20), (125, 44), (125, 20), (81, 60), (86, 20), (66, 13), (75, 20), (235, 4)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

# size the picture to the cell's outline
box = view.active_cellview().cell.dbbox()
width = 1400
height = int(width * box.height() / box.width()) + 40
view.zoom_fit()
view.save_image(png, width, height)
print("wrote %s" % png)
