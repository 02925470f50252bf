#!/usr/bin/env python3
"""Every-vector bench for the domino NAND cells (NANDn_DOM: footed domino,
output inverter, half keeper; Y = AND(A1..An), low in precharge).  Standard
library only.

  domino.py [--corner tt|slow]... [--jobs N] [--netlist F]... [--netlist-dir D]
            [--load-ff C] [--period NS] [--edge PS] [--seed S] [--tag T] CELL...

  domino.py judge RUNDIR...

Netlists: every --netlist file is included (must define CELL); without
--netlist, D/CELL.sp (D defaults to build/prep: `branchsense prep --ext EXT
--out DIR CELL` writes DIR/prep/CELL.sp from the Magic extraction).  Output:
build/domino/runs/CELL[_T]_CORNER/ (--out sets the first two): deck, log,
the simulation's wave.txt and bench.json (what the judgement reads), then
summary.json and cycles.json.  Exit status 1 on any failure or tool error.
`judge` judges saved run folders again from their wave.txt and bench.json
alone (nothing written): the same summaries and a closing count; exit
status 1 if any fails or a folder or one of those files is missing or
garbled (an error naming it).

Vectors: the order flows/tadl/vectors.py uses for the NAND cells (its
`vector_order`, same seed): long idle, all-ones alternating with each
one-zero vector, a Gray walk and a seeded permutation over all 2^n vectors,
and a random tail.  Timing (default 4 ns, 50 % duty, 50 ps edges): cycle k
precharges (CLK low) from k*T, its inputs change 25 % into the low phase,
CLK rises (50 %) at k*T + T/2 and falls at (k+1)*T.  The deck starts from the
DC operating point (CLK low, no .ic).  Y drives --load-ff (default 3 fF, about
one SDL_N input, the PreH-Sing-1 NANDs' load).

Checks, per cycle k, with AND = AND(vector k):
  * precharge: Y < 10 % VDD just before the CLK rise (k*T + T/2 - edge), and
    once Y is below 10 % VDD in the low phase (it may still be falling from
    the last evaluation) it stays there to the CLK rise (inputs change in
    between); the worst CLK fall -> Y fall (50 %) is reported;
  * evaluation: Y just before the CLK fall ((k+1)*T - edge) is within 10 %
    of its rail (VDD if AND else 0);
  * no glitch: when AND = 0, Y stays below 10 % VDD over the whole
    evaluation phase;
  * delay (AND = 1): 50 % CLK rise to 50 % Y rise; the worst is reported.
Energy per cycle: charge drawn from the cell's VDD source over the run times
VDD, over the number of cycles (CLK and input drivers are ideal sources).
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import vectors  # noqa: E402  (vector order, family patterns)
from waves import read_waves, subckt_ports  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402  (tests/cases/spec.toml)
CORNERS = spec.corners()  # {name: (models section, VDD, temperature)}


def width_of(cell):
    if not re.fullmatch(r"NAND\d+_DOM", cell):
        raise RuntimeError(f"{cell} is not a domino NAND (NANDn_DOM)")
    return vectors.family_of(cell)[0]


def deck(cell, n, corner, files, seq, T, e, load, maxstep):
    lib, vdd, temp = CORNERS[corner]
    tlow = T / 2
    nv = len(seq)
    tstop = nv * T + tlow          # ends after one more precharge
    L = [f"* domino vector bench {cell} {corner} (flows/tadl/domino.py)",
         f".lib cornerMOSlv.lib {lib}"]
    L += [f".include {os.path.abspath(f)}" for f in files]
    L += [f".temp {temp}",
          ".option reltol=1e-4 trtol=1 method=gear",
          f"VVDD vdd 0 {vdd}", "VVSS vss 0 0",
          f"VCLK clk 0 PULSE(0 {vdd} {tlow - e / 2:.6g} {e:.6g} {e:.6g} {T - tlow - e:.6g} {T:.6g})"]
    for i in range(n):
        pts = [(0.0, vdd if seq[0][i] == "1" else 0.0)]
        for k in range(1, nv):
            if seq[k][i] != seq[k - 1][i]:
                tc = k * T + 0.25 * tlow
                v0 = vdd if seq[k - 1][i] == "1" else 0.0
                pts += [(tc - e / 2, v0), (tc + e / 2, vdd - v0)]
        L.append(f"VA{i + 1} a{i + 1} 0 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in pts)})")
    ins = " ".join(f"a{i + 1}" for i in range(n))
    L += [f"XDUT {ins} clk y vdd vss {cell}",
          f"CL y 0 {load:.6g}",
          ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {T:.6g} {tstop:.6g}" + (f" 0 {maxstep:.6g}" if maxstep else ""),
          "wrdata wave.txt v(clk) v(y) i(vvdd)", ".endc", ".end", ""]
    return "\n".join(L), vdd, tstop


def highest_stay_low(peaks):
    """(highest value, its cycle, its time) over the per-cycle (highest Y,
    its time) of the cycles Y stays low, None for the others; the first of
    equals; (-1.0, None, None) if none is above -1.0."""
    high = (-1.0, None, None)
    for k, p in enumerate(peaks):
        if p is not None and p[0] > high[0]:
            high = (p[0], k, p[1])
    return high


def sample_times(k, period_s, edge_s):
    """The times (s) the judgement reads in cycle k (50 % duty): CLK rise
    (50 %) `rise` and fall `fall`; `precharge`, the low phase from k*T to the
    start of the CLK rise (Y, once below 10 % VDD, stays there);
    `precharge_end`, Y's sample just before the CLK rise; `eval_end`, Y's
    sample just before the CLK fall; `glitch`, the window a cycle with
    AND = 0 keeps Y below 10 % VDD (start of the rise to end of the fall)."""
    T, e = period_s, edge_s
    tr, tf = k * T + T / 2, (k + 1) * T
    return dict(rise=tr, fall=tf, precharge=(k * T, tr - e / 2), precharge_end=tr - e, eval_end=tf - e,
                glitch=(tr - e / 2, tf + e / 2))


# A run is two steps, one code path (as in vectors.py): `simulate` (ngspice)
# leaves wave.txt and bench.json (cell, corner, VDD, period, edge, load, the
# vector of each cycle, the stop time, netlists, tool time) in the run
# folder; `judge` reads only those two.
def simulate(cell, corner, a, out):
    """ngspice for CELL at CORNER into the (new, empty) folder out; writes
    bench.json last.  Raises on a tool failure."""
    t_start = time.time()
    n = width_of(cell)
    setup = dict(cell=cell, corner=corner, run=os.path.basename(out))
    files = a.netlist or [os.path.join(a.netlist_dir, f"{cell}.sp")]
    for f in files:
        if not os.path.exists(f):
            raise RuntimeError(f"netlist {f} missing")
    ports = subckt_ports(files, cell)
    want = [f"A{i}" for i in range(1, n + 1)] + ["CLK", "Y", "VDD", "VSS"]
    if ports != want:
        raise RuntimeError(f"{cell}: subckt ports {ports} in {files}, want {want}")
    setup["netlists"] = [os.path.relpath(os.path.abspath(f), ROOT) for f in files]
    seq = [format(v, f"0{n}b") for v in vectors.vector_order(n, a.seed)]
    if len(set(seq)) != 1 << n:
        raise RuntimeError("vector order misses vectors")
    T, e, load = a.period * 1e-9, a.edge * 1e-12, a.load_ff * 1e-15
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), out)
    with open(os.path.join(out, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    wpath = os.path.join(out, "wave.txt")
    t0 = time.time()
    setup["retry"] = None
    for ms in (None, e):        # rerun once with the step capped if gear gives up
        text, vdd, tstop = deck(cell, n, corner, files, seq, T, e, load, ms)
        with open(os.path.join(out, "bench.sp"), "w") as f:
            f.write(text)
        if os.path.exists(wpath):
            os.remove(wpath)
        with open(os.path.join(out, "ngspice.log"), "w") as log:
            r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
        logtxt = open(os.path.join(out, "ngspice.log")).read()
        m = re.search(r"(?i)timestep too small.*", logtxt)
        if m and ms is None:
            setup["retry"] = f"{m.group(0).strip()}; rerun with max step {e * 1e12:.0f} ps"
            continue
        break
    setup["spice_s"] = round(time.time() - t0, 1)
    if r.returncode != 0 or not os.path.exists(wpath):
        raise RuntimeError(f"ngspice failed (rc {r.returncode}), see {out}/ngspice.log")
    bad = [l for l in logtxt.splitlines() if re.search(r"(?i)error|singular|timestep too small|could not find", l)]
    if bad:
        raise RuntimeError(f"ngspice reported: {bad[0].strip()[-200:]} (see {out}/ngspice.log)")
    setup.update(vdd=vdd, period_ns=a.period, edge_ps=a.edge, load_ff=a.load_ff, tstop_s=tstop, vectors=seq,
                 simulate_s=time.time() - t_start)
    with open(os.path.join(out, vectors.SETUP), "w") as f:
        json.dump(setup, f, indent=1)


def judge(out):
    """(result dict, per-cycle rows) of the run folder out, from its
    bench.json and wave.txt alone.  Raises naming what is missing or
    garbled."""
    t_start = time.time()
    b = vectors.read_setup(out, ("cell", "corner", "run", "netlists", "retry", "spice_s", "vdd", "period_ns",
                                 "edge_ps", "load_ff", "tstop_s", "vectors", "simulate_s"))
    cell, seq, vdd = b["cell"], b["vectors"], b["vdd"]
    n = width_of(cell)
    if not seq or any(len(v) != n or set(v) - set("01") for v in seq):
        raise RuntimeError(f"{os.path.join(out, vectors.SETUP)}: vectors are not {n}-bit words")
    res = dict(cell=cell, corner=b["corner"], run=b["run"], fail=[], netlists=b["netlists"], retry=b["retry"],
               spice_s=b["spice_s"])
    T, e = b["period_ns"] * 1e-9, b["edge_ps"] * 1e-12
    vectors.need_files(out, ["wave.txt"])
    W = read_waves(os.path.join(out, "wave.txt"))
    for v in ("v(clk)", "v(y)", "i(vvdd)"):
        if v not in W:
            raise RuntimeError(f"{os.path.join(out, 'wave.txt')}: no vector {v}")
    clk, Y, iv = W["v(clk)"], W["v(y)"], W["i(vvdd)"]
    if clk.t[-1] < b["tstop_s"] * (1 - 1e-6):
        raise RuntimeError(f"{os.path.join(out, 'wave.txt')}: transient stopped at {clk.t[-1]:.4g} s of {b['tstop_s']:.4g} s")
    q = sum((iv.t[j + 1] - iv.t[j]) * (iv.y[j] + iv.y[j + 1]) / 2 for j in range(len(iv.t) - 1))
    res["energy_fj"] = round(-q * vdd / len(seq) * 1e15, 2)

    lo, hi, half = 0.1 * vdd, 0.9 * vdd, vdd / 2
    pre_f, eval_f, glitch_f = [], [], []
    delays, precharges, peaks = [], [], []   # per cycle, None where not measured
    rows = []
    for k, vec in enumerate(seq):
        want = int(vec.count("1") == n)
        st = sample_times(k, T, e)
        tr, tf = st["rise"], st["fall"]
        # precharge: Y low before the CLK rise, and once low (it may still
        # be falling from the last evaluation) it stays low to the rise
        p0, p1 = st["precharge"]
        tl = Y.fall_cross(p0, p1, lo) if k else 0.0
        if tl is None and Y.at(p0) <= lo:
            tl = p0
        tp50 = Y.fall_cross(k * T - e / 2, tr, half) if k else None
        precharges.append(None if tp50 is None else tp50 - k * T)
        if tl is None or Y.at(st["precharge_end"]) > lo:
            pre_f.append((k, vec, f"Y {Y.at(st['precharge_end']):.3f} V before the CLK rise (want < {lo:.3f} V)"))
        else:
            vp, tp = Y.max_in(tl, p1)
            if vp > lo + 1e-6:   # (tl itself sits on the limit)
                pre_f.append((k, vec, f"Y back up to {vp:.3f} V at {tp * 1e9:.3f} ns in precharge"))
        ve = Y.at(st["eval_end"])
        if (want and ve < hi) or (not want and ve > lo):
            eval_f.append((k, vec, f"Y {ve:.3f} V at the end of evaluation, want {want}"))
        d = peak = None
        if want:
            c = Y.rise_cross(tr - e / 2, tf, half)
            if c is None:
                eval_f.append((k, vec, "Y never rose through VDD/2"))
            else:
                rows.append(dict(k=k, vec=vec, delay_ps=round((c - tr) * 1e12, 2)))
                d = c - tr
        else:
            vm, tm = Y.max_in(*st["glitch"])
            peak = (vm, tm)
            if vm > lo:
                glitch_f.append((k, vec, f"Y glitched to {vm:.3f} V at {tm * 1e9:.3f} ns (should stay low)"))
        delays.append(d)
        peaks.append(peak)
    worst_d, worst_p = vectors.worst_delay(delays), vectors.worst_delay(precharges)
    max_low = highest_stay_low(peaks)
    res.update(period_ns=b["period_ns"], edge_ps=b["edge_ps"], load_ff=b["load_ff"])
    res.update(vdd=vdd, cycles=len(seq), vectors=1 << n,
               worst_delay_ps=None if worst_d[1] is None else round(worst_d[0] * 1e12, 1),
               worst_delay_vec=None if worst_d[1] is None else seq[worst_d[1]],
               worst_precharge_ps=None if worst_p[1] is None else round(worst_p[0] * 1e12, 1),
               max_stay_low_v=round(max_low[0], 4), max_stay_low_cycle=max_low[1],
               precharge_fail=len(pre_f), eval_fail=len(eval_f), glitch_fail=len(glitch_f),
               first=(pre_f[:3] + eval_f[:3] + glitch_f[:3]))
    for lst, what in ((pre_f, "precharge failures"), (eval_f, "evaluation failures"), (glitch_f, "stay-low glitches")):
        if lst:
            res["fail"].append(f"{len(lst)} {what}")
    res["total_s"] = round(b["simulate_s"] + time.time() - t_start, 1)
    return res, rows


def run_one(cell, corner, a):
    name = f"{cell}_{a.tag}_{corner}" if a.tag else f"{cell}_{corner}"
    out = os.path.join(a.out, name)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    simulate(cell, corner, a, out)
    res, rows = judge(out)
    with open(os.path.join(out, "cycles.json"), "w") as f:
        json.dump(rows, f)
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


def summary(r):
    s = [f"== {r['run']}  ({r['cell']} @ {r['corner']}, VDD {r.get('vdd', '?')} V)"]
    if "error" in r:
        return "\n".join(s + [f"   ERROR: {r['error']}", "   RESULT: FAIL"])
    s += [f"   netlists: {' '.join(r['netlists'])}",
          f"   vectors: {r['vectors']} distinct in {r['cycles']} cycles",
          f"   worst CLK->Y delay: {r['worst_delay_ps']} ps (vec {r['worst_delay_vec']})",
          f"   worst CLK fall->Y fall (precharge): {r['worst_precharge_ps']} ps",
          f"   highest stay-low Y: {r['max_stay_low_v']:.3f} V (cycle {r['max_stay_low_cycle']}; limit {0.1 * r['vdd']:.3f} V)",
          f"   energy per cycle (cell supply): {r['energy_fj']} fJ",
          f"   precharge: {r['precharge_fail'] or 'ok'}   evaluation: {r['eval_fail'] or 'ok'}   glitches: {r['glitch_fail'] or 'none'}",
          f"   run time: ngspice {r['spice_s']} s, total {r['total_s']} s"
          + (f"\n   note: {r['retry']}" if r.get("retry") else "")]
    for k, vec, msg in r["first"]:
        s.append(f"   ! cycle {k} vec {vec}: {msg}")
    s.append(f"   RESULT: {'FAIL (' + '; '.join(r['fail']) + ')' if r['fail'] else 'PASS'}")
    return "\n".join(s)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--netlist", action="append", help="netlist file(s) defining CELL (default: DIR/CELL.sp)")
    ap.add_argument("--netlist-dir", default=os.path.join(ROOT, "build", "prep"))
    ap.add_argument("--load-ff", type=float, default=3.0, help="capacitance on Y, fF")
    ap.add_argument("--period", type=float, default=4.0, help="clock period, ns (50 %% duty)")
    ap.add_argument("--edge", type=float, default=50.0, help="CLK and input edge time, ps")
    ap.add_argument("--seed", type=int, default=1, help="vector order seed (as vectors.py gen)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "domino", "runs"))
    ap.add_argument("--tag", default="")
    ap.add_argument("cells", nargs="+")
    if sys.argv[1:2] == ["judge"]:      # domino.py judge RUNDIR...
        j = argparse.ArgumentParser(prog="domino.py judge")
        j.add_argument("rundirs", nargs="+")
        return vectors.judge_dirs("domino judge", j.parse_args(sys.argv[2:]).rundirs, judge, summary)
    a = ap.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("domino: PDK_ROOT is not set")
    jobs = [(c, k) for c in a.cells for k in (a.corner or ["tt", "slow"])]
    return vectors.run_pool("domino", jobs, a, run_one, summary)


if __name__ == "__main__":
    sys.exit(main())
