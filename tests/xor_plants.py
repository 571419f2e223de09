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

Bad input gets one line and exit 2 (3: nokit), as the product's.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import xor_vs_kit as xk  # noqa: E402

UNDER, OVER = 0.98, 1.02      # the damaged copies' targets, x COPY_SHARE
BISECT_STEPS = 40             # the patch's width: bisected in whole database units, by count
MOVE_UM = 0.005
CASES = ("control", "under", "over", "moved")
USAGE = "usage: xor_plants.py control|under|over|moved KITCELLNAME"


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
    """[(label, damaged regions, expect a copy)] for one case."""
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
            out.append((f"diff, poly, li1 at {UNDER} x (patch widths, um: {how})", regs, True))
        else:
            for over in xk.JUDGED:
                regs = dict(base, **{n: dmg[n]["over" if n == over else "under"][1] for n in xk.JUDGED})
                how = ", ".join(f"{n} {dmg[n]['over' if n == over else 'under'][2] * dbu:.3f}"
                                for n in xk.JUDGED)
                out.append((f"{over} at {OVER} x, the others at {UNDER} x (patch widths, um: {how})",
                            regs, False))
    elif case == "moved":
        d = int(round(MOVE_UM / dbu))
        for n in xk.JUDGED:
            out.append((f"the largest {n} shape moved {MOVE_UM * 1000:.0f} nm",
                        dict(base, **{n: moved(base[n], d)}), True))
    else:
        raise xk.Refused(f"xor_plants: no case '{case}' ({USAGE})")
    return out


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
    size = xk.width_of(kit, kc)
    if size is None:
        raise xk.Refused(f"xor_plants: kit cell {name} has no boundary (236/0)")
    cases = [("as it is", xk.regions(kit, kc), True)] if case == "control" else plants(kit, kc, case)
    cache, bad = {}, 0
    for label, regs, expect in cases:
        near = xk.nearest(regs, size, kit, cache=cache)
        copies, text = xk.judge(near)
        own = next(r[0] for r in near if r[1] == name)
        # a copy of this kit cell (equal to it, for the control), or no copy of any kit cell
        ok = (name in copies and (own == 0.0 or case != "control")) if expect else not copies
        bad += not ok
        must = (f"a copy of {name}" if expect else "not a copy")
        print(f"XOR {case} {name}, {label}: {text}: "
              f"{'as it must be' if ok else 'WRONG, it must be ' + must + ' (the check is blind)'}")
    return 0 if bad == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except xk.Refused as e:
        print(e, file=sys.stderr)
        sys.exit(e.code)
