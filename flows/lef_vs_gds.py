"""Every LEF pin shape must lie on the cell's Metal1 that carries that pin's
label in the GDS; SIZE must equal the GDS prBoundary. KLayout Python.

The LEF is read whole (flows/lefgds.py: an unread statement, a number that
is not a finite number or a file cut before END LIBRARY fails), and its
macros and pins are set beside the GDS both ways: a GDS cell without a
macro, a macro without a cell, a Metal1 label without a LEF pin, a pin
without a label, no macro or no cell at all each fail.

Usage: lef_vs_gds.py LIB.lef LIB.gds
  exit 0 all match; 1 a mismatch (each named); 2 a file missing or unreadable"""
import sys

import klayout.db as kdb

import lefgds

SIZE_TOL = 1e-6  # um: SIZE and prBoundary are the same numbers, read as floats


def main(lef, gds):
    macros, ly, bad = lefgds.load(lef, gds, "lef_vs_gds")
    dbu = ly.dbu
    m1, bnd = ly.layer(*lefgds.M1), ly.layer(*lefgds.BOUNDARY)
    for name, m in macros.items():
        cell = ly.cell(name)
        if cell is None:
            continue
        b = cell.bbox_per_layer(bnd)
        if b.empty():
            bad.append(f"{name}: no prBoundary in the GDS")
        elif m["size"] and (abs(b.width() * dbu - m["size"][0]) > SIZE_TOL or abs(b.height() * dbu - m["size"][1]) > SIZE_TOL):
            bad.append(f"{name}: LEF SIZE {m['size']} but prBoundary {b.width() * dbu} x {b.height() * dbu}")
        metal = kdb.Region(cell.begin_shapes_rec(m1)).merged()
        labels = lefgds.labels(ly, cell)
        for pin, p in m["pins"].items():
            if pin not in labels:
                continue  # named by coverage
            q = labels[pin]
            net = metal.interacting(kdb.Region(kdb.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1)))
            for layer, r in p["rects"]:
                box = kdb.Region(kdb.Box(round(r[0] / dbu), round(r[1] / dbu), round(r[2] / dbu), round(r[3] / dbu)))
                if layer != "Metal1":
                    bad.append(f"{name}.{pin}: LEF rect {r} on {layer}, expected Metal1")
                elif not (box - net).is_empty():
                    bad.append(f"{name}.{pin}: LEF rect {r} is not on the Metal1 of net {pin}")
    for b in bad:
        print(b)
    pins = sum(len(m["pins"]) for m in macros.values())
    print(f"{len(macros)} macros, {ly.cells()} GDS cells, "
          f"{pins} pins checked, {len(bad)} mismatch(es)")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
