"""Copy pin shapes (datatype 16) onto the drawing datatype (20) of the same layer, for the
kit KLayout deck, which checks drawing layers only.

    $PYTHON_EXE block/pin16to20.py IN.gds OUT.gds TOP [CONTROL.gds]

Prints "PIN16TO20 <shapes copied> <layers>". With CONTROL.gds it also writes a copy with one
planted 0.10 x 0.10 um met1 square (met1 min width is 0.14) near the lower left corner of TOP,
so a caller can show that the deck reports something on this very layout.
"""
import sys
import klayout.db as db

src, dst, top = sys.argv[1:4]
control = sys.argv[4] if len(sys.argv) > 4 else None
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
if control:
    bb = cell.dbbox()
    m1 = ly.layer(68, 20)
    x, y = bb.left + 1.0, bb.bottom + 1.0
    cell.shapes(m1).insert(db.DBox(x, y, x + 0.10, y + 0.10))
    ly.write(control)
    print(f"CONTROL met1 0.10x0.10 at {x:.2f},{y:.2f}")
