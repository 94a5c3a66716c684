import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# only the top cell's port labels, not those inside the subcells
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            cell.shapes(index).clear(db.Shapes.STexts)

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("apply-text-trans", "false")
view.set_config("text-color", "#000000")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

box = top.dbbox()
width = 1000
view.save_image(png, width, round(width * box.height() / box.width()))
