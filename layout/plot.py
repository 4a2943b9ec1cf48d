# doc/layout.png: lattice and subtractor side by side, all layers
import os
import sys
import klayout.db as db
import klayout.lay as lay

lattice_gds, subtractor_gds, png = (os.path.abspath(path) for path in sys.argv[1:4])
layout = db.Layout()
layout.read(lattice_gds)
layout.read(subtractor_gds)
lattice = layout.cell("lattice")
subtractor = layout.cell("subtractor")
top = layout.create_cell("residue_path")
top.insert(db.DCellInstArray(lattice.cell_index(), db.DTrans(0, 0)))
shift = lattice.dbbox().right - subtractor.dbbox().left + 20.0
top.insert(db.DCellInstArray(subtractor.cell_index(), db.DTrans(shift, lattice.dbbox().bottom - subtractor.dbbox().bottom)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.select_cell(top.cell_index(), 0)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 800)
