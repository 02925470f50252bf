#!/usr/bin/env python3
"""Planted cases of the SDL hold judgement (flows/tadl/hold.py judge): copies
of two intact run folders (SDL_N and SDL_P, as `hold.py run` left them) with
ONE sample of ONE output in ONE store of ONE cell set just past or just
inside the hold limit, or with one input of one folder removed or garbled;
both folders judged together, and the verdict checked: which cell, which
store, which output, which term (end margin or VDD/2 crossing; or which
input off its precharge level at the operating point), the other cell
passing. The checks of flows/test.sh run it; the product's own run
folders are only read.

  hold_planted.py [--src D] --out DIR CASE...     (CASE from the table below, or "all")

D (default build/tadl/hold) holds SDL_N_slow and SDL_P_slow; DIR/CASE/ gets
the copies. Each planted wave is made by flows/tadl/plant_wave.py (its first
line says it is a deliberate test bug). Sample times are the judge's own
(hold.hold_windows): a margin case sets the output's value at its store's
end-of-hold sample, a crossing case at the middle of its hold window (the
end value left intact). With the judge's limit L = hold.LIMIT x VDD (0.4
VDD) and DELTA = 1 % of VDD (10.8 mV at slow, 1.08 V):
  margin, output holding high: VDD/2 + L - DELTA (0.9 VDD - DELTA) fails,
      VDD/2 + L + DELTA passes;
  margin, output holding low:  VDD/2 - L + DELTA (0.1 VDD + DELTA) fails,
      VDD/2 - L - DELTA passes;
  crossing, output holding high: VDD/2 - DELTA fails, VDD/2 + DELTA passes;
  crossing, output holding low:  VDD/2 + DELTA fails, VDD/2 - DELTA passes.
An operating-point case sets one latch input's first sample (t = 0, which
plant_wave.py does not set: it plants strictly inside a wave; this copy is
written here in its form, with its header) hold.PRE_TOL x VDD (0.05 VDD)
+ DELTA off its precharge level (fails) or - DELTA (passes).
A failing case must give exactly one FAIL line in the per-run reports, in
the planted cell's, naming its store, output and term (or its input), with
the planted margin, extreme or value to 0.1 mV, the other cell's RESULT:
PASS and the closing count 1 of 2 naming the planted run alone; a passing
case exit 0 and 2 of 2.
An input case must give the planted folder's ERROR naming the file and the
fault, the other folder passing. Exit 1 if any case is not as expected, 2
on bad arguments. Standard library only (the machinery shared with the
other planted-run drivers: flows/planted_runs.py).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
import hold  # noqa: E402
import plant_wave  # noqa: E402
import planted_runs as pr  # noqa: E402
from waves import read_waves  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
RUNS = ("SDL_N_slow", "SDL_P_slow")
DELTA = 0.01  # fraction of VDD
HEADER = "DELIBERATE TEST BUG (flows/tadl/hold_planted.py)"

# name: (run, store, output, term, side); term "margin" = the end-of-hold
# value, "cross" = a sample mid-hold; side "past" fails, "inside" passes.
# Stores 1..4 hold Q = 1, 0, 1, 0 (Q high in 1 and 3, QB high in 2 and 4).
PLANTS = {}
for _side in ("past", "inside"):
    PLANTS.update({
        f"margin_high_N_Q_{_side}": ("SDL_N_slow", 1, "Q", "margin", _side),
        f"margin_high_P_QB_{_side}": ("SDL_P_slow", 2, "QB", "margin", _side),
        f"margin_low_N_QB_{_side}": ("SDL_N_slow", 3, "QB", "margin", _side),
        f"margin_low_P_Q_{_side}": ("SDL_P_slow", 4, "Q", "margin", _side),
        f"cross_high_P_Q_{_side}": ("SDL_P_slow", 3, "Q", "cross", _side),
        f"cross_low_N_QB_{_side}": ("SDL_N_slow", 1, "QB", "cross", _side),
    })
# name: (run, input, side): that latch input's first sample (the operating
# point, t = 0) moved from its precharge level by PRE_TOL x VDD +/- DELTA.
# plant_wave.py sets samples strictly inside a wave, so this copy is made
# here, in the same form.
OPS = {}
for _side in ("past", "inside"):
    OPS.update({
        f"op_N_H_{_side}": ("SDL_N_slow", "H", _side),
        f"op_P_LB_{_side}": ("SDL_P_slow", "LB", _side),
    })
# name: (run, file, fault)
INPUTS = {
    "input_no_wave": ("SDL_N_slow", "wave.txt", "missing"),
    "input_wave_line_cut": ("SDL_P_slow", "wave.txt", "cut"),
    "input_no_runfile": ("SDL_P_slow", hold.RUNFILE, "missing"),
    "input_runfile_cut": ("SDL_N_slow", hold.RUNFILE, "cut"),
}
CASES = sorted(PLANTS) + sorted(OPS) + sorted(INPUTS)


def plant_value(vdd, want_high, term, side):
    """The planted voltage: just past (fails) or just inside (passes)."""
    half, lim, d = vdd / 2, hold.LIMIT * vdd, DELTA * vdd
    sgn = 1 if side == "inside" else -1          # inside: away from the limit
    if term == "margin":
        return half + lim + sgn * d if want_high else half - lim - sgn * d
    return half + sgn * d if want_high else half - sgn * d


def copies(src, out, case):
    d = pr.case_dir(out, case)
    for r in RUNS:
        pr.copy_run(src, r, d, hold.RUNFILE, "sdl_hold")
    return d


def blocks(text):
    """{run: its report lines} and the closing lines (from hold.py's closing "RESULT: ")."""
    return pr.blocks(text, ends="RESULT: ")


def block_fails(text):
    """The "FAIL ..." lines of the per-run reports (not the closing lines)."""
    return [x for lines in blocks(text)[0].values() for x in lines if x.startswith("   FAIL ")]


def one_fails(text, run):
    """Problems with a verdict that must fail `run` alone (empty: as expected)."""
    b, tail = blocks(text)
    bad = []
    if sorted(b) != sorted(RUNS):
        bad.append(f"reports of {' '.join(sorted(b))}, not of {' '.join(RUNS)}")
    for r in RUNS:
        res = pr.tagged(b.get(r, []), "RESULT:")
        want = "FAIL" if r == run else "PASS"
        if len(res) != 1 or not res[0].startswith(f"RESULT: {want}"):
            bad.append(f"{r}: not RESULT: {want}")
    if not (tail and tail[0].startswith("RESULT: FAIL: 1 of 2 ")):
        bad.append("closing count is not FAIL: 1 of 2")
    named = [x for x in tail[1:] if x.startswith("   FAIL ")]
    if len(named) != 1 or not named[0].startswith(f"   FAIL {run}: "):
        bad.append(f"closing lines name {named}, not {run} alone")
    return bad


def judged(d, run, side):
    """hold.py judge on the case folder D: (problems, its output, the FAIL
    lines of the per-run reports); side inside: both cells must pass (FAIL
    lines None), past: `run` must fail alone (the FAIL lines the caller's to read)."""
    rc, text = pr.judge(os.path.join(HERE, "hold.py"), ["judge"] + [os.path.join(d, r) for r in RUNS])
    if side == "inside":
        bad = [] if rc == 0 and "FAIL" not in text and "RESULT: PASS: 2 of 2 " in text else [f"not a pass (exit {rc})"]
        return bad, text, None
    return pr.exit_is(rc, 1) + one_fails(text, run), text, block_fails(text)


def run_plant(src, out, case):
    run, store, output, term, side = PLANTS[case]
    d = copies(src, out, case)
    rd = os.path.join(d, run)
    vdd = hold.load_run(rd)["vdd"]
    win = [w for w in hold.hold_windows(rd) if w[0] == store]
    if len(win) != 1:
        return [f"{run} has no store {store}"], ""
    _, value, ta, tb = win[0]
    want_high = (value == 1) == (output == "Q")
    t = tb if term == "margin" else (ta + tb) / 2
    v = plant_value(vdd, want_high, term, side)
    why = (f"{run} store {store} (Q={value}) {output} (holding {'high' if want_high else 'low'}) set to {v:.6f} V "
           f"at {t * 1e9:.4f} ns, {'the end-of-hold sample' if term == 'margin' else 'mid-hold'}: "
           f"{DELTA:g} VDD {side} the {'end margin limit' if term == 'margin' else 'VDD/2 crossing'}")
    bad = pr.plant_wave(os.path.join(src, run, "wave.txt"), os.path.join(rd, "wave.txt"), why, f"v({output.lower()})",
                        repr(t), repr(v))
    print(f"-- {case}: {why}")
    if bad:
        return bad, ""
    wpath = os.path.join(rd, "wave.txt")
    got = read_waves(wpath)[f"v({output.lower()})"].at(t)
    if not open(wpath).readline().startswith(f"# DELIBERATE TEST BUG") or abs(got - v) > 1e-9:
        return [f"{wpath}: not planted ({output} reads {got:.6f} V at {t:.6g} s)"], ""
    bad, text, fails = judged(d, run, side)
    if fails is None:
        return bad, text
    half = vdd / 2
    if term == "margin":
        pat = rf"   FAIL store {store} \(Q={value}, hold [^)]*\) {output}: end margin (-?[0-9.]+) V below the limit"
        expect = (v - half) if want_high else (half - v)
    else:
        pat = (rf"   FAIL store {store} \(Q={value}, hold [^)]*\) {output}: crossed VDD/2 = {half:.4f} V "
               rf"\({'lowest' if want_high else 'highest'} (-?[0-9.]+) V at")
        expect = v
    m = re.match(pat, fails[0]) if len(fails) == 1 else None
    if not m:
        bad.append(f"FAIL lines {fails}: not exactly one naming store {store} {output} {term}")
    bad += pr.read_back(m, expect, 1e-4, "V", f"{expect:.4f}")
    row = [x for x in blocks(text)[0].get(run, []) if x.split()[:1] == [f"Q={value}"]]
    status = "LOW" if term == "margin" else "LOST"
    if len(row) != 1 or not row[0].endswith(status):
        bad.append(f"the Q={value} row is not {status}: {row}")
    return bad, text


def run_op(src, out, case):
    run, name, side = OPS[case]
    d = copies(src, out, case)
    rd = os.path.join(d, run)
    saved = hold.load_run(rd)
    vdd, kind = saved["vdd"], saved["kind"]
    pre = vdd if kind == "n" else 0.0
    off = (hold.PRE_TOL + (DELTA if side == "past" else -DELTA)) * vdd
    v = pre - off if kind == "n" else pre + off       # towards the other rail
    why = (f"{run} input {name} at the operating point (t = 0, the first sample) set to {v:.6f} V: "
           f"{hold.PRE_TOL:g} VDD {'+' if side == 'past' else '-'} {DELTA:g} VDD from its precharge level {pre:g} V")
    print(f"-- {case}: {why}")
    names, rows = plant_wave.read(os.path.join(src, run, "wave.txt"))
    low = [x.lower() for x in names]
    rows[0][low.index(f"v({name.lower()})")] = v
    wpath = os.path.join(rd, "wave.txt")
    pr.write_rows(wpath, HEADER, why, names, rows)
    if read_waves(wpath)[f"v({name.lower()})"].at(0.0) != float(f"{v:.12e}"):
        return [f"{wpath}: not planted"], ""
    bad, text, fails = judged(d, run, side)
    if fails is None:
        return bad, text
    m = re.match(rf"   FAIL operating point: {name} at (-?[0-9.]+) V, not within", fails[0]) if len(fails) == 1 else None
    if not m:
        bad.append(f"FAIL lines {fails}: not exactly one naming the operating point of {name}")
    bad += pr.read_back(m, v, 1e-4, "V", f"{v:.4f}")
    res = pr.tagged(blocks(text)[0].get(run, []), "RESULT:")
    if res != ["RESULT: FAIL (inputs not at the precharge level at the operating point)"]:
        bad.append(f"{run}: {res}, not the operating point alone")
    return bad, text


def run_input(src, out, case):
    run, name, fault = INPUTS[case]
    d = copies(src, out, case)
    path = os.path.join(d, run, name)
    if fault == "missing":
        os.remove(path)
        why, expect = f"{run}/{name} removed", rf"ERROR: {re.escape(path)} missing"
    elif name == "wave.txt":
        why, _, cut, _ = pr.cut_line(path, run, name, HEADER)
        expect = rf"ERROR: {re.escape(path)}: line [0-9]+ is not 5 numbers: {re.escape(repr(cut[:80]))}"
    else:
        why = pr.cut_json(path, run, name, HEADER, indent=1)
        expect = rf"ERROR: {re.escape(path)} unreadable: "
    print(f"-- {case}: {why}")
    bad, text, _ = judged(d, run, "past")
    err = pr.tagged(blocks(text)[0].get(run, []), "ERROR:")
    if len(err) != 1 or not re.match(expect, err[0]):
        bad.append(f"{run}: {err} does not match /{expect}/")
    return bad, text


def main():
    run = {**{c: run_plant for c in PLANTS}, **{c: run_op for c in OPS}, **{c: run_input for c in INPUTS}}
    return pr.main("hold_planted", __doc__, CASES, run, os.path.join(ROOT, "build", "tadl", "hold"))


if __name__ == "__main__":
    sys.exit(main())
