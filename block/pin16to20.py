"""Copy pin shapes (datatype 16) onto the drawing datatype (20) of the same layer, for the
kit KLayout deck, which checks drawing layers only.

    $PYTHON_EXE block/pin16to20.py IN.gds OUT.gds TOP [PAST.gds INSIDE.gds]

Prints "PIN16TO20 <shapes copied> <layers>". With PAST.gds and INSIDE.gds it also writes two
copies with one planted met1 strip 0.70 um long, 2 um right of TOP's bounding box (where
nothing else is): 0.135 um wide in PAST (5 nm under met1.1, min width 0.14; its area 0.0945
um2 clears met1.6, 0.083), 0.140 um wide in INSIDE. A caller shows that the deck reports the
first and not the second on this very layout.
"""
import sys
import klayout.db as db

src, dst, top = sys.argv[1:4]
controls = sys.argv[4:6]
if len(sys.argv) not in (4, 6):
    sys.exit("usage: pin16to20.py IN.gds OUT.gds TOP [PAST.gds INSIDE.gds]")
ly = db.Layout()
ly.read(src)
cell = ly.cell(top)
if cell is None:
    sys.exit(f"pin16to20: no cell {top} in {src}")
copied, layers = 0, []
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 16:
        continue
    target = ly.layer(info.layer, 20)
    n = 0
    for c in ly.each_cell():
        shapes = c.shapes(li)
        for s in shapes.each():
            if s.is_text():
                continue
            c.shapes(target).insert(s)
            n += 1
    if n:
        layers.append(f"{info.layer}/16:{n}")
        copied += n
ly.write(dst)
print(f"PIN16TO20 {copied} {' '.join(layers)}")
if controls:
    bb = cell.dbbox()
    m1 = ly.layer(68, 20)
    x, y = bb.right + 2.0, bb.bottom + 1.0
    for path, w in zip(controls, (0.135, 0.140)):
        strip = cell.shapes(m1).insert(db.DBox(x, y, x + w, y + 0.70))
        ly.write(path)
        cell.shapes(m1).erase(strip)
        print(f"CONTROL met1 {w:.3f}x0.700 at {x:.2f},{y:.2f} -> {path}")
