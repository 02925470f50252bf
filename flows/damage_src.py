#!/usr/bin/env python3
"""Damaged copies of the generator's source, for the LVS checks that must
catch a layout which does not realise its netlist, and for the checks that
must catch a characterization built on the wrong history. The repository
is never touched: the tree is copied under OUT and the edit made there;
the test builds that copy and draws (or characterizes) cells with it.
Every engine and drawing edit leaves the cell's CDL (the family's netlist,
cells/mod.rs) as it is, so a CDL that changes shows it was taken from the
drawing.

  damage_src.py KIND CELL OUT [ARGS]
      Copies Cargo.toml, Cargo.lock, src/, template/ and tests/cases/ into
      OUT and edits the copy. The engine kinds edit OUT/src/engine/mod.rs so
      that, for CELL only, the layout engine draws a circuit other than the
      one its CDL is written from:

  rename CELL OUT FROM TO   every use of net FROM in the circuit handed to
      the engine renamed TO (two nets of the schematic become one in the
      layout).
  merge-diffusion CELL OUT  in the routed cell, the channel of the leftmost
      NMOS gate is drawn as diffusion (its GatPoly cut where it crosses the
      Activ), so one diffusion joins the two nets beside it that the
      netlist keeps apart (whatever the placement: the placer's own search
      or the case's floorplan).

  The drawing kinds edit the drawing code of a family that places its
  devices itself (every cell of that family is drawn wrong; the test builds
  CELL). Each is one changed argument of a strip call, as a developer could
  make by mistake:
  draw-n3-width CELL OUT        PreH-Diff-1 (cells/phd1.rs): N3 (S [EN] F)
      drawn at four fifths of n3_w_um (W).
  draw-tree-net CELL OUT        PreH-Diff-1 / DCVS XOR tree (cells/phd1.rs):
      in each strip of two levels, the third column named u(i,0) instead of
      u(i,1), so the Metal2 tracks join it to the wrong tree node (a net).
  draw-parallel-width CELL OUT  DCVS AND (cells/dcvs.rs): the parallel
      devices H [Ai_N] F drawn at four fifths of tree_w_um (W).
  draw-keeper-length CELL OUT   domino (cells/domino.rs): the keeper's gate
      drawn at four fifths of keeper_l_um over its Activ (L).

  The characterization kind edits the history screen (charz/history.rs),
  for every clocked cell (CELL is not used):
  screen-fastest CELL OUT   `pick` keeps each output's fastest history that
      evaluated right instead of its slowest (the delays handed to
      `slowest` negated), so every clocked table is built on it.

  The Verilog kinds edit the models' writer (views/verilog.rs, main.rs),
  for every cell the edited code writes (CELL is not used); the test runs
  the copy's `branchsense verilog` on this run's tt Liberty:
  verilog-swap CELL OUT       each precharged-high gate's (CLK => H) and
      (CLK => HB) get their two delays in the other order (evaluation
      first, precharge second): one exchanged pair of arguments.
  verilog-latch-arc CELL OUT  each latch path (I => O) takes its delay
      from O's arc related to the latch's first input, whatever I is.
  verilog-point CELL OUT      the tables read at 8/3 of the nominal load
      (the next load of the table, 8 fF for 3 fF).
  verilog-hold-arcs CELL OUT  the rising-edge hold limit read from the
      hold_falling groups and the falling-edge one from hold_rising.

Each edit is anchored on a line of the source; exit 1 when the anchor is
gone (the damage would silently not apply). Each inserted text starts with
a comment saying it is a deliberate test bug. Standard library only.
"""
import os
import shutil
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TREE = ["Cargo.toml", "Cargo.lock", "src", "template", "tests/cases"]
ENGINE = "src/engine/mod.rs"
HISTORY = "src/charz/history.rs"
PHD1 = "src/cells/phd1.rs"
DCVS = "src/cells/dcvs.rs"
DOMINO = "src/cells/domino.rs"
VERILOG = "src/views/verilog.rs"
MAIN = "src/main.rs"


def bug(kind, what):
    """The first lines of an inserted edit."""
    return f"// DELIBERATE TEST BUG (flows/damage_src.py {kind}): {what}\n"


def rust_str(s):
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


# The kinds that edit one line: kind -> (file, the anchor line, the text
# in it that changes, what it becomes, what the bug is). The edit is the
# bug's comment, then the anchor line with the change, at its indent.
ONE_LINE = {
    "draw-n3-width": (
        PHD1, '    f.strip_at(c, n_top - w3, n_top, &[col(d0, "S", true), col(d1, "F", true)], &[gate(gn, lmin, "EN")]);\n',
        "n_top - w3,", "n_top - w3 * 4 / 5,", "N3 drawn at four fifths of n3_w_um; the netlist keeps n3_w_um."),
    "draw-tree-net": (
        PHD1, "            node(i, 0, n), node(i - 1, 1, n), node(i, 1, n), node(i - 1, 0, n), node(i, 0, n),\n",
        "node(i - 1, 1, n), node(i, 1, n),", "node(i - 1, 1, n), node(i, 0, n),",
        "the third column named u(i,0), not u(i,1); the Metal2 tracks join it to the wrong node."),
    "draw-parallel-width": (
        DCVS, "    f.strip_at(&mut c, t0, t1, &cols, &gates);\n", "t0, t1,", "t0 + wt / 5, t1,",
        "the parallel devices drawn at four fifths of tree_w_um; the netlist keeps tree_w_um."),
    "draw-keeper-length": (
        DOMINO, '        &[gate(gi, lmin, "X"), gate(g0, lk, "Y"), gate(g1, lmin, "CLK")],\n', "gate(g0, lk,", "gate(g0, lk * 4 / 5,",
        "the keeper gate drawn at four fifths of keeper_l_um over its Activ; the netlist keeps keeper_l_um."),
    "screen-fastest": (
        HISTORY, "    let b = right[slowest(&d)?];\n", "slowest(&d)?", "slowest(&d.iter().map(|x| -x).collect::<Vec<f64>>())?",
        "each output keeps its fastest history (the delays negated), not its slowest."),
    "verilog-swap": (
        VERILOG, '            (t.delay(&c.name, o, clock, "falling_edge", "cell_rise"), t.delay(&c.name, o, clock, "rising_edge", "cell_fall"))\n',
        '"falling_edge", "cell_rise"), t.delay(&c.name, o, clock, "rising_edge", "cell_fall")',
        '"rising_edge", "cell_fall"), t.delay(&c.name, o, clock, "falling_edge", "cell_rise")',
        "the precharged-high gate's two delays in the other order (evaluation, precharge)."),
    "verilog-latch-arc": (
        VERILOG, '            let d = t.delay(&c.name, o, i, "combinational", "cell_rise").or_else(|| t.delay(&c.name, o, i, "combinational", "cell_fall"));\n',
        "o, i,", "o, set,", "every path's delay from the arc related to the latch's first input."),
    "verilog-point": (
        MAIN, "    let t = views::verilog::Timing { lib: &lib, name: &lib_file, slew: k.nominal_slew_ns, load: k.nominal_load_pf };\n",
        "load: k.nominal_load_pf", "load: k.nominal_load_pf * 8.0 / 3.0", "the tables read at 8/3 of the nominal load."),
    "verilog-hold-arcs": (
        VERILOG, '            Limits { pin: d.to_string(), setup: l("setup_rising"), hold: l("hold_rising"), hold_fall: l("hold_falling") }\n',
        'hold: l("hold_rising"), hold_fall: l("hold_falling")', 'hold: l("hold_falling"), hold_fall: l("hold_rising")',
        "the two hold limits read from each other's timing groups."),
}


def edits(kind, cell, args):
    """[(file, anchor line, replacement text)] for KIND."""
    name = rust_str(cell)
    if kind in ONE_LINE and not args:
        rel, anchor, old, new, what = ONE_LINE[kind]
        indent = anchor[:len(anchor) - len(anchor.lstrip())]
        if anchor.count(old) < 1:
            sys.exit(f"damage_src: {kind}: '{old}' is not in its anchor")
        return [(rel, anchor, indent + bug(kind, what) + anchor.replace(old, new))]
    if kind == "rename" and len(args) == 2:
        frm, to = map(rust_str, args)
        # The layout's nets and units come from the renamed copy; the cell's
        # devices (its CDL) still from the circuit.
        return [(ENGINE, "    let names = c.nets();\n",
                 "    " + bug(kind, f"for {cell}, the engine gets net {args[0]} renamed {args[1]}; the CDL keeps the circuit.")
                 + "    let mut lc = c.clone();\n"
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
                (ENGINE, "    for m in &c.devices {\n", "    " + bug(kind, "the renamed copy's devices become the engine's units.")
                 + "    for m in &lc.devices {\n")]
    if kind == "merge-diffusion" and not args:
        # In the routed cell, the channel of the leftmost NMOS gate drawn as
        # diffusion: its GatPoly cut where it crosses the Activ, so the
        # columns on both sides (two nets) are one diffusion.
        return [(ENGINE, "    for port in &c.ports {\n",
                 "    " + bug(kind, f"for {cell}, the leftmost NMOS gate's channel drawn as diffusion.")
                 + f"    if c.name == {name} {{\n"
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
    for rel, anchor, text in todo:
        path = os.path.join(out, rel)
        body = open(path).read()
        if body.count(anchor) != 1:
            sys.exit(f"damage_src: anchor not found once in {rel}: {anchor.strip()}")
        open(path, "w").write(body.replace(anchor, text))
        print(f"damage_src: {' '.join([kind] + args)} for {cell} in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
