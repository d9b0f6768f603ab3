# ============================================================================
# extblock.py : add EXTBlock over each rppd in the core's GDS
# ============================================================================
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
# find the resistor: cover each pSD region that holds a PolyRes marker.
import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
block = psd.interacting(marker).merged()
if block.is_empty() and not marker.is_empty():
    sys.exit(f"{path}: PolyRes without pSD, no EXTBlock added")
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {block.count()} resistors")
