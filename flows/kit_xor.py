"""No cell of ours equals a kit standard cell (KLayout Python).

  kit_xor.py OURS.gds [--kit KIT.gds]
      For every cell of OURS.gds and every cell of the kit GDS (default
      $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds),
      the flattened Activ 1/0, GatPoly 5/0 and Metal1 8/0 are XORed after
      aligning origins, with the kit cell in four orientations: as drawn (R0),
      mirrored about the y axis (M90), mirrored about the x axis (M0) and both
      (R180), each re-aligned. A pair is equal when the XOR is empty on all
      three layers. Exit 1 naming every equal pair; else print
      "N ours x M kit cells x K orientations compared, 0 equal" and the run time.
      Exit 2, with no verdict, when there is nothing to compare: a missing or
      unreadable file, no cell in either, or a cell of ours with no shape on
      any of the three layers.

      Alignment: each (oriented) cell is moved so that the lower-left of the
      bounding box of the union of its three layers is at 0,0. Two geometries
      that are equal up to any translation are then identical, so this
      includes the prBoundary / bbox origin alignment (whatever origin either
      side uses, a translated copy is still found). The prBoundary origins
      (189/0, else 189/4, else cell bbox) are printed for an equal pair.
      Pre-filter: equal geometry implies an equal size of that bbox; only
      pairs with equal bbox sizes are XORed, every pair is counted.

      A kit cell planted in a copy (flows/damage.py kit_plant) must be named.
"""
import os
import sys
import time

import klayout.db as kdb

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = [(189, 0), (189, 4)]
ORIENTS = {"R0": kdb.Trans.R0, "M90": kdb.Trans.M90, "M0": kdb.Trans.M0, "R180": kdb.Trans.R180}


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("kit_xor: PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"kit_xor: no file {path}")
    ly = kdb.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        sys.exit(f"kit_xor: {path} unreadable: {str(e).splitlines()[0]}")
    return ly


def boundary(ly, cell):
    """The prBoundary (189/0, else 189/4), else the cell bbox."""
    for ld in BOUNDARY:
        li = ly.find_layer(*ld)
        if li is not None:
            r = kdb.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return cell.bbox()


def origin(ly, cell):
    """Lower-left of the boundary."""
    return boundary(ly, cell).p1


def regions(ly, cell):
    out = []
    for ld in LAYERS.values():
        li = ly.find_layer(*ld)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        r.merged_semantics = True
        out.append(r.merged())
    return out


def canonical(regs, trans):
    """The three regions under `trans`, moved so their union bbox starts at 0,0.
    Returns (bbox size key, [regions])."""
    regs = [r.transformed(trans) for r in regs]
    box = kdb.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return ("empty",), regs
    shift = kdb.Trans(-box.left, -box.bottom)
    return (box.width(), box.height()), [r.transformed(shift) for r in regs]


def check(ours_path, kit_path):
    t0 = time.time()
    ours = read(ours_path)
    kit = read(kit_path)
    if abs(ours.dbu - kit.dbu) > 1e-12:
        sys.exit(f"kit_xor: database units differ ({ours.dbu} vs {kit.dbu})")
    ours_cells = list(ours.each_cell())
    kit_cells = list(kit.each_cell())
    # Nothing to compare is no verdict: no cell on either side, or a cell
    # of ours with nothing on the three layers (it would equal no kit cell
    # whatever it was meant to hold).
    undecided = []
    if not ours_cells:
        undecided.append(f"{ours_path} holds no cell")
    if not kit_cells:
        undecided.append(f"{kit_path} holds no cell")
    for c in ours_cells:
        if all(r.is_empty() for r in regions(ours, c)):
            undecided.append(f"{c.name}: nothing on {', '.join(LAYERS)} to compare")
    if undecided:
        for u in undecided:
            print(f"kit_xor: no verdict: {u}")
        return 2
    # kit side, bucketed by the aligned bbox size
    buckets = {}
    for c in kit_cells:
        regs = regions(kit, c)
        for oname, o in ORIENTS.items():
            key, cregs = canonical(regs, kdb.Trans(o))
            buckets.setdefault(key, []).append((c, oname, cregs))
    compared = xored = 0
    equal = []
    for c in ours_cells:
        key, cregs = canonical(regions(ours, c), kdb.Trans.R0)
        compared += len(kit_cells) * len(ORIENTS)
        for kc, oname, kregs in buckets.get(key, []):
            xored += 1
            if all((a ^ b).is_empty() for a, b in zip(cregs, kregs)):
                equal.append((c, kc, oname))
    dt = time.time() - t0
    for c, kc, oname in equal:
        print(f"EQUAL: {c.name} == {kc.name} ({oname}); Activ, GatPoly and Metal1 XOR empty "
              f"(origins: ours {origin(ours, c)}, kit {origin(kit, kc)})")
    print(f"kit_xor: orientations {', '.join(ORIENTS)}; {xored} pairs had an equal bbox size and were XORed; "
          f"run time {dt:.2f} s")
    print(f"{len(ours_cells)} ours x {len(kit_cells)} kit cells x {len(ORIENTS)} orientations compared, "
          f"{len(equal)} equal")
    return 1 if equal else 0


def main(argv):
    kit = None
    if "--kit" in argv:
        i = argv.index("--kit")
        if i + 1 >= len(argv):
            sys.exit(__doc__)
        kit = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    kit = kit or default_kit()
    if len(argv) == 1 and not argv[0].startswith("-"):
        return check(argv[0], kit)
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
