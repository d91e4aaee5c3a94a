# Layout picture of a cell, for the documentation
#
# klayout -zz -r scripts/plot_layout.py -rd gds=FILE.gds -rd png=FILE.png

import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# draw every level, fitted, on white
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1200)
print(f"wrote {png}")
