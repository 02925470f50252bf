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
library only.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "tadl"))
import row_vectors as rv  # noqa: E402
import plant_wave  # noqa: E402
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


def out_value(vdd, level, band, side):
    """The planted output voltage: DELTA x the band past (fails) or inside (passes) it."""
    lim, d = rv.RAIL * vdd, DELTA * rv.RAIL * vdd
    toward = -1 if side == "past" else 1            # inside: towards the rail
    edge = (vdd - lim if band == "inner" else vdd + lim) if level else (lim if band == "inner" else -lim)
    rail = vdd if level else 0.0
    return edge + toward * d * (1 if rail > edge else -1)


def num(x):
    """x as plant_wave.py's command line takes it (a plain decimal: argparse reads "-1e-09" as an option)."""
    return f"{x:.18f}"


def rundirs(src):
    ds = sorted(x for x in os.listdir(src) if os.path.isdir(os.path.join(src, x)))
    if not ds:
        raise RuntimeError(f"{src}: no run folders (run the row_vectors check first)")
    return ds


def copy_one(src, out, case, run):
    d = os.path.join(out, case)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    if not os.path.isfile(os.path.join(src, run, rv.RUNFILE)):
        raise RuntimeError(f"{os.path.join(src, run)}: no intact run folder (no {rv.RUNFILE}; run the row_vectors check first)")
    shutil.copytree(os.path.join(src, run), os.path.join(d, run))
    return os.path.join(d, run)


def judge(src, run, rd):
    """row_vectors.py --judge on every run folder of src, the copy rd in run's place."""
    dirs = [rd if x == run else os.path.join(src, x) for x in rundirs(src)]
    p = subprocess.run([sys.executable, os.path.join(HERE, "row_vectors.py"), "--judge"] + dirs,
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr, len(dirs)


def verdict(rc, text, n, run, status, pattern):
    """Problems with the judge's output (empty: as expected). status None: every folder passes."""
    lines = text.splitlines()
    other = [x for x in lines if not x.startswith("row_vectors: ") and not re.match(r"\S+\s+\S+\s+PASS  ", x)]
    if status is None:
        ok = rc == 0 and not other and lines[-1:] == [f"row_vectors: {n} passed, 0 failed"]
        return ([] if ok else [f"not a pass of all {n} (exit {rc})"]), None
    bad = [] if rc == 1 else [f"exit {rc}, not 1"]
    if lines[-1:] != [f"row_vectors: {n - 1} passed, 1 failed"]:
        bad.append(f"closing count {lines[-1:]}, not {n - 1} passed, 1 failed")
    cell, _, corner = run.rpartition("_")
    head = f"{cell:<8} {corner:<5} {status}  "
    m = re.fullmatch(re.escape(head) + pattern, other[0]) if len(other) == 1 else None
    if not m:
        bad.append(f"lines not PASS {other}: not exactly one /{head}{pattern}/")
    return bad, m


def run_out(src, out, case):
    run, n, o, level, band, side = OUTS[case]
    rd = copy_one(src, out, case, run)
    s = rv.load_run(rd)
    vdd, vecs = s["vdd"], rv.vectors(len(s["ins"]))
    ref = rv.model_values(open(os.path.join(rd, rv.MODELFILE)).read(), len(s["outs"]))
    if ref[n][s["outs"].index(o)] != level:
        return [f"{run}: the model gives {o} = {ref[n][s['outs'].index(o)]} in vector {n}, not {level}"], ""
    t = rv.sample_times(len(vecs))[n]
    v = out_value(vdd, level, band, side)
    why = (f"{run} vector {vecs[n]} {o} (model {level}) set to {v:.6f} V at its sample {t * 1e9:.4f} ns: "
           f"{DELTA:g} x the {rv.RAIL:g} VDD band {side} its {band} side")
    print(f"-- {case}: {why}")
    p = subprocess.run([sys.executable, os.path.join(HERE, "tadl", "plant_wave.py"), os.path.join(src, run, "wave.txt"),
                        os.path.join(rd, "wave.txt"), "--why", why, "--set", f"v({o.lower()})", num(t), num(v)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        return [f"plant_wave failed: {p.stderr.strip()}"], ""
    got = read_waves(os.path.join(rd, "wave.txt"))[f"v({o.lower()})"].at(t)
    if abs(got - v) > 1e-9:
        return [f"not planted ({o} reads {got:.6f} V at {t:.6g} s)"], ""
    rc, text, nd = judge(src, run, rd)
    if side == "inside":
        return verdict(rc, text, nd, run, None, "")[0], text
    bad, m = verdict(rc, text, nd, run, "FAIL", rf"vector {re.escape(str(vecs[n]))} {o} = (-?[0-9.]+) V, model {level}")
    if m and abs(float(m.group(1)) - v) > 0.0005 + 1e-9:
        bad.append(f"the judge read {m.group(1)} V, not the planted {v:.4f} V")
    return bad, text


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
    p = subprocess.run([sys.executable, os.path.join(HERE, "tadl", "plant_wave.py"), os.path.join(src, run, "supply.txt"),
                        os.path.join(rd, "supply.txt"), "--why", why, "--set", "i(vvdd)", num(vs), num(-cur)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        return [f"plant_wave failed: {p.stderr.strip()}"], ""
    rc, text, nd = judge(src, run, rd)
    if side == "inside":
        return verdict(rc, text, nd, run, None, "")[0], text
    bad, m = verdict(rc, text, nd, run, "FAIL", r"DC supply current (\S+) A at VDD = (\S+) V \(limit 1 nA\)")
    if m and (abs(float(m.group(1)) - cur) > 1e-12 or abs(float(m.group(2)) - vs) > 1e-3):
        bad.append(f"the judge read {m.group(1)} A at {m.group(2)} V, not the planted {cur:.4g} A at {vs:g} V")
    return bad, text


def rewrite(path, why, lines):
    with open(path, "w") as f:
        f.write(f"# {HEADER}: {why}\n" + "\n".join(lines))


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
        k = len(lines) // 2
        cut = lines[k][:len(lines[k]) // 2]
        why = f"{run}/{name}: line {k + 1} of the intact file cut to its first {len(cut)} characters"
        lines[k] = cut
        rewrite(path, why, lines)
        # the cut line is line k + 2 of the copy (its first line the header)
        pattern = re.escape(f"{path}: line {k + 2} is not {len(lines[0].split())} numbers: {cut[:80]!r}")
    elif fault == "last_row":
        body = [x for x in lines if x.strip()]
        why = f"{run}/{name}: its last sweep point (VDD) dropped"
        rewrite(path, why, body[:-1] + [""])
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
        rewrite(path, why, [" ".join(names)] + [" ".join(f"{x:.12e}" for x in r) for r in keep] + [""])
        pattern = re.escape(f"{path}: ends at ") + r"\S+" + re.escape(f" s, before the last sample at {tl:.6g} s")
        if fault == "end_inside":
            status = None
    print(f"-- {case}: {why}")
    rc, text, nd = judge(src, run, rd)
    return verdict(rc, text, nd, run, status, pattern)[0], text


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--src", default=os.path.join(ROOT, "build", "row"))
    ap.add_argument("--out", required=True)
    ap.add_argument("cases", nargs="+")
    a = ap.parse_args()
    cases = CASES if a.cases == ["all"] else a.cases
    unknown = [c for c in cases if c not in CASES]
    if unknown:
        print(f"row_planted: unknown case {unknown[0]} (cases: {' '.join(CASES)})", file=sys.stderr)
        return 2
    nbad = 0
    for c in cases:
        try:
            bad, text = (run_out if c in OUTS else run_supply if c in SUPPLY else run_input)(a.src, a.out, c)
        except Exception as ex:  # a case that cannot run fails
            bad, text = [f"{type(ex).__name__}: {ex}"], ""
        print("\n".join(x for x in text.splitlines() if " PASS  " not in x))
        print(f"CASE {c}: {'as expected' if not bad else 'NOT as expected: ' + '; '.join(bad)}\n")
        nbad += bool(bad)
    print(f"row_planted: {len(cases) - nbad} of {len(cases)} cases as expected")
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main())
