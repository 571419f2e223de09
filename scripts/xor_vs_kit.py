"""Not a kit cell: how much of diff, poly, li1 and met1 of a cell differs from every sky130_fd_sc_hd
cell of the same width, in the four orientations a row allows; exit 1 if one differs by less than
COPY_SHARE on diff, poly and li1 (a copy, or a kit cell with a few shapes changed).

The share of a layer: area(ours XOR kit) / area(ours OR kit), 0 when both are empty. A kit cell's
copy measure is the largest share over diff, poly and li1 in its best orientation (the smallest);
the nearest kit cell is the one of the smallest copy measure. met1 is reported, not judged.

  $PYTHON_EXE scripts/xor_vs_kit.py CELL.gds CELLNAME          check one of ours

tests/xor_plants.py shows the check can fail: a kit cell, and damaged copies of it at the limit.

Bad input (no kit, no such GDS or cell, a Python without klayout) gets one line and exit 2 (3: nokit).
"""
import os
import sys

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
JUDGED = ("diff", "poly", "li1")
# A copy differs from a kit cell of its width by less than this share of the union area on each
# of diff, poly and li1. Measured with this script (2026-12-17), the measure (the largest of the
# three) of: and2_1 with one shape moved 5 nm, at most 0.020 (poly 0.020, li1 0.006, diff 0.005);
# and2_1, nand2_1, dfxtp_1 with every diff grown 20 nm a side 0.08-0.09, every poly 10 nm a side
# 0.11, every li1 20 nm a side 0.15-0.17; kit variants of one cell edited where they differ (kapwr
# power pin, clock polarity) 0 to 0.20 (decap_4 ~ decapkapwr_4 0.063, dlrtn_2 ~ dlrtp_2 0.088,
# dfbbn_1 ~ dfbbp_1 0.099, dlxtn_1 ~ dlxtp_1 0.149, clkinv_1 ~ clkinvkapwr_1 0.198); drive
# siblings and other functions on one placement from 0.17 (o221ai_1 ~ o22a_1; dlrtn_1 ~ dlrtn_2
# 0.201, inv_2 ~ nand2_1 0.254), 326 of the 430 kit cells from 0.3 on; dcvs_and2_1 against its
# nearest kit cell (sdlclkp_1) 0.739 (diff 0.471, poly 0.739, li1 0.586). 0.10 would pass a kit
# cell with its li1 or poly widened or a clock inverted; 0.20 catches those, is 10 x the moved
# shape, and 3.7 x under our cell.
COPY_SHARE = 0.20
ORIENT = ("N", "FS", "FN", "S")
USAGE = "usage: xor_vs_kit.py CELL.gds CELLNAME"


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
    """Cell width and height from its boundary layer (kit: 236/0, Magic: 235/4)."""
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
    """The placements a row allows (N, FS, FN, S), mapped back into the cell box."""
    return [db.Trans(db.Trans.R0, 0, 0), db.Trans(db.Trans.M0, 0, h),
            db.Trans(db.Trans.M90, w, 0), db.Trans(db.Trans.R180, w, h)]


def shares(a, area_a, b, area_b):
    """Per layer: area(a XOR b) / area(a OR b), from one AND (a, b merged)."""
    out = {}
    for n in LAYERS:
        i = (a[n] & b[n]).area()
        u = area_a[n] + area_b[n] - i
        out[n] = (u - i) / u if u else 0.0
    return out


def measure(s):
    """A copy measure: the largest share over the judged layers."""
    return max(s[n] for n in JUDGED)


def best_orientation(per):
    """(measure, orientation, shares) of the orientation of the smallest measure, the first of
    equals, of per: [(orientation, shares)]."""
    return min(((measure(s), o, s) for o, s in per), key=lambda x: x[0])


def nearest_first(rows):
    """rows [(measure, kit cell, orientation, shares)] sorted by measure, the smallest first (ties
    by name)."""
    return sorted(rows, key=lambda x: (x[0], x[1]))


def nearest(regs, size, kit, cache=None):
    """Every kit cell of the same width, in its best orientation, nearest first:
    [(copy measure, kit cell, orientation, shares)]."""
    w, h = size
    areas = {n: r.area() for n, r in regs.items()}
    placed = [(o, {n: r.transformed(t) for n, r in regs.items()}) for o, t in zip(ORIENT, orientations(w, h))]
    # for one w: kit cell -> its regions and areas, None if not of width w
    cache = {} if cache is None else cache
    out = []
    for kc in kit.each_cell():
        if kc.name not in cache:
            ks = width_of(kit, kc)
            cache[kc.name] = None
            if ks is not None and ks[0] == w:
                theirs = regions(kit, kc)
                cache[kc.name] = (theirs, {n: r.area() for n, r in theirs.items()})
        if cache[kc.name] is None:
            continue
        theirs, tareas = cache[kc.name]
        per = [(o, shares(p, areas, theirs, tareas)) for o, p in placed]
        best = best_orientation(per)
        out.append((best[0], kc.name, best[1], best[2]))
    return nearest_first(out)


def fmt(s):
    return " ".join(f"{n} {s[n]:.4f}" for n in LAYERS)


def judge(near):
    """(the kit cells it is a copy of, text) for the nearest-first list of nearest()."""
    if not near:
        return [], "0 kit cells of that width: not a copy"
    copies = [n for m, n, _, _ in near if m < COPY_SHARE]
    m, name, o, s = near[0]
    nxt = ", ".join(f"{n} {mm:.3f}" for mm, n, _, _ in near[1:3])
    return copies, (f"{len(near)} kit cells of that width, nearest {name} ({o}) differs by {fmt(s)}"
                    f"{'; next ' + nxt if nxt else ''}: "
                    f"{'A COPY of ' + ', '.join(copies) if copies else 'not a copy'} "
                    f"(a copy differs by under {COPY_SHARE} on diff, poly and li1)")


def load_klayout():
    """klayout.db as this module's db (a test importing the module calls it too)."""
    global db
    try:
        import klayout.db as db
    except ImportError:
        raise Refused(f"xor_vs_kit: {sys.executable} has no klayout module (set PYTHON_EXE to a Python that has it)")
    return db


def read_kit():
    """The kit's GDS as a layout (after load_klayout)."""
    kit = db.Layout()
    kit.read(kit_gds())
    return kit


def main(argv):
    if len(argv) != 2 or argv[0].startswith("--"):
        raise Refused(USAGE)
    kit_gds()
    gds, name = argv
    if not os.path.isfile(gds):
        raise Refused(f"xor_vs_kit: no GDS file {gds}")
    load_klayout()
    kit = read_kit()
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
    copies, text = judge(nearest(regions(ly, cell), size, kit))
    print(f"XOR {name}: width {size[0] * ly.dbu:.2f} um, {text}")
    return 1 if copies else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Refused as e:
        print(e, file=sys.stderr)
        sys.exit(e.code)
