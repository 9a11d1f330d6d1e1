# ------------------------------------------------------------
# vga_core_png.py  PNG picture of a GDS with the kit's colours
# ------------------------------------------------------------
# Run by klayout -zz -rd gds=IN -rd png=OUT [-rd width=PIXELS] [-rd box=X1,Y1,X2,Y2]
import os

import pya

gds     = globals().get("gds",   "build/layout/vga_core.gds")
png     = globals().get("png",   "doc/vga_core_layout.png")
width   = int(globals().get("width", "1600"))
box     = globals().get("box",   "")
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ---- view ------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# ---- picture ---------------------------------------------------------------------------
cell = view.active_cellview().cell
area = cell.dbbox()
if box:
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    area = pya.DBox(x1, y1, x2, y2)
view.zoom_box(area.enlarged(1, 1))
height = max(200, int(width * area.height() / max(area.width(), 1e-3)))
view.save_image(png, width, min(height, 4 * width))
