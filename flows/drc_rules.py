"""Kit DRC at and just past its rules, on planted copies of a built cell
(KLayout Python: run with $PYTHON_EXE).

Usage: drc_rules.py --gds GDS --top TOP --out DIR CASE...
  CASE 'at': one copy of TOP with every planted structure of the table below
  exactly at its rule; the kit DRC (flows/drc.sh) must find no marker.
  CASE RULE (a name of the table, e.g. M1.a, V1.a+): the same copy with that
  one structure one layout grid step past its rule; flows/drc.sh must exit 1
  and name that rule alone, and every marker of its report must lie at the
  planted structure (within the rule's value of it).
Exit 0: every case as expected; 1: a case not as expected; 2: no verdict (a
structure not found, a structure not measured at its number after planting,
no report).

The copy is TOP flattened; each structure edits the cell's own shapes
(a straight edge of a merged shape moved, a contact or via resized, a Metal1
island reshaped) except Gat.a, an isolated GatPoly line added 2 um right of
the cell: in NAND3_DOM every GatPoly stretch outside Activ between a gate
and a contact pad is shorter than Gat.b (a narrowed part of one is a notch
Gat.b flags), a narrowed gate is also Gat.a1, and an end cap narrowed by a
grid step (ran once) was flagged Gat.a, Gat.c and Act.c, the last two at the
step it leaves on the Activ edge. Cnt.a is planted under its size only: the kit's maximal
deck takes every Cont larger than 0.16 um square as a ContBar (CntB.a and
CntB.a1 flag a 0.165 um square contact beside Cnt.a), and no contact of
the tapped NAND3_DOM has a grid step of room on two adjacent sides (its Metal1 endcap
or its space to the next contact is at its rule); Via1 (V1.a) is planted on
both sides of its size. Rule values come from the kit's JSON (flows/damage.py
rules(), the table the generator reads); the grid step is the JSON's grid
in the layout's database units. After planting, each structure is measured
again on the copy (KLayout region checks at the value and one database unit
beyond it): a structure not at its number is no verdict. Each written copy
carries the GDS library name DELIBERATE_TEST_BUG and a .txt beside it that
says what was planted."""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.db as kdb

from damage import rules

HERE = os.path.dirname(os.path.abspath(__file__))
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
     "Via1": (19, 0), "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0)}


class NoVerdict(Exception):
    pass


class Ctx:
    """The flattened copy: original merged regions (searched) and working
    regions (edited); dbu integers throughout."""

    def __init__(self, gds, top):
        self.ly = kdb.Layout()
        self.ly.read(gds)
        self.top = self.ly.cell(top)
        if self.top is None:
            raise NoVerdict(f"no cell {top} in {gds}")
        self.top.flatten(-1, True)
        self.r = rules()
        self.dbu = self.ly.dbu
        self.g = self.um(self.r["grid"])
        self.orig = {n: kdb.Region(self.top.shapes(self.ly.layer(*ld))).merged() for n, ld in L.items()}
        self.work = {n: r.dup() for n, r in self.orig.items()}
        self.bbox = self.top.bbox()
        self.taken = []  # the spots of the structures planted so far

    def free(self, box):
        """True when box keeps 0.1 um from every structure planted so far."""
        m = self.um(0.1)
        return not any(box.enlarged(m, m).overlaps(t) for t in self.taken)

    def um(self, v):
        d = round(v / self.dbu)
        if abs(d * self.dbu - v) > 1e-9:
            raise NoVerdict(f"{v} um is not a whole number of database units ({self.dbu} um)")
        return d

    def write(self, path, note):
        for n, ld in L.items():
            if n == "Metal1.pin":
                continue
            li = self.ly.layer(*ld)
            self.top.shapes(li).clear()
            self.top.shapes(li).insert(self.work[n])
        pin = self.ly.layer(*L["Metal1.pin"])
        pins = (self.work["Metal1.pin"] & self.work["Metal1"])
        if not (self.work["Metal1.pin"] - self.work["Metal1"]).is_empty():
            self.top.shapes(pin).clear()
            self.top.shapes(pin).insert(pins)
        opt = kdb.SaveLayoutOptions()
        opt.gds2_libname = "DELIBERATE_TEST_BUG"
        self.ly.write(path, opt)
        with open(path[:-4] + ".txt", "w") as f:
            f.write(f"DELIBERATE TEST BUG (flows/drc_rules.py): a planted copy of {self.top.name} for the kit DRC\n{note}\n")


def um(ctx, d):
    return f"{d * ctx.dbu:.3f}"


def full_edge(poly, e):
    """The straight edge of `poly` (vertex to vertex) that holds edge `e`."""
    for pe in poly.each_edge():
        if pe.is_parallel(e) and pe.contains(e.p1) and pe.contains(e.p2):
            return pe
    raise NoVerdict(f"no polygon edge holds {e}")


def inward(poly, e):
    """Unit normal (dx, dy) of axis-parallel edge e pointing into poly."""
    mx, my = (e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2
    for nx, ny in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if (nx == 0) == (e.dx() == 0):
            continue  # normal must be across the edge
        if poly.inside(kdb.Point(mx + nx, my + ny)):
            return nx, ny
    raise NoVerdict(f"edge {e} is not axis-parallel")


def strip(e, n, d):
    """Box between edge e and its copy d dbu along normal n."""
    p = [e.p1, e.p2, kdb.Point(e.p1.x + n[0] * d, e.p1.y + n[1] * d), kdb.Point(e.p2.x + n[0] * d, e.p2.y + n[1] * d)]
    return kdb.Box(min(q.x for q in p), min(q.y for q in p), max(q.x for q in p), max(q.y for q in p))


def move_edge(ctx, layer, poly, e, d):
    """Move edge e of poly (a full edge) d dbu inward (d > 0) or outward."""
    n = inward(poly, e)
    if d > 0:
        ctx.work[layer] -= kdb.Region(strip(e, n, d))
        return strip(e, n, d)
    if d < 0:
        b = strip(e, (-n[0], -n[1]), -d)
        ctx.work[layer] += kdb.Region(b)
        ctx.work[layer].merge()
        return b
    return strip(e, n, 1)


def exact(ctx, spot, check, target, what):
    """"" when the edge-pair check `check(d)` (on the whole working layer)
    finds nothing at `spot` below target and something below target + 1 dbu:
    the structure measures exactly target; else why not."""
    near = kdb.Region(spot.enlarged(1, 1))

    def hits(d):
        return [ep for ep in check(d).each() if kdb.Region(ep.bbox().enlarged(0, 0)).overlapping(near).count()
                or near.bbox().contains(ep.bbox().center())]
    if not hits(target) and hits(target + 1):
        return ""
    return f"{what} at the spot is not {um(ctx, target)} um"


def polys(region):
    return sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))


def ekey(e):
    return (min(e.p1.x, e.p2.x), min(e.p1.y, e.p2.y), max(e.p1.x, e.p2.x), max(e.p1.y, e.p2.y))


# ---- the structures -------------------------------------------------------
# Each plant(ctx, past) edits ctx.work and returns (spot box, words, check):
# check(ctx, past) measures the structure again on the working regions and
# returns "" when it is at its number (past: one grid step past), else why not.

def width_plant(layer, key, exclude):
    """Widest-fitting straight wire stretch: an edge of at least 1 um whose
    polygon has the same width w >= rule all along it, no shape of the
    `exclude` layers within the stretch; the edge moved in to the rule."""
    def plant(ctx, past):
        v = ctx.um(ctx.r[key])
        cands = []
        for poly in polys(ctx.orig[layer]):
            for e in poly.each_edge():
                if e.length() < ctx.um(1.0) or (e.dx() != 0 and e.dy() != 0):
                    continue
                n = inward(poly, e)
                w = 1
                while poly.inside(kdb.Point((e.p1.x + e.p2.x) // 2 + n[0] * w, (e.p1.y + e.p2.y) // 2 + n[1] * w)):
                    w += 1
                w -= 1  # the last point inside is on the far edge
                band = strip(e, n, w)
                beyond = strip(e.moved(n[0] * w, n[1] * w), n, 1)
                if w < v or not (kdb.Region(band) - kdb.Region(poly)).is_empty() \
                        or not (kdb.Region(beyond) & kdb.Region(poly)).is_empty():
                    continue
                if any(not ctx.orig[x].interacting(kdb.Region(band)).is_empty() for x in exclude) or not ctx.free(band):
                    continue
                cands.append((w, -e.length(), ekey(e), poly, e, n))
        if not cands:
            raise NoVerdict(f"{key}: no {layer} stretch of constant width >= {ctx.r[key]} um, 1 um long, free of {exclude}")
        w, _, _, poly, e, n = min(cands, key=lambda c: c[:3])
        target = v - (ctx.g if past else 0)
        move_edge(ctx, layer, poly, e, w - target)
        spot = strip(e.moved(n[0] * (w - target), n[1] * (w - target)), n, target)

        def check(ctx, past):
            return exact(ctx, spot, lambda d: ctx.work[layer].width_check(d), target, f"{layer} width")
        return spot, f"{layer} wire stretch {um(ctx, e.length())} um long, width {um(ctx, w)} -> {um(ctx, target)} um", check
    return plant


def poly_line_plant(key, area_key):
    """Gat.a: an isolated GatPoly line 2 um right of the cell, at least 1 um
    long and of at least Gat.e's area."""
    def plant(ctx, past):
        v = ctx.um(ctx.r[key])
        target = v - (ctx.g if past else 0)
        length = max(ctx.um(1.0), (round(ctx.r[area_key] / ctx.r[key] / ctx.dbu) // ctx.g + 2) * ctx.g)
        x0 = (ctx.bbox.right // ctx.g) * ctx.g + ctx.um(2.0)
        y0 = ((ctx.bbox.center().y - length // 2) // ctx.g) * ctx.g
        spot = kdb.Box(x0, y0, x0 + target, y0 + length)
        ctx.work["GatPoly"] += kdb.Region(spot)

        def check(ctx, past):
            r = ctx.work["GatPoly"] & kdb.Region(spot.enlarged(ctx.um(1.0), ctx.um(1.0)))
            return "" if r.count() == 1 and r.bbox() == spot else "the GatPoly test line is not alone at its box"
        return spot, f"isolated GatPoly line {um(ctx, target)} x {um(ctx, length)} um, 2 um right of the cell", check
    return plant


def space_plant(layer, key, min_run_key, only_on=None):
    """Closest pair of facing edges of two shapes (projection, run >=
    min_run): shape A's facing edge brought to the rule from B by a bump over
    the common run (a whole-edge move where the edges face in full)."""
    def plant(ctx, past):
        v = ctx.um(ctx.r[key])
        reg = ctx.orig[layer]
        if only_on is not None:
            reg = reg.inside(ctx.orig[only_on])
        cands = []
        plist = polys(reg)
        for i, a in enumerate(plist):
            others = kdb.Region()
            for j, b in enumerate(plist):
                if j != i:
                    others.insert(b)
            for ep in kdb.Region(a).separation_check(others, ctx.um(1.0), False, kdb.Metrics.Projection).each():
                d = ep.distance()
                f, s = ep.first, ep.second
                if f.dx() == 0:
                    lo, hi = max(min(f.p1.y, f.p2.y), min(s.p1.y, s.p2.y)), min(max(f.p1.y, f.p2.y), max(s.p1.y, s.p2.y))
                else:
                    lo, hi = max(min(f.p1.x, f.p2.x), min(s.p1.x, s.p2.x)), min(max(f.p1.x, f.p2.x), max(s.p1.x, s.p2.x))
                if d < v or hi - lo < ctx.um(ctx.r[min_run_key]) or not ctx.free(kdb.Box(f.bbox() + s.bbox())):
                    continue
                cands.append((d, ekey(f), a, f, s, lo, hi))
        if not cands:
            raise NoVerdict(f"{key}: no two {layer} shapes facing at >= {ctx.r[key]} um")
        d, _, a, f, s, lo, hi = min(cands, key=lambda c: c[:2])
        target = v - (ctx.g if past else 0)
        if f.dx() == 0:
            x = f.p1.x + (d - target) * (1 if s.p1.x > f.p1.x else -1)
            bump = kdb.Box(min(f.p1.x, x), lo, max(f.p1.x, x), hi)
            gap = kdb.Box(min(x, s.p1.x), lo, max(x, s.p1.x), hi)
        else:
            y = f.p1.y + (d - target) * (1 if s.p1.y > f.p1.y else -1)
            bump = kdb.Box(lo, min(f.p1.y, y), hi, max(f.p1.y, y))
            gap = kdb.Box(lo, min(y, s.p1.y), hi, max(y, s.p1.y))
        if d != target:
            ctx.work[layer] += kdb.Region(bump)
            ctx.work[layer].merge()

        def check(ctx, past):
            return exact(ctx, gap, lambda d: ctx.work[layer].space_check(d), target, f"{layer} space")
        return gap, f"{layer} space {um(ctx, d)} -> {um(ctx, target)} um over a run of {um(ctx, hi - lo)} um", check
    return plant


def cont_space_plant(key):
    """Closest two Cont on Activ (projection): one moved toward the other."""
    def plant(ctx, past):
        v = ctx.um(ctx.r[key])
        conts = [p for p in polys(ctx.orig["Cont"].inside(ctx.orig["Activ"]))]
        cands = []
        for i, a in enumerate(conts):
            for b in conts[i + 1:]:
                ba, bb = a.bbox(), b.bbox()
                if ba.left == bb.left and ba.right == bb.right and bb.bottom >= ba.top:
                    cands.append((bb.bottom - ba.top, ba.left, ba.bottom, ba, bb, (0, -1)))
                if ba.bottom == bb.bottom and ba.top == bb.top and bb.left >= ba.right:
                    cands.append((bb.left - ba.right, ba.left, ba.bottom, ba, bb, (-1, 0)))
        cands = [c for c in cands if c[0] >= v and ctx.free(c[3] + c[4])]
        if not cands:
            raise NoVerdict(f"{key}: no two aligned Cont on Activ at >= {ctx.r[key]} um")
        d, _, _, ba, bb, n = min(cands, key=lambda c: c[:3])
        target = v - (ctx.g if past else 0)
        moved = bb.moved(n[0] * (d - target), n[1] * (d - target))
        ctx.work["Cont"] -= kdb.Region(bb)
        ctx.work["Cont"] += kdb.Region(moved)
        gap = kdb.Box(min(ba.left, moved.left), min(ba.top, moved.bottom) if n[1] else ba.bottom,
                      max(ba.right, moved.right), max(ba.top, moved.bottom) if n[1] else ba.top) if n[1] \
            else kdb.Box(ba.right, ba.bottom, moved.left, ba.top)

        def check(ctx, past):
            return exact(ctx, gap, lambda d: ctx.work["Cont"].space_check(d), target, "Cont space")
        return gap, f"Cont space {um(ctx, d)} -> {um(ctx, target)} um (a contact moved)", check
    return plant


def enclosure_plant(inner, outer, key, inner_filter=None):
    """Least enclosure of an `inner` shape by `outer` (projection): the
    `outer` polygon's full edge moved in to the rule."""
    def plant(ctx, past):
        v = ctx.um(ctx.r[key])
        inn = ctx.orig[inner].inside(ctx.orig[outer])
        if inner_filter is not None:
            inn = inner_filter(ctx, inn)
        cands = []
        for ep in inn.enclosed_check(ctx.orig[outer], ctx.um(1.0), False, kdb.Metrics.Projection).each():
            if ep.distance() >= v and ctx.free(kdb.Box(ep.first.bbox() + ep.second.bbox())):
                cands.append((ep.distance(), ekey(ep.second), ep))
        if not cands:
            raise NoVerdict(f"{key}: no {inner} enclosed by {outer} by >= {ctx.r[key]} um")
        d, _, ep = min(cands, key=lambda c: c[:2])
        poly = next(p for p in ctx.orig[outer].each() if p.bbox().contains(ep.second.p1)
                    and any(pe.contains(ep.second.p1) and pe.contains(ep.second.p2) for pe in p.each_edge()))
        fe = full_edge(poly, ep.second)
        target = v - (ctx.g if past else 0)
        move_edge(ctx, outer, poly, fe, d - target)
        spot = kdb.Box(ep.first.bbox() + ep.second.bbox())

        def check(ctx, past):
            return exact(ctx, spot, lambda d: ctx.work[inner].enclosed_check(ctx.work[outer], d, False, kdb.Metrics.Projection),
                         target, f"{outer} enclosure of {inner}")
        return spot, f"{outer} enclosure of {inner} {um(ctx, d)} -> {um(ctx, target)} um ({outer} edge of {um(ctx, fe.length())} um moved)", check
    return plant


def p_activ(ctx, reg):
    return reg & ctx.orig["pSD"] & ctx.orig["NWell"]


def n_cont(ctx, reg):
    return reg.outside(ctx.orig["NWell"])


def endcap_plant(key):
    """Least GatPoly end cap over Activ (a GatPoly end edge beyond a gate,
    projection): that end edge moved in to the rule."""
    def plant(ctx, past):
        v = ctx.um(ctx.r[key])
        act, gp = ctx.orig["Activ"], ctx.orig["GatPoly"]
        gates = gp & act
        cands = []
        for ep in act.enclosed_check(gp, ctx.um(1.0), False, kdb.Metrics.Projection).each():
            f, s = ep.first, ep.second  # f on Activ, s the GatPoly edge outside it
            near = kdb.Region(kdb.Box(f.bbox() + s.bbox()).enlarged(1, 1))
            if gates.interacting(near).is_empty() or ep.distance() < v or not ctx.free(near.bbox()):
                continue
            cands.append((ep.distance(), ekey(s), ep))
        if not cands:
            raise NoVerdict(f"{key}: no GatPoly end cap over Activ of >= {ctx.r[key]} um")
        d, _, ep = min(cands, key=lambda c: c[:2])
        poly = next(p for p in gp.each() if any(pe.contains(ep.second.p1) and pe.contains(ep.second.p2)
                                                for pe in p.each_edge()))
        fe = full_edge(poly, ep.second)
        if fe.length() > ctx.um(0.5):
            raise NoVerdict(f"{key}: the GatPoly end edge {fe} is not a line end")
        target = v - (ctx.g if past else 0)
        move_edge(ctx, "GatPoly", poly, fe, d - target)
        spot = kdb.Box(ep.first.bbox() + ep.second.bbox())
        spot = kdb.Box(fe.bbox().left, spot.bottom, fe.bbox().right, spot.top) if fe.dy() == 0 else \
            kdb.Box(spot.left, fe.bbox().bottom, spot.right, fe.bbox().top)

        def check(ctx, past):
            return exact(ctx, spot, lambda d: ctx.work["Activ"].enclosed_check(ctx.work["GatPoly"], d, False, kdb.Metrics.Projection),
                         target, "GatPoly end cap over Activ")
        return spot, f"GatPoly end cap over Activ {um(ctx, d)} -> {um(ctx, target)} um", check
    return plant


def area_plant(key):
    """Smallest Metal1 island (a rectangle, no pin) of area >= rule:
    reshaped about its centre to a rectangle of exactly the rule's area that
    still holds its Cont and Via1 with 0.05 um (M1.c1, V1.c1) around them;
    past: its top edge one grid step lower."""
    def plant(ctx, past):
        A = ctx.r[key]
        g = ctx.g
        cells = A / (ctx.r["grid"] ** 2)
        if abs(cells - round(cells)) > 1e-6:
            raise NoVerdict(f"{key}: {A} um2 is no whole number of grid squares")
        cells = round(cells)
        m1, pins = ctx.orig["Metal1"], ctx.orig["Metal1.pin"]
        margin = max(ctx.um(ctx.r["M1_c1"]), ctx.um(ctx.r["V1_c1"]))
        cands = []
        for p in polys(m1):
            b = p.bbox()
            if not p.is_box() or not pins.interacting(kdb.Region(p)).is_empty() or p.area() * ctx.dbu ** 2 < A - 1e-12 \
                    or not ctx.free(b):
                continue
            need = (ctx.orig["Cont"] + ctx.orig["Via1"]).interacting(kdb.Region(p)).bbox().enlarged(margin, margin)
            cx, cy = (b.center().x // g) * g, (b.center().y // g) * g
            for a in range(1, cells + 1):
                if cells % a:
                    continue
                w, h = a * g, (cells // a) * g
                x0, y0 = cx - (w // 2 // g) * g, cy - (h // 2 // g) * g
                nb = kdb.Box(x0, y0, x0 + w, y0 + h)
                if not nb.contains(need.p1) or not nb.contains(need.p2):
                    continue
                cands.append((p.area(), abs(w - b.width()) + abs(h - b.height()), b.left, b.bottom, p, nb))
        if not cands:
            raise NoVerdict(f"{key}: no Metal1 island that can be drawn at exactly {A} um2")
        _, _, _, _, p, nb = min(cands, key=lambda c: c[:4])
        if past:
            nb = kdb.Box(nb.left, nb.bottom, nb.right, nb.top - g)
        ctx.work["Metal1"] -= kdb.Region(p)
        ctx.work["Metal1"] += kdb.Region(nb)
        want = cells * g * g - (nb.width() * g if past else 0)

        def check(ctx, past):
            r = ctx.work["Metal1"].interacting(kdb.Region(nb))
            return "" if r.count() == 1 and r.area() == want else f"Metal1 island area is not {want * ctx.dbu ** 2:.4f} um2"
        b = p.bbox()
        return nb, (f"Metal1 island {um(ctx, b.width())} x {um(ctx, b.height())} um ({b.width() * b.height() * ctx.dbu ** 2:.4f} um2) "
                    f"-> {um(ctx, nb.width())} x {um(ctx, nb.height())} um ({want * ctx.dbu ** 2:.4f} um2)"), check
    return plant


SIDES = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}


def resized(b, sides, d):
    """Box b with each edge named in `sides` moved d dbu outward."""
    l, bo, r, t = b.left, b.bottom, b.right, b.top
    for s in sides:
        if s == "left":
            l -= d
        elif s == "right":
            r += d
        elif s == "bottom":
            bo -= d
        else:
            t += d
    return kdb.Box(l, bo, r, t)


def size_plant(layer, key, sign, both_sides, encl, seps):
    """A square `layer` cut of exactly the rule's size; past: one edge
    (both_sides: one vertical and one horizontal edge, so it stays square)
    moved out (sign +1) or in (-1) by a grid step. Of every cut and side,
    the one whose grown cut keeps the most slack is taken: slack to the
    enclosure rules `encl` ((layer, key), ...: of the layers holding the
    cut) and the spacing rules `seps` ((holder, layer, key), ...: for a
    cut held by holder (None: any); layer None: the other cuts)."""
    def plant(ctx, past):
        v = ctx.um(ctx.r[key])
        g = ctx.g
        choices = [("left", "bottom"), ("left", "top"), ("right", "bottom"), ("right", "top")] if both_sides \
            else [(s,) for s in SIDES]
        cands = []
        for p in polys(ctx.orig[layer]):
            b = p.bbox()
            if not p.is_box() or b.width() != v or b.height() != v or not ctx.free(b):
                continue
            holders = [(x, k) for x, k in encl if (kdb.Region(b) - ctx.orig[x]).is_empty()]
            for sides in choices:
                grown = resized(b, sides, g)
                slack = [_room(ctx, grown, ctx.orig[x]) - ctx.um(ctx.r[k]) for x, k in holders]
                slack += [_spacing(ctx, grown, ctx.orig[x] if x else ctx.orig[layer] - kdb.Region(b)) - ctx.um(ctx.r[k])
                          for h, x, k in seps if h is None or h in [y for y, _ in holders]]
                cands.append((-min(slack), b.left, b.bottom, sides, b))
        if not cands:
            raise NoVerdict(f"{key}: no {layer} cut of exactly {ctx.r[key]} um")
        _, _, _, sides, b = min(cands, key=lambda c: c[:3])
        nb = resized(b, sides, sign * g if past else 0)
        ctx.work[layer] -= kdb.Region(b)
        ctx.work[layer] += kdb.Region(nb)

        def check(ctx, past):
            r = ctx.work[layer].interacting(kdb.Region(nb))
            return "" if r.count() == 1 and r.bbox() == nb else f"{layer} cut is not {nb}"
        return nb, (f"{layer} cut {um(ctx, b.width())} x {um(ctx, b.height())} -> {um(ctx, nb.width())} x "
                    f"{um(ctx, nb.height())} um ({' and '.join(sides)} edge{'s' if both_sides else ''})"), check
    return plant


def _room(ctx, box, outer):
    """Least enclosure of box by the merged region outer (projection)."""
    r = kdb.Region(box)
    if not (r - outer).is_empty():
        return -1
    ep = r.enclosed_check(outer, ctx.um(1.0), False, kdb.Metrics.Projection)
    return min((e.distance() for e in ep.each()), default=ctx.um(1.0))


def _spacing(ctx, box, others):
    ep = kdb.Region(box).separation_check(others, ctx.um(1.0))
    return min((e.distance() for e in ep.each()), default=ctx.um(1.0))


# name: (kind, JSON key, plant). Each past case must be flagged by its rule
# alone (the deck rule of the same name, the JSON key's value).
# Where a cut grows: the enclosure and spacing rules whose slack picks the
# cut and side (a choice only; the planted number is the size rule's). The
# Metal2 endcap enclosure of Via1 has no key of its own in the JSON; the
# Metal1 one (V1_c1) stands for it.
VIA_ENCL = [("Metal1", "V1_c1"), ("Metal2", "V1_c1")]
CONT_ENCL = [("Metal1", "M1_c1"), ("Activ", "Cnt_c"), ("GatPoly", "Cnt_d")]
CONT_SEPS = [(None, None, "Cnt_b"), ("Activ", "GatPoly", "Cnt_f"), ("GatPoly", "Activ", "Cnt_e")]
TABLE = [  # the structures with the fewest candidates first (each keeps 0.1 um from those before it)
    ("NW.c", "enclosure", "NW_c", enclosure_plant("Activ", "NWell", "NW_c", p_activ)),
    ("M1.d", "area", "M1_d", area_plant("M1_d")),
    ("M1.a", "width", "M1_a", width_plant("Metal1", "M1_a", ["Cont", "Via1"])),
    ("Gat.c", "extension", "Gat_c", endcap_plant("Gat_c")),
    ("Cnt.c", "enclosure", "Cnt_c", enclosure_plant("Cont", "Activ", "Cnt_c", n_cont)),
    ("Cnt.d", "enclosure", "Cnt_d", enclosure_plant("Cont", "GatPoly", "Cnt_d")),
    ("Gat.b", "space", "Gat_b", space_plant("GatPoly", "Gat_b", "Gat_a")),
    ("M1.b", "space", "M1_b", space_plant("Metal1", "M1_b", "M1_a")),
    ("Cnt.b", "space", "Cnt_b", cont_space_plant("Cnt_b")),
    ("V1.a+", "exact size, over", "V1_a", size_plant("Via1", "V1_a", +1, False, VIA_ENCL, [(None, None, "V1_b")])),
    ("V1.a-", "exact size, under", "V1_a", size_plant("Via1", "V1_a", -1, False, VIA_ENCL, [(None, None, "V1_b")])),
    ("Cnt.a-", "exact size, under", "Cnt_a", size_plant("Cont", "Cnt_a", -1, True, CONT_ENCL, CONT_SEPS)),
    ("Gat.a", "width (test structure)", "Gat_a", poly_line_plant("Gat_a", "Gat_e")),
]
RULE_OF = {name: re.sub(r"[+-]$", "", name) for name, *_ in TABLE}


def build(gds, top, past_name):
    """The copy with every structure at its rule, `past_name`'s past it."""
    ctx = Ctx(gds, top)
    made = []
    for name, kind, key, plant in TABLE:
        spot, words, check = plant(ctx, name == past_name)
        ctx.taken.append(spot)
        made.append((name, kind, key, spot, words, check))
    for i, a in enumerate(made):
        for b in made[i + 1:]:
            if a[3].overlaps(b[3]):
                raise NoVerdict(f"the structures of {a[0]} and {b[0]} overlap ({a[3]}, {b[3]})")
    for name, kind, key, spot, words, check in made:
        why = check(ctx, name == past_name)
        if why:
            raise NoVerdict(f"{name}: after planting, {why}")
    return ctx, made


def markers(run):
    dbs = [f for f in os.listdir(run) if f.endswith("_full.lyrdb")]
    if len(dbs) != 1:
        raise NoVerdict(f"no single *_full.lyrdb in {run}")
    out = []
    for item in ET.parse(os.path.join(run, dbs[0])).getroot().iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        vals = " ".join(v.text or "" for v in item.iter("value"))
        nums = [float(x) for x in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", vals.split(":", 1)[-1])]
        if len(nums) < 2:
            raise NoVerdict(f"marker of {cat} without coordinates: {vals[:80]}")
        xs, ys = nums[0::2], nums[1::2]
        out.append((cat, kdb.DBox(min(xs), min(ys), max(xs), max(ys)), item.findtext("cell") or "?"))
    return out


def run_case(args, case):
    past = None if case == "at" else case
    ctx, made = build(args.gds, args.top, past)
    tag = "at" if past is None else past
    gds = os.path.join(args.out, f"{args.top}.{tag}.gds")
    note = "\n".join(f"  {n} ({k}, {key} = {ctx.r[key]}): {'PAST: ' if n == past else 'at: '}{w} at {s}"
                     for n, k, key, s, w, _ in made)
    ctx.write(gds, note)
    for n, k, key, s, w, _ in made:
        if past is None or n == past:
            print(f"  planted {n} ({k}, {key} = {ctx.r[key]} um{'2' if k == 'area' else ''}): {w} at ({um(ctx, s.left)},{um(ctx, s.bottom)};{um(ctx, s.right)},{um(ctx, s.top)})")
    run = os.path.join(args.out, f"drc_{tag}")
    p = subprocess.run([os.path.join(HERE, "drc.sh"), gds, args.top, run], capture_output=True, text=True)
    out = p.stdout + p.stderr
    print("\n".join("    " + l for l in out.strip("\n").splitlines()))
    if p.returncode == 2:
        raise NoVerdict(f"drc.sh gave no report (exit 2)")
    named = set(re.findall(r"^  (\S+)\s+\d+\s+first in ", p.stdout, re.M))
    total = re.findall(r"^  (\d+) marker\(s\)$", p.stdout, re.M)
    if len(total) != 1:
        raise NoVerdict("drc.sh printed no marker count")
    if past is None:
        if p.returncode == 0 and total[0] == "0" and not named:
            return f"ok   at: every structure at its rule, kit DRC clean (0 markers)"
        return f"MISS at: every structure at its rule, but drc.sh exit {p.returncode}, rules named: {sorted(named)}"
    rule = RULE_OF[past]
    spot = next(m[3] for m in made if m[0] == past)
    v = ctx.r[next(m[2] for m in made if m[0] == past)]
    near = kdb.DBox(spot.left * ctx.dbu, spot.bottom * ctx.dbu, spot.right * ctx.dbu, spot.top * ctx.dbu)
    near = near.enlarged(max(v, 0.2), max(v, 0.2)) if v < 1 else near
    ms = markers(run)
    cats = {m[0] for m in ms}
    far = [m for m in ms if not m[1].overlaps(near) and not near.contains(m[1].center())]
    if p.returncode == 1 and named == {rule} and cats == {rule} and ms and not far:
        return f"ok   {past}: kit DRC names {rule} alone, {len(ms)} marker(s), all at the planted structure"
    why = []
    if p.returncode != 1:
        why.append(f"drc.sh exit {p.returncode}")
    if named != {rule} or cats != {rule}:
        why.append(f"rules named {sorted(named)} (report: {sorted(cats)})")
    if far:
        why.append(f"{len(far)} marker(s) away from it, first {far[0][0]} at {far[0][1]}")
    return f"MISS {past}: want {rule} alone at the planted structure: " + "; ".join(why)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("cases", nargs="+")
    args = ap.parse_args()
    names = [t[0] for t in TABLE]
    bad = [c for c in args.cases if c != "at" and c not in names]
    if bad:
        print(f"drc_rules: unknown case(s) {' '.join(bad)} (cases: at {' '.join(names)})", file=sys.stderr)
        return 2
    if not os.path.isfile(args.gds):
        print(f"drc_rules: no layout {args.gds}", file=sys.stderr)
        return 2
    os.makedirs(args.out, exist_ok=True)
    rc = 0
    for case in args.cases:
        try:
            line = run_case(args, case)
        except NoVerdict as e:
            print(f"NO VERDICT {case}: {e}")
            return 2
        print(line)
        if not line.startswith("ok"):
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
