#!/usr/bin/env python3
"""A clocked gate's CLK->output evaluation arc in the Liberty against a
transient of the extracted cell whose inputs arrive as a case file puts
them (tests/fixtures/c-hb-arrival/case.toml: a running clock, the inputs
changing a given time before each CLK rise, histories of vectors). Its
stimulus is not the characterizer's: a periodic clock, eight cycles of a
previous vector, every input change at one fixed time in the low phase.

  arrival.py [--lib LIB] [--netlist-dir D] [--out DIR] [--jobs N]
             [--histories [--idle N]] [--setup-arrival] [--report F] [--sims F] CASE

For each cell of the case: an ngspice transient of its vectors (the case's
clock, CLK transition, edges and load on each output), measuring in every
cycle whose vector is the case's target (all ones unless the case names
`target`) the 50 % CLK rise to the 50 % fall of the output the target
makes fall; a cycle in which the other output goes below VDD/2 while CLK is
high, or the output does not fall, is an error. --histories adds, after the
case's vectors, eight (--idle N: N) cycles of every representative vector P (all zeros,
all ones, each input alone high, each alone low) followed by target, P,
target, target, each a transient of its own from the DC operating point
with P applied (the nodes P leaves floating start where a long run of P
leaves them): the histories the case's own vectors do not hold.
--setup-arrival runs the same vectors again with every input change at the
latest time the Liberty's setup_rising allows (its value at the case's CLK
and input transition, the largest over the cell's inputs and both edges).

Verdict per cell: the Liberty's rising_edge table of that output (cell_fall)
at (CLK transition, load), interpolated on its grid, lies within 10 % of the
slowest evaluation measured over every run: "fail while the Liberty value
lies more than 10 % from the slowest simulated evaluation". The slowest of
the case's own vectors is reported beside it.

--report F writes every measured cycle and the verdicts (JSON); --sims F
reads the measured cycles of such a report instead of simulating (the
verdict of another Liberty file on the same simulations). Exit 1 on any
verdict past the limit and on any input it cannot read or run: a missing
or garbled case, Liberty, netlist or measurement. Standard library only.
"""
import argparse
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, ".."))
import libarc  # noqa: E402
import spec  # noqa: E402
import vectors  # noqa: E402  (the families: inputs, function)

LIMIT = 0.10       # the Liberty value within 10 % of the slowest evaluation
IDLE = 8           # cycles of each history vector


class CaseError(Exception):
    pass


def load_case(path):
    try:
        with open(path, "rb") as f:
            c = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CaseError(f"case {path} unreadable: {e}")
    need = {"corner": str, "clock_period_ns": float, "clk_transition_ns": float, "load_pf": float,
            "input_edge_ps": (int, float), "input_change_before_rise_ns": float, "cell": list}
    for k, t in need.items():
        if not isinstance(c.get(k), t) or isinstance(c.get(k), bool):
            raise CaseError(f"case {path}: '{k}' missing or not a {t}")
    corners = spec.corners()
    if c["corner"] not in corners:
        raise CaseError(f"case {path}: corner '{c['corner']}' is not one of {sorted(corners)}")
    T, before = c["clock_period_ns"], c["input_change_before_rise_ns"]
    if not (T > 0 and c["clk_transition_ns"] > 0 and c["load_pf"] > 0 and c["input_edge_ps"] > 0):
        raise CaseError(f"case {path}: period, transitions, edge and load must be > 0")
    if not 0 < before < T / 2:
        raise CaseError(f"case {path}: input_change_before_rise_ns must lie in the low phase (0 .. {T / 2})")
    if not c["cell"]:
        raise CaseError(f"case {path}: no cell")
    for cell in c["cell"]:
        name = cell.get("name")
        try:
            n, kind, diff = vectors.family_of(name) if isinstance(name, str) else (None, None, None)
        except SystemExit as e:
            raise CaseError(f"case {path}: {e}")
        if n is None:
            raise CaseError(f"case {path}: a cell without a name")
        if name.endswith("_DOM"):
            raise CaseError(f"case {path}: {name}: a domino gate (the check measures a falling output)")
        vecs = cell.get("vectors")
        if not isinstance(vecs, list) or len(vecs) < 2:
            raise CaseError(f"case {path}: {name}: 'vectors' must list at least two vectors")
        for v in vecs:
            if not isinstance(v, str) or len(v) != n or set(v) - set("01"):
                raise CaseError(f"case {path}: {name}: vector {v!r} is not {n} characters of 0 and 1")
        target = cell.get("target", "1" * n)
        if not isinstance(target, str) or len(target) != n or set(target) - set("01"):
            raise CaseError(f"case {path}: {name}: target {target!r} is not {n} characters of 0 and 1")
        if target not in vecs[1:]:
            raise CaseError(f"case {path}: {name}: no cycle after the first applies the target {target}")
        cell["target"] = target
    return c


def representative(n):
    """All zeros, all ones, each input alone high, each alone low (the
    order of the characterizer's candidates)."""
    out = ["0" * n, "1" * n] + ["".join("1" if j == i else "0" for j in range(n)) for i in range(n)] \
        + ["".join("0" if j == i else "1" for j in range(n)) for i in range(n)]
    return list(dict.fromkeys(out))


def falls(cell, vec):
    """'H' or 'HB': the output a vector makes fall (H = the function)."""
    _, kind, _ = vectors.family_of(cell)
    return "HB" if vectors.function(kind, vec) else "H"


def sequences(case_cell, histories, idle=IDLE):
    """[(name, vectors)]: the case's own, and with --histories one for each
    representative vector P other than the target T: P for IDLE cycles,
    then T, P, T, T. Each is a transient of its own from the DC operating
    point with its first vector applied (CLK low), so that the inner nodes
    P leaves floating start where a long run of P leaves them."""
    out = [("case", list(case_cell["vectors"]))]
    if histories:
        t = case_cell["target"]
        for p in representative(len(t)):
            if p != t:
                out.append((f"after_{p}", [p] * idle + [t, p, t, t]))
    return out


def deck(cell, case, vecs, target, before, netlist):
    model, vdd, temp = spec.corners()[case["corner"]]
    T = case["clock_period_ns"]
    low = T / 2
    rc = case["clk_transition_ns"] / 0.6
    e = case["input_edge_ps"] * 1e-3
    n, _, diff = vectors.family_of(cell)
    nc = len(vecs)
    L = [f"* {cell}: CLK->output evaluations, inputs {before} ns before each CLK rise (flows/tadl/arrival.py)",
         f".lib cornerMOSlv.lib {model}", f".include {os.path.abspath(netlist)}", f".temp {temp}",
         ".option reltol=1e-4 trtol=1", f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    clk = ["0 0"]
    for k in range(nc):
        tr, tf = k * T + low, (k + 1) * T
        clk += [f"{tr - rc / 2:.6f}n 0", f"{tr + rc / 2:.6f}n {vdd}", f"{tf - rc / 2:.6f}n {vdd}", f"{tf + rc / 2:.6f}n 0"]
    L.append(f"VCLK CLK 0 PWL({' '.join(clk)})")
    for i in range(n):
        for comp in ((False, True) if diff else (False,)):
            level = lambda b: vdd if (b == "1") != comp else 0.0  # noqa: E731
            pts = [f"0 {level(vecs[0][i])}"]
            for k in range(1, nc):
                if vecs[k][i] != vecs[k - 1][i]:
                    tc = k * T + low - before
                    pts += [f"{tc - e / 2:.6f}n {level(vecs[k - 1][i])}", f"{tc + e / 2:.6f}n {level(vecs[k][i])}"]
            L.append(f"VA{i + 1}{'_N' if comp else ''} a{i + 1}{'_n' if comp else ''} 0 PWL({' '.join(pts)})")
    ins = " ".join(f"a{i + 1}" + (f" a{i + 1}_n" if diff else "") for i in range(n))
    L += [f"X0 {ins} CLK h hb VDD VSS {cell}", f"CH h 0 {case['load_pf']}p", f"CHB hb 0 {case['load_pf']}p",
          ".control", "set noaskquit", f"tran 10p {nc * T}n"]
    mid = vdd / 2
    for k in range(1, nc):
        if vecs[k] != target:
            continue
        o = falls(cell, vecs[k]).lower()
        other = "h" if o == "hb" else "hb"
        s, f = k * T + low - rc / 2, (k + 1) * T - rc / 2
        L += [f"meas tran d{k} trig v(CLK) val={mid} td={s:.6f}n rise=1 targ v({o}) val={mid} td={s:.6f}n fall=1",
              f"meas tran m{k} min v({other}) from={s:.6f}n to={f:.6f}n",
              f'echo "RES {k} d=$&d{k} m=$&m{k}"']
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L), vdd


def simulate(cell, case, vecs, target, before, netlist, out):
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), out)
    with open(os.path.join(out, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")  # one thread per ngspice run
    text, vdd = deck(cell, case, vecs, target, before, netlist)
    with open(os.path.join(out, "bench.sp"), "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=out, env=env, capture_output=True, text=True)
    with open(os.path.join(out, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"{cell}: ngspice failed (rc {r.returncode}, see {out}/ngspice.log)")
    got = {}
    for line in r.stdout.splitlines():
        t = line.split()
        if t and t[0] == "RES":
            got[int(t[1])] = dict(x.split("=", 1) for x in t[2:])
    cycles = []
    for k in range(1, len(vecs)):
        if vecs[k] != target:
            continue
        f = got.get(k)
        try:
            d, m = float(f["d"]), float(f["m"])
        except (TypeError, KeyError, ValueError):
            raise RuntimeError(f"{cell}: cycle {k} ({vecs[k]} after {vecs[k - 1]}): no delay measured "
                               f"(the output did not fall; see {out}/ngspice.log)")
        if m <= vdd / 2:
            raise RuntimeError(f"{cell}: cycle {k} ({vecs[k]} after {vecs[k - 1]}): wrong evaluation "
                               f"(the output that must stay high fell to {m:.3f} V)")
        cycles.append(dict(k=k, vec=vecs[k], prev=vecs[k - 1], delay_ps=round(d * 1e12, 2)))
    return cycles


def setup_before(text, templates, cell, case):
    """The latest input change the Liberty's setup_rising allows (ns before
    the CLK rise, 50 % to 50 %): the largest over the cell's inputs and
    both edges at the case's CLK and input transitions."""
    n, _, diff = vectors.family_of(cell)
    ctext = libarc.cell(text, cell)
    data_tr = 0.6 * case["input_edge_ps"] * 1e-3
    setups = []
    for i in range(1, n + 1):
        for p in [f"A{i}"] + ([f"A{i}_N"] if diff else []):
            g = libarc.timing(libarc.pin(ctext, cell, p), "CLK", "setup_rising", f"{cell}.{p}")
            for kind in ("rise_constraint", "fall_constraint"):
                t = libarc.table(g, kind, templates, f"{cell}.{p} setup_rising")
                v = libarc.at(t, case["clk_transition_ns"], data_tr, f"{cell}.{p} setup_rising {kind}")
                setups.append((v, p, kind))
    return largest_setup(setups)[0]


def largest_setup(setups):
    """(largest set-up, its pin, its edge) over [(set-up, pin, edge)]; the
    first of equals; (None, None, None) if none."""
    worst = (None, None, None)
    for v, p, kind in setups:
        if worst[0] is None or v > worst[0]:
            worst = (v, p, kind)
    return worst


def slowest(cycles):
    """The cycle (a dict with delay_ps) of the largest delay; the first of
    equals."""
    return max(cycles, key=lambda x: x["delay_ps"])


def verdict(lib, slow):
    return abs(lib - slow) / slow


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("case")
    ap.add_argument("--lib", help="Liberty file of the case's corner (default: build/ at that corner)")
    ap.add_argument("--netlist-dir", default=os.path.join(ROOT, "build", "prep"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "arrival"))
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--histories", action="store_true")
    ap.add_argument("--setup-arrival", action="store_true")
    ap.add_argument("--idle", type=int, default=IDLE, help="cycles of each history vector (--histories)")
    ap.add_argument("--report")
    ap.add_argument("--sims")
    a = ap.parse_args()
    try:
        if a.idle < 1:
            raise CaseError(f"--idle {a.idle}: at least one cycle of each history vector")
        case = load_case(a.case)
        lib_path = a.lib or os.path.join(ROOT, "build", f"branchsense_{[c for c in spec.load()['corner'] if c['name'] == case['corner']][0]['suffix']}.lib")
        text, templates = libarc.read(lib_path)
        runs = []   # (cell, run name, vectors, inputs this long before each CLK rise)
        for c in case["cell"]:
            befores = [("", case["input_change_before_rise_ns"])]
            if a.setup_arrival:
                sb = setup_before(text, templates, c["name"], case)
                if not 0 < sb < case["clock_period_ns"] / 2:
                    raise CaseError(f"{c['name']}: the Liberty's set-up ({sb:.3f} ns) puts the inputs outside the low phase")
                befores.append(("setup_", sb))
            for tag, before in befores:
                for name, vecs in sequences(c, a.histories, a.idle):
                    runs.append((c, tag + name, vecs, before))
        lib_vals = {}
        for c in case["cell"]:
            out = falls(c["name"], c["target"])
            t = libarc.arc(text, templates, c["name"], out, "CLK", "rising_edge", "cell_fall")
            lib_vals[c["name"]] = (out, libarc.at(t, case["clk_transition_ns"], case["load_pf"], f"{c['name']}.{out} rising_edge"))
    except (CaseError, libarc.LibertyError) as e:
        print(f"arrival: {e}", file=sys.stderr)
        return 1

    if a.sims:
        try:
            prev = json.load(open(a.sims))
            sims = {(r["cell"], r["run"]): r["cycles"] for r in prev["runs"]}
            results = [sims[(c["name"], run)] for c, run, _, _ in runs]
        except (OSError, ValueError, KeyError, TypeError) as e:
            print(f"arrival: simulations {a.sims} unusable: {e}", file=sys.stderr)
            return 1
        if any(not cyc for cyc in results):
            print(f"arrival: simulations {a.sims} hold a run without cycles", file=sys.stderr)
            return 1
    else:
        if "PDK_ROOT" not in os.environ:
            print("arrival: PDK_ROOT is not set", file=sys.stderr)
            return 1
        for c, *_ in runs:
            nl = os.path.join(a.netlist_dir, f"{c['name']}.sp")
            if not os.path.isfile(nl):
                print(f"arrival: netlist {nl} missing (branchsense prep)", file=sys.stderr)
                return 1

        def one(r):
            c, run, vecs, before = r
            return simulate(c["name"], case, vecs, c["target"], before, os.path.join(a.netlist_dir, f"{c['name']}.sp"),
                            os.path.join(a.out, f"{c['name']}_{run}"))
        try:
            with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
                results = list(ex.map(one, runs))
        except RuntimeError as e:
            print(f"arrival: {e}", file=sys.stderr)
            return 1

    report = dict(case=os.path.relpath(os.path.abspath(a.case), ROOT), liberty=os.path.abspath(lib_path),
                  limit=LIMIT, runs=[], cells=[])
    bad = 0
    print(f"{'cell':<11} {'out':<3} {'Liberty':>8} {'case max':>9} {'all max':>8} {'Lib/max':>8}  slowest cycle")
    for c in case["cell"]:
        name = c["name"]
        mine = [(run, before, cyc) for (cc, run, _, before), cyc in zip(runs, results) if cc is c]
        for run, before, cyc in mine:
            report["runs"].append(dict(cell=name, run=run, before_ns=before, cycles=cyc))
        case_cycles = [x for run, _, cyc in mine if run == "case" for x in cyc]
        every = [dict(x, run=run) for run, _, cyc in mine for x in cyc]
        if not case_cycles or not every:
            print(f"arrival: {name}: no measured cycle of the target", file=sys.stderr)
            return 1
        slow = slowest(every)
        case_max = slowest(case_cycles)["delay_ps"]
        out, lib_ps = lib_vals[name][0], lib_vals[name][1] * 1e3
        err = verdict(lib_ps, slow["delay_ps"])
        ok = err <= LIMIT
        bad += not ok
        print(f"{name:<11} {out:<3} {lib_ps:8.1f} {case_max:9.1f} {slow['delay_ps']:8.1f} {lib_ps / slow['delay_ps']:8.3f}  "
              f"{slow['vec']} after {slow['prev']} ({slow['run']}, cycle {slow['k']}){'' if ok else '  FAIL'}")
        report["cells"].append(dict(cell=name, output=out, liberty_ps=round(lib_ps, 2), case_max_ps=case_max,
                                    slowest_ps=slow["delay_ps"], slowest=slow, error=round(err, 4), pass_=ok))
    if a.report:
        with open(a.report, "w") as f:
            json.dump(report, f, indent=1)
    print(f"arrival: {len(case['cell']) - bad} of {len(case['cell'])} cells within {LIMIT:.0%} of the slowest evaluation")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
