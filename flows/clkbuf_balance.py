#!/usr/bin/env python3
"""A clock buffer must rise and fall alike: at every point of its NLDM
tables, |rise - fall| <= LIMIT x max(rise, fall), for delay and transition.
Usage: clkbuf_balance.py LIB CELL [LIMIT=0.10]   (exit 1 if not balanced)"""
import re
import sys


def tables(text, cell):
    body = text[text.index(f"  cell ({cell}) {{"):]
    nxt = body.find("\n  cell (", 1)
    body = body if nxt < 0 else body[:nxt]
    out = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i = body.index(f"{kind} (delay_template)")
        v = body[body.index("values (", i) + 8: body.index(");", i)]
        out[kind] = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', v)]
    return out


def main(path, cell, limit):
    t = tables(open(path).read(), cell)
    worst = 0.0
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        for ra, rb in zip(t[a], t[b]):
            for x, y in zip(ra, rb):
                worst = max(worst, abs(x - y) / max(x, y))
    print(f"{cell} in {path}: worst rise/fall mismatch {worst * 100:.1f} % (limit {limit * 100:.0f} %)")
    return 0 if worst <= limit else 1


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) == 4 else 0.10))
