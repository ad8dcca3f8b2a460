import os

import pya

gds = globals().get("gds", "build/layout/tl_dmir.gds")
png = globals().get("png", "doc/tl_dmir.png")
width = int(globals().get("width", "1200"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
view.max_hier()

# labels and the PCells' own text would clutter a small image
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = round(width * box.height() / box.width())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {width} x {height} px")
