#!/usr/bin/env python3
"""Every-vector check of the static row cells on their extracted netlists
against their Verilog models, and the DC test of the cells without logic.
Standard library only.

  row_vectors.py [--corner tt|slow]... [--prep DIR] [--model V] [--runs R] CELL...
  row_vectors.py --judge RUNDIR...

The first form simulates each cell at each corner into its run folder
R/CELL_CORNER/ (default R = build/row; a damage run gets a folder of its
own) and judges it; `--judge` judges run folders saved by the first form
(or copies of them) again, reading nothing but the folders: run.json (cell,
corner, VDD, kind, the model's inputs and outputs), model.txt (the Verilog
model's outputs from Icarus) and wave.txt or supply.txt (ngspice wrdata).
One line per run folder, the same in both forms, then the count; exit 1 on
any failure or any folder that cannot be judged (ERROR, naming the file).

A cell with outputs (INV_*, BUF_*, CLKBUF, TIEHI, TIELO): one ngspice
transient applies every input vector (2^k, each held 2 ns, 50 ps edges,
from ideal sources; TIEHI/TIELO have none: one 2 ns vector from the DC
operating point) with 5 fF on each output; each output is sampled at the
end of each vector (sample_times: 50 ps before the next vector) and must be
within 10 % of VDD of the rail the Verilog model (run in Icarus on the same
vectors) gives; the wave must reach the last sample. A cell without signal
pins (TAP, FILL*): DC sweep of the supply from 0 to VDD in 20 steps of the
extracted cell between its rails; the largest supply current of the sweep
must stay below 1 nA (no short).
Netlists: DIR/CELL.sp (`branchsense prep`, default build/prep); model:
build/branchsense.v.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "tadl"))
from waves import load_json, load_waves, subckt_ports  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402  (tests/cases/spec.toml)
CORNERS = spec.corners()  # {name: (models section, VDD, temperature)}
HOLD, EDGE, LOAD = 2e-9, 50e-12, 5e-15
RAIL = 0.1         # an output sample within RAIL x VDD of the model's rail
I_LIMIT = 1e-9     # TAP/FILL: largest supply current of the sweep, A
SWEEP_STEPS = 20   # TAP/FILL: supply 0..VDD in this many steps
RUNFILE, MODELFILE = "run.json", "model.txt"


class RunInput(Exception):
    """A run folder that cannot be judged (a file missing or garbled)."""


def model_ports(model, cell):
    """(inputs, outputs) of module `cell` in the Verilog model file."""
    if not os.path.isfile(model):
        raise SystemExit(f"row_vectors: no Verilog model {model}")
    text = open(model).read()
    m = re.search(rf"\bmodule\s+{cell}\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not m:
        raise SystemExit(f"row_vectors: {model} has no module {cell}")
    body = m.group(2)
    ins = re.findall(r"^\s*input\s+(\w+);", body, re.M)
    outs = re.findall(r"^\s*output\s+(\w+);", body, re.M)
    return ins, outs


def vectors(nin):
    """Every input vector, input k = bit k of the vector number (one empty vector without inputs)."""
    return [[(v >> k) & 1 for k in range(nin)] for v in range(1 << nin)]


def sample_times(nvec):
    """When each vector's outputs are judged: EDGE before the next vector starts."""
    return [(n + 1) * HOLD - EDGE for n in range(nvec)]


def reference(model, cell, ins, outs, vecs, d):
    """Run the Verilog model in Icarus on every vector; its output goes to d/model.txt."""
    tb = os.path.join(d, "tb.v")
    conns = ", ".join([f".{p}(i[{k}])" for k, p in enumerate(ins)] + [f".{p}(o[{k}])" for k, p in enumerate(outs)])
    lines = [f"module tb; reg [{max(len(ins), 1) - 1}:0] i; wire [{len(outs) - 1}:0] o;",
             f"  {cell} dut ({conns});", "  initial begin"]
    for v in vecs:
        bits = "".join(str(b) for b in reversed(v)) or "0"
        lines.append(f"    i = {max(len(ins), 1)}'b{bits}; #1 $display(\"V %b\", o);")
    lines += ["    $finish;", "  end", "endmodule", ""]
    open(tb, "w").write("\n".join(lines))
    sim = os.path.join(d, "tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", sim, tb, model], capture_output=True, text=True)
    if r.returncode:
        raise SystemExit(f"row_vectors: iverilog failed on {cell}: {r.stderr[:300]}")
    r = subprocess.run(["vvp", "-n", sim], capture_output=True, text=True)
    open(os.path.join(d, MODELFILE), "w").write(r.stdout)


def model_values(text, nouts):
    """Model outputs per vector from Icarus' "V %b" lines (None for x/z)."""
    got = [l.split()[1] for l in text.splitlines() if l.startswith("V ") and len(l.split()) == 2]
    # %b prints o[n-1]..o[0]: index output k from the right
    return [[None if len(s) != nouts or s[len(s) - 1 - k] not in "01" else int(s[len(s) - 1 - k])
             for k in range(nouts)] for s in got]


def simulate(cell, corner, a):
    """Bench of `cell` at `corner` into a.runs/CELL_CORNER/, everything the judge reads saved there."""
    lib, vdd, temp = CORNERS[corner]
    d = os.path.join(a.runs, f"{cell}_{corner}")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), d)
    with open(os.path.join(d, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    net = os.path.abspath(os.path.join(a.prep, f"{cell}.sp"))
    if not os.path.isfile(net):
        raise SystemExit(f"row_vectors: no netlist {net}")
    ports = subckt_ports([net], cell)
    if ports is None:
        raise SystemExit(f"row_vectors: no .subckt {cell} in {net}")
    sig = [p for p in ports if p not in ("VDD", "VSS")]
    head = [f"* {cell} {corner} (flows/row_vectors.py)", f".lib cornerMOSlv.lib {lib}", f".include {net}",
            f".temp {temp}", ".option reltol=1e-4", f"VVDD vdd 0 {vdd}", "VVSS vss 0 0"]
    inst = f"XDUT {' '.join(p.lower() for p in ports)} {cell}"
    saved = dict(cell=cell, corner=corner, vdd=vdd, kind="supply", ins=[], outs=[])
    if not sig:  # TAP, FILL: DC current between the rails, supply swept 0..VDD
        spice(d, head + [inst, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                         f"dc VVDD 0 {vdd:g} {vdd / SWEEP_STEPS:g}", "wrdata supply.txt i(vvdd)",
                         ".endc", ".end", ""])
    else:
        ins, outs = model_ports(a.model, cell)
        if sorted(ins + outs) != sorted(sig):
            raise SystemExit(f"row_vectors: {cell} pins {sig} but model pins {ins + outs}")
        saved.update(kind="vectors", ins=ins, outs=outs)
        vecs = vectors(len(ins))
        reference(a.model, cell, ins, outs, vecs, d)
        loads = [f"CL{k} {o.lower()} 0 {LOAD:g}" for k, o in enumerate(outs)]
        srcs = []
        for k, p in enumerate(ins):
            pts = [(0.0, vdd * vecs[0][k])]
            for n in range(1, len(vecs)):
                if vecs[n][k] != vecs[n - 1][k]:
                    t = n * HOLD
                    pts += [(t, vdd * vecs[n - 1][k]), (t + EDGE, vdd * vecs[n][k])]
            srcs.append(f"V{p} {p.lower()} 0 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)})")
        tstop = len(vecs) * HOLD
        spice(d, head + srcs + [inst] + loads + [".control", "set wr_singlescale", "set wr_vecnames",
                                                  f"tran {HOLD / 20:.6g} {tstop:.6g}",
                                                  "wrdata wave.txt " + " ".join(f"v({o.lower()})" for o in outs),
                                                  ".endc", ".end", ""])
    with open(os.path.join(d, RUNFILE), "w") as f:
        json.dump(saved, f, indent=1)
        f.write("\n")
    return d


def largest_current(points):
    """(current, supply) of the largest |current| over [(supply V, current A)]; the first of equals."""
    best = None
    for v, i in points:
        if best is None or abs(i) > abs(best[0]):
            best = (i, v)
    return best


def load_run(d):
    """The saved bench of run folder d, checked field by field."""
    path = os.path.join(d, RUNFILE)
    s = load_json(path, RunInput)
    if not (isinstance(s, dict) and isinstance(s.get("cell"), str) and s.get("corner") in CORNERS
            and isinstance(s.get("vdd"), (int, float)) and s.get("kind") in ("supply", "vectors")
            and all(isinstance(s.get(k), list) and all(isinstance(x, str) for x in s[k]) for k in ("ins", "outs"))):
        raise RunInput(f"{path}: not a row_vectors run (cell, corner, vdd, kind, ins, outs)")
    if (s["kind"] == "vectors") != bool(s["outs"]):
        raise RunInput(f"{path}: kind {s['kind']} with outputs {s['outs']}")
    return s


def judge(d):
    """(cell, corner, ok, message) of run folder d, from its saved files alone."""
    s = load_run(d)
    cell, corner, vdd = s["cell"], s["corner"], s["vdd"]

    def waves(name):
        return load_waves(os.path.join(d, name), RunInput)

    if s["kind"] == "supply":  # TAP, FILL
        w = waves("supply.txt").get("i(vvdd)")
        if w is None:
            raise RunInput(f"{os.path.join(d, 'supply.txt')}: no i(vvdd)")
        if len(w.t) != SWEEP_STEPS + 1 or abs(w.t[0]) > 1e-9 or abs(w.t[-1] - vdd) > 1e-9:
            raise RunInput(f"{os.path.join(d, 'supply.txt')}: {len(w.t)} sweep points from {w.t[0]:g} to "
                           f"{w.t[-1]:g} V, not {SWEEP_STEPS + 1} from 0 to {vdd:g} V")
        i, v = largest_current([(v, -i) for v, i in zip(w.t, w.y)])
        ok = abs(i) < I_LIMIT
        return cell, corner, ok, f"DC supply current {i:.3g} A{'' if ok else f' at VDD = {v:.4g} V'} (limit 1 nA)"
    ins, outs = s["ins"], s["outs"]
    vecs = vectors(len(ins))
    mp = os.path.join(d, MODELFILE)
    if not os.path.isfile(mp):
        raise RunInput(f"{mp} missing")
    ref = model_values(open(mp).read(), len(outs))
    if len(ref) != len(vecs):
        raise RunInput(f"{mp}: Icarus gave {len(ref)} of {len(vecs)} vectors for {cell}")
    W = waves("wave.txt")
    ts = sample_times(len(vecs))
    bad = []
    for o in outs:
        w = W.get(f"v({o.lower()})")
        if w is None:
            raise RunInput(f"{os.path.join(d, 'wave.txt')}: no v({o.lower()})")
        if w.t[-1] < ts[-1]:
            raise RunInput(f"{os.path.join(d, 'wave.txt')}: ends at {w.t[-1]:.6g} s, before the last sample "
                           f"at {ts[-1]:.6g} s")
    for n, (want, t) in enumerate(zip(ref, ts)):
        for o, m in zip(outs, want):
            v = W[f"v({o.lower()})"].at(t)
            if m is None or abs(v - m * vdd) > RAIL * vdd:
                bad.append(f"vector {vecs[n]} {o} = {v:.3f} V, model {m}")
    return cell, corner, not bad, (f"{len(vecs)} vector(s), outputs at the model's rails" if not bad
                                   else "; ".join(bad[:3]))


def spice(d, deck):
    open(os.path.join(d, "bench.sp"), "w").write("\n".join(deck))
    r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    open(os.path.join(d, "ngspice.log"), "w").write(r.stdout + r.stderr)
    if r.returncode or re.search(r"(?i)error|singular", r.stdout + r.stderr):
        raise SystemExit(f"row_vectors: ngspice failed in {d}")
    return r.stdout


def verdict(d):
    """One line on run folder d and whether it passed."""
    try:
        cell, corner, ok, msg = judge(d)
    except RunInput as ex:
        name = os.path.basename(os.path.normpath(d))
        cell, _, corner = name.rpartition("_")
        return f"{cell or name:<8} {corner if cell else '?':<5} ERROR  {ex}", False
    return f"{cell:<8} {corner:<5} {'PASS' if ok else 'FAIL'}  {msg}", ok


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--prep", default=os.path.join(ROOT, "build", "prep"))
    ap.add_argument("--model", default=os.path.join(ROOT, "build", "branchsense.v"))
    ap.add_argument("--runs", default=os.path.join(ROOT, "build", "row"))
    ap.add_argument("--judge", action="store_true", help="judge the run folders given (no simulation)")
    ap.add_argument("cells", nargs="+", metavar="CELL|RUNDIR")
    a = ap.parse_args()
    if a.judge:
        dirs = a.cells
        for d in dirs:
            if not os.path.isdir(d):
                raise SystemExit(f"row_vectors: {d}: no such run folder")
    else:
        if "PDK_ROOT" not in os.environ:
            raise SystemExit("row_vectors: PDK_ROOT is not set")
        dirs = None
    fails = n = 0
    jobs = dirs if dirs is not None else [(c, k) for c in a.cells for k in a.corner or ["tt", "slow"]]
    for j in jobs:
        line, ok = verdict(j if dirs is not None else simulate(j[0], j[1], a))
        n += 1
        fails += not ok
        print(line)
    print(f"row_vectors: {n - fails} passed, {fails} failed")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
