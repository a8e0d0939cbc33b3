import os

import pya

# gds and png come from klayout -rd
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
width = 400
view.save_image(png, width, round(width * box.height() / box.width()))
