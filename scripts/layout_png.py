# Draws a GDS into a PNG with the kit's layer colours.
# Run as: klayout -zz -rd gds=FILE -rd png=FILE -r scripts/layout_png.py
import os
import pya

WIDTH = 1400

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
