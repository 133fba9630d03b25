# usage: python3 layout/core_box.py GDS, with the klayout module; prints the top cell's width
# and height in um
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: python3 layout/core_box.py GDS")
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"core_box: {sys.argv[1]} has {len(tops)} top cells, not one")
box = tops[0].dbbox()
if box.empty():
    sys.exit(f"core_box: {sys.argv[1]} is empty")
print(f"{box.width():.3f} {box.height():.3f}")
