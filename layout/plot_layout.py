import os

import pya

block = os.environ.get("LAYOUT_BLOCK", "ota_core")
folder = os.environ.get("LAYOUT_OUT", "build/layout")
image = os.environ.get("LAYOUT_PNG", f"doc/{block}_layout.png")
shown = os.environ.get("LAYOUT_LEAVES", "ota_amp boost_n boost_p ota_switches").split()

# the leaves side by side, 10 um apart
layout = pya.Layout()
core = layout.create_cell(block)
x = 0
for name in shown:
    source = pya.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.bbox()
    core.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + 10000
path = os.path.join(folder, f"{block}_plot.gds")
layout.write(path)

# markers and text layers stay hidden
view = pya.LayoutView()
view.load_layout(path, False)
technology = os.environ.get("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
view.load_layer_props(os.path.join(technology, "tech", "sg13g2.lyp"))
hidden = {(44, 0), (51, 0), (63, 0), (40, 0), (32, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype not in (0, 25):
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
width = int(os.environ.get("LAYOUT_WIDTH", "1200"))
bounds = core.bbox()
view.save_image(image, width, int(width * bounds.height() / bounds.width()) + 40)
