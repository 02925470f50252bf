"""Every LEF pin shape must lie on the cell's Metal1 that carries that pin's
label in the GDS; SIZE must equal the GDS prBoundary. KLayout Python.
Usage: lef_vs_gds.py LIB.lef LIB.gds   (exit 1 on any mismatch)"""
import re
import sys

import klayout.db as kdb


def parse_lef(path):
    """{macro: {"size": (w, h), "pins": {pin: [(x0, y0, x1, y1), ...]}}}"""
    macros, cur, pin = {}, None, None
    for line in open(path):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}})
        elif cur is not None and t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif cur is not None and t[0] == "PIN":
            pin = cur["pins"].setdefault(t[1], [])
        elif cur is not None and t[0] == "OBS":
            pin = None
        elif pin is not None and t[0] == "RECT":
            pin.append(tuple(float(v) for v in t[1:5]))
        elif t[0] == "END" and len(t) > 1 and cur is not None and t[1] in cur["pins"]:
            pin = None
    return macros


def main(lef, gds):
    ly = kdb.Layout()
    ly.read(gds)
    dbu = ly.dbu
    m1, txt, bnd = ly.layer(8, 0), ly.layer(8, 25), ly.layer(189, 0)
    bad = 0
    macros = parse_lef(lef)
    for name, m in macros.items():
        cell = ly.cell(name)
        if cell is None:
            print(f"{name}: in LEF, not in GDS"); bad += 1; continue
        b = cell.bbox_per_layer(bnd)
        if m["size"] and (abs(b.width() * dbu - m["size"][0]) > 1e-6 or abs(b.height() * dbu - m["size"][1]) > 1e-6):
            print(f"{name}: LEF SIZE {m['size']} but prBoundary {b.width() * dbu} x {b.height() * dbu}"); bad += 1
        metal = kdb.Region(cell.begin_shapes_rec(m1)).merged()
        labels = {}
        for s in cell.each_shape(txt):
            if s.is_text():
                labels.setdefault(s.text.string, kdb.Point(s.text.x, s.text.y))
        for pin, rects in m["pins"].items():
            if pin not in labels:
                print(f"{name}.{pin}: no Metal1 label in GDS"); bad += 1; continue
            p = labels[pin]
            probe = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            net = metal.interacting(probe)
            for r in rects:
                box = kdb.Region(kdb.Box(round(r[0] / dbu), round(r[1] / dbu), round(r[2] / dbu), round(r[3] / dbu)))
                if not (box - net).is_empty():
                    print(f"{name}.{pin}: LEF rect {r} is not on the Metal1 of net {pin}"); bad += 1
    print(f"{len(macros)} macros, {sum(len(m['pins']) for m in macros.values())} pins checked, {bad} mismatch(es)")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
