import os

import pya

GDS = "build/gds/tdc_lines.gds"
PNG = "doc/lines_layout.png"
CAPTION = ("tdc_lines as drawn by layout/tdc_lines.py (make layout), rendered by "
           "klayout -zz -r doc/lines_layout.py. Stop row below, start row above, the start "
           "delay match at the left, idle pairs at both ends.")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
for properties in view.each_layer():
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
view.max_hier()
box = layout.top_cell().dbbox()
view.zoom_box(box.enlarged(0.5, 0.5))
image = view.get_image(2400, int(2400 * (box.height() + 1) / (box.width() + 1)))
image.setText("Description", CAPTION)
image.save(PNG)
print(CAPTION)
