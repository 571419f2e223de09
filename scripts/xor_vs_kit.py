"""Not a kit cell: XOR diff, poly, li1 and met1 of a cell against every sky130_fd_sc_hd cell of
the same width, in the four orientations a row allows; exit 1 if any kit cell is equal.

  $PYTHON_EXE scripts/xor_vs_kit.py CELL.gds CELLNAME          check one of ours
  $PYTHON_EXE scripts/xor_vs_kit.py --control KITCELLNAME      a kit cell must be found equal to
                                                               itself (proves the check can fail)

Bad input (no kit, no such GDS or cell, a Python without klayout) gets one line and exit 2 (3: nokit).
"""
import os
import sys

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
USAGE = "usage: xor_vs_kit.py CELL.gds CELLNAME | --control KITCELLNAME"


class Refused(Exception):
    """Bad input: one line, exit code."""
    def __init__(self, msg, code=2):
        super().__init__(msg)
        self.code = code


def kit_gds():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise Refused("nokit: PDK_ROOT is not set", 3)
    path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    if not os.path.isfile(path):
        raise Refused(f"nokit: {path} is missing", 3)
    return path


def width_of(layout, cell):
    """Cell width from its boundary layer (kit: 236/0, Magic: 235/4)."""
    for ld in ((236, 0), (235, 4)):
        li = layout.find_layer(*ld)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox().width(), r.bbox().height()
    return None


def regions(layout, cell):
    out = {}
    for name, ld in LAYERS.items():
        li = layout.find_layer(*ld)
        out[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    return out


def orientations(w, h):
    """The placements a row allows, mapped back into the cell box."""
    return [db.Trans(db.Trans.R0, 0, 0), db.Trans(db.Trans.M0, 0, h),
            db.Trans(db.Trans.M90, w, 0), db.Trans(db.Trans.R180, w, h)]


def equal_kit_cells(ours, size, kit, skip=None):
    w, h = size
    hits, compared = [], 0
    for kc in kit.each_cell():
        if kc.name == skip:
            continue
        ks = width_of(kit, kc)
        if ks is None or ks[0] != w:
            continue
        compared += 1
        theirs = regions(kit, kc)
        for t in orientations(w, h):
            if all((ours[n].transformed(t) ^ theirs[n]).is_empty() for n in LAYERS):
                hits.append((kc.name, str(t)))
                break
    return hits, compared


def main(argv):
    if len(argv) != 2:
        raise Refused(USAGE)
    kitpath = kit_gds()
    if argv[0] != "--control" and not os.path.isfile(argv[0]):
        raise Refused(f"xor_vs_kit: no GDS file {argv[0]}")
    try:
        global db
        import klayout.db as db
    except ImportError:
        raise Refused(f"xor_vs_kit: {sys.executable} has no klayout module (set PYTHON_EXE to a Python that has it)")
    kit = db.Layout()
    kit.read(kitpath)
    if argv[0] == "--control":
        name = argv[1]
        kc = kit.cell(name)
        if kc is None:
            raise Refused(f"xor_vs_kit: no kit cell {name}")
        hits, n = equal_kit_cells(regions(kit, kc), width_of(kit, kc), kit)
        ok = any(h[0] == name for h in hits)
        print(f"XOR control: {name} against {n} kit cells of its width: "
              f"{'found equal to itself' if ok else 'NOT found (the check is blind)'}")
        return 0 if ok else 1
    gds, name = argv
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise Refused(f"xor_vs_kit: {gds} is not a readable GDS ({str(e).splitlines()[0]})")
    cell = ly.cell(name)
    if cell is None:
        raise Refused(f"xor_vs_kit: no cell {name} in {gds}")
    if ly.dbu != kit.dbu:
        raise Refused("xor_vs_kit: database units differ from the kit's")
    size = width_of(ly, cell)
    if size is None:
        raise Refused(f"xor_vs_kit: {name} has no boundary (235/4 or 236/0)")
    hits, n = equal_kit_cells(regions(ly, cell), size, kit)
    print(f"XOR {name}: width {size[0] * ly.dbu:.2f} um, {n} kit cells of that width compared, "
          f"{len(hits)} equal{': ' + ', '.join(h[0] for h in hits) if hits else ''}")
    return 1 if hits else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Refused as e:
        print(e, file=sys.stderr)
        sys.exit(e.code)
