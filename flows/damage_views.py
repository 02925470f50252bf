#!/usr/bin/env python3
"""Damaged copies of text views (the library files are never touched).

  damage_views.py lef_pin_move IN.lef OUT.lef MACRO PIN DX
      every RECT of MACRO's PIN shifted by DX um (off its Metal1 shape).
  damage_views.py lib_halve IN.lib OUT.lib CELL TABLE
      every value of the first TABLE (cell_rise, cell_fall ...) of CELL halved.
  damage_views.py cdl_swap_pins IN.cdl OUT.cdl CELL PIN1,PIN2
      PIN1 and PIN2 exchanged in the port list of CELL's .SUBCKT line (its
      instances keep their order): the nets meant for one input reach the
      other's gates.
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


def cdl_swap_pins(src, dst, cell, pins):
    p1, p2 = pins.split(",")
    out, n = [], 0
    for line in open(src):
        t = line.split()
        if len(t) > 2 and t[0].upper() == ".SUBCKT" and t[1] == cell and p1 in t[2:] and p2 in t[2:]:
            t = [p2 if x == p1 else p1 if x == p2 else x for x in t]
            line = " ".join(t) + "\n"
            n += 1
        out.append(line)
    if n != 1:
        sys.exit(f"damage: no .SUBCKT {cell} with ports {p1} and {p2} in {src}")
    open(dst, "w").write("".join(out))
    print(f"damage: {cell} ports {p1} and {p2} exchanged")


if __name__ == "__main__":
    if len(sys.argv) < 6:
        sys.exit(__doc__)
    mode, src, dst = sys.argv[1:4]
    if mode == "lef_pin_move" and len(sys.argv) == 7:
        lef_pin_move(src, dst, sys.argv[4], sys.argv[5], float(sys.argv[6]))
    elif mode == "lib_halve" and len(sys.argv) == 6:
        lib_halve(src, dst, sys.argv[4], sys.argv[5])
    elif mode == "cdl_swap_pins" and len(sys.argv) == 6:
        cdl_swap_pins(src, dst, sys.argv[4], sys.argv[5])
    else:
        sys.exit(__doc__)
