# A small picture of one cell's layout, for the documents.
# klayout -zz -r layout/png.py -rd gds=FILE -rd png=FILE [-rd width=800]
import os
import pya

width = int(globals().get("width", "800"))
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1, 1)
view.zoom_box(box)
height = max(100, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px")
