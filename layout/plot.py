import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
shown = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "li1": (67, 20),
         "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "capm": (89, 44), "met4": (71, 20)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
wanted = set(shown.values())
layout = view.cellview(0).layout()
for props in view.each_layer():
    info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in wanted
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 420)
