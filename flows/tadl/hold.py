#!/usr/bin/env python3
"""Hold check of the self-timed DCVS latches (SDL_N, SDL_P) on their extracted netlists.

An SDL latch is not clocked: it takes the value an evaluation puts on its
inputs and must then keep it, on its own feedback, through the following
precharge phase while both inputs sit at their precharge level.  This bench
stores each value and measures what is left at the end of that phase.
Standard library only.

  hold.py run [--corner slow|tt]... [--hold NS] [--eval NS] [--limit FRAC]
              [--netlist F]... [--netlist-dir D] [--tag T] CELL...
      Netlists: every --netlist file is included (each must define the CELLs
      named); without --netlist, D/CELL.sp (D defaults to build/prep, the
      `branchsense prep` output of the extracted cells).  The latch kind comes
      from the subcircuit's ports: H HB Q QB VDD VSS is an N-latch (inputs
      precharged high, one falls in evaluation; Q = H), L LB Q QB VDD VSS a
      P-latch (inputs precharged low, one rises; Q = L).  Output:
      build/tadl/hold/CELL[_T]_CORNER/.  Exit status 1 if any stored value is
      lost or a margin is below the limit, or on a tool failure.
      `run` is `simulate` then `judge` of each folder: simulate writes the
      bench, runs ngspice there and saves wave.txt and run.json (cell,
      corner, latch kind, VDD, the limit in force, hold and evaluation
      times, the stop time, the input names, the netlists, each store's
      number, value and hold window); judge reads only these two files.

  hold.py judge [--limit FRAC] RUNDIR...
      Judges saved run folders (as `run` left them, or copies): the same
      report per folder and a closing count; --limit defaults to 0.4 as in
      `run` (the limit saved in run.json is a record, not read back).  Exit
      status 1 if any fails; a folder without run.json or wave.txt, or with
      either not as `run` writes it (a field missing, a line of the wave
      not one number per vector, a sample not finite, the wave stopping
      early), fails, naming the file.

  A failed stored value is named below its table row per store and output:
  "FAIL store K (Q=V, hold A .. B ns) Q|QB: crossed VDD/2 ..." or "... end
  margin M V below the limit L V ..."; an input off its precharge level at
  the operating point as "FAIL operating point: NAME at V V ...".
  hold_windows(RUNDIR) gives each store's window and end-of-hold sample
  time as the judge reads them.

  A latch with its feedback cut (flows/tadl/mutate.py cut-feedback) must fail `run`.

Bench (per cell and corner; default corner slow = mos_ss, 1.08 V, 125 C):
each latch input is driven by a small inverter of kit devices (NMOS 0.5/0.13,
PMOS 0.5/0.13 um) from an ideal 50 ps-edge source, so the input sits at its
precharge level through a transistor, as a TADL gate's precharge device holds
it; Q and QB each drive a load inverter of the same size.  The transient
starts from the DC operating point with both inputs at the precharge level,
settles 0.5 ns, then stores 1, 0, 1, 0: for each, one input moves for the
evaluation time (--eval, default 2 ns: the high phase of the 4 ns bench
clock) and returns to the precharge level, and the latch holds for --hold ns
(default 2: the precharge phase of the 4 ns clock; the Liberty's minimum
clock low time will set it later).  Each value is thus stored once from
either state.

Both latch inputs must sit within 0.05 VDD of their precharge level at the
operating point (the first sample), else the run fails.

Hold margin of an output at the end of its hold phase (50 ps before the next
evaluation starts): V - VDD/2 when it should be high, VDD/2 - V when low
(negative: the value is lost).  A stored value fails if the margin of Q or
QB is below --limit * VDD (default 0.4: each output within 0.1 VDD of its
rail) or if either output crosses VDD/2 at any time in the hold phase.  The
table shows, per stored value, the smaller margin over its two stores.

Simulator: ngspice with the kit's .spiceinit copied into the run folder plus
`set num_threads=1`, `.option reltol=1e-4 trtol=1 method=gear`.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import load_json, read_waves  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
OUTROOT = os.path.join(ROOT, "build", "tadl", "hold")
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402  (tests/cases/spec.toml)
CORNERS = spec.corners()  # {name: (models section, VDD, temperature)}
KINDS = {("H", "HB", "Q", "QB", "VDD", "VSS"): "n", ("L", "LB", "Q", "QB", "VDD", "VSS"): "p"}
PRINT_LOCK = threading.Lock()
SETTLE, EDGE = 0.5e-9, 50e-12
LIMIT = 0.4  # smallest hold margin, fraction of VDD (each output within 0.1 VDD of its rail)
PRE_TOL = 0.05  # latch inputs at the operating point: within this fraction of VDD of the precharge level
DEV = "w=0.5u l=0.13u"


# ---------------------------------------------------------------- netlists
def subckts(files):
    """{name: [ports]} of every .subckt in the files."""
    out = {}
    for fn in files:
        text = open(fn).read().replace("\n+", " ")
        for line in text.splitlines():
            t = line.split()
            if len(t) >= 2 and t[0].lower() == ".subckt":
                out[t[1]] = [x for x in t[2:] if "=" not in x]
    return out


def deck(cell, kind, ports, corner, files, ev, hold):
    lib, vdd, temp = CORNERS[corner]
    values = [1, 0, 1, 0]
    e = EDGE
    # inputs: (true input, complement); precharge level pre; Q follows the true input
    inp, inb = ("H", "HB") if kind == "n" else ("L", "LB")
    pre = vdd if kind == "n" else 0.0
    act = vdd - pre
    pts = {inp: [(0.0, pre)], inb: [(0.0, pre)]}
    windows = []
    t = SETTLE
    for v in values:
        # N: Q = H, so storing 1 pulls HB low; P: Q = L, so storing 1 raises L
        moving = (inb if v == 1 else inp) if kind == "n" else (inp if v == 1 else inb)
        pts[moving] += [(t, pre), (t + e, act), (t + ev, act), (t + ev + e, pre)]
        windows.append((v, t + ev + e, t + ev + hold - e))
        t += ev + hold
    tstop = t
    L = [f"* SDL hold bench {cell} {corner} (flows/tadl/hold.py)",
         f".lib cornerMOSlv.lib {lib}"]
    L += [f".include {os.path.abspath(f)}" for f in files]
    L += [f".temp {temp}",
          ".option reltol=1e-4 trtol=1 method=gear",
          f"VVDD vdd 0 {vdd}", "VVSS vss 0 0"]
    for name in (inp, inb):
        # the driver inverter's input is the complement of the latch input
        pwl = " ".join(f"{tt:.6g} {vdd - vv:.6g}" for tt, vv in pts[name])
        n = name.lower()
        L += [f"VD{n} d{n} 0 PWL({pwl})",
              f"XDP{n} {n} d{n} vdd vdd sg13_lv_pmos {DEV}",
              f"XDN{n} {n} d{n} vss vss sg13_lv_nmos {DEV}"]
    for o in ("q", "qb"):
        L += [f"XLP{o} l{o} {o} vdd vdd sg13_lv_pmos {DEV}",
              f"XLN{o} l{o} {o} vss vss sg13_lv_nmos {DEV}"]
    L += [f"XLAT {' '.join(p.lower() for p in ports)} {cell}",
          ".control",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {ev + hold:.6g} {tstop:.6g}",
          f"wrdata wave.txt v({inp.lower()}) v({inb.lower()}) v(q) v(qb)",
          ".endc", ".end", ""]
    return "\n".join(L), vdd, tstop, windows, (inp, inb)


# ---------------------------------------------------------------- reductions
def crossed(want, lo, hi, half):
    """Whether an output that should hold `want` crossed VDD/2 in its hold
    phase, from its (lowest, highest) there: the lowest below VDD/2 when it
    should be high, the highest above it when low."""
    return (want and lo < half) or (not want and hi > half)


def crossing_extreme(w, want, a, b):
    """(value, time) an output came nearest to VDD/2, or went furthest
    across it, over [a, b]: its lowest when it should be high, its highest
    when low (the value a crossing is reported with)."""
    return w.min_in(a, b) if want else w.max_in(a, b)


def smaller_margins(stores):
    """{stored value: row} over the stores [(value, {'q'|'qb': (margin,
    end V, crossed)})] in store order: per value and output the smaller
    margin and its end voltage (the first of equals), whether any store
    crossed VDD/2, and the number of stores."""
    per = {}
    for v, outs in stores:
        row = per.setdefault(v, dict(q=9.0, qb=9.0, vq=None, vqb=None, crossed=False, stores=0))
        row["stores"] += 1
        for key, (m, ve, cr) in outs.items():
            if cr:
                row["crossed"] = True
            if m < row[key]:
                row[key], row["v" + key] = m, ve
    return per


def worst_margin(rows):
    """(smallest margin, its stored value, 'Q'|'QB') over the table rows;
    the first of equals (Q before QB)."""
    worst = None
    for r in rows:
        for out, m in (("Q", r["mq"]), ("QB", r["mqb"])):
            if worst is None or m < worst[0]:
                worst = (m, r["stored"], out)
    return worst


def worst_run(results):
    """(smallest worst margin, its run) over the runs that have one; the
    first of equals; None if none has."""
    worst = None
    for r in results:
        if "worst" in r and (worst is None or r["worst"] < worst[0]):
            worst = (r["worst"], r["run"])
    return worst


# ---------------------------------------------------------------- simulate
RUNFILE = "run.json"   # beside wave.txt: everything the judgement reads besides the wave


def run_name(cell, corner, tag):
    return f"{cell}_{tag}_{corner}" if tag else f"{cell}_{corner}"


def simulate(cell, corner, a):
    """Write the bench of one cell and corner into its run folder, run
    ngspice there and save what the judgement needs (wave.txt, RUNFILE);
    return the folder. RUNFILE is written last: a folder without it holds no
    finished simulation."""
    t_start = time.time()
    out = os.path.join(OUTROOT, run_name(cell, corner, a.tag))
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    files = a.netlist or [os.path.join(a.netlist_dir, f"{cell}.sp")]
    for f in files:
        if not os.path.exists(f):
            raise RuntimeError(f"netlist {f} missing")
    ports = subckts(files).get(cell)
    if ports is None:
        raise RuntimeError(f"no .subckt {cell} in {' '.join(files)}")
    kind = KINDS.get(tuple(ports))
    if kind is None:
        raise RuntimeError(f"{cell}: ports {' '.join(ports)} are neither H HB Q QB VDD VSS nor L LB Q QB VDD VSS")
    ev, hold = a.eval * 1e-9, a.hold * 1e-9
    text, vdd, tstop, windows, ins = deck(cell, kind, ports, corner, files, ev, hold)
    with open(os.path.join(out, "bench.sp"), "w") as f:
        f.write(text)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), out)
    # ngspice's own thread count overrides OMP_NUM_THREADS; its spinning
    # second thread slows parallel runs many-fold.
    with open(os.path.join(out, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    t0 = time.time()
    with open(os.path.join(out, "ngspice.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
    spice_s = time.time() - t0
    logtxt = open(os.path.join(out, "ngspice.log")).read()
    if r.returncode != 0 or not os.path.exists(os.path.join(out, "wave.txt")):
        raise RuntimeError(f"ngspice failed (rc {r.returncode}), see {out}/ngspice.log")
    bad = [l for l in logtxt.splitlines() if re.search(r"(?i)error|singular|timestep too small|could not find", l)]
    if bad:
        raise RuntimeError(f"ngspice reported: {bad[0].strip()[-200:]} (see {out}/ngspice.log)")
    saved = dict(cell=cell, corner=corner, kind=kind, vdd=vdd, limit=a.limit, hold_ns=a.hold, eval_ns=a.eval,
                 tstop=tstop, inputs=[ins[0], ins[1]],
                 netlists=[os.path.relpath(os.path.abspath(f), ROOT) for f in files],
                 stores=[dict(store=k, stored=v, start=ta, end=tb) for k, (v, ta, tb) in enumerate(windows, 1)],
                 spice_s=spice_s, simulate_s=time.time() - t_start)
    with open(os.path.join(out, RUNFILE), "w") as f:
        json.dump(saved, f, indent=1)
        f.write("\n")
    return out


# ---------------------------------------------------------------- judge
class RunInput(Exception):
    """A run folder's input missing or not as simulate() writes it."""


def load_run(rundir):
    """The saved bench of a run folder (RUNFILE), checked field by field."""
    if not os.path.isdir(rundir):
        raise RunInput(f"{rundir}: no such run folder")
    path = os.path.join(rundir, RUNFILE)
    s = load_json(path, RunInput)

    def need(d, key, types, where=""):
        if not isinstance(d, dict) or key not in d or not isinstance(d[key], types) or isinstance(d[key], bool):
            raise RunInput(f"{path}: {where}{key} missing or not {'/'.join(t.__name__ for t in types)}")
        v = d[key]
        if isinstance(v, float) and not math.isfinite(v):
            raise RunInput(f"{path}: {where}{key} is {v}")
        return v

    num = (int, float)
    for key in ("cell", "corner", "kind"):
        need(s, key, (str,))
    if s["kind"] not in ("n", "p"):
        raise RunInput(f"{path}: kind {s['kind']!r} is neither n nor p")
    for key in ("vdd", "limit", "hold_ns", "eval_ns", "tstop", "spice_s", "simulate_s"):
        need(s, key, num)
    if s["vdd"] <= 0 or s["tstop"] <= 0:
        raise RunInput(f"{path}: vdd and tstop must be positive")
    ins = need(s, "inputs", (list,))
    if len(ins) != 2 or not all(isinstance(x, str) for x in ins):
        raise RunInput(f"{path}: inputs is not two names")
    nl = need(s, "netlists", (list,))
    if not all(isinstance(x, str) for x in nl):
        raise RunInput(f"{path}: netlists is not a list of names")
    stores = need(s, "stores", (list,))
    if not stores:
        raise RunInput(f"{path}: no stores")
    for k, st in enumerate(stores, 1):
        where = f"stores[{k}]."
        if need(st, "store", (int,), where) != k:
            raise RunInput(f"{path}: {where}store is not {k}")
        if need(st, "stored", (int,), where) not in (0, 1):
            raise RunInput(f"{path}: {where}stored is neither 0 nor 1")
        ta, tb = need(st, "start", num, where), need(st, "end", num, where)
        if not 0 <= ta < tb <= s["tstop"]:
            raise RunInput(f"{path}: stores[{k}] hold window {ta:g} .. {tb:g} s not inside 0 .. {s['tstop']:g} s")
    return s


def hold_windows(rundir):
    """[(store number, stored value, start, end)] of a saved run: store k's
    hold phase, from the input's return to the precharge level to 50 ps
    before the next evaluation. The judge reads each output's end value at
    `end` and its lowest and highest over [start, end]."""
    return [(st["store"], st["stored"], st["start"], st["end"]) for st in load_run(rundir)["stores"]]


def judge(rundir, limit_frac):
    """The verdict on one saved run folder (reads nothing else). RunInput
    if its run.json is missing or garbled; a fault in wave.txt is an error
    in the verdict, with the run's cell and corner."""
    t0 = time.time()
    s = load_run(rundir)
    res = dict(cell=s["cell"], corner=s["corner"], run=os.path.basename(os.path.normpath(rundir)), fail=[],
               kind=s["kind"], vdd=s["vdd"], hold_ns=s["hold_ns"], netlists=s["netlists"],
               spice_s=s["spice_s"], details=[])
    try:
        return judge_wave(rundir, s, res, limit_frac, t0)
    except RunInput as ex:
        res.update(error=str(ex), fail=["error"])
        return res


def judge_wave(rundir, s, res, limit_frac, t0):
    kind, vdd = s["kind"], s["vdd"]
    wpath = os.path.join(rundir, "wave.txt")
    if not os.path.isfile(wpath):
        raise RunInput(f"{wpath} missing")
    try:
        W = read_waves(wpath)
    except (OSError, ValueError) as ex:
        raise RunInput(str(ex))
    inp, inb = (x.lower() for x in s["inputs"])
    for vec in ("v(q)", "v(qb)", f"v({inp})", f"v({inb})"):
        if vec not in W:
            raise RunInput(f"{wpath}: no vector {vec}")
        if not all(math.isfinite(y) for y in W[vec].y) or not all(math.isfinite(t) for t in W[vec].t):
            raise RunInput(f"{wpath}: {vec} has a sample that is not a finite number")
    Q, QB = W["v(q)"], W["v(qb)"]
    if Q.t[-1] < s["tstop"] * (1 - 1e-6):
        raise RunInput(f"{wpath}: transient stopped at {Q.t[-1]:.4g} s of {s['tstop']:.4g} s")
    half, limit = vdd / 2, limit_frac * vdd
    vin, vinb = W[f"v({inp})"], W[f"v({inb})"]
    pre = vdd if kind == "n" else 0.0
    off = [(name, w.at(0.0)) for name, w in ((inp, vin), (inb, vinb)) if not abs(w.at(0.0) - pre) < PRE_TOL * vdd]
    for name, v0 in off:
        res["details"].append(f"   FAIL operating point: {name.upper()} at {v0:.4f} V, not within "
                              f"{PRE_TOL * vdd:.4f} V of the precharge level {pre:.4f} V")
    if off:
        res["fail"].append("inputs not at the precharge level at the operating point")
    stores = []
    for st in s["stores"]:
        k, v, ta, tb = st["store"], st["stored"], st["start"], st["end"]
        outs = {}
        for key, w, want in (("q", Q, v), ("qb", QB, 1 - v)):
            ve = w.at(tb)
            m = (ve - half) if want else (half - ve)
            lo, hi = w.span(ta, tb)
            outs[key] = (m, ve, crossed(want, lo, hi, half))
            where = f"   FAIL store {k} (Q={v}, hold {ta * 1e9:.3f} .. {tb * 1e9:.3f} ns) {key.upper()}:"
            if outs[key][2]:
                x, tx = crossing_extreme(w, want, ta, tb)
                res["details"].append(f"{where} crossed VDD/2 = {half:.4f} V ({'lowest' if want else 'highest'} "
                                      f"{x:.4f} V at {tx * 1e9:.3f} ns)")
            if m < limit:
                res["details"].append(f"{where} end margin {m:.4f} V below the limit {limit:.4f} V "
                                      f"(V {ve:.4f} V at {tb * 1e9:.3f} ns)")
        stores.append((v, outs))
    per = smaller_margins(stores)
    rows = []
    for v in sorted(per, reverse=True):
        p = per[v]
        ok = not p["crossed"] and p["q"] >= limit and p["qb"] >= limit
        lost = p["crossed"] or p["q"] < 0 or p["qb"] < 0
        rows.append(dict(stored=v, vq=p["vq"], vqb=p["vqb"], mq=p["q"], mqb=p["qb"],
                         status="ok" if ok else ("LOST" if lost else "LOW")))
        if not ok:
            res["fail"].append(f"Q={v} {'lost' if lost else 'margin below limit'}")
    res.update(rows=rows, limit=limit, total_s=s["simulate_s"] + time.time() - t0,
               worst=worst_margin(rows)[0])
    return res


def report(r):
    hold = f"{r['hold_ns']:g}" if "hold_ns" in r else "?"
    kind = {"n": "N", "p": "P"}.get(r.get("kind"), "?")
    s = [f"== {r['run']}  ({r.get('cell', '?')}, {kind}-latch @ {r.get('corner', '?')}, "
         f"VDD {r.get('vdd', '?')} V, hold {hold} ns)"]
    if "error" in r:
        s += [f"   ERROR: {r['error']}", "   RESULT: FAIL"]
        return "\n".join(s)
    s.append(f"   netlists: {' '.join(r['netlists'])}")
    s.append(f"   {'stored':>6} {'V(Q) end':>9} {'V(QB) end':>9} {'margin Q':>9} {'margin QB':>9}  status")
    for x in r["rows"]:
        s.append(f"   {'Q=' + str(x['stored']):>6} {x['vq']:9.3f} {x['vqb']:9.3f} {x['mq']:9.3f} {x['mqb']:9.3f}  {x['status']}")
    s += r["details"]
    s.append(f"   worst margin {r['worst']:.3f} V = {r['worst'] / r['vdd']:.2f} VDD (limit {r['limit']:.3f} V);"
             f" ngspice {r['spice_s']:.1f} s, total {r['total_s']:.1f} s")
    s.append(f"   RESULT: {'FAIL (' + '; '.join(r['fail']) + ')' if r['fail'] else 'PASS'}")
    return "\n".join(s)


def closing(results, t0):
    """The last line(s): the count of runs that hold and the runs that fail."""
    bad = [r for r in results if r["fail"]]
    worst = worst_run(results)
    holds = sorted({r["hold_ns"] for r in results if "hold_ns" in r})
    print(f"RESULT: {'FAIL' if bad else 'PASS'}: {len(results) - len(bad)} of {len(results)} latch/corner runs hold "
          f"through {'/'.join(f'{h:g}' for h in holds) or '?'} ns" + (f"; worst margin {worst[0]:.3f} V" if worst else "")
          + f" ({time.time() - t0:.1f} s wall)" + "".join(f"\n   FAIL {r['run']}: {'; '.join(r['fail'])}" for r in bad))
    return 1 if bad else 0


def cmd_run(a):
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("hold: PDK_ROOT is not set")
    corners = a.corner or ["slow"]
    jobs = [(c, k) for c in a.cells for k in corners]
    t0 = time.time()

    def job(ck):
        cell, corner = ck
        try:
            r = judge(simulate(cell, corner, a), a.limit)
        except Exception as ex:
            r = dict(cell=cell, corner=corner, run=run_name(cell, corner, a.tag), hold_ns=a.hold,
                     error=str(ex), fail=["error"])
        with PRINT_LOCK:
            print(report(r), flush=True)
        return r

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(job, jobs))
    return closing(results, t0)


def cmd_judge(a):
    t0 = time.time()
    results = []
    for d in a.rundirs:
        try:
            r = judge(d, a.limit)
        except Exception as ex:
            r = dict(run=os.path.basename(os.path.normpath(d)) or d, error=str(ex), fail=["error"])
        print(report(r), flush=True)
        results.append(r)
    return closing(results, t0)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--corner", action="append", choices=sorted(CORNERS))
    r.add_argument("--hold", type=float, default=2.0, help="hold (precharge) phase, ns")
    r.add_argument("--eval", type=float, default=2.0, help="evaluation phase, ns")
    r.add_argument("--limit", type=float, default=LIMIT, help="smallest margin, fraction of VDD")
    r.add_argument("--jobs", type=int, default=4)
    r.add_argument("--netlist", action="append")
    r.add_argument("--netlist-dir", default=os.path.join(ROOT, "build", "prep"))
    r.add_argument("--tag", default="")
    r.add_argument("cells", nargs="+")
    j = sub.add_parser("judge")
    j.add_argument("--limit", type=float, default=LIMIT, help="smallest margin, fraction of VDD")
    j.add_argument("rundirs", nargs="+")
    a = ap.parse_args()
    if not 0 < a.limit < 0.5:
        raise SystemExit(f"hold: --limit {a.limit:g} is not a fraction of VDD between 0 and 0.5")
    if a.cmd == "judge":
        return cmd_judge(a)
    if a.hold <= 2 * EDGE * 1e9 or a.eval <= 2 * EDGE * 1e9:
        raise SystemExit("hold: --hold and --eval must exceed two 50 ps edges")
    return cmd_run(a)


if __name__ == "__main__":
    sys.exit(main())
