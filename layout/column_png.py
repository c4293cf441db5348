# Blarik column layout picture

import os

import pya

GDS = os.environ.get("COLUMN_GDS", "build/layout/column.gds")
PNG = os.environ.get("COLUMN_PNG", "doc/column_layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# lay the column on its side, bottom (write driver) at the left
source = pya.Layout()
source.read(GDS)
column = source.cell("column")
column.transform(pya.Trans(pya.Trans.R270))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(source, False)
view.load_layer_props(LYP)
view.max_hier()

# show the layers that carry the design, hide markers and pins
shown = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)}
item = view.begin_layers()
while not item.at_end():
    props = item.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(item, props)
    item.next()

print(f"column_png.py: drawing {GDS} into {PNG}")
view.zoom_fit()
view.save_image(PNG, 2400, 180)
print(f"column_png.py: wrote {PNG}, {os.path.getsize(PNG)} bytes")
