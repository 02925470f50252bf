"""Damaged copies for the checks that must catch them (KLayout Python).
Each mutant is a copy written under build/; the library is never touched.

  damage.py m1_space IN.gds OUT.gds CELL PIN   Metal1 of PIN's net moved to
      M1.b - grid from the nearest other Metal1 shape (a spacing cut).
  damage.py drop_cont IN.gds OUT.gds CELL PIN   every Cont under PIN's Metal1
      that lands on N+ Activ (outside NWell) removed: the NMOS drain of that
      node loses its only contact column.
  damage.py cut_rail IN.gds OUT.gds CELL PIN   the Metal1 rail labelled PIN
      removed from CELL (an open in the row's supply).
  damage.py drop_foot_cont IN.gds OUT.gds CELL PIN   every Cont on the VSS
      side of the NMOS gated by net PIN (CLK: the clocked foot) removed: the
      foot loses its only contact to VSS. Nets are traced through Activ,
      GatPoly, Cont, Metal1, Via1 and Metal2 (KLayout LayoutToNetlist).
  damage.py antenna_plate IN.gds OUT.gds TOP PORT   a 50 x 50 um plate of the
      port's own metal added 1 um outside the die edge nearest to the block
      port PORT (its label on a metal text layer, x/25, in TOP; first:PREFIX
      the first port named PREFIX... whose wire reaches its gates through its
      own metal and those below), joined to the port shape by a 0.2 um
      strip: an input port's net, with no diffusion on it, gets 2500 um^2
      of metal over a gate area of a few tenths of a um^2 while that metal
      is etched.
  damage.py kit_plant IN.gds OUT.gds CELL KITCELL   CELL's shapes (all
      layers) replaced by the kit standard cell KITCELL's (from
      $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds), flattened, its
      boundary's lower-left moved to CELL's prBoundary lower-left: a copied
      kit cell that flows/kit_xor.py must name.
  damage.py kit_plant_mirror IN.gds OUT.gds CELL KITCELL   the same with
      the kit cell mirrored about the y axis (kit_plant_m0: about the x
      axis; kit_plant_r180: both).
  damage.py kit_plant_nudged IN.gds OUT.gds CELL KITCELL   kit_plant with
      one Metal1 shape of the planted cell (clear of its left and right
      extent, which stays) moved one database unit to the right: the
      nearest copy that is not equal (kit_xor must pass it).
Rule values are read from the kit's JSON, as the generator reads them."""
import json
import os
import re
import sys

import klayout.db as kdb

from kit_xor import boundary  # the cell origin the kit XOR check prints

TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


def rules():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", TECH_JSON)
    with open(path) as f:
        return json.load(f)["drc_rules"]


def net_polygon(ly, cell, pin):
    """The merged Metal1 polygon carrying the Metal1.text label `pin`."""
    m1 = kdb.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
    for s in cell.each_shape(ly.layer(8, 25)):
        if s.is_text() and s.text.string == pin:
            p = kdb.Point(s.text.x, s.text.y)
            for poly in m1.each():
                if poly.inside(p) or kdb.Region(poly).interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1))).count():
                    return m1, poly
    sys.exit(f"damage: no Metal1 label {pin} in {cell.name}")


def m1_space(ly, cell, pin):
    r = rules()
    dbu = ly.dbu
    target = round((r["M1_b"] - r["grid"]) / dbu)
    m1, poly = net_polygon(ly, cell, pin)
    mine = kdb.Region(poly)
    others = m1 - mine
    pairs = mine.separation_check(others, round(2.0 / dbu), False, kdb.Metrics.Projection)
    best = min(pairs.each(), key=lambda e: e.distance())
    a, b = best.first, best.second
    d = best.distance()
    if a.dx() == 0:  # vertical edges facing in x
        step = d - target
        x = a.p1.x + (step if b.p1.x > a.p1.x else -step)
        y0 = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
        y1 = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
        box = kdb.Box(min(a.p1.x, x), y0, max(a.p1.x, x), y1)
    else:
        step = d - target
        y = a.p1.y + (step if b.p1.y > a.p1.y else -step)
        x0 = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        x1 = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        box = kdb.Box(x0, min(a.p1.y, y), x1, max(a.p1.y, y))
    cell.shapes(ly.layer(8, 0)).insert(box)
    print(f"damage: {cell.name} {pin} Metal1 moved from {d * dbu:.3f} to {target * dbu:.3f} um of its neighbour")


def drop_cont(ly, cell, pin):
    _, poly = net_polygon(ly, cell, pin)
    nwell = kdb.Region(cell.begin_shapes_rec(ly.layer(31, 0)))
    activ = kdb.Region(cell.begin_shapes_rec(ly.layer(1, 0)))
    nplus = activ - nwell
    cont_layer = ly.layer(6, 0)
    victims = []
    for s in cell.each_shape(cont_layer):
        b = kdb.Region(s.box)
        if b.inside(kdb.Region(poly)).count() and b.inside(nplus).count():
            victims.append(s)
    if not victims:
        sys.exit(f"damage: no Cont of {pin} on N+ Activ in {cell.name}")
    for s in victims:
        cell.shapes(cont_layer).erase(s)
    print(f"damage: {cell.name} {pin}: removed {len(victims)} Cont (its NMOS drain column)")


def cut_rail(ly, cell, pin):
    _, poly = net_polygon(ly, cell, pin)
    layer = ly.layer(8, 0)
    gone = [s for s in cell.each_shape(layer) if kdb.Region(s.box).inside(kdb.Region(poly)).count()
            and s.box.width() >= cell.bbox().width()]
    if not gone:
        sys.exit(f"damage: no full-width {pin} rail in {cell.name}")
    boxes = [g.box for g in gone]
    for s in gone:
        cell.shapes(layer).erase(s)
    pins = ly.layer(8, 2)
    for s in [s for s in cell.each_shape(pins) if s.box in boxes]:
        cell.shapes(pins).erase(s)
    print(f"damage: {cell.name} {pin} rail removed")


def drop_foot_cont(ly, cell, pin):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {n: l2n.make_layer(ly.layer(*ld), n) for n, ld in
           {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
            "nwell": (31, 0)}.items()}
    text = l2n.make_text_layer(ly.layer(8, 25), "m1_text")
    sd = lay["activ"] - lay["poly"]
    nsd, psd = sd - lay["nwell"], sd & lay["nwell"]
    l2n.register(nsd, "nsd")
    l2n.register(psd, "psd")
    for a in (nsd, psd, lay["poly"], lay["cont"], lay["m1"], lay["v1"], lay["m2"]):
        l2n.connect(a)
    for a, b in [(nsd, lay["cont"]), (psd, lay["cont"]), (lay["poly"], lay["cont"]), (lay["cont"], lay["m1"]),
                 (lay["m1"], lay["v1"]), (lay["v1"], lay["m2"]), (lay["m1"], text)]:
        l2n.connect(a, b)
    l2n.extract_netlist()
    nets = {n.name: n for n in l2n.netlist().circuit_by_name(cell.name).each_net() if n.name}
    if pin not in nets or "VSS" not in nets:
        sys.exit(f"damage: no net {pin} or VSS traced in {cell.name}")
    gates = (l2n.shapes_of_net(nets[pin], lay["poly"], True) & lay["activ"]) - lay["nwell"]
    vss_sd = l2n.shapes_of_net(nets["VSS"], nsd, True).interacting(gates.sized(1))
    if vss_sd.is_empty():
        sys.exit(f"damage: no NMOS gated by {pin} with a terminal on VSS in {cell.name}")
    cont_layer = ly.layer(6, 0)
    victims = [s for s in cell.each_shape(cont_layer) if not kdb.Region(s.box).inside(vss_sd).is_empty()]
    if not victims:
        sys.exit(f"damage: no Cont on the VSS side of the {pin} NMOS in {cell.name}")
    for s in victims:
        cell.shapes(cont_layer).erase(s)
    print(f"damage: {cell.name}: removed {len(victims)} Cont from the VSS side of the NMOS gated by {pin} (the clocked foot)")


PLATE_UM = 50.0


# The metal and via stack, bottom up (GDS layer numbers of the kit).
STACK = [(8, "Metal1"), (19, "Via1"), (10, "Metal2"), (29, "Via2"), (30, "Metal3"), (49, "Via3"),
         (50, "Metal4"), (66, "Via4"), (67, "Metal5")]


def reaches_gate(ly, cell, metal, points):
    """Of `points` (on metal layer `metal`), those whose net reaches a
    transistor gate through Cont and the metals and vias up to `metal`
    only: when that metal is etched its charge reaches a gate (the kit
    antenna deck's cumulative rules count it there), else it does not."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    poly = l2n.make_layer(ly.layer(5, 0), "poly")
    activ = l2n.make_layer(ly.layer(1, 0), "activ")
    gate = poly & activ
    l2n.register(gate, "gate")
    layers = [l2n.make_layer(ly.layer(6, 0), "cont")]
    for num, name in STACK:
        layers.append(l2n.make_layer(ly.layer(num, 0), name))
        if num == metal:
            break
    for a in [poly, gate] + layers:
        l2n.connect(a)
    l2n.connect(poly, gate)
    l2n.connect(poly, layers[0])
    for a, b in zip(layers, layers[1:]):
        l2n.connect(a, b)
    l2n.extract_netlist()
    out = []
    for p in points:
        net = l2n.probe_net(layers[-1], kdb.DPoint(p.x * ly.dbu, p.y * ly.dbu))
        if net is not None and not l2n.shapes_of_net(net, gate, True).is_empty():
            out.append(p)
    return out


def antenna_plate(ly, cell, port):
    """PORT, or first:PREFIX: the first port (in name order) starting with
    PREFIX whose wire reaches its gates through its own metal and those
    below (a plate on a port that reaches its gates only through a higher
    metal is no antenna while its own metal is etched)."""
    labels = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype == 25:
            labels += [(s.text.string, info, s) for s in cell.each_shape(li) if s.is_text()]
    if port.startswith("first:"):
        prefix = port[len("first:"):]
        key = lambda n: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", n)]  # noqa: E731
        cands = sorted((l for l in labels if l[0].startswith(prefix)), key=lambda l: key(l[0]))
        found = None
        for layer in sorted({l[1].layer for l in cands}):
            pts = [kdb.Point(l[2].text.x, l[2].text.y) for l in cands if l[1].layer == layer]
            ok = {(p.x, p.y) for p in reaches_gate(ly, cell, layer, pts)}
            good = [l for l in cands if l[1].layer == layer and (l[2].text.x, l[2].text.y) in ok]
            if good and (found is None or key(good[0][0]) < key(found)):
                found = good[0][0]
        if found is None:
            sys.exit(f"damage: no port {prefix}* reaches a gate through its own metal and those below")
        port = found
    for name, info, s in labels:
        if name == port:
            metal = ly.layer(info.layer, 0)
            p = kdb.Point(s.text.x, s.text.y)
            shape = kdb.Region(cell.shapes(metal)).interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1)))
            if shape.is_empty():
                sys.exit(f"damage: port {port} has no shape on layer {info.layer}/0")
            die = cell.bbox()
            size, w, gap = round(PLATE_UM / ly.dbu), round(0.2 / ly.dbu), round(1.0 / ly.dbu)
            c = p  # the label sits on the port shape
            gaps = {"left": c.x - die.left, "right": die.right - c.x, "bottom": c.y - die.bottom, "top": die.top - c.y}
            side = min(gaps, key=gaps.get)
            # A 0.2 um strip from the label to 1 um beyond the die edge (it
            # touches no other port), then the plate.
            strip, plate = {
                "left": (kdb.Box(die.left - gap, c.y - w // 2, c.x, c.y + w // 2),
                         kdb.Box(die.left - gap - size, c.y - size // 2, die.left - gap, c.y + size // 2)),
                "right": (kdb.Box(c.x, c.y - w // 2, die.right + gap, c.y + w // 2),
                          kdb.Box(die.right + gap, c.y - size // 2, die.right + gap + size, c.y + size // 2)),
                "bottom": (kdb.Box(c.x - w // 2, die.bottom - gap, c.x + w // 2, c.y),
                           kdb.Box(c.x - size // 2, die.bottom - gap - size, c.x + size // 2, die.bottom - gap)),
                "top": (kdb.Box(c.x - w // 2, c.y, c.x + w // 2, die.top + gap),
                        kdb.Box(c.x - size // 2, die.top + gap, c.x + size // 2, die.top + gap + size)),
            }[side]
            if not reaches_gate(ly, cell, info.layer, [p]):
                sys.exit(f"damage: port {port} reaches no gate through its own metal and those below (the plate would be no antenna)")
            cell.shapes(metal).insert(strip)
            cell.shapes(metal).insert(plate)
            print(f"damage: {cell.name} port {port}: {PLATE_UM:g} x {PLATE_UM:g} um plate on layer "
                  f"{info.layer}/0 beyond the {side} edge")
            return
    sys.exit(f"damage: no label {port} on a text layer in {cell.name}")


KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def kit_plant(ly, cell, kitname, orient="R0", nudge=False):
    kit = kdb.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", KIT_GDS))
    kc = kit.cell(kitname)
    if kc is None:
        sys.exit(f"damage: no cell {kitname} in the kit GDS")
    at = boundary(ly, cell).p1
    o = kdb.Trans({"R0": kdb.Trans.R0, "M90": kdb.Trans.M90, "M0": kdb.Trans.M0, "R180": kdb.Trans.R180}[orient])
    bnd = boundary(kit, kc).transformed(o)
    t = kdb.Trans(at.x - bnd.left, at.y - bnd.bottom) * o
    cell.clear()  # shapes and instances
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        dl = ly.layer(info.layer, info.datatype)
        it = kc.begin_shapes_rec(li)
        while not it.at_end():
            cell.shapes(dl).insert(it.shape(), kdb.ICplxTrans(t) * it.trans())
            it.next()
    if nudge:  # one Metal1 shape clear of the cell's left and right extent moved 1 dbu right: the
        # extent (what kit_xor pairs cells by) stays, the XOR is one database unit wide
        box = kdb.Box()
        for layer in ((1, 0), (5, 0), (8, 0)):
            box += cell.bbox_per_layer(ly.layer(*layer))
        m1 = cell.shapes(ly.layer(8, 0))
        inner = [sh for sh in m1.each() if box.left < sh.bbox().left and sh.bbox().right + 1 < box.right]
        if not inner:
            sys.exit(f"damage: {kitname} has no Metal1 shape clear of its extent to move")
        m1.transform(inner[0], kdb.Trans(1, 0))


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    mode, src, dst, cellname, pin = sys.argv[1:]
    ly = kdb.Layout()
    ly.read(src)
    cell = ly.cell(cellname)
    if cell is None:
        sys.exit(f"damage: no cell {cellname} in {src}")
    {"m1_space": m1_space, "drop_cont": drop_cont, "cut_rail": cut_rail, "drop_foot_cont": drop_foot_cont,
     "antenna_plate": antenna_plate, "kit_plant": kit_plant,
     "kit_plant_mirror": lambda ly, c, k: kit_plant(ly, c, k, "M90"),
     "kit_plant_m0": lambda ly, c, k: kit_plant(ly, c, k, "M0"),
     "kit_plant_r180": lambda ly, c, k: kit_plant(ly, c, k, "R180"),
     "kit_plant_nudged": lambda ly, c, k: kit_plant(ly, c, k, "R0", nudge=True)}[mode](ly, cell, pin)
    ly.write(dst)


if __name__ == "__main__":
    main()
