# png.py -- a PNG picture of a GDS with the kit's layer colours, for the documentation.
#
#   klayout -zz -r layout/png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png \
#           [-rd width=900] [-rd window=x0,y0,x1,y1]
#
# Draws every layer of the kit's KLayout layer properties (sg13g2.lyp) at its own colour, the
# whole top cell (or the window, in um) fitted into WIDTH pixels, on white.
import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("png.py: give -rd gds=FILE -rd png=FILE")
width = int(globals().get("width", "900"))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cell = view.active_cellview().cell
box = cell.dbbox()
window = globals().get("window")
if window:
    box = pya.DBox(*[float(v) for v in window.split(",")])
view.zoom_box(box.enlarged(1.0, 1.0))
height = max(100, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"png.py: {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
