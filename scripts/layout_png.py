"""Layout pictures of the drawn core for doc/, rendered by KLayout from build/layout."""
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Render each cell 1200 pixels wide, the height following its aspect
for cell in ("squarer", "rect_mirror"):
    gds = os.path.join(root, "build", "layout", cell + ".gds")
    if not os.path.exists(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = 1200
    height = int(width * box.height() / box.width())
    png = os.path.join(root, "doc", f"layout_{cell}.png")
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}")
