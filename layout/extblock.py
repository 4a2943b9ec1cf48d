# Magic writes rppd without EXTBlock (111/0); the kit's decks need it over both heads,
# over the whole pSD of the resistor
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    heads = db.Region(cell.shapes(psd))
    cell.shapes(extblock).insert(heads)
layout.write(path)
