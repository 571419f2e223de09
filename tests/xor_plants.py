"""Deliberate test damage, never part of the product: shows that scripts/xor_vs_kit.py (not a kit
cell) can fail. It imports the product's measure and verdict and runs them on a kit cell and on
copies of its layers damaged at the copy limit, in memory; the product and the kit are untouched.

  $PYTHON_EXE tests/xor_plants.py control KITCELLNAME   the kit cell as it is must be found a copy of
                                                        itself, at share 0
  $PYTHON_EXE tests/xor_plants.py CASE KITCELLNAME      the kit cell damaged at the limit;
                                                        exit 0 iff the verdict is the one stated:
      under  diff, poly and li1 each patched to differ by 0.98 x COPY_SHARE  a copy
      over   one of diff, poly, li1 (each in turn) at 1.02 x, the others
             at 0.98 x                                                       not a copy (3 cases)
      moved  the largest shape of diff, poly, li1 (each in turn) moved 5 nm  a copy (3 cases)
      grown  every diff, poly and li1 shape grown 5 nm a side (no shape     a copy
             is the kit's: found on the site grid alone)

Each case is judged in the kit cell's own boundary and in larger cells holding it (FRAMES): empty
sites at either side, mirrored, the upper row of two, off the site grid, beside another kit
cell's shapes. There the check must find it at the measure it has in its own boundary, and find
no copy but of the kit cell put beside it. Off the site grid the check places a kit cell only by
its shapes that are unchanged in the cell: a case with none (grown) must not be found there, the
limit the README states.

Bad input gets one line and exit 2 (3: nokit), as the product's.
"""
import collections
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import xor_vs_kit as xk  # noqa: E402

UNDER, OVER = 0.98, 1.02      # the damaged copies' targets, x COPY_SHARE
BISECT_STEPS = 40             # the patch's width: bisected in whole database units, by count
MOVE_UM = 0.005
GROW_UM = 0.005
CASES = ("control", "under", "over", "moved", "grown")
# Where each case is put: its own boundary, and larger cells holding it (framed). label, empty
# sites at its left and at its right, a shift off the site grid (database units), its row (0: the
# lower, 1: the upper of two), its orientation, the kit cell whose shapes are put at its right.
Where = collections.namedtuple("Where", "label left right shift row orient beside")
FRAMES = (
    Where("its own boundary", 0, 0, 0, 0, "N", None),
    Where("a cell one site wider, the empty site at the right", 0, 1, 0, 0, "N", None),
    Where("a cell one site wider, the empty site at the left", 1, 0, 0, 0, "N", None),
    Where("a cell four sites wider, two empty sites each side, mirrored (FN)", 2, 2, 0, 0, "FN", None),
    Where("the upper row of a cell two rows high, flipped (FS)", 0, 0, 0, 1, "FS", None),
    Where("a cell one site wider, half a site (0.23 um) in, off the site grid", 0, 1, 230, 0, "N", None),
    Where("a cell holding inv_1's shapes at its right", 0, 0, 0, 0, "N", "sky130_fd_sc_hd__inv_1"),
)
USAGE = "usage: xor_plants.py control|under|over|moved|grown KITCELLNAME"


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
        raise xk.Refused("xor_plants: nothing to move")
    rest = db.Region()
    for p in polys[1:]:
        rest.insert(p)
    return (rest + db.Region(polys[0].moved(d, 0))).merged()


def plants(kit, kc, case):
    """[(label, damaged regions, expect a copy, some diff, poly or li1 shape kept as it is)] for one
    case."""
    dbu = kit.dbu
    base = xk.regions(kit, kc)
    if any(base[n].is_empty() for n in xk.JUDGED):
        raise xk.Refused(f"xor_plants: {kc.name} lacks one of {', '.join(xk.JUDGED)}")
    out = []
    if case in ("under", "over"):
        dmg = {}
        for n in xk.JUDGED:
            lo_u = grown(base[n], UNDER * xk.COPY_SHARE)[0]
            hi_o = grown(base[n], OVER * xk.COPY_SHARE)[1]
            dmg[n] = {"under": lo_u, "over": hi_o}
        if case == "under":
            regs = dict(base, **{n: dmg[n]["under"][1] for n in xk.JUDGED})
            how = ", ".join(f"{n} {dmg[n]['under'][2] * dbu:.3f}" for n in xk.JUDGED)
            out.append((f"diff, poly, li1 at {UNDER} x (patch widths, um: {how})", regs, True, True))
        else:
            for over in xk.JUDGED:
                regs = dict(base, **{n: dmg[n]["over" if n == over else "under"][1] for n in xk.JUDGED})
                how = ", ".join(f"{n} {dmg[n]['over' if n == over else 'under'][2] * dbu:.3f}"
                                for n in xk.JUDGED)
                out.append((f"{over} at {OVER} x, the others at {UNDER} x (patch widths, um: {how})",
                            regs, False, True))
    elif case == "moved":
        d = int(round(MOVE_UM / dbu))
        for n in xk.JUDGED:
            out.append((f"the largest {n} shape moved {MOVE_UM * 1000:.0f} nm",
                        dict(base, **{n: moved(base[n], d)}), True, True))
    elif case == "grown":
        d = int(round(GROW_UM / dbu))
        out.append((f"every diff, poly and li1 shape grown {GROW_UM * 1000:.0f} nm a side",
                    dict(base, **{n: base[n].sized(d) for n in xk.JUDGED}), True, False))
    else:
        raise xk.Refused(f"xor_plants: no case '{case}' ({USAGE})")
    return out


def framed(kit, regs, frame, where):
    """The kit cell's regions regs (its boundary box frame) put in a larger cell as where (a
    Where) says: (regions, the larger cell's boundary box)."""
    t = xk.orientations(frame.width(), frame.height())[xk.ORIENT.index(where.orient)]
    dx = where.left * xk.SITE + where.shift
    dy = where.row * xk.ROW
    out = {n: r.moved(-frame.left, -frame.bottom).transformed(t).moved(dx, dy) for n, r in regs.items()}
    width = frame.width() + (where.left + where.right) * xk.SITE
    if where.beside is not None:
        bc = kit.cell(where.beside)
        bf = xk.frame_of(kit, bc) if bc is not None else None
        if bf is None:
            raise xk.Refused(f"xor_plants: no kit cell {where.beside} with a boundary to put beside")
        at = (dx + frame.width() + where.right * xk.SITE - bf.left, dy - bf.bottom)
        out = {n: (r + xk.regions(kit, bc)[n].moved(*at)).merged() for n, r in out.items()}
        width += bf.width()
    return out, db.Box(0, 0, width, frame.height() * (where.row + 1))


def main(argv):
    if len(argv) != 2 or argv[0] not in CASES:
        raise xk.Refused(USAGE)
    case, name = argv
    xk.kit_gds()
    global db
    db = xk.load_klayout()
    kit = xk.read_kit()
    kc = kit.cell(name)
    if kc is None:
        raise xk.Refused(f"xor_plants: no kit cell {name}")
    frame = xk.frame_of(kit, kc)
    if frame is None:
        raise xk.Refused(f"xor_plants: kit cell {name} has no boundary (236/0)")
    cases = [("as it is", xk.regions(kit, kc), True, True)] if case == "control" else plants(kit, kc, case)
    cache, bad = [], 0
    for label, regs, copy, kept in cases:
        alone = None
        for where in FRAMES:
            # off the grid, a kit cell none of whose shapes is the cell's is not placed (the limit)
            expect = copy and (kept or where.shift == 0)
            mine, box = framed(kit, regs, frame, where)
            near = xk.nearest(mine, box, kit, cache=cache)
            copies, text = xk.judge(near)
            own = next((r[0] for r in near if r[1] == name), None)
            alone = own if alone is None else alone
            # a copy of this kit cell (equal to it, for the control); or not, and no copy of any
            # kit cell but the one put beside it
            if own is None:
                ok = False
            elif expect:
                ok = name in copies and (own == 0.0 or case != "control")
            else:
                ok = all(c == where.beside for c in copies)
            must = f"a copy of {name}" if expect else f"a copy of nothing{' but ' + where.beside if where.beside else ''}"
            if own is None:
                must += f", {name} compared"
            # found at its own place (on the grid; off it, by its unchanged shapes), the window
            # holds the damaged kit cell and nothing else: its measure is the one in its own
            # boundary, whatever lies beside
            if ok and expect and own != alone:
                ok, must = False, f"measured {alone:.4f} against {name}, as in its own boundary"
            bad += not ok
            print(f"XOR {case} {name}, {label}, in {where.label}: {name} "
                  f"{'not compared' if own is None else format(own, '.4f')}; {text}: "
                  f"{'as it must be' if ok else 'WRONG, it must be ' + must}")
    return 0 if bad == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except xk.Refused as e:
        print(e, file=sys.stderr)
        sys.exit(e.code)
