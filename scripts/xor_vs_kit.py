"""Not a kit cell: how much of diff, poly, li1 and met1 of a cell differs from every sky130_fd_sc_hd
cell that fits in it, placed at every site and row offset in the four orientations a row allows;
exit 1 if one differs by less than COPY_SHARE on diff, poly and li1 (a copy, or a kit cell with a
few shapes changed, alone or with other shapes beside it).

A placement: the kit cell's boundary put in the cell's at a whole number of sites (0.46 um) from
its left edge (and flush with its right edge) and of rows (2.72 um) from its bottom (and flush
with its top), in orientation N, FS, FN or S; and, off that grid, wherever one of the kit cell's
diff, poly or li1 shapes (in that orientation) is one of the cell's, which is where a kit cell
held with that shape unchanged sits. It is judged on the part of the cell inside the kit cell's
reach there (the window: the box of its boundary and its shapes, whose rails reach past the
boundary): whatever lies beside it (an empty site, filler, other devices) is not the kit cell's
to explain. A kit cell as large as the cell has one window on the grid, the cell. A kit cell held
off the grid is found only if one of its diff, poly or li1 shapes is unchanged.

The share of a layer: area(window XOR kit) / area(window OR kit), 0 when both are empty. A kit
cell's copy measure is the largest share over diff, poly and li1 in its best placement (the
smallest); the nearest kit cell is the one of the smallest copy measure. met1 is reported, not
judged. Kit cells without a boundary (236/0: the kit's fill and tap cells) are not compared.

  $PYTHON_EXE scripts/xor_vs_kit.py CELL.gds CELLNAME          check one of ours

tests/xor_plants.py shows the check can fail: a kit cell, and damaged copies of it at the limit,
in its own boundary and in larger cells holding it.

Bad input (no kit, no such GDS or cell, a Python without klayout) gets one line and exit 2 (3: nokit).
"""
import os
import sys

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
JUDGED = ("diff", "poly", "li1")
# A copy differs from a kit cell by less than this share of the union area on each of diff, poly
# and li1. Measured with this script on kit cells of one width (2026-12-17), the measure (the
# largest of the three) of: and2_1 with one shape moved 5 nm, at most 0.020 (poly 0.020, li1 0.006, diff 0.005);
# and2_1, nand2_1, dfxtp_1 with every diff grown 20 nm a side 0.08-0.09, every poly 10 nm a side
# 0.11, every li1 20 nm a side 0.15-0.17; kit variants of one cell edited where they differ (kapwr
# power pin, clock polarity) 0 to 0.20 (decap_4 ~ decapkapwr_4 0.063, dlrtn_2 ~ dlrtp_2 0.088,
# dfbbn_1 ~ dfbbp_1 0.099, dlxtn_1 ~ dlxtp_1 0.149, clkinv_1 ~ clkinvkapwr_1 0.198); drive
# siblings and other functions on one placement from 0.17 (o221ai_1 ~ o22a_1; dlrtn_1 ~ dlrtn_2
# 0.201, inv_2 ~ nand2_1 0.254), 326 of the 430 kit cells from 0.3 on; dcvs_and2_1 against its
# nearest kit cell (sdlclkp_1) 0.739 (diff 0.471, poly 0.739, li1 0.586). 0.10 would pass a kit
# cell with its li1 or poly widened or a clock inverted; 0.20 catches those and is 10 x the moved
# shape. With every placement (2026-12-19) our cells' nearest are narrower kit cells in a window:
# dcvs_mux2_1 ~ inv_1 0.490, dcvs_and2_1 ~ buf_1 0.500, dcvs_xor2_1 ~ lpflow_clkbufkapwr_2 0.520
# (against kit cells of their own width: 0.74-0.77), 2.4 x the limit.
COPY_SHARE = 0.20
ORIENT = ("N", "FS", "FN", "S")
# The kit's grid in database units of 1 nm (read_kit refuses a kit of another unit, main a cell of
# another than the kit's): a unithd site and a row.
UM = 0.001
SITE, ROW = 460, 2720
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


def frame_of(layout, cell):
    """The cell's boundary box, from its boundary layer (kit: 236/0, Magic: 235/4); None if it has
    none."""
    for ld in ((236, 0), (235, 4)):
        li = layout.find_layer(*ld)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return None


def regions(layout, cell):
    out = {}
    for name, ld in LAYERS.items():
        li = layout.find_layer(*ld)
        out[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    return out


def orientations(w, h):
    """The placements a row allows (N, FS, FN, S), mapped back into the box (0, 0; w, h)."""
    return [db.Trans(db.Trans.R0, 0, 0), db.Trans(db.Trans.M0, 0, h),
            db.Trans(db.Trans.M90, w, 0), db.Trans(db.Trans.R180, w, h)]


def offsets(room, step):
    """Where a kit cell's edge may sit in a span `room` longer than it: every whole step from the
    near edge, and flush with the far edge (the same when room is whole steps); none if it does
    not fit."""
    if room < 0:
        return []
    return sorted(set(range(0, room + 1, step)) | {room})


def on_grid(frame, kw, kh):
    """The placements of a kit cell kw x kh on the cell's site and row grid: [(orientation, x, y)],
    x and y the offset of the kit cell's boundary from frame's lower left corner, in database
    units."""
    return [(o, x, y) for y in offsets(frame.height() - kh, ROW)
            for x in offsets(frame.width() - kw, SITE) for o in ORIENT]


def shape_index(region):
    """A region's polygons by their shape: {polygon moved to put its box's lower left corner at
    (0, 0): [that corner of each polygon of that shape]}."""
    out = {}
    for p in region.each():
        bb = p.bbox()
        out.setdefault(p.moved(-bb.left, -bb.bottom), []).append((bb.left, bb.bottom))
    return out


def registered(index, frame, kw, kh, theirs):
    """The placements, on the grid or off it, at which one of the kit cell's diff, poly or li1
    shapes (in the orientation's frame) is one of the cell's (index: {layer: shape_index of the
    cell's}): where a kit cell held with any of those shapes unchanged sits, wherever that is.
    [(orientation, x, y)] that fit in frame, each once."""
    out = set()
    for o, t in zip(ORIENT, orientations(kw, kh)):
        for n in JUDGED:
            for q in theirs[n].transformed(t).each():
                bb = q.bbox()
                for left, bottom in index[n].get(q.moved(-bb.left, -bb.bottom), []):
                    x, y = left - frame.left - bb.left, bottom - frame.bottom - bb.bottom
                    if 0 <= x <= frame.width() - kw and 0 <= y <= frame.height() - kh:
                        out.add((o, x, y))
    return sorted(out, key=lambda p: (p[2], p[1], ORIENT.index(p[0])))


def window(regs, frame, kw, kh, reach, placement):
    """The cell's regions inside the kit cell's reach at placement, moved and oriented into the
    kit cell's frame (its boundary (0, 0; kw, kh)), and their areas. reach: the box, in that
    frame, of the kit cell's boundary and its shapes (the rails reach past the boundary)."""
    o, x, y = placement
    t = orientations(kw, kh)[ORIENT.index(o)]
    at = db.Trans(frame.left + x, frame.bottom + y)
    # t maps the kit cell's frame onto itself in orientation o and back (N, FS, FN and S are
    # their own inverses)
    inside = db.Region(reach.transformed(t).transformed(at))
    placed = {n: (r & inside).transformed(at.inverted()).transformed(t) for n, r in regs.items()}
    return placed, {n: r.area() for n, r in placed.items()}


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


def best_placement(per):
    """(measure, placement, shares) of the placement of the smallest measure, the first of equals,
    of per: [(placement, shares)]."""
    return min(((measure(s), p, s) for p, s in per), key=lambda x: x[0])


def nearest_first(rows):
    """rows [(measure, kit cell, placement, shares)] sorted by measure, the smallest first (ties
    by name)."""
    return sorted(rows, key=lambda x: (x[0], x[1]))


def kit_cells(kit, cache):
    """cache, filled once: [(kit cell name, its boundary's size, its reach, regions, areas)] of
    every kit cell that has a boundary, moved to put the boundary's lower left corner at (0, 0);
    its reach is the box of its boundary and its shapes there."""
    if not cache:
        for kc in kit.each_cell():
            box = frame_of(kit, kc)
            if box is None:
                continue
            theirs = {n: r.moved(-box.left, -box.bottom) for n, r in regions(kit, kc).items()}
            reach = db.Box(0, 0, box.width(), box.height())
            for r in theirs.values():
                reach += r.bbox()
            cache.append((kc.name, (box.width(), box.height()), reach, theirs,
                          {n: r.area() for n, r in theirs.items()}))
    return cache


def nearest(regs, frame, kit, cache=None):
    """Every kit cell that fits in the cell's boundary box frame, in its best placement, nearest
    first: [(copy measure, kit cell, placement, shares)]. A kit cell's placements: every site and
    row offset in each orientation (on_grid), then those off the grid where one of its diff, poly
    or li1 shapes is one of the cell's (registered)."""
    cache = [] if cache is None else cache
    index = {n: shape_index(regs[n]) for n in JUDGED}
    cut = {}
    out = []
    for name, (kw, kh), reach, theirs, tareas in kit_cells(kit, cache):
        grid = on_grid(frame, kw, kh)
        if not grid:
            continue
        more = [p for p in registered(index, frame, kw, kh, theirs) if p not in set(grid)]
        per = []
        for p in grid + more:
            key = (kw, kh, reach.left, reach.bottom, reach.right, reach.top, p)
            if key not in cut:
                cut[key] = window(regs, frame, kw, kh, reach, p)
            per.append((p, shares(*cut[key], theirs, tareas)))
        m, p, s = best_placement(per)
        out.append((m, name, p, s))
    return nearest_first(out)


def fmt(s):
    return " ".join(f"{n} {s[n]:.4f}" for n in LAYERS)


def where(p):
    """A placement in words: its orientation, and its offset in um unless at the lower left."""
    o, x, y = p
    at = ", ".join(f"{a} +{v * UM:.3f}" for a, v in (("x", x), ("y", y)) if v)
    return f"{o}{', ' + at if at else ''}"


def judge(near):
    """(the kit cells it is a copy of, text) for the nearest-first list of nearest()."""
    if not near:
        return [], "0 kit cells fit in it: not a copy"
    copies = [n for m, n, _, _ in near if m < COPY_SHARE]
    m, name, p, s = near[0]
    nxt = ", ".join(f"{n} {mm:.3f}" for mm, n, _, _ in near[1:3])
    return copies, (f"{len(near)} kit cells fit in it, nearest {name} ({where(p)}) differs by {fmt(s)}"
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
    """The kit's GDS as a layout (after load_klayout), in database units of UM."""
    kit = db.Layout()
    kit.read(kit_gds())
    if abs(kit.dbu - UM) > 1e-12:
        raise Refused(f"xor_vs_kit: the kit's database unit is {kit.dbu} um, not {UM} (SITE and ROW are in {UM} um)")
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
    frame = frame_of(ly, cell)
    if frame is None:
        raise Refused(f"xor_vs_kit: {name} has no boundary (235/4 or 236/0)")
    copies, text = judge(nearest(regions(ly, cell), frame, kit))
    print(f"XOR {name}: width {frame.width() * UM:.2f} um, {text}")
    return 1 if copies else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Refused as e:
        print(e, file=sys.stderr)
        sys.exit(e.code)
