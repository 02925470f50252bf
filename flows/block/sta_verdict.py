#!/usr/bin/env python3
"""make block's STA verdict for one corner (flows/block/run.sh).

  sta_verdict.py LOG CORNER CLOCKED

LOG: flows/block/sta.tcl's output for CORNER; CLOCKED: the number of
clocked cells in the block (check_netlist.py). Prints the summary line

  sta CORNER   worst setup slack S ns, worst hold slack H ns: met

(VIOLATED naming the endpoints with a negative slack, the DRV violations
naming each limit's pins), then one line "bad: ..." for each failed term
(timing CORNER, DRV CORNER, STA CORNER). Exit 0 when met, 1 otherwise.
Failures: a missing log, an Error or Warning line, a machine line missing,
repeated or unparsed, a count that disagrees with the pins named, a
negative slack or a DRV violation, and a slack of "none" (no timed path)
in a block with clocked cells.
"""
import os
import re
import sys

D = r"-?\d+\.\d+"
LIMITS = ("max_slew", "max_capacitance", "min_capacitance", "max_fanout")


def verdict(path, c, clocked):
    """(summary line, [bad item...])"""
    head = f"{'sta ' + c:<12s}"
    err = lambda why: (f"{head} error: {why} (see {path})", [f"STA {c} (see {path})"])
    if not os.path.isfile(path):
        return err("no STA log")
    text = open(path).read()
    bad_ln = [ln for ln in text.splitlines() if re.match(r"(Error|Warning)", ln)]
    if bad_ln:
        return err(bad_ln[0].strip())

    def one(rx, what):
        m = re.findall(rf"^== sta {re.escape(c)}: {rx}$", text, re.M)
        if len(m) != 1:
            raise ValueError(f"{len(m)} '{what}' lines (want 1)")
        return m[0]

    try:
        su = one(rf"setup ({D}|none) {D}", "setup WNS TNS")
        ho = one(rf"hold ({D}|none) {D}", "hold WNS TNS")
        drv = [int(x) for x in one(r"drv (\d+) (\d+) (\d+)", "drv SLEW CAP FANOUT")]
        named = {}
        for k in ("setup", "hold") + LIMITS:
            n, pins = one(rf"violators {k} (\d+)((?: \S+)*)", f"violators {k}")
            pins = pins.split()
            if int(n) != len(pins):
                raise ValueError(f"violators {k}: count {n} but {len(pins)} pins named")
            named[k] = pins
    except ValueError as e:
        return err(str(e))
    if drv != [len(named["max_slew"]), len(set(named["max_capacitance"] + named["min_capacitance"])),
               len(named["max_fanout"])]:
        return err(f"drv counts {drv} disagree with the pins named")

    bad, why = [], []
    for kind, s in (("setup", su), ("hold", ho)):
        if s == "none":
            if clocked > 0:
                why.append(f"no {kind} path timed in a block with {clocked} clocked cells")
            continue
        neg = float(s) < 0
        if neg != bool(named[kind]):
            return err(f"worst {kind} slack {s} but {len(named[kind])} {kind} violators named")
        if neg:
            n = len(named[kind])
            why.append(f"{kind} at {', '.join(named[kind])}" + (" alone" if n == 1 else f" ({n} endpoints)"))
    line = f"{head} worst setup slack {su} ns, worst hold slack {ho} ns: "
    line += "met" if not why else "VIOLATED (" + "; ".join(why) + ")"
    if why:
        bad.append(f"timing {c}")
    nd = sum(drv)
    if nd:
        parts = [f"{k} at {', '.join(named[k])}" for k in LIMITS if named[k]]
        line += f", {nd} slew/cap/fanout violations ({'; '.join(parts)})"
        bad.append(f"DRV {c}")
    return line, bad


if __name__ == "__main__":
    if len(sys.argv) != 4 or not sys.argv[3].isdigit():
        sys.exit("usage: sta_verdict.py LOG CORNER CLOCKED (the number of clocked cells)")
    line, bad = verdict(sys.argv[1], sys.argv[2], int(sys.argv[3]))
    print(line)
    for b in bad:
        print(f"bad: {b}")
    sys.exit(1 if bad else 0)
