# Layout picture of a cell, for the documentation
#
# klayout -zz -r scripts/plot_layout.py -rd gds=FILE.gds -rd png=FILE.png [-rd hide=70/20,71/20] [-rd depth=0]

import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
hidden = set(globals().get("hide", "").split(",")) - {""}

# draw every level, fitted, on white
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# draw the placed cells as outlines only below the depth asked for, as a floorplan
if "depth" in globals():
    view.max_hier_levels = int(depth)
    view.set_config("cell-box-text-font", "0")
else:
    view.max_hier()

# hide the layers asked for, such as the MIM plates over the transistors
for props in view.each_layer():
    if f"{props.source_layer}/{props.source_datatype}" in hidden:
        props.visible = False
view.zoom_fit()
view.save_image(png, 1200, 1200)
print(f"wrote {png}")
