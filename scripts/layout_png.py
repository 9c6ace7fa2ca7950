# KLayout Python: a PNG of a cell's GDS with the kit's layer colours, for the docs.
# Run: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png [-rd width=1600]
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
width = int(globals().get("width", "1600"))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.bbox()
height = max(200, int(width * bbox.height() / max(bbox.width(), 1)) + 40)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
