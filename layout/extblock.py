# ============================================================================
# extblock.py : add EXTBlock over each rppd in the core's GDS
# ============================================================================
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
# find the resistor: cover each pSD region that holds a PolyRes marker.
# The block goes into the resistor's own cell, so that Magic reading the
# GDS back (the merged extraction) finds the device there too.
import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
count = 0
for cell in layout.each_cell():
    psd = db.Region(cell.shapes(layout.layer(*PSD)))
    marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
    if marker.is_empty():
        continue
    block = psd.interacting(marker).merged()
    if block.is_empty():
        sys.exit(f"{path}: PolyRes without pSD in {cell.name}, no EXTBlock added")
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    count += 1
layout.write(path)
print(f"{path}: EXTBlock in {count} resistor cells")
