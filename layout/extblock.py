# EXTBlock over rppd bodies
# Magic writes rppd without EXTBlock (111/0), without which the resistor is no
# device to the kit's decks. The layer is copied from the resistor's own pSD,
# which encloses its poly by 0.18 um, as the kit's cell draws it.

import sys

import klayout.db as db

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)

added = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    bodies = db.Region(cell.shapes(polyres))
    block = db.Region(cell.shapes(psd)).interacting(bodies)
    cell.shapes(extblock).insert(block)
    added += block.count()

layout.write(gds)
print(f"extblock: {added} shapes added to {gds}")
