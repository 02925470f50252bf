#!/usr/bin/env python3
"""Damaged copies of text views (the library files are never touched).

  damage_views.py lef_pin_move IN.lef OUT.lef MACRO PIN DX
      every RECT of MACRO's PIN shifted by DX um (off its Metal1 shape).
  damage_views.py lib_halve IN.lib OUT.lib CELL TABLE
      every value of the first TABLE (cell_rise, cell_fall ...) of CELL halved.
"""
import re
import sys


def lef_pin_move(src, dst, macro, pin, dx):
    out, in_macro, in_pin, n = [], False, False, 0
    for line in open(src):
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        if in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        if in_pin and t[:1] == ["RECT"]:
            x0, y0, x1, y1 = (float(v) for v in t[1:5])
            line = line.replace(" ".join(t[1:5]), f"{x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g}")
            n += 1
        out.append(line)
    if not n:
        sys.exit(f"damage: no {macro}.{pin} rects")
    open(dst, "w").write("".join(out))
    print(f"damage: {macro}.{pin}: {n} rect(s) moved by {dx} um")


def lib_halve(src, dst, cell, table):
    text = open(src).read()
    start = text.index(f"  cell ({cell}) {{")
    t = text.index(f"{table} (", start)
    v0 = text.index("values (", t)
    v1 = text.index(");", v0)
    halved = re.sub(r"-?\d+\.?\d*(?:[eE]-?\d+)?", lambda m: f"{float(m.group()) / 2:.6g}", text[v0 + 8:v1])
    open(dst, "w").write(text[:v0 + 8] + halved + text[v1:])
    print(f"damage: {cell} {table} halved")


if __name__ == "__main__":
    if len(sys.argv) < 6:
        sys.exit(__doc__)
    mode, src, dst = sys.argv[1:4]
    if mode == "lef_pin_move" and len(sys.argv) == 7:
        lef_pin_move(src, dst, sys.argv[4], sys.argv[5], float(sys.argv[6]))
    elif mode == "lib_halve" and len(sys.argv) == 6:
        lib_halve(src, dst, sys.argv[4], sys.argv[5])
    else:
        sys.exit(__doc__)
