# Layout pictures for the docs
# Run as: klayout -zz -r layout/png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL.png
# An optional -rd window=x1,y1,x2,y2 (um) shows only that part of a long cell.
import os

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

box = view.active_cellview().cell.dbbox()
if "window" in globals():
    x1, y1, x2, y2 = (float(value) for value in window.split(","))
    box = pya.DBox(x1, y1, x2, y2)
view.zoom_box(box)

# Keep the long side at 800 pixels
scale = 800.0 / max(box.width(), box.height())
view.save_image(png, max(100, int(box.width() * scale)), max(100, int(box.height() * scale)))
print(f"wrote {png}")
