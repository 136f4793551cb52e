# ============================================================================
# plot.py  PNG of a layout for the README and the datasheet
# ============================================================================
# Run as: klayout -zz -r layout/plot.py -rd gds=FILE -rd lyp=FILE -rd png=FILE

import pya

WIDTH_PX = 600

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.cellview(0).cell.dbbox()
view.zoom_box(box)
height_px = int(WIDTH_PX * box.height() / box.width())
view.save_image(png, WIDTH_PX, height_px)
print(f"{png}: {WIDTH_PX} x {height_px} px")
