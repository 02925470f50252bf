#!/usr/bin/env python3
"""Damaged copies of the generator's source, for the LVS checks that must
catch a layout which does not realise its netlist. The repository is never
touched: the tree is copied under OUT and the edit made there; the test
builds that copy and draws the cell with it.

  damage_src.py KIND CELL OUT [ARGS]
      Copies Cargo.toml, Cargo.lock, src/, template/ and tests/cases/ into
      OUT and edits OUT/src/engine/mod.rs so that, for CELL only, the layout
      engine draws a circuit other than the one its CDL is written from
      (cells/mod.rs writes the CDL from the family's netlist, untouched):

  rename CELL OUT FROM TO   every use of net FROM in the circuit handed to
      the engine renamed TO (two nets of the schematic become one in the
      layout).
  merge-diffusion CELL OUT  in the routed cell, the first two NMOS Activ
      rectangles that face each other across a gap in one row are joined by
      Activ, so diffusion joins two nets the netlist keeps apart (whether
      the placement came from the placer's own search or from the case's
      floorplan).

Each edit is anchored on a line of the engine; exit 1 when the anchor is
gone (the damage would silently not apply). Standard library only.
"""
import os
import shutil
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TREE = ["Cargo.toml", "Cargo.lock", "src", "template", "tests/cases"]
ENGINE = "src/engine/mod.rs"


def rust_str(s):
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


def edits(kind, cell, args):
    """[(anchor line, replacement text)] for KIND."""
    name = rust_str(cell)
    if kind == "rename" and len(args) == 2:
        frm, to = map(rust_str, args)
        # The layout's nets and units come from the renamed copy; the cell's
        # devices (its CDL) still from the circuit.
        return [("    let names = c.nets();\n",
                 "    let mut lc = c.clone();\n"
                 f"    if lc.name == {name} {{\n"
                 "        for m in lc.devices.iter_mut() {\n"
                 "            for n in [&mut m.d, &mut m.g, &mut m.s] {\n"
                 f"                if n == {frm} {{\n"
                 f"                    *n = {to}.to_string();\n"
                 "                }\n"
                 "            }\n"
                 "        }\n"
                 "    }\n"
                 "    let names = lc.nets();\n"),
                ("    for m in &c.devices {\n", "    for m in &lc.devices {\n")]
    if kind == "merge-diffusion" and not args:
        # In the routed cell, the gap between the first two facing NMOS
        # Activ rectangles of a row filled with Activ (over the y range both
        # cover); the routing is the intact one's.
        return [("    let mut cell = Cell::new(&c.name, c.class, w, dr.h);\n",
                 "    let mut cell = Cell::new(&c.name, c.class, w, dr.h);\n"
                 f"    if c.name == {name} {{\n"
                 "        let mut n: Vec<Rect> = p.activ.iter().filter(|a| a.y1 <= f.n_top).copied().collect();\n"
                 "        n.sort_by_key(|a| (a.x0, a.y0));\n"
                 "        let pair = n.iter().enumerate().find_map(|(i, a)| {\n"
                 "            n[i + 1..].iter().find(|b| b.x0 > a.x1 && b.y0 < a.y1 && a.y0 < b.y1\n"
                 "                && !n.iter().any(|m| m.x0 >= a.x1 && m.x1 <= b.x0 && m.y0 < a.y1.min(b.y1) && a.y0.max(b.y0) < m.y1))\n"
                 "                .map(|b| Rect::new(a.x1, a.y0.max(b.y0), b.x0, a.y1.min(b.y1)))\n"
                 "        });\n"
                 "        cell.add(Layer::Activ, pair.expect(\"damage: no two facing NMOS Activ rectangles\"));\n"
                 "    }\n")]
    sys.exit(__doc__)


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    kind, cell, out, args = argv[0], argv[1], argv[2], argv[3:]
    todo = edits(kind, cell, args)
    if os.path.exists(out):
        shutil.rmtree(out)
    for p in TREE:
        src, dst = os.path.join(ROOT, p), os.path.join(out, p)
        if os.path.isdir(src):
            shutil.copytree(src, dst)
        else:
            os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
            shutil.copy2(src, dst)
    path = os.path.join(out, ENGINE)
    body = open(path).read()
    for anchor, text in todo:
        if body.count(anchor) != 1:
            sys.exit(f"damage_src: anchor not found once in {ENGINE}: {anchor.strip()}")
        body = body.replace(anchor, text)
    open(path, "w").write(body)
    print(f"damage_src: {' '.join([kind] + args)} for {cell} in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
