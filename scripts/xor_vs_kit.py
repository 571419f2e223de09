"""Not a kit cell: how much of diff, poly, li1 and met1 of a cell differs from every sky130_fd_sc_hd
cell of the same width, in the four orientations a row allows; exit 1 if one differs by less than
COPY_SHARE on diff, poly and li1 (a copy, or a kit cell with a few shapes changed).

The share of a layer: area(ours XOR kit) / area(ours OR kit), 0 when both are empty. A kit cell's
copy measure is the largest share over diff, poly and li1 in its best orientation (the smallest);
the nearest kit cell is the one of the smallest copy measure. met1 is reported, not judged.

  $PYTHON_EXE scripts/xor_vs_kit.py CELL.gds CELLNAME          check one of ours
  $PYTHON_EXE scripts/xor_vs_kit.py --control KITCELLNAME      a kit cell must be found a copy of
                                                               itself (proves the check can fail)
  $PYTHON_EXE scripts/xor_vs_kit.py --plant CASE KITCELLNAME   the kit cell damaged at the limit;
                                                               exit 0 iff the verdict is the one stated:
      under  diff, poly and li1 each patched to differ by 0.98 x COPY_SHARE  a copy
      over   one of diff, poly, li1 (each in turn) at 1.02 x, the others
             at 0.98 x                                                       not a copy (3 cases)
      moved  the largest shape of diff, poly, li1 (each in turn) moved 5 nm  a copy (3 cases)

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
UNDER, OVER = 0.98, 1.02      # the planted cases' targets, x COPY_SHARE
BISECT_STEPS = 40             # the planted patch's width: bisected in whole database units, by count
MOVE_UM = 0.005
ORIENT = ("N", "FS", "FN", "S")
PLANTS = ("under", "over", "moved")
USAGE = ("usage: xor_vs_kit.py CELL.gds CELLNAME | --control KITCELLNAME | "
         "--plant under|over|moved KITCELLNAME")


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
    return max(s[n] for n in JUDGED)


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
        best = min(((measure(s), o, s) for o, s in per), key=lambda x: x[0])
        out.append((best[0], kc.name, best[1], best[2]))
    out.sort(key=lambda x: (x[0], x[1]))
    return out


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


# ---- the planted cases ----------------------------------------------------------------------

def grown(base, target):
    """base (merged) with a patch the height of its box from the box's left edge, the patch's width
    bisected so the share of the damage, area(added) / area(result), is just under target and
    just over it: [(share, region, width) under, (...) over]."""
    bb = base.bbox()
    a0 = base.area()

    def at(width):
        r = (base + db.Region(db.Box(bb.left, bb.bottom, bb.left + width, bb.top))).merged()
        a = r.area()
        return (a - a0) / a, r

    # past the box the patch adds its own height x width: hi is over the target
    lo, hi = 0, bb.width() + int(a0 * target / (1 - target) / bb.height()) + 2
    for _ in range(BISECT_STEPS):
        if hi - lo <= 1:
            break
        mid = (lo + hi) // 2
        if at(mid)[0] < target:
            lo = mid
        else:
            hi = mid
    if hi - lo > 1:
        raise RuntimeError(f"bisection did not converge in {BISECT_STEPS} steps")
    return [(*at(lo), lo), (*at(hi), hi)]


def moved(base, d):
    """base with its largest polygon moved d database units in x."""
    polys = sorted(base.each(), key=lambda p: -p.area())
    if not polys:
        raise Refused("xor_vs_kit: nothing to move")
    rest = db.Region()
    for p in polys[1:]:
        rest.insert(p)
    return (rest + db.Region(polys[0].moved(d, 0))).merged()


def plants(kit, kc, case):
    """[(label, damaged regions, expect a copy)] for one case."""
    dbu = kit.dbu
    base = regions(kit, kc)
    if any(base[n].is_empty() for n in JUDGED):
        raise Refused(f"xor_vs_kit: {kc.name} lacks one of {', '.join(JUDGED)}")
    out = []
    if case in ("under", "over"):
        dmg = {}
        for n in JUDGED:
            lo_u = grown(base[n], UNDER * COPY_SHARE)[0]
            hi_o = grown(base[n], OVER * COPY_SHARE)[1]
            dmg[n] = {"under": lo_u, "over": hi_o}
        if case == "under":
            regs = dict(base, **{n: dmg[n]["under"][1] for n in JUDGED})
            how = ", ".join(f"{n} {dmg[n]['under'][2] * dbu:.3f}" for n in JUDGED)
            out.append((f"diff, poly, li1 at {UNDER} x (patch widths, um: {how})", regs, True))
        else:
            for over in JUDGED:
                regs = dict(base, **{n: dmg[n]["over" if n == over else "under"][1] for n in JUDGED})
                how = ", ".join(f"{n} {dmg[n]['over' if n == over else 'under'][2] * dbu:.3f}"
                                for n in JUDGED)
                out.append((f"{over} at {OVER} x, the others at {UNDER} x (patch widths, um: {how})",
                            regs, False))
    elif case == "moved":
        d = int(round(MOVE_UM / dbu))
        for n in JUDGED:
            out.append((f"the largest {n} shape moved {MOVE_UM * 1000:.0f} nm",
                        dict(base, **{n: moved(base[n], d)}), True))
    else:
        raise Refused(f"xor_vs_kit: no plant case '{case}' ({USAGE})")
    return out


def main(argv):
    if not argv or (argv[0] == "--plant" and len(argv) != 3) or (argv[0] != "--plant" and len(argv) != 2):
        raise Refused(USAGE)
    kitpath = kit_gds()
    if not argv[0].startswith("--") and not os.path.isfile(argv[0]):
        raise Refused(f"xor_vs_kit: no GDS file {argv[0]}")
    if argv[0].startswith("--") and argv[0] not in ("--control", "--plant"):
        raise Refused(USAGE)
    if argv[0] == "--plant" and argv[1] not in PLANTS:
        raise Refused(f"xor_vs_kit: no plant case '{argv[1]}' ({USAGE})")
    try:
        global db
        import klayout.db as db
    except ImportError:
        raise Refused(f"xor_vs_kit: {sys.executable} has no klayout module (set PYTHON_EXE to a Python that has it)")
    kit = db.Layout()
    kit.read(kitpath)
    if argv[0] in ("--control", "--plant"):
        name = argv[-1]
        kc = kit.cell(name)
        if kc is None:
            raise Refused(f"xor_vs_kit: no kit cell {name}")
        size = width_of(kit, kc)
        if size is None:
            raise Refused(f"xor_vs_kit: kit cell {name} has no boundary (236/0)")
        if argv[0] == "--control":
            cases = [("as it is", regions(kit, kc), True)]
        else:
            cases = plants(kit, kc, argv[1])
        cache, bad = {}, 0
        for label, regs, expect in cases:
            near = nearest(regs, size, kit, cache=cache)
            copies, text = judge(near)
            own = next(r[0] for r in near if r[1] == name)
            # a copy of this kit cell (equal to it, for the control), or no copy of any kit cell
            ok = (name in copies and (own == 0.0 or argv[0] != "--control")) if expect else not copies
            bad += not ok
            must = (f"a copy of {name}" if expect else "not a copy")
            print(f"XOR {argv[0][2:]} {' '.join(argv[1:])}, {label}: {text}: "
                  f"{'as it must be' if ok else 'WRONG, it must be ' + must + ' (the check is blind)'}")
        return 0 if bad == 0 else 1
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
    copies, text = judge(nearest(regions(ly, cell), size, kit))
    print(f"XOR {name}: width {size[0] * ly.dbu:.2f} um, {text}")
    return 1 if copies else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Refused as e:
        print(e, file=sys.stderr)
        sys.exit(e.code)
