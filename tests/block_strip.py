"""DELIBERATE TEST DAMAGE, never part of the product (tests/block_plants.tcl): a copy of a block
GDS with one met1 strip added.

    $PYTHON_EXE tests/block_strip.py IN.gds OUT.gds TOP WIDTH

The strip is drawn on met1 (68/20) in TOP, 0.70 um long and WIDTH um wide, 2 um right of TOP's
bounding box and 1 um above its bottom, where nothing else is. Prints "STRIP met1 WxL at X,Y".
"""
import sys
import klayout.db as db

if len(sys.argv) != 5:
    sys.exit("usage: block_strip.py IN.gds OUT.gds TOP WIDTH")
src, dst, top, width = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
if cell is None:
    sys.exit(f"block_strip: no cell {top} in {src}")
bb = cell.dbbox()
x, y = bb.right + 2.0, bb.bottom + 1.0
cell.shapes(ly.layer(68, 20)).insert(db.DBox(x, y, x + width, y + 0.70))
ly.write(dst)
print(f"STRIP met1 {width:.3f}x0.700 at {x:.2f},{y:.2f} -> {dst}")
