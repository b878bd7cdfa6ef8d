"""Picture of the built macro for the docs: $PYTHON_EXE layout/render.py [GDS] [PNG]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/amitrimref.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/amitrimref_layout.png"
if not os.path.isfile(gds):
    sys.exit(f"{gds} is missing, run 'make layout' first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"), True)
view.max_hier()
view.zoom_fit()

# the picture takes the cell's own proportions, with a small margin
bbox = view.cellview(0).layout().top_cell().dbbox()
frame = bbox.enlarged(0.02 * bbox.width(), 0.02 * bbox.width())
width = 800
height = round(width * frame.height() / frame.width())
view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)
print(f"{png}: {width} x {height}, {os.path.getsize(png) // 1024} kB")
