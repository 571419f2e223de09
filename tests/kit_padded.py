"""A test input, never part of the product: a kit cell copied into a cell wider than it, the way
shared/cases/c-xor-padded builds its copies, so that tests/xor_case.tcl can run the product's
kit-copy check (scripts/xor_vs_kit.py) on a GDS file, end to end.

  $PYTHON_EXE tests/kit_padded.py KITCELL SITES SIDE OUT.gds

From the kit's GDS (under PDK_ROOT): one top cell, named KITCELL_pad (KITCELL itself when SITES
is 0), holding every shape of every layer of KITCELL, flattened, copied unchanged; its boundary
(236/0) the kit cell's made SITES unithd sites (0.46 um each) wider. SIDE right: the shapes at
their place, the empty sites at the right; left: the shapes moved right by the added width, the
empty sites at the left. Prints "KITCELL width W padded P" (um) and the top cell's name.

Bad input gets one line and exit 2 (3: nokit).
"""
import os
import sys

SITE_UM = 0.46
USAGE = "usage: kit_padded.py KITCELL SITES left|right OUT.gds"


def refuse(msg, code=2):
    print(msg, file=sys.stderr)
    sys.exit(code)


def main(argv):
    if len(argv) != 4 or not argv[1].isdigit() or argv[2] not in ("left", "right"):
        refuse(USAGE)
    name, sites, side, out = argv[0], int(argv[1]), argv[2], argv[3]
    root = os.environ.get("PDK_ROOT", "")
    kit_path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    if not root or not os.path.isfile(kit_path):
        refuse(f"nokit: no {kit_path} (PDK_ROOT '{root}')", 3)
    try:
        import klayout.db as db
    except ImportError:
        refuse(f"kit_padded: {sys.executable} has no klayout module")
    kit = db.Layout()
    kit.read(kit_path)
    kc = kit.cell(name)
    if kc is None:
        refuse(f"kit_padded: no kit cell {name}")
    bl = kit.find_layer(236, 0)
    boundary = db.Region(kc.begin_shapes_rec(bl)) if bl is not None else db.Region()
    if boundary.is_empty():
        refuse(f"kit_padded: kit cell {name} has no boundary (236/0)")
    box = boundary.bbox()
    added = int(round(sites * SITE_UM / kit.dbu))
    dx = added if side == "left" else 0
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell(f"{name}_pad" if sites else name)
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        if (info.layer, info.datatype) == (236, 0):
            continue
        shapes = db.Region(kc.begin_shapes_rec(li))
        if not shapes.is_empty():
            top.shapes(ly.layer(info.layer, info.datatype)).insert(shapes.moved(dx, 0))
    # text labels (pins) too: every layer's texts, moved alike
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        texts = db.Texts(kc.begin_shapes_rec(li))
        if not texts.is_empty():
            top.shapes(ly.layer(info.layer, info.datatype)).insert(texts.moved(dx, 0))
    top.shapes(ly.layer(236, 0)).insert(db.Box(box.left, box.bottom, box.right + added, box.top))
    ly.write(out)
    print(f"{name} width {box.width() * kit.dbu:.2f} padded {(box.width() + added) * kit.dbu:.2f}")
    print(top.name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
