# Makes the layout picture of a drawn cell for the README (doc/*_layout.png), by KLayout's LayoutView
# with the kit's layer colours:
#   klayout -zz -r layout/png.py -rd gds=build/layout/gm.gds -rd png=doc/gm_layout.png [-rd width=600]
import os

import pya

gds = globals().get("gds", "build/layout/gm.gds")
png = globals().get("png", "doc/gm_layout.png")
width = int(globals().get("width", "600"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(png, width, round(width * box.height() / box.width()))
print(f"wrote {png}")
