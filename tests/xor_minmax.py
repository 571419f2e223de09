"""The picks of scripts/xor_vs_kit.py (not a kit cell) the right way round, without the kit:

  $PYTHON_EXE tests/xor_minmax.py

Its verdict rests on three picks: a kit cell's copy measure is the largest share over diff, poly
and li1 (measure); of a kit cell's placements (orientation and offset) the one of the smallest
measure (best_placement);
the kit cells nearest first (nearest_first). Each is fed unequal rows in the order written and
reversed and must give the greatest (least) both times. The check must bite: each is run again on a
copy of the script's text with that pick reversed (the patch below, a deliberate test bug in a copy
compiled here, the file untouched) and on a copy without the function; both must fail.
Prints one line per case and "STEP minmax xor_vs_kit PASS|FAIL ..."; exit 1 on FAIL.
"""
import os
import sys

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "xor_vs_kit.py")


def share(d, p, li):
    return {"diff": d, "poly": p, "li1": li, "met1": 0.9}


# (name, function, (old, new) the reversed copy's patch, rows, want, call)
PICKS = (
    ("measure: the largest share over the judged layers", "measure",
     ("return max(s[n] for n in JUDGED)", "return min(s[n] for n in JUDGED)"),
     [("diff", 0.30), ("poly", 0.70), ("li1", 0.6999993)], 0.70,
     lambda m, rows: m.measure({**dict(rows), "met1": 0.99})),
    ("best_placement: the placement of the smallest measure", "best_placement",
     ("return min(((measure(s), p, s)", "return max(((measure(s), p, s)"),
     [(("N", 0, 0), share(0.4, 0.5, 0.3)), (("FS", 460, 0), share(0.1, 0.2, 0.15)),
      (("FS", 920, 0), share(0.1, 0.2000002, 0.15)), (("FN", 0, 2720), share(0.6, 0.2, 0.2)),
      (("S", 230, 0), share(0.3, 0.3, 0.3))],
     ("FS", 460, 0), lambda m, rows: m.best_placement(rows)[1]),
    ("nearest_first: the kit cell of the smallest measure first", "nearest_first",
     ("key=lambda x: (x[0], x[1]))", "key=lambda x: (x[0], x[1]), reverse=True)"),
     [(0.74, "sdlclkp_1", ("N", 0, 0), {}), (0.31, "and2_1", ("FS", 460, 0), {}), (0.52, "nand2_1", ("N", 0, 0), {})],
     "and2_1", lambda m, rows: m.nearest_first(rows)[0][1]),
)


def module(text):
    """The script's text compiled as a module namespace (the klayout import is in a function)."""
    ns = {"__name__": "xor_vs_kit_copy"}
    exec(compile(text, SCRIPT + " (copy)", "exec"), ns)
    return type("M", (), {k: staticmethod(v) if callable(v) else v for k, v in ns.items() if not k.startswith("__")})


def failures(m, pick):
    name, fn, _, rows, want, call = pick
    fails = []
    for order, rs in (("as written", list(rows)), ("reversed", list(reversed(rows)))):
        try:
            got = call(m, rs)
        except Exception as e:  # a pick that cannot run fails
            fails.append(f"{order}: cannot run: {type(e).__name__}: {e}")
            continue
        if got != want:
            fails.append(f"{order}: gave {got!r}, must be {want!r}")
    return fails


def without(text, fn):
    """The text with function fn renamed away (its callers then find no such name)."""
    head = f"def {fn}("
    if text.count(head) != 1:
        raise ValueError(f"def {fn} found {text.count(head)} times")
    return text.replace(head, f"def _deleted_{fn}(")


def main():
    with open(SCRIPT) as f:
        text = f.read()
    ok, lines = True, []

    def expect(what, want_fail, fails):
        nonlocal ok
        failed = bool(fails)
        good = failed == want_fail
        ok = ok and good
        for f in fails:
            lines.append(f"  {what}: {f}")
        lines.append(f"  {'ok   ' if good else 'WRONG'} {what}: {'fails' if failed else 'passes'}, must {'fail' if want_fail else 'pass'}")

    clean = module(text)
    for pick in PICKS:
        name, fn, (old, new) = pick[0], pick[1], pick[2]
        expect(f"{name}, as written", False, failures(clean, pick))
        for what, copy in ((f"reversed ('{old}' -> '{new}')", lambda: text.replace(old, new) if text.count(old) == 1 else None),
                           (f"without {fn}", lambda: without(text, fn))):
            try:
                t = copy()
                if t is None:
                    raise ValueError(f"the patch finds '{old}' {text.count(old)} times, not once")
                fails = failures(module(t), pick)
            except Exception as e:
                lines.append(f"  {name}, {what}: copy not made: {e}")
                expect(f"{name}, {what} (copy not made)", True, [])
                continue
            expect(f"{name}, {what}", True, fails)
    print("\n".join(lines), file=sys.stderr)
    verdict = "PASS" if ok else "FAIL"
    print(f"STEP minmax xor_vs_kit {verdict} {len(PICKS)} picks fed unequal rows both ways"
          f"{'; each reversed, and each without its function, fails' if ok else ': ' + '; '.join(l.strip() for l in lines if 'WRONG' in l)}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
