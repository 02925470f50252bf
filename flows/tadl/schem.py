#!/usr/bin/env python3
"""Write the stand-in schematic netlists and Verilog models for the TADL bench.

Until the real layouts exist the bench runs on these.  Output (never committed):
  build/tadl/schem/NAND{3,5,7,9}_PHS1.sp   PreH-Sing-1 gate, ports A1..An CLK H HB VDD VSS
  build/tadl/schem/SDL_N.sp                SDL N-latch, ports H HB Q QB VDD VSS
  build/tadl/schem/model.v                 Verilog models of the same behaviour

usage: flows/tadl/schem.py [--out DIR] [--n2 W] [--n1 W]
"""
import argparse
import os

L = "l=0.13u ng=1 m=1"
SIZES = dict(pre=0.5, p12=0.5, n1=0.15, n2=0.25, n3=1.0, tree=2.0, latch=0.5)


def gate_netlist(n, s):
    ins = " ".join(f"A{i}" for i in range(1, n + 1))
    lines = [f"* PreH-Sing-1 NAND{n} schematic stand-in (flows/tadl/schem.py)",
             f".subckt NAND{n}_PHS1 {ins} CLK H HB VDD VSS",
             f"XPH H CLK VDD VDD sg13_lv_pmos w={s['pre']}u {L}",
             f"XPHB HB CLK VDD VDD sg13_lv_pmos w={s['pre']}u {L}",
             f"XP2 H HB VDD VDD sg13_lv_pmos w={s['p12']}u {L}",
             f"XP1 HB H VDD VDD sg13_lv_pmos w={s['p12']}u {L}",
             f"XN2 H HB S VSS sg13_lv_nmos w={s['n2']}u {L}",
             f"XN1 HB H S VSS sg13_lv_nmos w={s['n1']}u {L}"]
    top = "HB"
    for i in range(1, n + 1):
        bot = "S" if i == n else f"T{i}"
        lines.append(f"XT{i} {top} A{i} {bot} VSS sg13_lv_nmos w={s['tree']}u {L}")
        top = bot
    lines += [f"XN3 S CLK VSS VSS sg13_lv_nmos w={s['n3']}u {L}", ".ends", ""]
    return "\n".join(lines)


def latch_netlist(s):
    w = s["latch"]
    # Q = NAND(HB, QB), QB = NAND(H, Q)
    return "\n".join([
        "* SDL_N latch schematic stand-in (flows/tadl/schem.py)",
        ".subckt SDL_N H HB Q QB VDD VSS",
        f"XPQ1 Q HB VDD VDD sg13_lv_pmos w={w}u {L}",
        f"XPQ2 Q QB VDD VDD sg13_lv_pmos w={w}u {L}",
        f"XNQ1 Q HB XQ VSS sg13_lv_nmos w={w}u {L}",
        f"XNQ2 XQ QB VSS VSS sg13_lv_nmos w={w}u {L}",
        f"XPB1 QB H VDD VDD sg13_lv_pmos w={w}u {L}",
        f"XPB2 QB Q VDD VDD sg13_lv_pmos w={w}u {L}",
        f"XNB1 QB H XB VSS sg13_lv_nmos w={w}u {L}",
        f"XNB2 XB Q VSS VSS sg13_lv_nmos w={w}u {L}",
        ".ends", ""])


def verilog(widths):
    out = ["// Stand-in Verilog models (flows/tadl/schem.py); the project's",
           "// build/branchsense.v replaces this file when it has these cells.",
           "`timescale 1ps/1ps"]
    for n in widths:
        a = [f"A{i}" for i in range(1, n + 1)]
        out += [f"module NAND{n}_PHS1 ({', '.join(a)}, CLK, H, HB);",
                f"  input {', '.join(a)}, CLK;",
                "  output H, HB;",
                "  reg H, HB, clk_q;",
                "  initial clk_q = 1'bx;",
                f"  always @(CLK or {' or '.join(a)}) begin",
                "    if (CLK == 1'b0) begin H = 1'b1; HB = 1'b1; end   // precharge",
                "    else if (CLK == 1'b1 && clk_q !== 1'b1) begin     // rising: evaluate",
                f"      H = &{{{', '.join(a)}}}; HB = ~H;",
                "    end                                               // held while CLK high",
                "    else if (CLK !== 1'b1) begin H = 1'bx; HB = 1'bx; end",
                "    clk_q = CLK;",
                "  end",
                "endmodule", ""]
    out += ["module SDL_N (H, HB, Q, QB);",
            "  input H, HB;",
            "  output Q, QB;",
            "  assign Q = ~(HB & QB);",
            "  assign QB = ~(H & Q);",
            "endmodule", ""]
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default="build/tadl/schem")
    ap.add_argument("--n1", type=float, default=SIZES["n1"])
    ap.add_argument("--n2", type=float, default=SIZES["n2"])
    ap.add_argument("--widths", default="3,5,7,9")
    a = ap.parse_args()
    s = dict(SIZES, n1=a.n1, n2=a.n2)
    widths = [int(x) for x in a.widths.split(",")]
    os.makedirs(a.out, exist_ok=True)
    for n in widths:
        with open(os.path.join(a.out, f"NAND{n}_PHS1.sp"), "w") as f:
            f.write(gate_netlist(n, s))
    with open(os.path.join(a.out, "SDL_N.sp"), "w") as f:
        f.write(latch_netlist(s))
    with open(os.path.join(a.out, "model.v"), "w") as f:
        f.write(verilog(widths))
    print(f"schem: wrote {len(widths)} gates, SDL_N.sp, model.v into {a.out}")


if __name__ == "__main__":
    main()
