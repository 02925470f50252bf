#!/usr/bin/env python3
"""Planted cases of the row-cell judgement (flows/row_vectors.py --judge):
a copy of ONE intact run folder (as the row_vectors check left it in
build/row) with ONE sample of ONE output (or of the supply current) set
just past or just inside a limit, or with one of its files removed or
garbled, judged together with every other intact run folder; the verdict is
checked line by line: exactly one line not PASS, naming the planted cell,
corner and term (with the value the judge read), the others passing.  The
checks of flows/test.sh run it; the product's run folders are only read.

  row_planted.py [--src D] --out DIR CASE...     (CASE from the table below, or "all")

D (default build/row) holds the run folders of every row cell at tt and
slow; DIR/CASE/ gets the copy.  Each planted wave is made by
flows/tadl/plant_wave.py (its first line says it is a deliberate test bug);
a garbled file gets that line from here.  Sample times are the judge's own
(row_vectors.sample_times; the supply sweep's own points).  With the judge's
band L = row_vectors.RAIL x VDD (0.1 VDD) and DELTA = 1 % of L (0.001 VDD:
1.2 mV at tt, 1.08 mV at slow), an output the model holds
  high: VDD - L - DELTA fails, VDD - L + DELTA passes (inner side);
        VDD + L + DELTA fails, VDD + L - DELTA passes (outer side);
  low:  L + DELTA fails, L - DELTA passes; -L - DELTA fails, -L + DELTA passes;
TAP/FILL supply current (limit row_vectors.I_LIMIT = 1 nA, DELTA 0.01 nA),
at the middle point of the sweep (VDD/2): 1.01 nA fails, 0.99 nA passes,
and drawn the other way, -1.01 nA fails, -0.99 nA passes.  The wave's end
(the judge needs samples up to its last sample time): cut to the samples
before the last sample time fails, cut just after it passes.
Exit 1 if any case is not as expected, 2 on bad arguments.  Standard
library only (the machinery shared with the other planted-run drivers:
flows/planted_runs.py).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "tadl"))
import row_vectors as rv  # noqa: E402
import plant_wave  # noqa: E402
import planted_runs as pr  # noqa: E402
from waves import read_waves  # noqa: E402

ROOT = os.path.abspath(os.path.join(HERE, ".."))
DELTA = 0.01  # fraction of the limit
HEADER = "DELIBERATE TEST BUG (flows/row_planted.py)"

# name: (run folder, vector index, output, level the model gives, side of the band, past|inside)
OUTS = {}
for _s in ("past", "inside"):
    OUTS.update({
        f"high_inner_INV_1_tt_{_s}": ("INV_1_tt", 0, "Y", 1, "inner", _s),
        f"high_outer_CLKBUF_tt_{_s}": ("CLKBUF_tt", 1, "X", 1, "outer", _s),
        f"low_inner_BUF_2_slow_{_s}": ("BUF_2_slow", 0, "X", 0, "inner", _s),
        f"low_outer_INV_8_slow_{_s}": ("INV_8_slow", 1, "Y", 0, "outer", _s),
        f"high_inner_TIEHI_slow_{_s}": ("TIEHI_slow", 0, "Y", 1, "inner", _s),
        f"low_inner_TIELO_tt_{_s}": ("TIELO_tt", 0, "Y", 0, "inner", _s),
    })
# name: (run folder, sign of the planted current, past|inside)
SUPPLY = {}
for _s in ("past", "inside"):
    SUPPLY.update({
        f"supply_drawn_FILL2_tt_{_s}": ("FILL2_tt", 1, _s),
        f"supply_back_TAP_slow_{_s}": ("TAP_slow", -1, _s),
    })
# name: (run folder, file, fault)
INPUTS = {
    "input_no_wave_INV_2_tt": ("INV_2_tt", "wave.txt", "missing"),
    "input_wave_line_cut_BUF_4_slow": ("BUF_4_slow", "wave.txt", "cut"),
    "input_wave_end_BUF_1_tt_past": ("BUF_1_tt", "wave.txt", "end_past"),
    "input_wave_end_BUF_1_tt_inside": ("BUF_1_tt", "wave.txt", "end_inside"),
    "input_no_supply_FILL4_slow": ("FILL4_slow", "supply.txt", "missing"),
    "input_supply_point_dropped_FILL1_tt": ("FILL1_tt", "supply.txt", "last_row"),
    "input_no_model_INV_4_tt": ("INV_4_tt", rv.MODELFILE, "missing"),
    "input_no_runfile_TIEHI_tt": ("TIEHI_tt", rv.RUNFILE, "missing"),
}
CASES = sorted(OUTS) + sorted(SUPPLY) + sorted(INPUTS)


def copy_one(src, out, case, run):
    return pr.copy_run(src, run, pr.case_dir(out, case), rv.RUNFILE, "row_vectors")


def judge(src, run, rd):
    """row_vectors.py --judge on every run folder of src, the copy rd in run's place."""
    return pr.judge_all(os.path.join(HERE, "row_vectors.py"), "--judge", src, run, rd, "row_vectors")


def verdict(rc, text, n, run, status, pattern):
    """Problems with the judge's output (empty: as expected). status None: every folder passes."""
    cell, _, corner = run.rpartition("_")
    return pr.line_verdict(rc, text, n, lambda x: x.startswith("row_vectors: ") or re.match(r"\S+\s+\S+\s+PASS  ", x),
                           lambda p, f: f"row_vectors: {p} passed, {f} failed",
                           None if status is None else f"{cell:<8} {corner:<5} {status}  ", pattern)


def run_out(src, out, case):
    run, n, o, level, band, side = OUTS[case]
    rd = copy_one(src, out, case, run)
    s = rv.load_run(rd)
    vdd, vecs = s["vdd"], rv.vectors(len(s["ins"]))
    ref = rv.model_values(open(os.path.join(rd, rv.MODELFILE)).read(), len(s["outs"]))
    if ref[n][s["outs"].index(o)] != level:
        return [f"{run}: the model gives {o} = {ref[n][s['outs'].index(o)]} in vector {n}, not {level}"], ""
    t = rv.sample_times(len(vecs))[n]
    v = pr.band_value(vdd, rv.RAIL, level, side, band, DELTA)
    why = (f"{run} vector {vecs[n]} {o} (model {level}) set to {v:.6f} V at its sample {t * 1e9:.4f} ns: "
           f"{DELTA:g} x the {rv.RAIL:g} VDD band {side} its {band} side")
    print(f"-- {case}: {why}")
    bad = pr.plant_wave(os.path.join(src, run, "wave.txt"), os.path.join(rd, "wave.txt"), why, f"v({o.lower()})",
                        pr.num(t), pr.num(v))
    if bad:
        return bad, ""
    got = read_waves(os.path.join(rd, "wave.txt"))[f"v({o.lower()})"].at(t)
    if abs(got - v) > 1e-9:
        return [f"not planted ({o} reads {got:.6f} V at {t:.6g} s)"], ""
    rc, text, nd = judge(src, run, rd)
    if side == "inside":
        return verdict(rc, text, nd, run, None, "")[0], text
    bad, m = verdict(rc, text, nd, run, "FAIL", rf"vector {re.escape(str(vecs[n]))} {o} = (-?[0-9.]+) V, model {level}")
    return bad + pr.read_back(m, v, 0.0005 + 1e-9, "V", f"{v:.4f}"), text


def run_supply(src, out, case):
    run, sign, side = SUPPLY[case]
    rd = copy_one(src, out, case, run)
    w = read_waves(os.path.join(rd, "supply.txt"))["i(vvdd)"]
    k = len(w.t) // 2
    vs = w.t[k]                                         # the sweep's own middle point
    cur = sign * rv.I_LIMIT * (1 + DELTA if side == "past" else 1 - DELTA)
    why = (f"{run} supply current at VDD = {vs:g} V (sweep point {k}) set to {cur:.4g} A: "
           f"{DELTA:g} x the {rv.I_LIMIT:g} A limit {side} it")
    print(f"-- {case}: {why}")
    # the file holds i(vvdd), the current into the source: the cell draws -i(vvdd)
    bad = pr.plant_wave(os.path.join(src, run, "supply.txt"), os.path.join(rd, "supply.txt"), why, "i(vvdd)",
                        pr.num(vs), pr.num(-cur))
    if bad:
        return bad, ""
    rc, text, nd = judge(src, run, rd)
    if side == "inside":
        return verdict(rc, text, nd, run, None, "")[0], text
    bad, m = verdict(rc, text, nd, run, "FAIL", r"DC supply current (\S+) A at VDD = (\S+) V \(limit 1 nA\)")
    if m and (abs(float(m.group(1)) - cur) > 1e-12 or abs(float(m.group(2)) - vs) > 1e-3):
        bad.append(f"the judge read {m.group(1)} A at {m.group(2)} V, not the planted {cur:.4g} A at {vs:g} V")
    return bad, text


def run_input(src, out, case):
    run, name, fault = INPUTS[case]
    rd = copy_one(src, out, case, run)
    path = os.path.join(rd, name)
    lines = open(path).read().split("\n")
    status = "ERROR"
    if fault == "missing":
        os.remove(path)
        why, pattern = f"{run}/{name} removed", re.escape(f"{path} missing")
    elif fault == "cut":
        why, k, cut, lines = pr.cut_line(path, run, name, HEADER)
        # the cut line is line k + 2 of the copy (its first line the header)
        pattern = re.escape(f"{path}: line {k + 2} is not {len(lines[0].split())} numbers: {cut[:80]!r}")
    elif fault == "last_row":
        body = [x for x in lines if x.strip()]
        why = f"{run}/{name}: its last sweep point (VDD) dropped"
        pr.write_planted(path, HEADER, why, body[:-1] + [""])
        pattern = re.escape(f"{path}: {len(body) - 2} sweep points from 0 to ") + r"\S+" + re.escape(
            f" V, not {rv.SWEEP_STEPS + 1} from 0 to {rv.load_run(os.path.join(src, run))['vdd']:g} V")
    else:  # end_past / end_inside: the wave cut around the judge's last sample time
        s = rv.load_run(rd)
        tl = rv.sample_times(len(rv.vectors(len(s["ins"]))))[-1]
        names, rows = plant_wave.read(os.path.join(src, run, name))
        keep = [r for r in rows if r[0] < tl]
        if fault == "end_inside":
            keep.append(next(r for r in rows if r[0] >= tl))
        why = (f"{run}/{name}: cut after {keep[-1][0]:.9g} s, {'before' if fault == 'end_past' else 'at or after'} "
               f"the last sample time {tl:.9g} s")
        pr.write_rows(path, HEADER, why, names, keep)
        pattern = re.escape(f"{path}: ends at ") + r"\S+" + re.escape(f" s, before the last sample at {tl:.6g} s")
        if fault == "end_inside":
            status = None
    print(f"-- {case}: {why}")
    rc, text, nd = judge(src, run, rd)
    return verdict(rc, text, nd, run, status, pattern)[0], text


def main():
    run = {**{c: run_out for c in OUTS}, **{c: run_supply for c in SUPPLY}, **{c: run_input for c in INPUTS}}
    return pr.main("row_planted", __doc__, CASES, run, os.path.join(ROOT, "build", "row"),
                   pr.without(lambda x: " PASS  " in x))


if __name__ == "__main__":
    sys.exit(main())
