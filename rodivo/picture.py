# klayout -zz -r rodivo/picture.py -rd gds=FILE -rd cell=NAME -rd out=PNG [-rd width=PX -rd height=PX]
import os

import pya

layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
layout = view.cellview(index).layout()
top = layout.cell(cell)
view.select_cell(top.cell_index(), index)
view.max_hier()
view.zoom_box(top.dbbox().enlarged(0.3, 0.3))
width = int(globals().get("width", 900))
height = int(globals().get("height", 1100))
view.save_image(out, width, height)
