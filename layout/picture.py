import os

import pya

LAYERS = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44),
          (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (75, 20)}   # wells, diffusion to metal 4, MIM, HVI
WIDTH_PX = 320

# gds and png come from klayout's -rd options (make picture)
view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in LAYERS
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = layout.top_cell().dbbox()
height_px = int(WIDTH_PX * box.height() / box.width())
view.resize(WIDTH_PX, height_px)
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)
