#!/usr/bin/env python3
"""The clocked gates' CLK->output evaluation arcs in a Liberty file
against the every-vector benches (flows/tadl/vectors.py for the TADL and
DCVS gates, flows/tadl/domino.py for the domino gates): a stimulus that is
not the characterizer's (every input vector in the benches' order, a
periodic clock, the inputs changing a quarter of the low phase into it,
the TADL gates driving an extracted SDL_N latch).

  arcs_vs_bench.py --lib LIB --corner C [--runs DIR] [--domino-runs DIR]
                   [--report F] CELL...

Per cell and output: the slowest bench evaluation of the output (50 % CLK
rise to the output's 50 % fall, TADL; rise, domino) over every cycle but
the first (the first evaluation after the DC operating point, a clock held
low for long, which the Liberty does not cover), and the Liberty's
rising_edge table (cell_fall; domino cell_rise) at the bench's CLK
transition (20-80 % of its linear edge, 0.6 x the edge) and load (the
SDL_N pin's capacitance from the same Liberty; domino: the bench's load).

Verdict per output: the Liberty at least (1 - 5 %) x the slowest bench
evaluation (a table built on a fast case is caught) and at most UPPER x
it (a factor of two is caught; the tables also hold histories and input
arrivals up to the set-up that the bench does not apply, which put the
large XOR gates' tables well above the bench, most at slow). Exit 1 on a verdict past either limit, and
on a missing or garbled bench run, cycle list or Liberty table. Standard
library only.
"""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import libarc  # noqa: E402
import vectors  # noqa: E402

LOWER = 0.05    # the Liberty no more than 5 % below the slowest bench evaluation
UPPER = 1.5     # and no more than 1.5 x it


class BenchError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path} unusable: {e}")


def number(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or x != x or x in (float("inf"), float("-inf")):
        raise BenchError(f"{what}: {x!r} is not a number")
    return float(x)


def slowest(rows, n, out_of, what):
    """{output: (delay ps, cycle)} over the cycles after the first; out_of
    maps a vector to the output it switches."""
    best = {}
    for r in rows:
        if not isinstance(r, dict) or "k" not in r or "vec" not in r:
            raise BenchError(f"{what}: a cycle row without k and vec: {r!r}")
        if r["k"] == 0:
            continue
        v = r["vec"]
        if not isinstance(v, str) or len(v) != n or set(v) - set("01"):
            raise BenchError(f"{what}: cycle {r['k']}: vector {v!r}")
        if r.get("delay_ps") is None:
            continue
        d = number(r["delay_ps"], f"{what} cycle {r['k']} delay")
        o = out_of(v)
        if o is not None and (o not in best or d > best[o][0]):
            best[o] = (d, r["k"], v)
    return best


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--runs", default=os.path.join(ROOT, "build", "tadl", "runs"))
    ap.add_argument("--domino-runs", default=os.path.join(ROOT, "build", "domino", "runs"))
    ap.add_argument("--report")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    rows_out, bad = [], 0
    try:
        text, templates = libarc.read(a.lib)
        sdl = libarc.cell(text, "SDL_N")
        sdl_cap = {p: libarc.attribute(libarc.pin(sdl, "SDL_N", p), "capacitance", f"SDL_N.{p}") for p in ("H", "HB")}
        for cell in a.cells:
            try:
                n, kind, _ = vectors.family_of(cell)
            except SystemExit as e:
                raise BenchError(str(e))
            domino = cell.endswith("_DOM")
            run = os.path.join(a.domino_runs if domino else a.runs, f"{cell}_{a.corner}")
            summ = read_json(os.path.join(run, "summary.json"))
            if summ.get("fail"):
                raise BenchError(f"{cell} at {a.corner}: the bench itself failed ({'; '.join(map(str, summ['fail']))})")
            edge = number(summ.get("edge_ps"), f"{run}/summary.json edge_ps")
            rows = read_json(os.path.join(run, "cycles.json"))
            if not isinstance(rows, list) or len(rows) < 2:
                raise BenchError(f"{run}/cycles.json: no cycles")
            clk_tr = 0.6 * edge * 1e-3
            if domino:
                load = number(summ.get("load_ff"), f"{run}/summary.json load_ff") * 1e-3
                worst = slowest(rows, n, lambda v: "Y" if v == "1" * n else None, run)
                outs = [("Y", "cell_rise", load)]
            else:
                worst = slowest(rows, n, lambda v: "HB" if vectors.function(kind, v) else "H", run)
                outs = [("H", "cell_fall", sdl_cap["H"]), ("HB", "cell_fall", sdl_cap["HB"])]
            for o, table_kind, load in outs:
                if o not in worst:
                    raise BenchError(f"{cell} at {a.corner}: no bench cycle evaluates {o}")
                t = libarc.arc(text, templates, cell, o, "CLK", "rising_edge", table_kind)
                lib_ps = libarc.at(t, clk_tr, load, f"{cell}.{o} rising_edge") * 1e3
                sim, k, v = worst[o]
                ratio = lib_ps / sim
                ok = (1 - LOWER) <= ratio <= UPPER
                bad += not ok
                why = "" if ok else ("  FAIL: the Liberty is faster than the bench" if ratio < 1 - LOWER else f"  FAIL: the Liberty is over {UPPER} x the bench")
                print(f"{cell:<11} {o:<3} bench {sim:7.1f} ps (cycle {k}, {v})  Liberty {lib_ps:7.1f} ps at {clk_tr:g} ns, {load:g} pF  ratio {ratio:.3f}{why}")
                rows_out.append(dict(cell=cell, output=o, bench_ps=sim, cycle=k, vec=v, liberty_ps=round(lib_ps, 2),
                                     clk_transition_ns=clk_tr, load_pf=load, ratio=round(ratio, 4), pass_=ok))
    except (BenchError, libarc.LibertyError) as e:
        print(f"arcs_vs_bench: {e}", file=sys.stderr)
        return 1
    if a.report:
        with open(a.report, "w") as f:
            json.dump(dict(liberty=os.path.abspath(a.lib), corner=a.corner, lower=LOWER, upper=UPPER, outputs=rows_out), f, indent=1)
    print(f"arcs_vs_bench: {len(rows_out) - bad} of {len(rows_out)} outputs within {1 - LOWER:g} .. {UPPER:g} x the slowest bench evaluation at {a.corner}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
