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
  merge-diffusion CELL OUT  in the routed cell, the channel of the leftmost
      NMOS gate is drawn as diffusion (its GatPoly cut where it crosses the
      Activ), so one diffusion joins the two nets beside it that the
      netlist keeps apart (whatever the placement: the placer's own search
      or the case's floorplan).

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
        # In the routed cell, the channel of the leftmost NMOS gate drawn as
        # diffusion: its GatPoly cut where it crosses the Activ, so the
        # columns on both sides (two nets) are one diffusion.
        return [("    for port in &c.ports {\n",
                 f"    if c.name == {name} {{\n"
                 "        let g = p.strips.iter().filter(|s| s.kind == MosKind::N).flat_map(|s| s.gates.iter()).min_by_key(|g| (g.x, g.y0))\n"
                 "            .expect(\"damage: no NMOS gate\");\n"
                 "        let ch = Rect::new(g.x - g.l / 2, g.y0, g.x - g.l / 2 + g.l, g.y1);\n"
                 "        let mut out = Vec::new();\n"
                 "        for (l, r) in cell.shapes.drain(..) {\n"
                 "            if l == Layer::GatPoly && r.x0 < ch.x1 && ch.x0 < r.x1 && r.y0 < ch.y1 && ch.y0 < r.y1 {\n"
                 "                if r.y0 < ch.y0 { out.push((l, Rect::new(r.x0, r.y0, r.x1, ch.y0))); }\n"
                 "                if r.y1 > ch.y1 { out.push((l, Rect::new(r.x0, ch.y1, r.x1, r.y1))); }\n"
                 "            } else {\n"
                 "                out.push((l, r));\n"
                 "            }\n"
                 "        }\n"
                 "        cell.shapes = out;\n"
                 "    }\n"
                 "    for port in &c.ports {\n")]
    sys.exit(__doc__)


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    kind, cell, out, args = argv[0], argv[1], argv[2], argv[3:]
    todo = edits(kind, cell, args)
    # The copy goes to build/ or outside the repository, never over its sources.
    o = os.path.abspath(out)
    if o.startswith(ROOT + os.sep) and not o.startswith(os.path.join(ROOT, "build") + os.sep):
        sys.exit(f"damage_src: {out} is inside the repository but not under build/; refused")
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
