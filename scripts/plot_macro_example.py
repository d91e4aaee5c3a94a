# Floorplan picture of the example chip
#
# klayout -zz -r scripts/plot_macro_example.py -rd def_file=build/macro-example/dac_example.def
#   -rd lef=build/lef/dac10_3ch.lef -rd png=doc/macro_example.png

import os
import pya

library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
print(f"plot_macro_example: reading {def_file} with {lef}")

# read the DEF, drawing the block from its abstract
options = pya.LoadLayoutOptions()
options.lefdef_config.lef_files = [os.path.join(library, "techlef/sky130_fd_sc_hd__nom.tlef"), os.path.abspath(lef)]
options.lefdef_config.read_lef_with_def = False
options.lefdef_config.macro_resolution_mode = 1
layout = pya.Layout()
layout.read(def_file, options)
top = layout.top_cell()
die = top.bbox()

# The pins are 0.14 um wide on a die of several hundred um, so mark each with a square that
# shows at the picture's scale, in red for the IO pins and in the metal's colour for the block.
mark = max(die.width(), die.height()) // 150
io_marks = layout.layer(pya.LayerInfo(200, 0, "IO pins"))
pins = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if not info.name.endswith(".PIN"):
        continue
    block_marks = layout.layer(pya.LayerInfo(info.layer, 100, info.name.replace(".PIN", " marks")))
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        centre = shapes.shape().bbox().transformed(shapes.trans()).center()
        square = pya.Box(centre.x - mark // 2, centre.y - mark // 2, centre.x + mark // 2, centre.y + mark // 2)
        if shapes.cell_index() == top.cell_index():
            top.shapes(io_marks).insert(square)
            pins += 1
        else:
            top.shapes(block_marks).insert(square)
        shapes.next()

# name the block in its middle
names = layout.layer(pya.LayerInfo(210, 0, "names"))
block = next(top.each_inst())
label = pya.Text(f"{block.cell.name} ({str(block.trans).split()[0].upper()})", pya.Trans(block.bbox().center()))
label.halign = pya.HAlign.HAlignCenter
label.valign = pya.VAlign.VAlignCenter
top.shapes(names).insert(label)
print(f"plot_macro_example: {pins} IO pins, block {block.cell.name} at {block.trans}")

# colour the die, the block and the pins
view = pya.LayoutView()
view.show_layout(layout, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "3")
view.set_config("default-text-size", str(die.width() * layout.dbu / 40))
view.clear_layers()
styles = {
    "OUTLINE": ("#000000", 1),
    "met1.OBS": ("#c8c8c8", 0),
    "met2 marks": ("#1f5fd0", 0),
    "met3 marks": ("#1a9641", 0),
    "met4 marks": ("#8e44ad", 0),
    "IO pins": ("#d7301f", 0),
    "names": ("#000000", 1),
}
for index in layout.layer_indexes():
    info = layout.get_info(index)
    name = info.name
    if name not in styles:
        continue
    colour, pattern = styles[name]
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = props.frame_color = int(colour[1:], 16)
    props.dither_pattern = pattern
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1200)
print(f"plot_macro_example: wrote {png}")
