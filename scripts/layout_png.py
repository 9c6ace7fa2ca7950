# KLayout Python: a PNG of a cell's GDS with the kit's layer colours, for the docs.
# Run: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png
#      [-rd width=1600] [-rd window=x0,y0,x1,y1 (um, a part of the cell)]
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
width = int(globals().get("width", "1600"))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
cell_box = view.active_cellview().cell.dbbox()
if "window" in globals():
    x0, y0, x1, y1 = (float(v) for v in window.split(","))
    box = pya.DBox(x0, y0, x1, y1)
else:
    box = cell_box
height = max(120, int(width * box.height() / max(box.width(), 1e-3)))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.width()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
