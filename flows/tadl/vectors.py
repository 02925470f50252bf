#!/usr/bin/env python3
"""Every-vector bench for the N-section TADL gates with an SDL_N load: PreH-Sing-1
(NANDn_PHS1, inputs A1..An) and PreH-Diff-1 (XORn_PHD1, inputs A1 A1_N .. An
An_N, each complement driven with its true input).

For one cell at one corner: one ngspice transient applies every input vector
(2^n) over successive clock cycles, the gate's H/HB drive an SDL_N latch, and
each cycle is measured and compared with the Verilog model run in Icarus on the
same vectors.  Standard library only.

  vectors.py gen [--seed S] CELL...
      write tests/cases/vectors/CELL.txt (the vector order; deterministic in the
      seed).  XOR cells: see vector_order_xor.  NAND order: 8 all-zero cycles then all-ones; 8 all-ones then all-zero;
      all-ones alternating with each one-zero vector (A1 low ... An low); long
      idle before single vectors (8 all-zero -> all-ones, 8 all-ones -> A1 low,
      8 all-ones -> An low, 8 A1-low -> all-ones); a reflected Gray-code walk over
      all 2^n vectors; a seeded random permutation of all 2^n vectors (a sample of
      64 above 128 vectors, see SHUFFLE_MAX); and a
      final seeded random tail alternating all-ones with random vectors.

  vectors.py run [--corner tt|slow]... [--jobs N] [--netlist F]... [--netlist-dir D]
                 [--model V]... [--period NS] [--duty PCT] [--edge PS] [--tag T]
                 [--out DIR] CELL...
      Netlists: every --netlist file is included (must define CELL and SDL_N);
      without --netlist, D/CELL.sp and D/SDL_N.sp (D defaults to build/prep, the
      `branchsense prep` output of the extracted cells).  Model: --model files,
      else build/branchsense.v.  Output: DIR/CELL[_T]_CORNER/ (DIR defaults to
      build/tadl/runs): the simulation's wave.txt, verilog.txt and bench.json
      (what the judgement reads), then its summary.json and cycles.json.
      Exit status 1 on any mismatch, stay-high dip below VDD/2, evaluation
      short of full swing, failed latch hold, incomplete precharge, missing
      vector, or a tool failure.

  vectors.py judge RUNDIR...
      Judge saved run folders again from their wave.txt, verilog.txt and
      bench.json alone (nothing written): the same summaries as `run` and a
      closing count.  Exit status 1 if any fails, or if a folder or one of
      those files is missing or garbled (an error naming it).

Timing (default period 4 ns, duty 50 % high, 50 ps edges): cycle k precharges
(CLK low) from k*T, its inputs change 25 % into the low phase, CLK rises (50 %)
at k*T + (1-duty)*T, falls (50 %) at (k+1)*T.  The deck starts from the DC
operating point in precharge (no .ic).  One final precharge phase follows the
last cycle so its latch hold is checked too.

Simulator: `.option reltol=1e-4 trtol=1 method=gear`, max step left to ngspice
(tstep = one period); trapezoidal integration stopped with "timestep too
small" on NAND7 at tt.  If gear stops the same way, the run is repeated once
with the step capped at the edge time and the summary says so.

Per cycle: H, HB at (k+1)*T - edge (just before the falling edge starts);
CLK-rise-to-output delay (50 % CLK rise to the first 50 % fall of H or HB);
minimum of the output that should stay high (by the Verilog reference) from the
start of the CLK rise to the start of the CLK fall (must stay above VDD/2);
swing = V(stay-high) - V(fallen) at the sample, where each must be within
10 % of its rail (full swing: no ratioed fight, no static current); Q/QB and H/HB just before the
next rise (latch hold: Q, QB within 10 % of their rails and equal to the
evaluated H/HB; precharge: H, HB above 90 % VDD).
"""
import argparse
import concurrent.futures
import json
import os
import random
import re
import shutil
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import read_waves, subckt_ports  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
VECDIR = os.path.join(ROOT, "tests", "cases", "vectors")
TB = os.path.join(VECDIR, "tb_tadl.v")
OUTROOT = os.path.join(ROOT, "build", "tadl", "runs")
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402  (tests/cases/spec.toml)
CORNERS = spec.corners()  # {name: (models section, VDD, temperature)}
PRINT_LOCK = threading.Lock()


# ---------------------------------------------------------------- vectors
# Families: name pattern -> (kind, differential inputs).  PreH-Sing-1 NANDs
# take A1..An; PreH-Diff-1 XORs take A1 A1_N .. An An_N (true and complement
# driven by the bench).  H = AND / XOR of A1..An, HB its complement.
FAMILIES = [(r"NAND(\d+)_PHS\d+", "and", False), (r"XOR(\d+)_PHD\d+", "xor", True),
            (r"XOR(\d+)_DCVS", "xor", True), (r"NAND(\d+)_DCVS", "and", True), (r"NAND(\d+)_DOM", "and", False)]


def family_of(cell):
    for pat, kind, diff in FAMILIES:
        m = re.fullmatch(pat, cell)
        if m:
            return int(m.group(1)), kind, diff
    raise SystemExit(f"vectors: cannot tell the input count of {cell}")


def width_of(cell):
    return family_of(cell)[0]


def function(kind, vec):
    """H of the gate for a vector string (first character = A1)."""
    ones = vec.count("1")
    return int(ones == len(vec)) if kind == "and" else ones % 2


def input_ports(cell):
    n, _, diff = family_of(cell)
    return [p for i in range(1, n + 1) for p in ([f"A{i}", f"A{i}_N"] if diff else [f"A{i}"])]


# Above this many inputs the seeded shuffle is a sample, not a permutation of
# all 2^n vectors (the Gray walk already applies every one): it keeps the
# NAND9 / XOR9 benches near 600 cycles, inside the CI budget on two cores.
SHUFFLE_MAX = 128


def shuffled(rng, n):
    """A seeded permutation of all 2^n vectors, or a sample of SHUFFLE_MAX/2."""
    perm = list(range(1 << n))
    rng.shuffle(perm)
    return perm if len(perm) <= SHUFFLE_MAX else perm[:SHUFFLE_MAX // 2]


def vector_order_xor(n, seed):
    """Histories that stress a DCVS tree's internal nodes: long idle then every
    node flipped, complementary alternation, long idle before single-bit
    vectors, a Gray walk (H toggles each cycle), a seeded permutation (or
    sample, see SHUFFLE_MAX), and a
    tail alternating random vectors with their complements."""
    full = (1 << n) - 1
    one = [1 << (n - 1 - i) for i in range(n)]              # A(i+1) high; A1 is the MSB
    alt = int("10" * n, 2) >> n if n > 1 else 1
    seq = [0] * 8 + [full] + [full] * 7 + [0]
    for v in (0, alt, full ^ alt):
        seq += [v, full ^ v] * 4
    for v in (one[0], one[-1], full ^ one[0], full ^ one[-1]):
        seq += [0] * 8 + [v] + [full] * 8 + [v]
    seq += [one[0]] * 8 + [0]
    seq += [g ^ (g >> 1) for g in range(1 << n)]
    rng = random.Random(seed * 1000003 + n)
    seq += shuffled(rng, n)
    for _ in range(2 * n):
        v = rng.randrange(1 << n)
        seq += [v, full ^ v]
    return seq


def vector_order(n, seed):
    ones, zero = (1 << n) - 1, 0
    onez = [ones & ~(1 << (n - 1 - i)) for i in range(n)]   # A(i+1) low; A1 is the MSB
    seq = [zero] * 8 + [ones] + [ones] * 7 + [zero]
    for v in onez:
        seq += [ones, v]
    seq += [zero] * 8 + [ones]
    seq += [ones] * 8 + [onez[0]]
    seq += [ones] * 8 + [onez[-1]]
    seq += [onez[0]] * 8 + [ones]
    seq += [g ^ (g >> 1) for g in range(1 << n)]            # Gray walk
    rng = random.Random(seed * 1000003 + n)
    seq += shuffled(rng, n)
    for _ in range(2 * n):
        seq += [ones, rng.randrange(1 << n)]
    return seq


def vec_path(cell):
    return os.path.join(VECDIR, f"{cell}.txt")


def cmd_gen(args):
    for cell in args.cells:
        n, kind, _ = family_of(cell)
        seq = (vector_order_xor if kind == "xor" else vector_order)(n, args.seed)
        with open(vec_path(cell), "w") as f:
            f.write(f"// {cell}: {len(seq)} cycles, {n} inputs, first character = A1\n")
            f.write(f"// generated by flows/tadl/vectors.py gen --seed {args.seed} {cell}\n")
            for v in seq:
                f.write(format(v, f"0{n}b") + "\n")
        print(f"gen: {vec_path(cell)} ({len(seq)} cycles)")


def read_vectors(cell, n):
    path = vec_path(cell)
    if not os.path.exists(path):
        raise RuntimeError(f"no vector file {path}: run `flows/tadl/vectors.py gen {cell}`")
    seq = []
    for line in open(path):
        s = line.split("//")[0].strip()
        if not s:
            continue
        if len(s) != n or set(s) - set("01"):
            raise RuntimeError(f"{path}: bad vector line {s!r} for {n} inputs")
        seq.append(s)
    missing = (1 << n) - len(set(seq))
    if missing:
        raise RuntimeError(f"{path}: {missing} of the {1 << n} input vectors never applied")
    if len(seq) > 65536:
        raise RuntimeError(f"{path}: more than 65536 cycles")
    return path, seq


# ---------------------------------------------------------------- netlists
def deck(cell, n, corner, files, seq, period, duty, edge, maxstep=None):
    diff = family_of(cell)[2]
    lib, vdd, temp = CORNERS[corner]
    T, tlow, e = period, period * (1 - duty / 100.0), edge
    nv = len(seq)
    tstop = nv * T + tlow
    L = [f"* TADL vector bench {cell} {corner} (flows/tadl/vectors.py)",
         f".lib cornerMOSlv.lib {lib}"]
    L += [f".include {os.path.abspath(f)}" for f in files]
    L += [f".temp {temp}",
          # gear: trapezoidal integration hit "timestep too small" on node h at a
          # CLK rise of NAND7 (tt); gear ran it with the same tolerances.
          ".option reltol=1e-4 trtol=1 method=gear",
          # the gate has a supply of its own (energy), the latch another
          f"VVDD vdd 0 {vdd}", f"VVDDL vddl 0 {vdd}", "VVSS vss 0 0",
          # 50 % rise at k*T + tlow, 50 % fall at (k+1)*T
          f"VCLK clk 0 PULSE(0 {vdd} {tlow - e / 2:.6g} {e:.6g} {e:.6g} {T - tlow - e:.6g} {T:.6g})"]
    for i in range(n):
        pts = [(0.0, vdd if seq[0][i] == "1" else 0.0)]
        for k in range(1, nv):
            if seq[k][i] != seq[k - 1][i]:
                tc = k * T + 0.25 * tlow
                v0 = vdd if seq[k - 1][i] == "1" else 0.0
                pts += [(tc - e / 2, v0), (tc + e / 2, vdd - v0)]
        pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
        L.append(f"VA{i + 1} a{i + 1} 0 PWL({pwl})")
        if diff:  # the complement switches with the true input
            pwl = " ".join(f"{t:.6g} {vdd - v:.6g}" for t, v in pts)
            L.append(f"VA{i + 1}_N a{i + 1}_n 0 PWL({pwl})")
    ins = " ".join(f"a{i + 1}" + (f" a{i + 1}_n" if diff else "") for i in range(n))
    L += [f"XDUT {ins} clk h hb vdd vss {cell}",
          "XLAT h hb q qb vddl vss SDL_N",
          ".control",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          # tstep = one period: ngspice caps its step at tstep, so a small tstep
          # would force tiny steps; the clock/input PWL corners are breakpoints
          # and reltol/trtol control the step elsewhere.  --maxstep caps it.
          f"tran {T:.6g} {tstop:.6g}" + (f" 0 {maxstep:.6g}" if maxstep else ""),
          "wrdata wave.txt v(clk) v(h) v(hb) v(q) v(qb) i(vvdd) i(vvddl)",
          ".endc", ".end", ""]
    return "\n".join(L), vdd, tstop


# ---------------------------------------------------------------- reductions
def worst_delay(delays):
    """(largest delay, its cycle) over the per-cycle delays, None (no
    delay measured) skipped; the first of equals; (-1.0, None) if none is
    above -1.0."""
    worst = (-1.0, None)
    for k, d in enumerate(delays):
        if d is not None and d > worst[0]:
            worst = (d, k)
    return worst


def lowest_stay_high(stays):
    """(lowest value, its cycle, its time) over the per-cycle (lowest
    stay-high output, its time); the first of equals; (9.0, None, None) if
    none is below 9 V."""
    low = (9.0, None, None)
    for k, (mn, t) in enumerate(stays):
        if mn < low[0]:
            low = (mn, k, t)
    return low


def smallest_swing(swings):
    """(smallest swing, its cycle) over the per-cycle swings; the first of
    equals; (9.0, None) if none is below 9 V."""
    low = (9.0, None)
    for k, sw in enumerate(swings):
        if sw < low[0]:
            low = (sw, k)
    return low


# ---------------------------------------------------------------- one job
# A run is two steps, one code path: `simulate` (ngspice and Icarus) leaves in
# the run folder everything the judgement reads: wave.txt (the ngspice
# waveforms), verilog.txt (the Icarus output, one "CYC k H HB Q QB" line per
# cycle) and bench.json (cell, corner, VDD, period, duty, edge, the vector of
# each cycle, the stop time, netlists, models, tool times); `judge` reads only
# those three files and gives the result.  `run` is simulate then judge;
# `judge RUNDIR...` judges saved run folders (planted copies among them).
SETUP = "bench.json"
REFERENCE = "verilog.txt"


def sample_times(k, period_s, tlow_s, edge_s):
    """The times (s) the judgement reads in cycle k: CLK rise (50 %) `rise`
    and fall `fall`; the stay-high window `window` (start of the CLK rise to
    the start of the CLK fall); `eval_end`, the end-of-evaluation sample
    of H and HB (just before the falling edge starts); `precharge_end`, the
    end of the following precharge (Q, QB: latch hold; H, HB: precharge)."""
    T, tlow, e = period_s, tlow_s, edge_s
    tr, tf = k * T + tlow, (k + 1) * T
    return dict(rise=tr, fall=tf, window=(tr - e / 2, tf - e / 2), eval_end=tf - e, precharge_end=tf + tlow - e)


def simulate(cell, corner, a, out):
    """ngspice and Icarus for CELL at CORNER into the (new, empty) folder
    out; writes bench.json last.  Raises on a tool failure."""
    t_start = time.time()
    n, kind, diff = family_of(cell)
    setup = dict(cell=cell, corner=corner, run=os.path.basename(out))
    files = a.netlist or [os.path.join(a.netlist_dir, f"{cell}.sp"), os.path.join(a.netlist_dir, "SDL_N.sp")]
    for f in files:
        if not os.path.exists(f):
            raise RuntimeError(f"netlist {f} missing")
    ports = subckt_ports(files, cell)
    want = input_ports(cell) + ["CLK", "H", "HB", "VDD", "VSS"]
    if ports != want:
        raise RuntimeError(f"{cell}: subckt ports {ports} in {files}, want {want}")
    lports = subckt_ports(files, "SDL_N")
    if lports != ["H", "HB", "Q", "QB", "VDD", "VSS"]:
        raise RuntimeError(f"SDL_N: subckt ports {lports} in {files}, want H HB Q QB VDD VSS")
    setup["netlists"] = [os.path.relpath(os.path.abspath(f), ROOT) for f in files]

    vfile, seq = read_vectors(cell, n)
    if int(a.period * 1000) != a.period * 1000 or int(a.duty) != a.duty:
        raise RuntimeError("period must be whole ps and duty a whole percent for the Verilog bench")
    nv = len(seq)
    T, e = a.period * 1e-9, a.edge * 1e-12
    # ngspice; if it stops with "timestep too small" (seen on a damaged NAND9 at
    # a CLK rise breakpoint), it is rerun once with the step capped at the edge
    # time, and the summary says so.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), out)
    # ngspice's own thread count overrides OMP_NUM_THREADS; its second thread
    # spin-waits and, with parallel jobs on few cores, slows a run 50-fold.
    with open(os.path.join(out, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    t0 = time.time()
    tries = [a.maxstep * 1e-12 if a.maxstep else None]
    if not a.maxstep:
        tries.append(e)
    setup["retry"] = None
    for n_try, ms in enumerate(tries):
        text, vdd, tstop = deck(cell, n, corner, files, seq, T, a.duty, e, ms)
        with open(os.path.join(out, "bench.sp"), "w") as f:
            f.write(text)
        wpath = os.path.join(out, "wave.txt")
        if os.path.exists(wpath):
            os.remove(wpath)
        with open(os.path.join(out, "ngspice.log"), "w") as log:
            r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
        logtxt = open(os.path.join(out, "ngspice.log")).read()
        m = re.search(r"Timestep too small.*", logtxt)
        if m and n_try + 1 < len(tries):
            setup["retry"] = f"{m.group(0).strip()}; rerun with max step {tries[n_try + 1] * 1e12:.0f} ps"
            continue
        break
    setup["spice_s"] = time.time() - t0
    if r.returncode != 0 or not os.path.exists(wpath):
        raise RuntimeError(f"ngspice failed (rc {r.returncode}), see {out}/ngspice.log")
    bad = [l for l in logtxt.splitlines() if re.search(r"(?i)error|singular|timestep too small|could not find", l)]
    if bad:
        raise RuntimeError(f"ngspice reported: {bad[0].strip()[-200:]} (see {out}/ngspice.log)")

    # --- Icarus
    models = a.model or default_models(cell)
    setup["models"] = [os.path.relpath(os.path.abspath(m), ROOT) for m in models]
    with open(os.path.join(out, "tadl_dut.vh"), "w") as f:
        pins = ", ".join(f".A{i}(a[{i}])" + (f", .A{i}_N(~a[{i}])" if diff else "") for i in range(1, n + 1))
        f.write(f"{cell} dut ({pins}, .CLK(clk), .H(h), .HB(hb));\n")
    t0 = time.time()
    simv = os.path.join(out, "tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", f"-DN={n}", "-I", out, "-o", simv, TB] + [os.path.abspath(m) for m in models],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"iverilog failed: {r.stderr.strip()[:400]}")
    r = subprocess.run(["vvp", "-n", simv, f"+vec={vfile}", f"+nv={nv}", f"+period={round(a.period * 1000)}",
                        f"+duty={a.duty:g}"], capture_output=True, text=True, cwd=out)
    setup["verilog_s"] = time.time() - t0
    with open(os.path.join(out, REFERENCE), "w") as f:
        f.write(r.stdout)
    ncyc = len({int(p[1]) for p in (ln.split() for ln in r.stdout.splitlines()) if len(p) == 6 and p[0] == "CYC"})
    if r.returncode != 0 or ncyc != nv:
        raise RuntimeError(f"vvp gave {ncyc} of {nv} cycles (rc {r.returncode}): {r.stdout[-300:]} {r.stderr[-300:]}")
    setup.update(vdd=vdd, period_ns=a.period, duty_pct=a.duty, edge_ps=a.edge, tstop_s=tstop, vectors=seq,
                 simulate_s=time.time() - t_start)
    with open(os.path.join(out, SETUP), "w") as f:
        json.dump(setup, f, indent=1)


def need_files(out, names):
    """Raise naming the first of names missing from run folder out."""
    for nm in names:
        if not os.path.isfile(os.path.join(out, nm)):
            raise RuntimeError(f"{os.path.join(out, nm)} missing")


def read_setup(out, keys):
    """bench.json of run folder out, with every key of keys."""
    if not os.path.isdir(out):
        raise RuntimeError(f"no run folder {out}")
    path = os.path.join(out, SETUP)
    need_files(out, [SETUP])
    try:
        b = json.load(open(path))
    except (OSError, ValueError) as ex:
        raise RuntimeError(f"{path} unreadable: {ex}")
    missing = [k for k in keys if k not in b] if isinstance(b, dict) else keys
    if missing:
        raise RuntimeError(f"{path}: no {', '.join(missing)}")
    return b


def read_reference(path, nv):
    """[(H, HB, Q, QB) as "0"/"1"/"x"/"z"] of cycles 0..nv-1 from the Icarus
    output ("CYC k H HB Q QB" lines; others are vvp's own); a cycle without
    its line is an error naming it."""
    ref = {}
    for line in open(path):
        p = line.split()
        if len(p) == 6 and p[0] == "CYC" and p[1].isdigit():
            ref[int(p[1])] = p[2:]
    missing = [k for k in range(nv) if k not in ref]
    if missing:
        raise RuntimeError(f"{path}: no reference for cycle {missing[0]} ({len(missing)} of {nv} cycles missing)")
    return [ref[k] for k in range(nv)]


def judge(out):
    """(result dict, per-cycle rows) of the run folder out, from its
    bench.json, verilog.txt and wave.txt alone.  Raises naming what is
    missing or garbled."""
    t_start = time.time()
    b = read_setup(out, ("cell", "corner", "run", "netlists", "retry", "spice_s", "models", "verilog_s", "vdd",
                         "period_ns", "duty_pct", "edge_ps", "tstop_s", "vectors", "simulate_s"))
    cell, corner, seq, vdd = b["cell"], b["corner"], b["vectors"], b["vdd"]
    n, kind, diff = family_of(cell)
    if not seq or any(len(v) != n or set(v) - set("01") for v in seq):
        raise RuntimeError(f"{os.path.join(out, SETUP)}: vectors are not {n}-bit words")
    res = dict(cell=cell, corner=corner, run=b["run"], out=os.path.relpath(os.path.abspath(out), ROOT), fail=[])
    res.update((k, b[k]) for k in ("netlists", "retry", "spice_s", "models", "verilog_s"))
    nv = len(seq)
    T, e = b["period_ns"] * 1e-9, b["edge_ps"] * 1e-12
    tlow = T * (1 - b["duty_pct"] / 100.0)
    need_files(out, [REFERENCE, "wave.txt"])
    ref = read_reference(os.path.join(out, REFERENCE), nv)
    W = read_waves(os.path.join(out, "wave.txt"))
    for v in ("v(clk)", "v(h)", "v(hb)", "v(q)", "v(qb)", "i(vvdd)", "i(vvddl)"):
        if v not in W:
            raise RuntimeError(f"{os.path.join(out, 'wave.txt')}: no vector {v}")
    if W["v(clk)"].t[-1] < b["tstop_s"] * (1 - 1e-6):
        raise RuntimeError(f"{os.path.join(out, 'wave.txt')}: transient stopped at {W['v(clk)'].t[-1]:.4g} s "
                           f"of {b['tstop_s']:.4g} s")

    # energy the gate draws from its supply per cycle (clock and input
    # drivers and the latch are supplied apart), trapezoidal over the run
    for key, src in (("energy_fj", "i(vvdd)"), ("latch_energy_fj", "i(vvddl)")):
        iv = W[src]
        q = sum((iv.t[j + 1] - iv.t[j]) * (iv.y[j] + iv.y[j + 1]) / 2 for j in range(len(iv.t) - 1))
        res[key] = round(-q * vdd / nv * 1e15, 2)

    # --- per-cycle measurements
    half = vdd / 2
    clk, H, HB, Q, QB = W["v(clk)"], W["v(h)"], W["v(hb)"], W["v(q)"], W["v(qb)"]
    rows, mism, dips, latchf, pref, evalf = [], [], [], [], [], []
    delays, stays, swings = [], [], []
    for k, vec in enumerate(seq):
        st = sample_times(k, T, tlow, e)
        tr, tf, ts, tl = st["rise"], st["fall"], st["eval_end"], st["precharge_end"]
        vh, vhb = H.at(ts), HB.at(ts)
        sim_h, sim_hb = int(vh > half), int(vhb > half)
        vq, vqb = Q.at(tl), QB.at(tl)
        sim_q, sim_qb = int(vq > half), int(vqb > half)
        rh, rhb, rq, rqb = ref[k]
        want_h = function(kind, vec)
        if rh not in "01" or rhb not in "01" or rq not in "01" or rqb not in "01":
            mism.append((k, vec, "Verilog output X/Z"))
        # the output expected to stay high, per the Verilog reference (the function if X)
        stay_h = (rh == "1") if rh in "01" else bool(want_h)
        sim = f"{sim_h}{sim_hb}{sim_q}{sim_qb}"
        refs = f"{rh}{rhb}{rq}{rqb}"
        if sim != refs:
            mism.append((k, vec, f"spice H HB Q QB = {sim}, Verilog {refs}"))
        # delay: 50 % CLK rise to the first 50 % fall of the output that falls
        # (HB when the reference says H=1, else H); none -> counted as a mismatch
        hi, lo = (H, HB) if stay_h else (HB, H)
        c = lo.fall_cross(tr - e / 2, tf, half)
        d = None if c is None else c - tr
        if d is None and not any(m[0] == k for m in mism):
            mism.append((k, vec, f"{'HB' if stay_h else 'H'} never fell through VDD/2"))
        delays.append(d)
        mn, tmn = hi.min_in(*st["window"])
        stays.append((mn, tmn))
        if mn < half:
            dips.append((k, vec, f"{'H' if stay_h else 'HB'} dipped to {mn:.3f} V at {tmn * 1e9:.3f} ns"))
        sw = hi.at(ts) - lo.at(ts)
        swings.append(sw)
        # full swing by the end of evaluation: a latched gate draws no static
        # current, so its outputs sit at the rails (a ratioed fight does not)
        if not any(m[0] == k for m in mism) and (hi.at(ts) < 0.9 * vdd or lo.at(ts) > 0.1 * vdd):
            evalf.append((k, vec, f"outputs {hi.at(ts):.3f} V / {lo.at(ts):.3f} V at the end of evaluation, not within 10 % of the rails"))
        # latch hold at the end of the following precharge
        if rq in "01" and rqb in "01":
            okq = (vq > 0.9 * vdd) if rq == "1" else (vq < 0.1 * vdd)
            okqb = (vqb > 0.9 * vdd) if rqb == "1" else (vqb < 0.1 * vdd)
            if not (okq and okqb) or rq != rh or rqb != rhb:
                latchf.append((k, vec, f"Q={vq:.3f} V QB={vqb:.3f} V, want {rq}/{rqb} (evaluated {rh}/{rhb})"))
        ph, phb = H.at(tl), HB.at(tl)
        if ph < 0.9 * vdd or phb < 0.9 * vdd:
            pref.append((k, vec, f"precharge H={ph:.3f} V HB={phb:.3f} V"))
        rows.append(dict(k=k, vec=vec, H=round(vh, 4), HB=round(vhb, 4), ref=refs, sim=sim,
                         delay_ps=None if d is None else round(d * 1e12, 2), stay_min=round(mn, 4),
                         swing=round(sw, 4), Q=round(vq, 4), QB=round(vqb, 4)))
    worst_d, min_hi, min_sw = worst_delay(delays), lowest_stay_high(stays), smallest_swing(swings)

    res.update(period_ns=b["period_ns"], duty_pct=b["duty_pct"], edge_ps=b["edge_ps"])
    res.update(vectors=1 << n, cycles=nv, mismatches=len({m[0] for m in mism}), dips=len(dips), latch_fail=len(latchf),
               precharge_fail=len(pref), eval_fail=len(evalf), vdd=vdd,
               worst_delay_ps=None if worst_d[1] is None else round(worst_d[0] * 1e12, 1),
               worst_delay_cycle=worst_d[1],
               worst_delay_vec=None if worst_d[1] is None else seq[worst_d[1]],
               min_swing=round(min_sw[0], 4), min_swing_cycle=min_sw[1],
               min_stay_high=round(min_hi[0], 4), min_stay_high_cycle=min_hi[1],
               min_stay_high_vec=seq[min_hi[1]], min_stay_high_t_ns=round(min_hi[2] * 1e9, 3),
               first_mismatch=mism[:3], first_dip=dips[:3], first_latch=latchf[:3], first_precharge=pref[:3],
               first_eval=evalf[:3])
    if mism:
        res["fail"].append(f"{res['mismatches']} mismatching cycles")
    if dips:
        res["fail"].append(f"{len(dips)} stay-high dips below VDD/2")
    if latchf:
        res["fail"].append(f"{len(latchf)} latch-hold failures")
    if pref:
        res["fail"].append(f"{len(pref)} incomplete precharges")
    if evalf:
        res["fail"].append(f"{len(evalf)} evaluations short of full swing")
    res["total_s"] = b["simulate_s"] + time.time() - t_start
    return res, rows


def run_one(cell, corner, a):
    name = f"{cell}_{a.tag}_{corner}" if a.tag else f"{cell}_{corner}"
    out = os.path.join(a.out, name)
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    simulate(cell, corner, a, out)
    res, rows = judge(out)
    with open(os.path.join(out, "cycles.json"), "w") as f:
        json.dump(rows, f)
    with open(os.path.join(out, "summary.json"), "w") as f:
        json.dump(res, f, indent=1)
    return res


def default_models(cell):
    proj = os.path.join(ROOT, "build", "branchsense.v")
    if os.path.exists(proj):
        txt = open(proj).read()
        if re.search(rf"\bmodule\s+{cell}\b", txt) and re.search(r"\bmodule\s+SDL_N\b", txt):
            return [proj]
    sys.exit(f"vectors: {proj} does not model {cell} and SDL_N (run `make lib`, or pass --model)")


def summary(r):
    s = [f"== {r['run']}  ({r['cell']} @ {r['corner']}, VDD {r.get('vdd', '?')} V)"]
    if "error" in r:
        s.append(f"   ERROR: {r['error']}")
        s.append("   RESULT: FAIL")
        return "\n".join(s)
    s += [f"   netlists: {' '.join(r['netlists'])}   model: {' '.join(r['models'])}",
          f"   vectors applied: {r['vectors']} distinct in {r['cycles']} cycles   mismatches: {r['mismatches']}",
          f"   worst CLK->out delay: {r['worst_delay_ps']} ps (cycle {r['worst_delay_cycle']}, vec {r['worst_delay_vec']})",
          f"   smallest swing at sample: {r['min_swing']:.3f} V (cycle {r['min_swing_cycle']})",
          f"   energy per cycle (gate supply, mean over the vectors): {r['energy_fj']} fJ "
          f"(SDL_N latch: {r['latch_energy_fj']} fJ)",
          f"   min stay-high output: {r['min_stay_high']:.3f} V (cycle {r['min_stay_high_cycle']}, vec "
          f"{r['min_stay_high_vec']}, t {r['min_stay_high_t_ns']} ns; limit {r['vdd'] / 2:.2f} V)  dips: {r['dips']}",
          f"   latch hold: {'ok' if not r['latch_fail'] else str(r['latch_fail']) + ' failed'}   "
          f"precharge: {'ok' if not r['precharge_fail'] else str(r['precharge_fail']) + ' incomplete'}   "
          f"full swing: {'ok' if not r['eval_fail'] else str(r['eval_fail']) + ' short'}",
          f"   run time: ngspice {r['spice_s']:.1f} s, Icarus {r['verilog_s']:.1f} s, total {r['total_s']:.1f} s"
          + (f"\n   note: {r['retry']}" if r.get("retry") else "")]
    for key in ("first_mismatch", "first_dip", "first_latch", "first_precharge", "first_eval"):
        for k, vec, msg in r[key]:
            s.append(f"   ! cycle {k} vec {vec}: {msg}")
    s.append(f"   RESULT: {'FAIL (' + '; '.join(r['fail']) + ')' if r['fail'] else 'PASS'}")
    return "\n".join(s)


def cmd_run(a):
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("vectors: PDK_ROOT is not set")
    corners = a.corner or ["tt", "slow"]
    jobs = [(c, k) for c in a.cells for k in corners]
    return run_pool("vectors", jobs, a, run_one, summary)


def run_pool(what, jobs, a, run_one, summary):
    """Run (cell, corner) jobs in a.jobs threads, print each summary as it
    ends and a closing count; exit status 1 if any failed or errored."""
    t0 = time.time()

    def job(ck):
        cell, corner = ck
        try:
            r = run_one(cell, corner, a)
        except Exception as ex:  # report, count as failure
            r = dict(cell=cell, corner=corner, run=f"{cell}{'_' + a.tag if a.tag else ''}_{corner}",
                     error=str(ex), fail=["error"])
        with PRINT_LOCK:
            print(summary(r), flush=True)
        return r

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        results = list(ex.map(job, jobs))
    return closing(what, results, f"{len(results)} cell/corner runs, {a.jobs} jobs, {time.time() - t0:.1f} s wall")


def closing(what, results, note):
    """The closing count of a bench's runs (note in brackets) and a FAIL line
    for each failed run: exit status 1 if any failed."""
    bad = [r for r in results if r["fail"]]
    print(f"== {what}: {len(results) - len(bad)} passed, {len(bad)} failed ({note})")
    for r in bad:
        print(f"   FAIL {r['run']}: {'; '.join(r['fail'])}")
    return 1 if bad else 0


def judge_dirs(what, dirs, judge, summary):
    """Judge saved run folders one after the other (each by judge(dir) ->
    (result, rows), written nowhere), print each summary and a closing
    count; exit status 1 if any failed or could not be judged (a folder or
    file missing or garbled: an error naming it)."""
    t0 = time.time()
    results = []
    for d in dirs:
        try:
            r = judge(d)[0]
        except (Exception, SystemExit) as ex:  # report, count as failure
            r = dict(cell="?", corner="?", run=os.path.basename(os.path.normpath(d)), error=str(ex), fail=["error"])
        print(summary(r), flush=True)
        results.append(r)
    return closing(what, results, f"{len(results)} run folders, {time.time() - t0:.1f} s")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gen")
    g.add_argument("--seed", type=int, default=1)
    g.add_argument("cells", nargs="+")
    r = sub.add_parser("run")
    r.add_argument("--corner", action="append", choices=sorted(CORNERS))
    r.add_argument("--jobs", type=int, default=4)
    r.add_argument("--netlist", action="append")
    r.add_argument("--netlist-dir", default=os.path.join(ROOT, "build", "prep"))
    r.add_argument("--model", action="append")
    r.add_argument("--period", type=float, default=4.0, help="clock period, ns")
    r.add_argument("--duty", type=float, default=50.0, help="percent of the period CLK is high")
    r.add_argument("--edge", type=float, default=50.0, help="CLK and input edge time 0-100 %%, ps")
    r.add_argument("--maxstep", type=float, default=None, help="cap the transient step, ps (default: simulator's control)")
    r.add_argument("--tag", default="")
    r.add_argument("--out", default=OUTROOT, help="folder of the run folders (default build/tadl/runs)")
    r.add_argument("cells", nargs="+")
    j = sub.add_parser("judge")
    j.add_argument("rundirs", nargs="+")
    a = ap.parse_args()
    if a.cmd == "gen":
        cmd_gen(a)
        return 0
    if a.cmd == "judge":
        return judge_dirs("vectors judge", a.rundirs, judge, summary)
    return cmd_run(a)


if __name__ == "__main__":
    sys.exit(main())
