#!/usr/bin/env python3
"""A clock buffer must rise and fall alike: at every point of its NLDM
tables, |rise - fall| <= LIMIT x max(rise, fall), for delay and transition.
Usage: clkbuf_balance.py LIB CELL [LIMIT=0.10]
  Each point past the limit is named on a line of its own (the pair of
  tables, row, column, both values).
  exit 1 if not balanced; 2 if the file, the cell or a table is missing, a
  value is not a finite number or the tables differ in shape"""
import math
import re
import sys

LIMIT = 0.10  # the clock buffer's rise/fall balance, a fraction of the larger


def tables(text, cell):
    if f"  cell ({cell}) {{" not in text:
        raise ValueError(f"no cell {cell}")
    body = text[text.index(f"  cell ({cell}) {{"):]
    nxt = body.find("\n  cell (", 1)
    body = body if nxt < 0 else body[:nxt]
    out = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if f"{kind} (delay_template)" not in body:
            raise ValueError(f"{cell}: no {kind} table")
        i = body.index(f"{kind} (delay_template)")
        v = body[body.index("values (", i) + 8: body.index(");", i)]
        out[kind] = [[finite(x, cell, kind) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', v)]
    shapes = {k: [len(r) for r in t] for k, t in out.items()}
    if len(set(map(tuple, shapes.values()))) != 1 or not shapes["cell_rise"]:
        raise ValueError(f"{cell}: tables of unequal or no shape {shapes}")
    return out


def finite(x, cell, kind):
    v = float(x)  # a token that is not a number raises
    if not math.isfinite(v):
        raise ValueError(f"{cell} {kind}: {x.strip()} is not a finite number")
    return v


def mismatch(x, y):
    return abs(x - y) / max(x, y)


PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))


def past(t, limit):
    """[(mismatch, rise table, fall table, row, column, rise, fall)] of every
    point whose mismatch is above limit, in table order."""
    return [(mismatch(x, y), a, b, i, j, x, y) for a, b in PAIRS
            for i, (ra, rb) in enumerate(zip(t[a], t[b])) for j, (x, y) in enumerate(zip(ra, rb))
            if mismatch(x, y) > limit]


def worst_mismatch(t):
    """(largest |rise - fall| / max(rise, fall), its rise table, row,
    column) over the delay and the transition tables of t; the first of
    equals (the delay tables before the transition tables); (0.0, None,
    None, None) if none is above 0."""
    worst = (0.0, None, None, None)
    for a, b in PAIRS:
        for i, (ra, rb) in enumerate(zip(t[a], t[b])):
            for j, (x, y) in enumerate(zip(ra, rb)):
                m = mismatch(x, y)
                if m > worst[0]:
                    worst = (m, a, i, j)
    return worst


def main(path, cell, limit):
    try:
        t = tables(open(path).read(), cell)
    except (OSError, ValueError) as e:
        print(f"clkbuf_balance: {e}")
        return 2
    for m, a, b, i, j, x, y in past(t, limit):
        print(f"{cell} {a}/{b} row {i} column {j}: {x:.6g} / {y:.6g}, mismatch {m * 100:.2f} % FAIL")
    worst = worst_mismatch(t)[0]
    print(f"{cell} in {path}: worst rise/fall mismatch {worst * 100:.1f} % (limit {limit * 100:.0f} %)")
    return 0 if worst <= limit else 1


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) == 4 else LIMIT))
