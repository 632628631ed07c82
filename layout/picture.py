# Picture of the sense strip for the documents.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py
import os

import pya

GDS = "build/layout/sense_strip.gds"
PNG = os.environ.get("PICTURE", "doc/sense_strip.png")
WIDTH = int(os.environ.get("PICTURE_WIDTH", "800"))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (44, 0),
         (8, 25), (10, 25), (30, 25)}

if not os.path.exists(GDS):
    raise SystemExit(f"picture: {GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LAYERS)
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    iterator.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("no-stipple", "true")  # outlines only, keeps the PNG small
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "0.3")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print(f"picture: {PNG} {WIDTH} x {height}")
