# Layout snapshot for the docs
# Run as: klayout -b -rd gds=FILE -rd png=FILE -rd lyp=FILE -r layout/snapshot.py

import pya

# Turn the slice a quarter so that the tall cell makes a wide picture
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
turned = layout.create_cell("snapshot")
turned.insert(pya.CellInstArray(top.cell_index(), pya.Trans(pya.Trans.R270)))
turned_path = png + ".gds"
layout.write(turned_path)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(turned_path, True)
view.active_cellview().cell_name = "snapshot"
if globals().get("lyp"):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# Keep the image small: about 10 pixels per micron
box = view.active_cellview().cell.dbbox()
scale = float(globals().get("zoom") or 10.0)
width = int(box.width() * scale) + 20
height = int(box.height() * scale) + 20
view.save_image(png, width, height)

import os
os.remove(turned_path)
print(f"snapshot {png}: {width} x {height} px")
