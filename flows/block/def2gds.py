#!/usr/bin/env python3
"""Merge a routed DEF with the branchsense cell GDS into one GDS (KLayout).

Usage ($PYTHON_EXE, which has klayout.db):
  def2gds.py --def X.def --lef TECH.lef --lef CELLS.lef --gds CELLS.gds --top TOP --out OUT.gds

DEF routing, vias and block pins are read through KLayout's LEF/DEF reader
with the layer table below (GDS numbers of the kit's sg13g2.lyp). Block pins
go to drawing and pin purpose, and the pin name is written as text on the
layer's text purpose (25), which the kit LVS deck reads as labels. The cells
the DEF instantiates are emptied of their LEF abstracts and filled from the
cell GDS. Stops with exit 1 if a cell has no GDS, a cell is left empty, a
block pin got no label or an orphan cell remains.
"""
import argparse
import os
import sys

import klayout.db as db

# (LEF layer, GDS layer). Drawing = datatype 0, pin = 2, text = 25.
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
CUTS = [("Cont", 6), ("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66),
        ("TopVia1", 125), ("TopVia2", 133)]


def write_map(path):
    with open(path, "w") as f:
        f.write("# LEF/DEF layer -> GDS for the branchsense P&R merge (written by def2gds.py)\n")
        for name, num in METALS:
            f.write(f"{name} NET,SPNET,PIN,VIA,FILL {num} 0\n")
            f.write(f"{name} PIN {num} 2\n")
            f.write(f"NAME {name}/PIN {num} 25\n")
        for name, num in CUTS:
            f.write(f"{name} VIA {num} 0\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--def", dest="deff", required=True)
    ap.add_argument("--lef", action="append", required=True)
    ap.add_argument("--gds", action="append", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()

    mapfile = os.path.abspath(os.path.splitext(a.out)[0] + ".map")
    write_map(mapfile)
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = mapfile
    cfg.lef_files = [os.path.abspath(x) for x in a.lef]
    cfg.read_lef_with_def = False
    cfg.produce_cell_outlines = False
    opt.lefdef_config = cfg

    ly = db.Layout()
    ly.read(a.deff, opt)
    top = ly.cell(a.top)
    if top is None:
        sys.exit(f"def2gds: no cell {a.top} in {a.deff}")
    # Cells instantiated by the DEF: empty their abstracts (keep DEF via cells).
    macros = []
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index() and not c.name.startswith("VIA"):
            c.clear()
            macros.append(c.name)
    for g in a.gds:
        ly.read(g)
    out = db.Layout()
    out.dbu = ly.dbu
    otop = out.create_cell(a.top)
    otop.copy_tree(top)

    errors = 0
    for c in out.each_cell():
        if c.name in macros and c.is_empty():
            print(f"def2gds: ERROR cell {c.name} has no GDS (empty)")
            errors += 1
        if c.cell_index() != otop.cell_index() and c.parent_cells() == 0:
            print(f"def2gds: ERROR orphan cell {c.name}")
            errors += 1
    # Block pin labels on text layers.
    nlabels = {}
    for name, num in METALS:
        li = out.find_layer(num, 25)
        if li is None:
            continue
        for s in otop.shapes(li).each(db.Shapes.STexts):
            nlabels[s.text_string] = nlabels.get(s.text_string, 0) + 1
    pins = def_pins(a.deff)
    missing = [p for p in pins if p not in nlabels]
    if missing:
        print(f"def2gds: ERROR block pins without a label: {' '.join(missing[:10])}")
        errors += 1
    out.write(a.out)
    used = sorted({out.cell(i.cell_index).name for i in otop.each_inst()})
    print(f"def2gds: {a.out}: top {a.top}, {otop.child_instances()} instances, "
          f"{len(pins)} block pins labelled ({sum(nlabels.values())} labels), cells {' '.join(used)}")
    sys.exit(1 if errors else 0)


def def_pins(path):
    """Names of the block pins in the DEF PINS section."""
    names, inpins = [], False
    with open(path) as f:
        for l in f:
            s = l.strip()
            if s.startswith("PINS "):
                inpins = True
            elif s.startswith("END PINS"):
                break
            elif inpins and s.startswith("- "):
                names.append(s.split()[1].replace("\\", ""))
    return names


if __name__ == "__main__":
    main()
