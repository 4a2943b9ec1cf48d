# doc/layout.png: the drawn cells side by side, all layers
import os
import sys
import klayout.db as db
import klayout.lay as lay

*gds_paths, png = (os.path.abspath(path) for path in sys.argv[1:])
layout = db.Layout()
for path in gds_paths:
    layout.read(path)
top = layout.create_cell("residue_path")
shift = 0.0
for path in gds_paths:
    cell = layout.cell(os.path.splitext(os.path.basename(path))[0])
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift - box.left, -box.bottom)))
    shift += box.width() + 20.0

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.select_cell(top.cell_index(), 0)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 800)
