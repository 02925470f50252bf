#!/usr/bin/env python3
"""Planted cases of the every-vector benches' judgement (flows/tadl/vectors.py
judge, flows/tadl/domino.py judge): copies of intact run folders (as `run`
left them) with ONE sample of ONE vector in ONE cycle of ONE run set just
past or just inside one limit, or with one input of one folder removed or
garbled; all the copied folders of the bench judged together, and the
verdict checked: which run, which cycle, which term, every other run
passing. The checks of flows/test.sh run it; the product's own run folders
are only read.

  bench_planted.py tadl|domino [--src D] --out DIR CASE...   (CASE from the tables below, or "all")

D (default build/tadl/runs, build/domino/runs) holds the runs named in RUNS;
DIR/CASE/ gets the copies (the untouched runs as links to DIR/intact/, a
copy of the three (TADL) or two (domino) files the judge reads). Each
planted wave is made by flows/tadl/plant_wave.py (its first line says it is
a deliberate test bug). Sample times are the judge's own (vectors.sample_times,
domino.sample_times) from the run's bench.json; a "mid" time is the middle
of the judge's window. The limits are the benches' as their documents state
them, typed here (a judge whose limit moved no longer gives these
verdicts), with DELTA = 1 % of VDD (12 mV at tt, 1.2 V; 10.8 mV at slow,
1.08 V):
  TADL stay-high output over the evaluation window >= VDD/2: VDD/2 - DELTA
      fails, VDD/2 + DELTA passes (0.588 / 0.612 V at tt, 0.5292 / 0.5508 V
      at slow);
  TADL full swing at the end-of-evaluation sample, the output that stays
      high >= 0.9 VDD and the fallen one <= 0.1 VDD; precharge, H and HB at
      the end of the next precharge >= 0.9 VDD; latch hold, Q and QB there
      within 10 % of their rails: on the high rail 0.9 VDD - DELTA fails and
      0.9 VDD + DELTA passes (1.068 / 1.092 V at tt, 0.9612 / 0.9828 V at
      slow), on the low rail 0.1 VDD + DELTA fails and 0.1 VDD - DELTA
      passes (0.132 / 0.108 V at tt, 0.1188 / 0.0972 V at slow);
  domino Y within 10 % of its rail at the end of precharge (low) and of
      evaluation (its rail), below 10 % VDD from the low point of the
      precharge to its end and over the evaluation of a cycle with AND = 0
      (no stay-low glitch): the same values.
A failing case must give exactly the planted run's RESULT: FAIL with the
case's terms (one each), its "!" lines all on the planted cycle, one per
term, holding the planted value (to the judge's 1 mV), every other run
RESULT: PASS and the closing count naming the planted run alone; a passing
case exit 0 and every run passing. Every case first needs the intact copies
to pass. An input case must give the planted folder's ERROR naming the file
and the fault, the others passing. Exit 1 if any case is not as expected,
2 on bad arguments. Standard library only (the machinery shared with the
other planted-run drivers: flows/planted_runs.py).
"""
import json
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import domino  # noqa: E402
import planted_runs as pr  # noqa: E402
import vectors  # noqa: E402
from waves import read_waves  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
DELTA = 0.01  # fraction of VDD
HEADER = "DELIBERATE TEST BUG (flows/tadl/bench_planted.py)"

BENCH = {
    "tadl": dict(script="vectors.py", what="vectors judge", src=os.path.join(ROOT, "build", "tadl", "runs"),
                 runs=("NAND3_PHS1_tt", "NAND3_PHS1_slow", "XOR3_PHD1_tt", "XOR3_PHD1_slow"),
                 files=(vectors.SETUP, vectors.REFERENCE, "wave.txt")),
    "domino": dict(script="domino.py", what="domino judge", src=os.path.join(ROOT, "build", "domino", "runs"),
                   runs=("NAND3_DOM_tt", "NAND3_DOM_slow"), files=(vectors.SETUP, "wave.txt")),
}

# The limits as the benches' documents state them: (fraction of VDD, "min"
# = the value must not be below it, "max" = not above it).
STAY_HIGH, HIGH_RAIL, LOW_RAIL = (0.5, "min"), (0.9, "min"), (0.1, "max")
V = r"(-?[0-9]+\.[0-9]{3})"  # a voltage as the judge prints it (mV)

# name: (run, cycle, vector, time, limit, want, terms).  time: a key of the
# judge's sample_times, "mid:" a window's middle; want: the bit the cycle's
# reference must give (TADL: the Verilog H HB Q QB of the planted vector;
# domino: AND of the vector), None where none applies; terms: (the fail
# text, the "!" message with {v} the planted value and {t} its time in ns).
DIP = "1 stay-high dips below VDD/2"
SWING = "1 evaluations short of full swing"
PRE = "1 incomplete precharges"
LATCH = "1 latch-hold failures"
TADL = {
    # HB stays high in cycle 20 (vec 101, H = 0), H in cycle 26 (vec 010, XOR = 1)
    "stay_high_hb": ("NAND3_PHS1_tt", 20, "v(hb)", "mid:window", STAY_HIGH, 1, [(DIP, "HB dipped to {v} V at {t} ns")]),
    "stay_high_h": ("XOR3_PHD1_slow", 26, "v(h)", "mid:window", STAY_HIGH, 1, [(DIP, "H dipped to {v} V at {t} ns")]),
    # cycle 35 (vec 111): H stays high; cycle 28 (vec 010, XOR = 1): HB falls
    "swing_high": ("NAND3_PHS1_slow", 35, "v(h)", "eval_end", HIGH_RAIL, 1,
                   [(SWING, "outputs {v} V / " + V + " V at the end of evaluation, not within 10 % of the rails")]),
    "swing_low": ("XOR3_PHD1_tt", 28, "v(hb)", "eval_end", LOW_RAIL, 0,
                  [(SWING, "outputs " + V + " V / {v} V at the end of evaluation, not within 10 % of the rails")]),
    # the precharge after cycle 40 (vec 011) and after cycle 60 (vec 000)
    "precharge_h": ("NAND3_PHS1_tt", 40, "v(h)", "precharge_end", HIGH_RAIL, None,
                    [(PRE, "precharge H={v} V HB=" + V + " V")]),
    "precharge_hb": ("XOR3_PHD1_slow", 60, "v(hb)", "precharge_end", HIGH_RAIL, None,
                     [(PRE, "precharge H=" + V + " V HB={v} V")]),
    # cycle 44 (vec 111): Q holds 1; cycle 70 (vec 111, XOR = 1): QB holds 0
    "latch_q_high": ("NAND3_PHS1_slow", 44, "v(q)", "precharge_end", HIGH_RAIL, 1,
                     [(LATCH, "Q={v} V QB=" + V + " V, want 1/0 (evaluated 1/0)")]),
    "latch_qb_low": ("XOR3_PHD1_tt", 70, "v(qb)", "precharge_end", LOW_RAIL, 0,
                     [(LATCH, "Q=" + V + " V QB={v} V, want 1/0 (evaluated 1/0)")]),
}
DPRE, DEVAL, DGLITCH = "1 precharge failures", "1 evaluation failures", "1 stay-low glitches"
DOMINO = {
    # cycle 17 (vec 111) follows cycle 16 (vec 000): Y is low all through its precharge
    "pre_end": ("NAND3_DOM_tt", 17, "v(y)", "precharge_end", LOW_RAIL, 1,
                [(DPRE, "Y {v} V before the CLK rise (want < {lo} V)")]),
    # cycle 31 (vec 111) follows cycle 30 (vec 000): mid-precharge, after the inputs change
    "pre_back_up": ("NAND3_DOM_slow", 31, "v(y)", "mid:precharge", LOW_RAIL, 1,
                    [(DPRE, "Y back up to {v} V at {t} ns in precharge")]),
    "eval_high": ("NAND3_DOM_slow", 12, "v(y)", "eval_end", HIGH_RAIL, 1,
                  [(DEVAL, "Y {v} V at the end of evaluation, want 1")]),
    # the end-of-evaluation sample lies inside the stay-low window: a Y
    # above 10 % VDD there is both terms (no sample trips the one alone)
    "eval_low": ("NAND3_DOM_tt", 27, "v(y)", "eval_end", LOW_RAIL, 0,
                 [(DEVAL, "Y {v} V at the end of evaluation, want 0"),
                  (DGLITCH, "Y glitched to {v} V at {t} ns (should stay low)")]),
    "glitch": ("NAND3_DOM_slow", 52, "v(y)", "mid:glitch", LOW_RAIL, 0,
               [(DGLITCH, "Y glitched to {v} V at {t} ns (should stay low)")]),
}
PLANTS = {"tadl": TADL, "domino": DOMINO}
# name: (run, file, fault)
INPUTS = {
    "tadl": {
        "input_no_wave": ("NAND3_PHS1_slow", "wave.txt", "missing"),
        "input_wave_line_cut": ("XOR3_PHD1_tt", "wave.txt", "cut"),
        "input_no_reference": ("NAND3_PHS1_tt", vectors.REFERENCE, "missing"),
        "input_reference_cycle_gone": ("XOR3_PHD1_slow", vectors.REFERENCE, "cycle"),
        "input_no_setup": ("XOR3_PHD1_tt", vectors.SETUP, "missing"),
        "input_setup_cut": ("NAND3_PHS1_slow", vectors.SETUP, "cut"),
        "input_no_folder": ("XOR3_PHD1_slow", None, "missing"),
    },
    "domino": {
        "input_no_wave": ("NAND3_DOM_tt", "wave.txt", "missing"),
        "input_wave_line_cut": ("NAND3_DOM_slow", "wave.txt", "cut"),
        "input_no_setup": ("NAND3_DOM_slow", vectors.SETUP, "missing"),
        "input_setup_cut": ("NAND3_DOM_tt", vectors.SETUP, "cut"),
        "input_no_folder": ("NAND3_DOM_tt", None, "missing"),
    },
}


def cases(bench):
    return [f"{n}_{s}" for n in PLANTS[bench] for s in ("past", "inside")] + list(INPUTS[bench])


def plant_value(vdd, limit, side):
    """The planted voltage: DELTA past the limit (fails) or inside it (passes)."""
    frac, kind = limit
    sgn = 1 if (side == "inside") == (kind == "min") else -1
    return frac * vdd + sgn * DELTA * vdd


def sample_time(bench, setup, k, key):
    """The judge's own sample time `key` of cycle k ("mid:W": window W's middle)."""
    T, e = setup["period_ns"] * 1e-9, setup["edge_ps"] * 1e-12
    if bench == "tadl":
        st = vectors.sample_times(k, T, T * (1 - setup["duty_pct"] / 100.0), e)
    else:
        st = domino.sample_times(k, T, e)
    if key.startswith("mid:"):
        a, b = st[key[4:]]
        return (a + b) / 2
    return st[key]


def intact(bench, src, out):
    """DIR/intact/RUN: the files the judge reads, copied once."""
    b = BENCH[bench]
    for r in b["runs"]:
        d = os.path.join(out, "intact", r)
        if os.path.isdir(d):
            continue
        for f in b["files"]:
            if not os.path.isfile(os.path.join(src, r, f)):
                raise RuntimeError(f"{os.path.join(src, r, f)} missing: no intact run folder (run the "
                                   f"{'tadl' if bench == 'tadl' else 'domino'}_vectors check first)")
        os.makedirs(d + ".part", exist_ok=True)
        for f in b["files"]:
            shutil.copy(os.path.join(src, r, f), os.path.join(d + ".part", f))
        os.rename(d + ".part", d)


def copies(bench, out, case, planted=None):
    """DIR/CASE/ with a link to each intact run but `planted`, which gets
    copies of its files (its wave.txt left to the caller)."""
    d = pr.case_dir(out, case)
    for r in BENCH[bench]["runs"]:
        if r == planted:
            os.makedirs(os.path.join(d, r))
            for f in BENCH[bench]["files"]:
                if f != "wave.txt":
                    shutil.copy(os.path.join(out, "intact", r, f), os.path.join(d, r, f))
        else:
            os.symlink(os.path.join("..", "intact", r), os.path.join(d, r))
    return d


def judge(bench, d):
    b = BENCH[bench]
    return pr.judge(os.path.join(HERE, b["script"]), ["judge"] + [os.path.join(d, r) for r in b["runs"]])


def verdict(bench, text, run):
    """Problems with the judgement of all runs: `run` alone fails (None:
    all pass); empty if as expected."""
    b = BENCH[bench]
    blk, tail = pr.blocks(text)
    bad = []
    if sorted(blk) != sorted(b["runs"]):
        bad.append(f"reports of {' '.join(sorted(blk))}, not of {' '.join(b['runs'])}")
    for r in b["runs"]:
        res = pr.tagged(blk.get(r, []), "RESULT:")
        want = "FAIL" if r == run else "PASS"
        if len(res) != 1 or not res[0].startswith(f"RESULT: {want}"):
            bad.append(f"{r}: {res}, not RESULT: {want}")
        if r != run and any(x.startswith("   ! ") for x in blk.get(r, [])):
            bad.append(f"{r}: ! lines in a run that passes")
    n = len(b["runs"])
    count = f"== {b['what']}: {n - (run is not None)} passed, {int(run is not None)} failed "
    if not (tail and tail[0].startswith(count)):
        bad.append(f"closing count {tail[:1]}, not '{count.strip()}'")
    named = [x.split()[1].rstrip(":") for x in tail[1:] if x.startswith("   FAIL ")]
    if named != ([] if run is None else [run]):
        bad.append(f"closing lines name {named}, not {run or 'none'}")
    return bad


def run_plant(bench, src, out, case):
    name, side = case.rsplit("_", 1)
    run, k, sig, key, limit, want, terms = PLANTS[bench][name]
    intact(bench, src, out)
    base = os.path.join(out, "intact")
    rc, text = judge(bench, os.path.join(out, "intact"))
    bad = verdict(bench, text, None)
    if rc != 0 or bad:
        return [f"the intact copies do not pass (exit {rc}): {'; '.join(bad)}"], text
    setup = json.load(open(os.path.join(base, run, vectors.SETUP)))
    vdd, vec = setup["vdd"], setup["vectors"][k]
    if want is not None:
        if bench == "tadl":
            ref = vectors.read_reference(os.path.join(base, run, vectors.REFERENCE), len(setup["vectors"]))[k]
            got = ref[["v(h)", "v(hb)", "v(q)", "v(qb)"].index(sig)]
        else:
            got = str(int(vec.count("1") == len(vec)))
        if got != str(want):
            return [f"{run} cycle {k} (vec {vec}) gives {sig} {got}, the case wants {want}: not the cycle this case plants in"], ""
    t = sample_time(bench, setup, k, key)
    v = plant_value(vdd, limit, side)
    d = copies(bench, out, case, run)
    why = (f"{run} cycle {k} (vec {vec}) {sig} set to {v:.6f} V at {t * 1e9:.4f} ns ({key}): {DELTA:g} VDD {side} "
           f"the limit {limit[0]:g} VDD ({'at least' if limit[1] == 'min' else 'at most'})")
    print(f"-- {case}: {why}")
    bad = pr.plant_wave(os.path.join(base, run, "wave.txt"), os.path.join(d, run, "wave.txt"), why, sig, repr(t), repr(v))
    if bad:
        return bad, ""
    wpath = os.path.join(d, run, "wave.txt")
    got = read_waves(wpath)[sig].at(t)
    if not open(wpath).readline().startswith("# DELIBERATE TEST BUG") or abs(got - v) > 1e-9:
        return [f"{wpath}: not planted ({sig} reads {got:.6f} V at {t:.6g} s)"], ""
    rc, text = judge(bench, d)
    if side == "inside":
        return pr.exit_is(rc, 0) + verdict(bench, text, None), text
    bad = pr.exit_is(rc, 1) + verdict(bench, text, run)
    lines = pr.blocks(text)[0].get(run, [])
    res = pr.tagged(lines, "RESULT:")
    want_res = f"RESULT: FAIL ({'; '.join(f for f, _ in terms)})"
    if res != [want_res]:
        bad.append(f"{run}: {res}, not {want_res}")
    marks = [x for x in lines if x.startswith("   ! ")]
    pats = [rf"   ! cycle {k} vec {vec}: " + re.escape(m).replace(re.escape(V), V).replace(r"\{v\}", re.escape(f"{v:.3f}"))
            .replace(r"\{t\}", re.escape(f"{t * 1e9:.3f}")).replace(r"\{lo\}", re.escape(f"{0.1 * vdd:.3f}")) + "$"
            for _, m in terms]
    if len(marks) != len(pats) or not all(re.match(p, x) for p, x in zip(pats, marks)):
        bad.append(f"{run}: ! lines {marks}, not one per term on cycle {k} with the planted {v:.3f} V")
    return bad, text


def run_input(bench, src, out, case):
    run, name, fault = INPUTS[bench][case]
    intact(bench, src, out)
    d = copies(bench, out, case, run)
    rd = os.path.join(d, run)
    shutil.copy(os.path.join(out, "intact", run, "wave.txt"), os.path.join(rd, "wave.txt"))
    path = rd if name is None else os.path.join(rd, name)
    if name is None:
        shutil.rmtree(rd)
        why, expect = f"the folder {run} removed", rf"ERROR: no run folder {re.escape(rd)}$"
    elif fault == "missing":
        os.remove(path)
        why, expect = f"{run}/{name} removed", rf"ERROR: {re.escape(path)} missing$"
    elif name == "wave.txt":  # the copy of the intact wave.txt made above
        why, k, cut, lines = pr.cut_line(path, run, name, HEADER)
        ncol = len(lines[0].split())
        expect = rf"ERROR: {re.escape(path)}: line [0-9]+ is not {ncol} numbers: {re.escape(repr(cut[:80]))}$"
    elif fault == "cycle":
        lines = open(path).read().split("\n")
        k = len(json.load(open(os.path.join(rd, vectors.SETUP)))["vectors"]) // 2
        lines = [x for x in lines if x.split()[:2] != ["CYC", str(k)]]
        why = f"{run}/{name}: the line of cycle {k} removed"
        pr.write_planted(path, HEADER, why, lines)
        expect = rf"ERROR: {re.escape(path)}: no reference for cycle {k} \(1 of [0-9]+ cycles missing\)$"
    else:
        why = pr.cut_json(path, run, name, HEADER, indent=1)
        expect = rf"ERROR: {re.escape(path)} unreadable: "
    print(f"-- {case}: {why}")
    rc, text = judge(bench, d)
    bad = pr.exit_is(rc, 1) + verdict(bench, text, run)
    err = pr.tagged(pr.blocks(text)[0].get(run, []), "ERROR:")
    if len(err) != 1 or not re.match(expect, err[0]):
        bad.append(f"{run}: {err} does not match /{expect}/")
    return bad, text


def main():
    a = pr.arguments(__doc__, benches=sorted(BENCH))
    todo = pr.chosen("bench_planted", cases(a.bench), a.cases, f"{a.bench} case")
    if todo is None:
        return 2
    src = a.src or BENCH[a.bench]["src"]
    out = os.path.abspath(a.out)
    shutil.rmtree(os.path.join(out, "intact"), ignore_errors=True)
    return pr.run_cases(f"bench_planted {a.bench}", todo,
                        lambda c: (run_input if c in INPUTS[a.bench] else run_plant)(a.bench, src, out, c))


if __name__ == "__main__":
    sys.exit(main())
