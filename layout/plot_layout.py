# ------------------------------------------------------------------------
# plot_layout.py  generator of doc/jabsar_comparator_layout.png
# ------------------------------------------------------------------------

import os

import pya

gds = globals().get("gds", "build/layout/jabsar_comparator.gds")
png = globals().get("png", "doc/jabsar_comparator_layout.png")
width = int(globals().get("width", "800"))
window = globals().get("window", "")

# layer colours
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
