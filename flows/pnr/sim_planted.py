#!/usr/bin/env python3
"""Planted copies of the routed block's saved simulation logs against the
verdict of the gate-level simulation (make test: damage_sim_planted,
damage_sim_inputs).

  sim_planted.py limits|inputs --out DIR [--src DIR]

Each case copies the four logs flows/pnr/sim.sh keeps (tb.iverilog.log,
tb_x.iverilog.log, tb.log, tb_x.log) from SRC (default build/pnr/sim: this
run's intact simulation of the every-cell block, written by flows/pnr/run.sh)
to DIR/CASE, adds, changes or removes ONE line of ONE log (or removes or
cuts one log), and runs `flows/pnr/sim.sh --judge DIR/CASE`. A case marked
PASS must exit 0 with "SIM CHECKS PASS" as its last line; any other must
exit 1 with one "SIM CHECK FAIL:" line that holds the case's reason (and
not the other bench's or gate's name where the case is about one of two).
The case "intact" (the copy unchanged) must pass.

Every case folder holds DELIBERATE_TEST_BUG.txt saying what was changed; a
changed vvp log (tb.log, tb_x.log) also starts with a "DELIBERATE TEST BUG"
line (sim.sh reads only the lines it knows there). An iverilog log cannot
carry one: each of its lines is a warning line to the verdict.

Prints one line per case; exit 0 every case as expected, 1 one or more
not, 2 an input missing or a case that cannot be made.
"""
import argparse
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
LOGS = ("tb.iverilog.log", "tb_x.iverilog.log", "tb.log", "tb_x.log")
WARN = ROOT + "/build/branchsense.v:38: warning: Timing checks are not supported.\n"
TB_VIOL = ("TIMING VIOLATION tb.u_dut.g_NAND3_PHS1.violation at 1002.500 ns: "
           "$nochange(posedge CLK, negedge A1, 0, 0): A1 changed while CLK is high\n")
MISMATCH = ("MISMATCH vec 200 clk=0 d=3a e=c5: got 0000000000000000000000000000001 "
            "expected 0000000000000000000000000000000 (diff 0000000000000000000000000000001)\n")
PHS1 = "TIMING VIOLATION tb_x.u_dut.g_NAND3_PHS1."
DOM = "TIMING VIOLATION tb_x.u_dut.g_NAND3_DOM."
OUT_WIN = "TIMING VIOLATION line(s) outside the late-change window"

# name: (group, log, edit, expected reason or "PASS", a name the reason must not hold, what is changed)
# edits: ("add", LINE) at the end; ("before"/"after", PREFIX, LINE) around the one line
# starting with PREFIX; ("dup_before"/"dup_after", SRC, PREFIX) the one line starting
# with SRC copied there; ("drop", PREFIX) that one line removed; ("sub", OLD, NEW) in
# the one line holding OLD; ("last",) the last line removed; ("half",) the first half
# of the bytes kept; ("remove",) the log removed; ("none",) nothing changed.
CASES = {
    "intact": ("both", "tb.log", ("none",), "PASS", None, "nothing (the control)"),
    # 1. iverilog: 0 warning lines per bench; 1 is just past
    "iverilog_tb_1": ("limits", "tb.iverilog.log", ("add", WARN),
                      "iverilog printed 1 warning line(s) on tb.v", "tb_x", "one iverilog warning line for tb.v"),
    "iverilog_tb_x_1": ("limits", "tb_x.iverilog.log", ("add", WARN),
                        "iverilog printed 1 warning line(s) on tb_x.v", "on tb.v", "one iverilog warning line for tb_x.v"),
    # 2. tb.log: SIM PASS, no SIM FAIL, 0 MISMATCH, 0 TIMING VIOLATION, lag N >= 1
    "tb_violation_1": ("limits", "tb.log", ("before", "SIM PASS", TB_VIOL),
                       "1 TIMING VIOLATION line(s) in", None, "one timing-violation line on the legal stimulus"),
    "tb_mismatch_1": ("limits", "tb.log", ("before", "SIM PASS", MISMATCH),
                      "1 MISMATCH line(s) in", None, "one mismatch line"),
    "tb_sim_fail": ("limits", "tb.log", ("before", "SIM PASS", "SIM FAIL: 1 of 4000 vectors mismatched\n"),
                    "no SIM PASS line, or a SIM FAIL line", None, "one sim-fail line beside the pass line"),
    "tb_no_pass": ("limits", "tb.log", ("drop", "SIM PASS"),
                   "no SIM PASS line, or a SIM FAIL line", None, "the sim-pass line removed"),
    "tb_lag_0": ("limits", "tb.log", ("sub", "in 4000 of 4000 steps", "in 0 of 4000 steps"),
                 "no output lags its inputs: SIM DELAYS in 0 of 4000 steps", None,
                 "the lag count 4000 -> 0 steps (past: tb.v fails at 0)"),
    "tb_lag_1": ("limits", "tb.log", ("sub", "in 4000 of 4000 steps", "in 1 of 4000 steps"),
                 "PASS", None, "the lag count 4000 -> 1 step (inside: at least 1)"),
    # 3. tb_x.log: XTEST PASS, 0 XTEST FAIL, violations of both gates in the window, 0 outside
    "x_fail_1": ("limits", "tb_x.log", ("sub", "XTEST ok: late change: NAND3_DOM Y is X",
                                        "XTEST FAIL at 18.500 ns: late change: NAND3_DOM Y is X"),
                 "X cases: 1 XTEST FAIL line(s) in", None, "one x-test ok line turned into a fail line"),
    "x_no_pass": ("limits", "tb_x.log", ("drop", "XTEST PASS"),
                  "X cases: no XTEST PASS line", None, "the x-test pass line removed"),
    "x_before_late": ("limits", "tb_x.log", ("dup_before", PHS1, "XTEST MARK late-change"),
                      "1 " + OUT_WIN, None, "the NAND3_PHS1 violation line copied one line before the late-change mark"),
    "x_after_late": ("limits", "tb_x.log", ("dup_after", PHS1, "XTEST MARK late-change"),
                     "PASS", None, "the NAND3_PHS1 violation line copied one line after the late-change mark"),
    "x_before_recovery": ("limits", "tb_x.log", ("dup_before", PHS1, "XTEST MARK recovery"),
                          "PASS", None, "the NAND3_PHS1 violation line copied one line before the recovery mark"),
    "x_after_recovery": ("limits", "tb_x.log", ("dup_after", PHS1, "XTEST MARK recovery"),
                         "1 " + OUT_WIN, None, "the NAND3_PHS1 violation line copied one line after the recovery mark"),
    "x_no_phs1": ("limits", "tb_x.log", ("drop", PHS1),
                  "not flagged by g_NAND3_PHS1:", "g_NAND3_DOM", "the NAND3_PHS1 violation line removed"),
    "x_no_dom": ("limits", "tb_x.log", ("drop", DOM),
                 "not flagged by g_NAND3_DOM:", "g_NAND3_PHS1", "the NAND3_DOM violation line removed"),
    "x_no_recovery": ("limits", "tb_x.log", ("drop", "XTEST MARK recovery"),
                      "no late-change window", None, "the recovery mark removed"),
    # removed, cut and garbled logs
    "no_tb_iverilog": ("inputs", "tb.iverilog.log", ("remove",), "no {d}/tb.iverilog.log", None, "tb.iverilog.log removed"),
    "no_tb_x_iverilog": ("inputs", "tb_x.iverilog.log", ("remove",), "no {d}/tb_x.iverilog.log", None, "tb_x.iverilog.log removed"),
    "no_tb_log": ("inputs", "tb.log", ("remove",), "no {d}/tb.log", None, "tb.log removed"),
    "no_tb_x_log": ("inputs", "tb_x.log", ("remove",), "no {d}/tb_x.log", None, "tb_x.log removed"),
    "tb_cut_end": ("inputs", "tb.log", ("last",), "tb.log ends without vvp's $finish line of tb.v", None,
                   "tb.log's last line (vvp's finish line) removed"),
    "tb_x_cut_end": ("inputs", "tb_x.log", ("last",), "tb_x.log ends without vvp's $finish line of tb_x.v", None,
                     "tb_x.log's last line (vvp's finish line) removed"),
    "tb_cut_half": ("inputs", "tb.log", ("half",), "/tb.log", None, "tb.log cut to its first half"),
    "tb_x_cut_half": ("inputs", "tb_x.log", ("half",), "/tb_x.log", None, "tb_x.log cut to its first half"),
    "tb_garbled": ("inputs", "tb.log", ("sub", "in 4000 of 4000 steps", "in 4k of 4000 steps"),
                   "no 'SIM DELAYS: in N of M steps' line", None, "the lag count not a number"),
    "tb_x_garbled": ("inputs", "tb_x.log", ("sub", "XTEST MARK late-change", "XTEST MARK late-chan"),
                     "no late-change window", None, "the late-change mark garbled"),
}


def one(lines, prefix, name):
    hits = [i for i, ln in enumerate(lines) if ln.startswith(prefix)]
    if len(hits) != 1:
        sys.exit(f"sim_planted: case {name}: {len(hits)} lines start with '{prefix.strip()}' (need 1)")
    return hits[0]


def plant(lines, edit, name):
    """lines (each with its newline) after the edit."""
    k = edit[0]
    if k == "add":
        return lines + [edit[1]]
    if k in ("before", "after"):
        i = one(lines, edit[1], name) + (k == "after")
        return lines[:i] + [edit[2]] + lines[i:]
    if k in ("dup_before", "dup_after"):
        src = lines[one(lines, edit[1], name)]
        i = one(lines, edit[2], name) + (k == "dup_after")
        return lines[:i] + [src] + lines[i:]
    if k == "drop":
        i = one(lines, edit[1], name)
        return lines[:i] + lines[i + 1:]
    if k == "sub":
        hits = [i for i, ln in enumerate(lines) if edit[1] in ln]
        if len(hits) != 1:
            sys.exit(f"sim_planted: case {name}: {len(hits)} lines hold '{edit[1]}' (need 1)")
        lines = list(lines)
        lines[hits[0]] = lines[hits[0]].replace(edit[1], edit[2])
        return lines
    if k == "last":
        return lines[:-1]
    if k == "none":
        return lines
    sys.exit(f"sim_planted: case {name}: unknown edit {k}")


def make(src, d, name):
    group, log, edit, expect, avoid, what = CASES[name]
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    for f in LOGS:
        shutil.copyfile(os.path.join(src, f), os.path.join(d, f))
    note = f"DELIBERATE TEST BUG (flows/pnr/sim_planted.py, case {name}): {log}: {what}\n"
    for bad in ("TIMING VIOLATION", "SIM PASS", "XTEST"):
        if bad in note:
            sys.exit(f"sim_planted: case {name}: its note holds '{bad}'")
    with open(os.path.join(d, "DELIBERATE_TEST_BUG.txt"), "w") as fh:
        fh.write(note)
    path = os.path.join(d, log)
    if edit[0] == "none":
        return
    if edit[0] == "remove":
        os.remove(path)
        return
    if edit[0] == "half":
        with open(path, "rb") as fh:
            data = fh.read()
        with open(path, "wb") as fh:
            fh.write(data[:len(data) // 2])
        return
    with open(path) as fh:
        lines = fh.read().splitlines(keepends=True)
    new = plant(lines, edit, name)
    if log.endswith(".iverilog.log"):
        head = []
    else:
        head = [note]
    with open(path, "w") as fh:
        fh.write("".join(head + new))


def judge(d, name):
    """(ok, one-line result) of sim.sh --judge on the case folder."""
    group, log, edit, expect, avoid, what = CASES[name]
    r = subprocess.run([os.path.join(HERE, "sim.sh"), "--judge", d], capture_output=True, text=True)
    out = (r.stdout + r.stderr).rstrip("\n").split("\n")
    fails = [ln for ln in out if ln.startswith("SIM CHECK FAIL:")]
    if expect == "PASS":
        ok = r.returncode == 0 and not fails and out[-1] == "SIM CHECKS PASS"
        return ok, f"{'ok' if ok else 'MISS'}: passes (exit {r.returncode}{', ' + fails[0] if fails else ''})"
    want = expect.format(d=d)
    ok = r.returncode == 1 and len(fails) == 1 and want in fails[0] and not (avoid and avoid in fails[0])
    why = "" if ok else f" (expected exit 1 naming '{want}'" + (f", not '{avoid}'" if avoid else "") + ")"
    return ok, f"{'ok' if ok else 'MISS'}: exit {r.returncode}: {fails[0] if fails else out[-1]}{why}"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("group", choices=("limits", "inputs"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--src", default=os.path.join(ROOT, "build", "pnr", "sim"))
    a = ap.parse_args(argv)
    for f in LOGS:
        if not os.path.isfile(os.path.join(a.src, f)):
            print(f"sim_planted: no {os.path.join(a.src, f)} (the intact simulation did not run?)", file=sys.stderr)
            return 2
    bad = 0
    names = [n for n, c in CASES.items() if c[0] in (a.group, "both")]
    for name in names:
        d = os.path.abspath(os.path.join(a.out, name))
        make(a.src, d, name)
        ok, line = judge(d, name)
        bad += not ok
        print(f"{name:18s} {CASES[name][1]:18s} {CASES[name][5]}: {line}")
    print(f"{len(names) - bad} of {len(names)} cases as expected")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
