#!/usr/bin/env python3
"""Planted cases of the kit composition benches' judgement
(flows/report/kit.py --judge): a copy of ONE intact run folder (as the
kit_compositions check left it in build/report/kit/runs) with ONE sample of
ONE vector set just past or just inside a limit, or with one of its files
removed or garbled, judged together with every other intact run folder
(8 functions x 2 corners x 4 benches); the verdict is checked line by line:
exactly one line not PASS, naming the planted folder (function, corner,
bench) and term alone (with the value the judge read), the count
"63 passed, 1 failed".  The checks of flows/test.sh run it; the product's
run folders are only read.

  kit_planted.py [--src D] --out DIR CASE...     (CASE from the table below, or "all")

D (default build/report/kit/runs); DIR/CASE/ gets the copy.  A planted
sample inside a wave is set by flows/tadl/plant_wave.py (its first line says
it is a deliberate test bug); plant_wave.py sets samples strictly inside a
wave, so a copy with its last sample changed (the leakage sweep's end, a
transient's end) is written here in the same form.  Sample times are the
judge's own (kit.y_sample_time; the sweep's last point; the wave's end).
Limits (kit.py) and DELTA = 1 % of each:
  energy bench y, band Y_BAND x VDD = 0.1 VDD, DELTA 0.001 VDD: y the
      function holds high at 0.9 VDD - DELTA fails, + DELTA passes; at
      1.1 VDD + DELTA fails, - DELTA passes; held low at 0.1 VDD + DELTA
      fails, - DELTA passes; at -0.1 VDD - DELTA fails, + DELTA passes;
  leakage bench Q (held at VSS) and Q_N (at VDD), band Q_BAND x VDD =
      0.01 VDD, DELTA 0.0001 VDD: Q at 0.01 VDD + DELTA fails, - DELTA
      passes, at -0.01 VDD - DELTA fails, + DELTA passes; Q_N at 0.99 VDD
      - DELTA fails, + DELTA passes, at 1.01 VDD + DELTA fails, - DELTA
      passes; RESET_B at the sweep's end VDD -/+ 1.01 uV fails, -/+ 0.99 uV
      passes (SWEEP_TOL 1 uV);
  a transient's end: its last sample at tstop x (1 - 1.01 TSTOP_TOL) fails,
      at tstop x (1 - 0.99 TSTOP_TOL) passes (TSTOP_TOL 1e-6).
Exit 1 if any case is not as expected, 2 on bad arguments.  Standard
library only (the machinery shared with the other planted-run drivers:
flows/planted_runs.py).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "tadl"))
import kit  # noqa: E402
import plant_wave  # noqa: E402
import planted_runs as pr  # noqa: E402
from waves import read_waves  # noqa: E402

DELTA = 0.01  # fraction of each limit
HEADER = "DELIBERATE TEST BUG (flows/report/kit_planted.py)"

# name: (run folder, cycle, side of the band, past|inside)  (energy bench y)
YS = {}
# name: (run folder, term Q|Q_N|RESET_B, side, past|inside)  (leakage sweep's last point)
LEAKS = {}
# name: (run folder, past|inside)  (a transient's last sample time)
ENDS = {}
for _s in ("past", "inside"):
    YS.update({
        f"y_high_inner_NAND3_tt_{_s}": ("NAND3_tt_energy", 5, "inner", _s),
        f"y_high_outer_XOR9_slow_{_s}": ("XOR9_slow_energy", 9, "outer", _s),
        f"y_low_inner_XOR5_slow_{_s}": ("XOR5_slow_energy", 6, "inner", _s),
        f"y_low_outer_NAND7_tt_{_s}": ("NAND7_tt_energy", 11, "outer", _s),
    })
    LEAKS.update({
        f"q_inner_NAND5_tt_{_s}": ("NAND5_tt_leak", "Q", "inner", _s),
        f"q_outer_XOR3_slow_{_s}": ("XOR3_slow_leak", "Q", "outer", _s),
        f"qn_inner_NAND9_slow_{_s}": ("NAND9_slow_leak", "Q_N", "inner", _s),
        f"qn_outer_XOR7_tt_{_s}": ("XOR7_tt_leak", "Q_N", "outer", _s),
        f"resetb_below_XOR9_tt_{_s}": ("XOR9_tt_leak", "RESET_B", "below", _s),
        f"resetb_above_NAND3_slow_{_s}": ("NAND3_slow_leak", "RESET_B", "above", _s),
    })
    ENDS.update({
        f"tstop_NAND3_tt_clkq_{_s}": ("NAND3_tt_clkq", _s),
        f"tstop_XOR9_slow_logic_{_s}": ("XOR9_slow_logic", _s),
    })
# name: (run folder, file, fault)
INPUTS = {
    "input_no_wave_NAND3_slow_energy": ("NAND3_slow_energy", "wave.txt", "missing"),
    "input_wave_line_cut_XOR3_tt_logic": ("XOR3_tt_logic", "wave.txt", "cut"),
    "input_no_leak_NAND7_slow_leak": ("NAND7_slow_leak", "leak.txt", "missing"),
    "input_leak_line_cut_XOR5_tt_leak": ("XOR5_tt_leak", "leak.txt", "cut"),
    "input_no_runfile_NAND9_tt_clkq": ("NAND9_tt_clkq", kit.RUNFILE, "missing"),
    "input_runfile_cut_XOR7_slow_energy": ("XOR7_slow_energy", kit.RUNFILE, "cut"),
}
CASES = sorted(YS) + sorted(LEAKS) + sorted(ENDS) + sorted(INPUTS)


def copy_one(src, out, case, run):
    return pr.copy_run(src, run, pr.case_dir(out, case), kit.RUNFILE, "kit_compositions")


def judge(src, run, rd):
    """kit.py --judge on every run folder of src, the copy rd in run's place."""
    return pr.judge_all(os.path.join(HERE, "kit.py"), "--judge", src, run, rd, "kit_compositions")


def verdict(rc, text, n, status, pattern):
    """Problems with the judge's output (empty: as expected); status None: every folder passes."""
    return pr.line_verdict(rc, text, n, lambda x: x.startswith("kit.py: judged ") or x.startswith("PASS  "),
                           lambda p, f: f"kit.py: judged {n} run folder(s): {p} passed, {f} failed",
                           None if status is None else f"{status:<5} ", pattern)


def judged(src, run, rd, side, pattern, value, tol, unit, shown):
    """kit.py --judge on every run folder of src, the copy rd in run's place:
    side inside, every folder passing; past, one FAIL line, pattern, whose
    number (its first group) is within tol of the planted value (shown, in unit)."""
    rc, text, n = judge(src, run, rd)
    if side == "inside":
        return verdict(rc, text, n, None, "")[0], text
    bad, m = verdict(rc, text, n, "FAIL", pattern)
    return bad + pr.read_back(m, value, tol, unit, shown), text


def run_y(src, out, case):
    run, k, where, side = YS[case]
    rd = copy_one(src, out, case, run)
    info = kit.load_run(rd)
    vdd, func, vec = info["vdd"], info["func"], info["vecs"][k]
    level = kit.fvalue(func, vec)
    t = kit.y_sample_time(k)
    v = pr.band_value(vdd, kit.Y_BAND, level, side, where, DELTA)
    why = (f"{run} y in cycle {k} (vector {vec}, y = {level}) set to {v:.6f} V at its sample {t * 1e9:.4f} ns: "
           f"{DELTA:g} x the {kit.Y_BAND:g} VDD band {side} its {where} side")
    print(f"-- {case}: {why}")
    bad = pr.plant_wave(os.path.join(src, run, "wave.txt"), os.path.join(rd, "wave.txt"), why, "v(y)", pr.num(t), pr.num(v))
    if bad:
        return bad, ""
    if abs(read_waves(os.path.join(rd, "wave.txt"))["v(y)"].at(t) - v) > 1e-9:
        return ["not planted"], ""
    return judged(src, run, rd, side, re.escape(f"{rd}: y wrong in cycle {k} (vector {vec}): ") + r"(-?[0-9.]+)"
                  + re.escape(f" V at {t * 1e9:.4f} ns, not within 10 % of VDD of {vdd * level:g} V"),
                  v, 1e-6, "V", f"{v:.6f}")


def run_leak(src, out, case):
    run, term, where, side = LEAKS[case]
    rd = copy_one(src, out, case, run)
    vdd = kit.load_run(rd)["vdd"]
    names, rows = plant_wave.read(os.path.join(src, run, "leak.txt"))
    low = [x.lower() for x in names]
    if term == "RESET_B":
        off = kit.SWEEP_TOL * (1 + DELTA if side == "past" else 1 - DELTA)
        v, col = vdd + (off if where == "above" else -off), 0
        what = f"RESET_B (the sweep's last point) set to {v!r} V: VDD {'+' if where == 'above' else '-'} {off:.4g} V"
        pat = re.escape(f"{rd}: at the end of the sweep RESET_B = ") + r"(\S+)" + re.escape(
            f" V, not VDD = {vdd:g} V (within 1 uV)")
    else:
        level = 1 if term == "Q_N" else 0
        v, col = pr.band_value(vdd, kit.Q_BAND, level, side, where, DELTA), low.index("v(qn)" if term == "Q_N" else "v(q)")
        what = (f"{term} at the sweep's last point (RESET_B = VDD) set to {v:.7f} V: {DELTA:g} x the "
                f"{kit.Q_BAND:g} VDD band {side} its {where} side")
        pat = re.escape(f"{rd}: at the end of the sweep {term} = ") + r"(\S+)" + re.escape(
            f" V, not within 1 % of VDD of {vdd * level:g} V")
    if col == 0 and not rows[-2][0] < v:
        return [f"the planted sweep end {v} is not after the point before it"], ""
    rows[-1][col] = v
    why = f"{run}/leak.txt: {what}"
    print(f"-- {case}: {why}")
    pr.write_rows(os.path.join(rd, "leak.txt"), HEADER, why, names, rows)
    return judged(src, run, rd, side, pat, v, 1e-12, "V", repr(v))


def run_end(src, out, case):
    run, side = ENDS[case]
    rd = copy_one(src, out, case, run)
    tstop = kit.load_run(rd)["tstop"]
    t = tstop * (1 - kit.TSTOP_TOL * (1 + DELTA if side == "past" else 1 - DELTA))
    names, rows = plant_wave.read(os.path.join(src, run, "wave.txt"))
    keep = [r for r in rows if r[0] < t]
    last = list(rows[-1])
    last[0] = t
    why = (f"{run}/wave.txt: the samples after {t!r} s dropped and the last one ({rows[-1][0]!r} s) moved to it: "
           f"tstop x (1 - {1 + DELTA if side == 'past' else 1 - DELTA:g} x {kit.TSTOP_TOL:g})")
    print(f"-- {case}: {why} ({len(rows) - len(keep) - 1} sample(s) dropped)")
    pr.write_rows(os.path.join(rd, "wave.txt"), HEADER, why, names, keep + [last])
    return judged(src, run, rd, side, re.escape(f"{rd}: transient stopped at ") + r"(\S+)"
                  + re.escape(f" s, before tstop {tstop!r} s"), t, 1e-21, "s", repr(t))


def run_input(src, out, case):
    run, name, fault = INPUTS[case]
    rd = copy_one(src, out, case, run)
    path = os.path.join(rd, name)
    if fault == "missing":
        os.remove(path)
        why, pat = f"{run}/{name} removed", re.escape(f"{path} missing")
    elif name == kit.RUNFILE:
        why = pr.cut_json(path, run, name, HEADER)
        pat = re.escape(f"{path} unreadable: ") + ".*"
    else:
        why, k, cut, lines = pr.cut_line(path, run, name, HEADER)
        pat = (re.escape(f"{path}: line {k + 2}")  # the copy's line (its first line the header)
               + re.escape(f" is not {len(lines[0].split())} numbers: {cut[:80]!r}"))
    print(f"-- {case}: {why}")
    rc, text, n = judge(src, run, rd)
    return verdict(rc, text, n, "ERROR", pat)[0], text


def main():
    run = {**{c: run_y for c in YS}, **{c: run_leak for c in LEAKS}, **{c: run_end for c in ENDS},
           **{c: run_input for c in INPUTS}}
    return pr.main("kit_planted", __doc__, CASES, run, os.path.join(kit.WORK, "runs"),
                   pr.without(lambda x: x.startswith("PASS  ")))


if __name__ == "__main__":
    sys.exit(main())
