#!/usr/bin/env python3
"""A number near a Liberty value, for the planted copies of the Verilog
models (make test: damage_verilog_numbers, verilog_vs_lib_inside).

  verilog_near.py LIBERTY CELL PIN RELATED TIMING_TYPE TABLE K [--point DOC]

Prints the value of TABLE (cell_rise, cell_fall, rise_constraint,
fall_constraint) of CELL's PIN timing group related to RELATED with that
TIMING_TYPE, at the point DOC (docs/verilog.md) states, moved by K half
units of its third significant digit (K = +1.2: just past the rounding
flows/verilog_vs_lib.py allows above; -0.8: just inside below). For a
value read between table points (the set-up at 0.08 ns lies between the
table's 0.01 and 1.2 ns), the number the models hold is itself up to one
half unit from the exact one, so a copy moved from the written number is
not just past (or just inside) the limit; this moves from the exact one.

The Liberty is read and interpolated by flows/verilog_vs_lib.py's own
reader (the copies probe its verdict, not its reader); the half unit is
this file's own statement of the rounding the documentation gives. Exit 2
with one line when the value cannot be found or is 0 (no significant
digit to move by). Standard library only.
"""
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import verilog_vs_lib as vvl  # noqa: E402


def half_unit(x):
    """Half a unit of the third significant digit of x."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(x))) - 2)


def value(lib, doc, cell, pin, related, ttype, table):
    slew, load = vvl.point_of(doc)
    _, cells = vvl.liberty(lib, slew, load)
    if cell not in cells:
        raise vvl.CannotRun(f"no cell {cell} in {lib}")
    c = cells[cell]
    if ttype in vvl.CONSTRAINTS:
        key = (pin, related, ttype, table)
        if key not in c["check"]:
            raise vvl.CannotRun(f"{cell}: no {ttype} {table} of {pin} related to {related}")
        return c["check"][key]
    got = c["delay"].get((related, pin), {}).get(table)
    if got is None or got[1] != ttype:
        raise vvl.CannotRun(f"{cell}: no {ttype} {table} of {pin} related to {related}")
    return got[0]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    for k in ("liberty", "cell", "pin", "related", "timing_type", "table"):
        ap.add_argument(k)
    ap.add_argument("k", type=float, help="half units to move by (signed)")
    ap.add_argument("--point", default=os.path.join(vvl.ROOT, "docs", "verilog.md"))
    a = ap.parse_args(argv)
    try:
        v = value(a.liberty, a.point, a.cell, a.pin, a.related, a.timing_type, a.table)
    except vvl.CannotRun as e:
        print(f"verilog_near: {e}", file=sys.stderr)
        return 2
    if v == 0:
        print(f"verilog_near: {a.cell} {a.pin} {a.table} is 0: no significant digit to move by", file=sys.stderr)
        return 2
    print(f"{v + a.k * half_unit(v):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
