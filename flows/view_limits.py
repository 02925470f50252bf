#!/usr/bin/env python3
"""The limits of three view gates, probed with planted copies just past and
just inside each (KLayout Python: run with $PYTHON_EXE).

  view_limits.py clkbuf  --out DIR [--lib LIB]
      flows/clkbuf_balance.py, limit CLKBUF_LIMIT (|rise - fall| over the larger)
      at every point of CLKBUF's delay and transition tables. At the middle
      point of the tables, the rise value is set so that the mismatch is
      1.01 x the limit, rise above fall and rise below fall, in the delay and
      in the transition pair (4 copies: each must fail naming that point
      alone), and 0.99 x the limit (2 copies, each with both pairs at that
      point planted on opposite sides: each must pass).
  view_limits.py antenna --out DIR [--lef LEF] [--gds GDS]
      flows/lef_antenna.py, limit ANTENNA_TOL um^2 between the LEF and the gate or
      diffusion area recomputed from the GDS. NAND3_PHS1.A2's
      ANTENNAGATEAREA and INV_1.Y's ANTENNADIFFAREA set to the GDS area
      plus and minus 1.2 x TOL (4 copies: each must fail naming that pin
      and statement alone) and plus or minus 0.8 x TOL (2 copies, both pins
      each, on opposite sides: each must pass).
  view_limits.py pins    --out DIR [--lef LEF] [--gds GDS]
      flows/lef_vs_gds.py: a pin rect must lie on its labelled Metal1 (no
      tolerance: the GDS grid is the resolution), SIZE within SIZE_TOL of
      the prBoundary. For each edge (left, bottom, right, top), the rect of
      NAND3_PHS1.CLK whose edge reaches furthest on the pin's Metal1 has
      that edge moved out as far as the Metal1 reaches (just inside: 4
      copies, each must pass) and one database unit further (just past: 4
      copies, each must fail naming that pin alone);
      XOR3_PHD1's SIZE width and height each 1.2 x SIZE_TOL above and
      below the prBoundary (4 copies: each must fail naming XOR3_PHD1 alone)
      and 0.8 x SIZE_TOL above and below (4 copies: each must pass).

The limits are this file's own statement of those the documentation gives
(CLKBUF_LIMIT, ANTENNA_TOL, SIZE_TOL), not read from the gates.
Each copy is the whole library file with one or two numbers changed; its
first line says it is a deliberate test bug. The other cells and pins are
untouched, so a just-past copy fails on one item while the rest pass.
The gate must first pass the intact files (a control). Prints one line
per case and a verdict. Exit 0 every case as expected, 1 a case not as
expected (each named), 2 an input missing or unreadable or the control
failing (no verdict)."""
import argparse
import os
import re
import subprocess
import sys

import klayout.db as kdb

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import clkbuf_balance  # noqa: E402
import lef_antenna  # noqa: E402
import lefgds  # noqa: E402

ROOT = os.path.dirname(HERE)
LIB = os.path.join(ROOT, "build", "branchsense_typ_1p20V_25C.lib")
LEF = os.path.join(ROOT, "build", "branchsense.lef")
GDS = os.path.join(ROOT, "build", "branchsense.gds")
# The limits as the documentation states them (docs/checks.md, the
# README's checks), typed here apart from each gate's own constant so that
# a gate whose constant or comparison drifts from them fails its cases.
CLKBUF_LIMIT = 0.10   # CLKBUF rise/fall within 10 % of the larger, delay and transition
ANTENNA_TOL = 1e-4    # um^2: LEF antenna area against the GDS recomputation
SIZE_TOL = 1e-6       # um: LEF SIZE against the prBoundary
PAST, INSIDE = 1.01, 0.99       # x the clock buffer's balance limit
PAST_T, INSIDE_T = 1.2, 0.8     # x the antenna and SIZE tolerances


class NoVerdict(Exception):
    pass


def run(cmd):
    r = subprocess.run(cmd, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def control(cmd, what):
    """The gate on the intact input must pass before any copy is judged."""
    rc, out = run(cmd)
    if rc != 0:
        tail = out.strip().splitlines()[-1:] or ["no output"]
        raise NoVerdict(f"the gate fails the intact {what} (exit {rc}: {tail[0][:200]})")
    print(f"ok   control: the intact {what} passes")


def judge(name, want_fail, rc, out, named):
    """A case's line: as expected or not. want_fail: exit 1 with exactly one
    item line, matching `named`; else exit 0."""
    if want_fail:
        items = [ln for ln in out.splitlines() if named[0](ln)]
        ok = rc == 1 and len(items) == 1 and re.search(named[1], items[0]) is not None
        why = f"exit {rc}, {len(items)} item(s) named: {'; '.join(items)[:300]}"
    else:
        ok, why = rc == 0, f"exit {rc}" + ("" if rc == 0 else ": " + out.strip().splitlines()[-1][:300])
    print(f"{'ok  ' if ok else 'NOT '} {name}: {'must fail' if want_fail else 'must pass'}; {why}")
    return ok


# ---------------------------------------------------------------- clkbuf
def values_span(text, cell, kind):
    """(start, end) of the values of CELL's first KIND table, located as
    clkbuf_balance.tables locates it."""
    c0 = text.find(f"  cell ({cell}) {{")
    if c0 < 0:
        raise NoVerdict(f"no cell {cell}")
    i = text.find(f"{kind} (delay_template)", c0)
    if i < 0:
        raise NoVerdict(f"{cell}: no {kind} table")
    v0 = text.index("values (", i) + len("values (")
    return v0, text.index(");", v0)


def set_point(text, cell, kind, i, j, value):
    v0, v1 = values_span(text, cell, kind)
    rows = re.findall(r'"([^"]+)"', text[v0:v1])
    cols = [c.strip() for c in rows[i].split(",")]
    cols[j] = f"{value:.9g}"
    new = text[v0:v1].replace(f'"{rows[i]}"', '"' + ", ".join(cols) + '"', 1)
    return text[:v0] + new + text[v1:]


def clkbuf(a):
    gate = [sys.executable, os.path.join(HERE, "clkbuf_balance.py")]
    control(gate + [a.lib, "CLKBUF"], "Liberty")
    try:
        text = open(a.lib).read()
        t = clkbuf_balance.tables(text, "CLKBUF")
    except (OSError, ValueError) as e:
        raise NoVerdict(str(e))
    i, j = len(t["cell_rise"]) // 2, len(t["cell_rise"][0]) // 2
    lim = CLKBUF_LIMIT

    def rise_for(b, m, above):
        f = t[b][i][j]
        return f / (1 - m) if above else f * (1 - m)

    def copy(name, plants):
        txt, why = text, []
        for a_, b, m, above in plants:
            txt = set_point(txt, "CLKBUF", a_, i, j, rise_for(b, m, above))
            why.append(f"{a_} row {i} column {j} {m * 100:.2f} % {'above' if above else 'below'} {b}")
        path = os.path.join(a.out, f"clkbuf_{name}.lib")
        with open(path, "w") as f:
            f.write(f"/* DELIBERATE TEST BUG (flows/view_limits.py): CLKBUF {'; '.join(why)} */\n" + txt)
        return path

    ok = True
    for a_, b in clkbuf_balance.PAIRS:
        for above in (True, False):
            name = f"{a_}_{'above' if above else 'below'}_past"
            rc, out = run(gate + [copy(name, [(a_, b, lim * PAST, above)]), "CLKBUF"])
            ok &= judge(f"clkbuf {a_} {lim * PAST * 100:.2f} % {'above' if above else 'below'} {b}", True, rc, out,
                        (lambda ln: ln.endswith(" FAIL"), rf"^CLKBUF {a_}/{b} row {i} column {j}: "))
    (d, dp), (tr, tp) = clkbuf_balance.PAIRS
    for k, (up1, up2) in enumerate(((True, False), (False, True))):
        rc, out = run(gate + [copy(f"inside{k}", [(d, dp, lim * INSIDE, up1), (tr, tp, lim * INSIDE, up2)]), "CLKBUF"])
        ok &= judge(f"clkbuf {d} and {tr} {lim * INSIDE * 100:.2f} % ({'above' if up1 else 'below'}, "
                    f"{'above' if up2 else 'below'})", False, rc, out, None)
    return ok


# ---------------------------------------------------------------- LEF
def lef_lines(path):
    try:
        return open(path).read().split("\n")
    except OSError as e:
        raise NoVerdict(str(e))


def pin_lines(lines, macro, pin):
    """Indexes of the lines inside MACRO's PIN block."""
    out, in_macro, in_pin = [], False, False
    for n, line in enumerate(lines):
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1:2] == [macro]
        if in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        elif in_pin:
            out.append(n)
    if not out:
        raise NoVerdict(f"no pin {macro}.{pin} in the LEF")
    return out


def write_lef(path, lines, why):
    with open(path, "w") as f:
        f.write(f"# DELIBERATE TEST BUG (flows/view_limits.py): {why}\n" + "\n".join(lines))
    return path


def load_gds(path):
    if not os.path.isfile(path):
        raise NoVerdict(f"no file {path}")
    ly = kdb.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise NoVerdict(f"{path}: {e}")
    return ly


def antenna(a):
    gate = [sys.executable, os.path.join(HERE, "lef_antenna.py")]
    control(gate + [a.lef, a.gds], "LEF and GDS")
    lines, ly = lef_lines(a.lef), load_gds(a.gds)
    tol = ANTENNA_TOL
    plants = [("NAND3_PHS1", "A2", "ANTENNAGATEAREA", 0), ("INV_1", "Y", "ANTENNADIFFAREA", 1)]
    base = {}
    for macro, pin, stmt, k in plants:
        cell = ly.cell(macro)
        got = lef_antenna.measure(ly, cell) if cell else {}
        if not got.get(pin):
            raise NoVerdict(f"{macro}.{pin}: no labelled net in the GDS")
        idx = [n for n in pin_lines(lines, macro, pin) if lines[n].split()[:1] == [stmt]]
        if len(idx) != 1:
            raise NoVerdict(f"{macro}.{pin}: {len(idx)} {stmt} statements in the LEF")
        base[macro] = (idx[0], got[pin][k])

    def copy(name, sets):
        new, why = list(lines), []
        for (macro, pin, stmt, _), delta in sets:
            n, area = base[macro]
            t = new[n].split()
            new[n] = new[n].replace(f"{stmt} {t[1]} ", f"{stmt} {area + delta:.7f} ", 1)
            why.append(f"{macro}.{pin} {stmt} {delta:+.2e} um2 from the GDS area {area:.6f}")
        return write_lef(os.path.join(a.out, f"antenna_{name}.lef"), new, "; ".join(why))

    ok = True
    for p in plants:
        for sign in (1, -1):
            d = sign * PAST_T * tol
            rc, out = run(gate + [copy(f"{p[0]}_{p[1]}_{'above' if sign > 0 else 'below'}", [(p, d)]), a.gds])
            ok &= judge(f"antenna {p[0]}.{p[1]} {p[2]} {d:+.2e} um2", True, rc, out,
                        (lambda ln: re.match(r"^\w+\.\w+: ", ln) is not None, rf"^{p[0]}\.{p[1]}: {p[2]} "))
    for k, sign in enumerate((1, -1)):
        d = INSIDE_T * tol
        rc, out = run(gate + [copy(f"inside{k}", [(plants[0], sign * d), (plants[1], -sign * d)]), a.gds])
        ok &= judge(f"antenna {plants[0][0]}.{plants[0][1]} {sign * d:+.1e}, {plants[1][0]}.{plants[1][1]} "
                    f"{-sign * d:+.1e} um2", False, rc, out, None)
    return ok


def reach(net, box, side, limit):
    """How many database units BOX's SIDE edge can move out with the box
    still on NET (binary search up to limit)."""
    def grown(k):
        b = kdb.Box(box.left - k * (side == "left"), box.bottom - k * (side == "bottom"),
                    box.right + k * (side == "right"), box.top + k * (side == "top"))
        return (kdb.Region(b) - net).is_empty()
    if not grown(0):
        raise NoVerdict(f"the intact rect {box} is not on its net")
    lo, hi = 0, limit
    while lo < hi:
        mid = (lo + hi + 1) // 2
        lo, hi = (mid, hi) if grown(mid) else (lo, mid - 1)
    return lo


def pins(a):
    gate = [sys.executable, os.path.join(HERE, "lef_vs_gds.py")]
    control(gate + [a.lef, a.gds], "LEF and GDS")
    lines, ly = lef_lines(a.lef), load_gds(a.gds)
    dbu = ly.dbu
    macro, pin = "NAND3_PHS1", "CLK"
    cell = ly.cell(macro)
    if cell is None:
        raise NoVerdict(f"no cell {macro} in the GDS")
    labels = lefgds.labels(ly, cell)
    if pin not in labels:
        raise NoVerdict(f"{macro}: no Metal1 label {pin}")
    q = labels[pin]
    metal = kdb.Region(cell.begin_shapes_rec(ly.layer(*lefgds.M1))).merged()
    net = metal.interacting(kdb.Region(kdb.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1)))
    rects = [k for k in pin_lines(lines, macro, pin) if lines[k].split()[:1] == ["RECT"]]
    span = cell.bbox().width() + cell.bbox().height()
    ok = True
    for side in ("left", "bottom", "right", "top"):
        # the pin's rect whose SIDE edge reaches furthest on the Metal1 (the first of equals)
        best = None
        for n in rects:
            box = kdb.Box(*(round(float(v) / dbu) for v in lines[n].split()[1:5]))
            k = reach(net, box, side, span)
            if best is None or k > best[0]:
                best = (k, n, box)
        k, n, box = best
        for extra, fail in ((0, False), (1, True)):
            m = k + extra
            b = [box.left - m * (side == "left"), box.bottom - m * (side == "bottom"),
                 box.right + m * (side == "right"), box.top + m * (side == "top")]
            new = list(lines)
            new[n] = re.sub(r"RECT [^;]*;", "RECT " + " ".join(f"{v * dbu:.3f}" for v in b) + " ;", new[n])
            path = write_lef(os.path.join(a.out, f"pin_{side}_{'past' if fail else 'inside'}.lef"), new,
                             f"{macro}.{pin} RECT {lines[n].split()[1:5]} {side} edge moved out {m} dbu "
                             f"({'one past' if fail else 'as far as'} its Metal1)")
            rc, out = run(gate + [path, a.gds])
            ok &= judge(f"pins {macro}.{pin} rect {' '.join(lines[n].split()[1:5])} {side} edge out {m} dbu "
                        f"({k} reach the Metal1)", fail, rc, out,
                        (lambda ln: re.match(r"^\w+(\.\w+)?: ", ln) is not None, rf"^{macro}\.{pin}: LEF rect "))
    smacro = "XOR3_PHD1"
    s = [k for k in range(len(lines)) if lines[k].split()[:1] == ["SIZE"] and k > lines.index(f"MACRO {smacro}")][0]
    w, h = float(lines[s].split()[1]), float(lines[s].split()[3])
    tol = SIZE_TOL
    cases = [(f"width {sg * f:+.1f} x SIZE_TOL", w + sg * f * tol, h, f > 1) for f in (PAST_T, INSIDE_T) for sg in (1, -1)]
    cases += [(f"height {sg * f:+.1f} x SIZE_TOL", w, h + sg * f * tol, f > 1) for f in (PAST_T, INSIDE_T) for sg in (1, -1)]
    for k, (what, w2, h2, fail) in enumerate(cases):
        new = list(lines)
        new[s] = re.sub(r"SIZE [^;]*;", f"SIZE {w2:.7f} BY {h2:.7f} ;", new[s])
        path = write_lef(os.path.join(a.out, f"size_{k}.lef"), new, f"{smacro} SIZE {what}")
        rc, out = run(gate + [path, a.gds])
        ok &= judge(f"pins {smacro} SIZE {what}", fail, rc, out,
                    (lambda ln: re.match(r"^\w+(\.\w+)?: ", ln) is not None, rf"^{smacro}: LEF SIZE "))
    return ok


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gate", choices=("clkbuf", "antenna", "pins"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--lib", default=LIB)
    ap.add_argument("--lef", default=LEF)
    ap.add_argument("--gds", default=GDS)
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    try:
        ok = {"clkbuf": clkbuf, "antenna": antenna, "pins": pins}[a.gate](a)
    except (NoVerdict, lefgds.LefError) as e:
        print(f"view_limits: {a.gate}: {e} (no verdict)")
        return 2
    print(f"view_limits {a.gate}: {'every case as expected' if ok else 'a case NOT as expected'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
