# jj_array layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(os.environ.get("PNG_WIDTH", "1600"))
window = os.environ.get("PNG_WINDOW")

# layout with the kit's colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# whole cell, or PNG_WINDOW in um
if window:
    box = db.DBox(*(float(v) for v in window.split(",")))
else:
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print(f"png: wrote {png} ({width} x {height})")
