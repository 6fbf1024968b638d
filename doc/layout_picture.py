# picture of the five drawn blocks, placed side by side for viewing (the top level is not drawn)
# usage: $PYTHON_EXE doc/layout_picture.py build/layout doc/core_layout.png

import sys
import klayout.db as db
import klayout.lay as lay

folder, picture = sys.argv[1], sys.argv[2]
blocks = ["trim_dac", "ramp_mirror", "reset_switch", "ramp_cap", "comparator"]

core = db.Layout()
top = core.create_cell("drawn_core")
gap = 10.0
x = 0.0
for name in blocks:
    part = db.Layout()
    part.read(f"{folder}/{name}.gds")
    source = part.cell(name)
    if source is None:
        sys.exit(f"layout_picture: {folder}/{name}.gds has no cell {name}")
    target = core.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    shift = db.DVector(x - box.left, -box.bottom)
    x += box.width() + gap
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(shift)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(core)
view.cellview(index).cell_name = "drawn_core"
view.add_missing_layers()

# drawing layers: diffusion, poly, li, met1 to met4, capm and nwell
shown = {(65, 20): "#2e8b57", (66, 20): "#d62728", (67, 20): "#9467bd", (68, 20): "#1f77b4",
         (69, 20): "#ff7f0e", (70, 20): "#17becf", (71, 20): "#8c564b", (89, 44): "#bcbd22",
         (64, 20): "#7f7f7f", (65, 44): "#2ca02c"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    if key in shown:
        node.fill_color = int(shown[key][1:], 16)
        node.frame_color = int(shown[key][1:], 16)
        node.dither_pattern = 5
        node.visible = True
    else:
        node.visible = False
    view.set_layer_properties(iterator, node)
    iterator.next()

view.max_hier()
view.zoom_fit()
view.save_image(picture, 1200, 420)
