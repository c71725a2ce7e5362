# Layout picture
import os
import sys

import klayout.lay as lay

cell = sys.argv[1] if len(sys.argv) > 1 else "eritrip_biasref"
root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = os.path.join(root, "build", "layout", cell + ".gds")
png = os.path.join(root, "doc", cell + ".png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the layout with the kit's layer colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# scale the picture to at most 1000 pixels on its long side
box = view.active_cellview().layout().top_cell().dbbox()
long_side = 1000
if box.width() >= box.height():
    width, height = long_side, max(1, round(long_side * box.height() / box.width()))
else:
    width, height = max(1, round(long_side * box.width() / box.height())), long_side
view.zoom_box(box)
view.save_image(png, width, height)
print(f"wrote {png}, {width} by {height} pixels")
