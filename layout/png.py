# Layout picture for the datasheet

import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise RuntimeError("usage: klayout -zz -r layout/png.py -rd gds=FILE.gds -rd png=FILE.png [-rd width=800] [-rd cell=NAME]")
width = int(globals().get("width", 800))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "1")
view.set_config("default-text-size", "0.8")
view.max_hier()

# Show drawn shapes and labels only, since markers and PCell texts would hide the devices
cellview = view.active_cellview()
if globals().get("cell"):
    cellview.set_cell_name(cell)
cell = cellview.cell
shown = {(8, 25), (10, 25), (30, 25)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_datatype == 0 and props.source_layer not in (40, 51, 63) or (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

# Fit the cell with a small margin and keep the picture as wide as asked
box = cell.dbbox()
box = box.enlarged(box.width() * 0.02, box.width() * 0.02)
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
print(f"{png}: {width} x {height} px, {os.path.getsize(png) // 1024} kB")
