#!/usr/bin/env python3
"""Apply one fault to a copy of a gen_pipeline.py netlist (the bad-input and
netlist-checker damage cases of `make test`).

Usage: damage_netlist.py KIND IN.v OUT.v      (KIND list: damage_netlist.py --list)

Each kind prints the phrase the one-line error must contain. Exits 1 if
the fault could not be applied (the netlist is not the one expected), so
a damage case never silently tests an intact netlist.
"""
import re
import sys


def first(pattern, text, what):
    m = re.search(pattern, text, re.M)
    if not m:
        sys.exit(f"damage_netlist: {what} not found; damage not applied")
    return m


def unknown_cell(t):
    m = first(r"^  INV_1 (\S+) ", t, "an INV_1 instance")
    return t[:m.start()] + f"  NAND2_1 {m.group(1)} " + t[m.end():], "unknown cell NAND2_1"


def missing_port(t):
    m = first(r"^  NAND3_PHS1 \S+ \(.*?(\.A2\([^)]*\), )", t, "a NAND3_PHS1 with A2")
    return t[:m.start(1)] + t[m.end(1):], "missing port: input pin A2"


def driven_twice(t):
    m = first(r"^  BUF_2 ob_yb0 \(.*?\.X\((yb\[0\])\)", t, "ob_yb0")
    return t[:m.start(1)] + "y[0]" + t[m.end(1):], "driven twice"


def no_clock(t):
    # the clock port removed from the header and its declaration: the
    # clocked gates' CLK net has no driver any more
    m = first(r"^module \w+ \((clk, )", t, "the clk port")
    t = t[:m.start(1)] + t[m.end(1):]
    m = first(r"^  input clk;\n", t, "input clk")
    return t[:m.start()] + t[m.end():], "no clock net"


def constant(t):
    m = first(r"^  NAND3_PHS1 s2_nand0 \(.*?\.A3\((tie1)\)", t, "s2_nand0 A3")
    return t[:m.start(1)] + "1'b1" + t[m.end(1):], "use a TIEHI or TIELO cell"


def assign(t):
    return t.replace("endmodule", "  assign w[0] = c[0];\nendmodule"), "'assign' is not supported"


def tie_clock(t):
    m = first(r"^  NAND3_PHS1 s1_nand0 \(.*?\.CLK\((clk)\)", t, "s1_nand0 CLK")
    return t[:m.start(1)] + "tie1" + t[m.end(1):], "no clock net: s1_nand0/CLK (NAND3_PHS1) is driven by tie_hi (TIEHI)"


def two_clocks(t):
    m = first(r"^module \w+ \((clk, )", t, "the clk port")
    t = t[:m.end(1)] + "clk2, " + t[m.end(1):]
    t = t.replace("  input clk;\n", "  input clk;\n  input clk2;\n", 1)
    m = first(r"^  INV_2 ck_inv \(\.A\((clk)\)", t, "ck_inv")
    return t[:m.start(1)] + "clk2" + t[m.end(1):], "clock pins on more than one port"


def undriven(t):
    m = first(r"^  BUF_1 ib_a0_0 \(\.A\((a\[0\])\)", t, "ib_a0_0")
    t = t[:m.start(1)] + "nodrv" + t[m.end(1):]
    return t.replace("  wire clkb;\n", "  wire clkb;\n  wire nodrv;\n", 1), "net nodrv has no driver"


def undriven_output(t):
    m = first(r"^  BUF_1 ob_w0 \(.*\);\n", t, "ob_w0")
    return t[:m.start()] + t[m.end():], "output port w[0] has no driver"


def physical(t):
    return t.replace("endmodule", "  TAP tap_0 ();\nendmodule"), "physical-only cell"


def unknown_pin(t):
    m = first(r"^  INV_1 \S+ \(\.A\([^)]*\), \.(Y)\(", t, "an INV_1 Y")
    return t[:m.start(1)] + "Z" + t[m.end(1):], "has no pin Z"


KINDS = {f.__name__: f for f in (unknown_cell, missing_port, driven_twice, no_clock, constant, assign,
                                 tie_clock, two_clocks, undriven, undriven_output, physical, unknown_pin)}


def main():
    if sys.argv[1:] == ["--list"]:
        print(" ".join(KINDS))
        return
    if len(sys.argv) != 4 or sys.argv[1] not in KINDS:
        sys.exit(f"usage: damage_netlist.py KIND IN.v OUT.v; KIND one of {' '.join(KINDS)}")
    kind, src, dst = sys.argv[1:]
    text = open(src).read()
    out, phrase = KINDS[kind](text)
    if out == text:
        sys.exit(f"damage_netlist: {kind}: damage not applied")
    open(dst, "w").write(out)
    print(phrase)


if __name__ == "__main__":
    main()
