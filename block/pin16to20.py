"""Copy pin shapes (datatype 16) onto the drawing datatype (20) of the same layer, for the
kit KLayout deck, which checks drawing layers only.

    $PYTHON_EXE block/pin16to20.py IN.gds OUT.gds TOP

Prints "PIN16TO20 <shapes copied> <layers>".
"""
import sys
import klayout.db as db

if len(sys.argv) != 4:
    sys.exit("usage: pin16to20.py IN.gds OUT.gds TOP")
src, dst, top = sys.argv[1:4]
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
