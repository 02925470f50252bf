#!/usr/bin/env python3
"""Generate the structural gate-level netlist of the P&R test block.

Usage: gen_block.py OUT.v [--seed N]

The function is the one of tests/cases/block/block_rtl.v; the structure
(chain lengths, drive strengths) is drawn from a fixed-seed RNG so the
output is reproducible. Only branchsense cells are used:
  INV_1/2/4/8 (A->Y), BUF_1/2/4/8 and CLKBUF (A->X), TIEHI/TIELO (Y);
  a clocked section on pclk/pa[47:0]: NAND3..9_PHS1 (H/HB block outputs
  through BUF_1, and into an SDL_N latch whose Q/QB are block outputs), NAND3..9_DOM (Y a block
  output), each on a slice of pa of its own, and an SDL_P latch on the
  inverted buffered H/HB of NAND9_PHS1 (precharged-low inputs, as a P-section latch
  sees them); XOR3..9_PHD1, XOR3..9_DCVS and NAND3..9_DCVS on xa (the
  complement rails from INV_1), each into an SDL_N (H/HB out through
  BUF_1 too). TAP and FILL
  are placed by the flow. Every library cell is used.
"""
import random
import sys

INVS = ["INV_1", "INV_2", "INV_4", "INV_8"]
BUFS = ["BUF_1", "BUF_2", "BUF_4", "BUF_8"]


class Net:
    def __init__(self):
        self.insts = []   # (cell, name, {pin: net})
        self.wires = []
        self.n = 0

    def wire(self, hint):
        self.n += 1
        w = f"n{self.n}_{hint}"
        self.wires.append(w)
        return w

    def cell(self, cell, name, **pins):
        self.insts.append((cell, name, pins))


def chain(nl, rng, src, dst, invert, length, tag):
    """A chain of `length` INV/BUF stages from src to dst with parity `invert`."""
    stages = [rng.choice(INVS + BUFS) for _ in range(length - 1)]
    par = sum(s.startswith("INV") for s in stages) % 2
    last = rng.choice(INVS) if par != invert else rng.choice(BUFS)
    stages.append(last)
    cur = src
    for k, s in enumerate(stages):
        out = dst if k == len(stages) - 1 else nl.wire(f"{tag}_{k}")
        opin = "Y" if s.startswith("INV") else "X"
        nl.cell(s, f"{tag}_s{k}", A=cur, **{opin: out})
        cur = out


def build(seed):
    rng = random.Random(seed)
    nl = Net()
    # Clock fan-out tree: clk -> 1 -> 4 -> 16 CLKBUF, leaves drive ck[15:0].
    root = nl.wire("ck_root")
    nl.cell("CLKBUF", "ck_l0", A="clk", X=root)
    for a in range(4):
        mid = nl.wire(f"ck_l1_{a}")
        nl.cell("CLKBUF", f"ck_l1_{a}", A=root, X=mid)
        for b in range(4):
            nl.cell("CLKBUF", f"ck_l2_{a}_{b}", A=mid, X=f"ck[{4*a+b}]")
    # Buffer trees from d[i]: BUF_8 root -> 3 BUF_2 -> inverter/buffer chains.
    for i in range(8):
        r = nl.wire(f"d{i}_root")
        nl.cell("BUF_8", f"d{i}_root", A=f"d[{i}]", X=r)
        for b in range(3):
            br = nl.wire(f"d{i}_b{b}")
            nl.cell("BUF_2", f"d{i}_br{b}", A=r, X=br)
            invert = {0: 0, 1: 1, 2: i % 2}[b]
            chain(nl, rng, br, f"q[{3*i+b}]", invert, rng.randint(6, 12), f"d{i}_c{b}")
    # Inverter chains from e[i], odd parity.
    for i in range(8):
        chain(nl, rng, f"e[{i}]", f"r[{i}]", 1, rng.choice([5, 6, 7]), f"e{i}_c")
    # Clocked section: pclk through a CLKBUF, every TADL / comparison gate
    # on the low bits of pa, each followed by its latch.
    pck = nl.wire("pck")
    nl.cell("CLKBUF", "pck_buf", A="pclk", X=pck)
    # Every gate has inputs of its own (a slice of pa).
    k, bit = 0, 0
    for fam in ("PHS1", "DOM"):
        for n in (3, 5, 7, 9):
            cell = f"NAND{n}_{fam}"
            pins = {f"A{i + 1}": f"pa[{bit + i}]" for i in range(n)}
            bit += n
            if fam == "DOM":
                nl.cell(cell, f"g_{cell}", CLK=pck, Y=f"py[{(n - 3) // 2}]", **pins)
                continue
            # H and HB are block outputs too, each through a BUF_1 (a
            # dynamic node straight on a port overran the 1.2 ns max
            # transition at slow with the port's wire and load).
            h, hb = nl.wire(f"ph{k}"), nl.wire(f"phb{k}")
            nl.cell(cell, f"g_{cell}", CLK=pck, H=h, HB=hb, **pins)
            nl.cell("BUF_1", f"ob_ph{k}", A=h, X=f"ph[{k}]")
            nl.cell("BUF_1", f"ob_phb{k}", A=hb, X=f"phb[{k}]")
            nl.cell("SDL_N", f"l_{cell}", H=h, HB=hb, Q=f"pq[{k}]", QB=f"pqb[{k}]")
            if cell == "NAND9_PHS1":
                # From the buffered outputs: a third load on H itself would
                # pass its max_capacitance at slow (the Liberty's load
                # range: with more, a late input arrival evaluates wrong).
                lo, lob = nl.wire("sdlp_l"), nl.wire("sdlp_lb")
                nl.cell("INV_1", "sdlp_inv_l", A=f"phb[{k}]", Y=lo)
                nl.cell("INV_1", "sdlp_inv_lb", A=f"ph[{k}]", Y=lob)
                nl.cell("SDL_P", "l_sdlp", L=lo, LB=lob, Q="pp", QB="ppb")
            k += 1
    # The dual-rail gates (PreH-Diff-1 XOR, DCVS XOR and NAND) on xa, each
    # on a slice of its own; the complement rail of each input comes from an
    # INV_1, and H/HB go out and into an SDL_N.
    bit, k = 0, 0
    for cell_fmt in ("XOR{}_PHD1", "XOR{}_DCVS", "NAND{}_DCVS"):
        for n in (3, 5, 7, 9):
            cell = cell_fmt.format(n)
            pins = {}
            for i in range(n):
                pins[f"A{i + 1}"] = f"xa[{bit + i}]"
                an = nl.wire(f"xan{bit + i}")
                nl.cell("INV_1", f"xinv{bit + i}", A=f"xa[{bit + i}]", Y=an)
                pins[f"A{i + 1}_N"] = an
            bit += n
            h, hb = nl.wire(f"xh{k}"), nl.wire(f"xhb{k}")
            nl.cell(cell, f"g_{cell}", CLK=pck, H=h, HB=hb, **pins)
            nl.cell("BUF_1", f"ob_xh{k}", A=h, X=f"xh[{k}]")
            nl.cell("BUF_1", f"ob_xhb{k}", A=hb, X=f"xhb[{k}]")
            nl.cell("SDL_N", f"l_{cell}", H=h, HB=hb, Q=f"xq[{k}]", QB=f"xqb[{k}]")
            k += 1
    # Tie cells: straight to pins, and into logic.
    nl.cell("TIEHI", "tie_hi", Y="t_hi")
    nl.cell("TIELO", "tie_lo", Y="t_lo")
    h = nl.wire("tiehi_src")
    nl.cell("TIEHI", "tie_hi_src", Y=h)
    chain(nl, rng, h, "t_hin", 1, 3, "tiehi_c")
    lo = nl.wire("tielo_src")
    nl.cell("TIELO", "tie_lo_src", Y=lo)
    chain(nl, rng, lo, "t_lob", 0, 2, "tielo_c")
    return nl


def write(nl, path):
    with open(path, "w") as f:
        f.write("// generated by flows/pnr/gen_block.py; do not edit\n")
        f.write("module block (clk, d, e, ck, q, r, t_hi, t_lo, t_hin, t_lob, pclk, pa, pq, pqb, py, pp, ppb, ph, phb, xa, xh, xhb, xq, xqb);\n")
        f.write("  input clk;\n  input [7:0] d;\n  input [7:0] e;\n")
        f.write("  input pclk;\n  input [47:0] pa;\n  output [3:0] pq;\n  output [3:0] pqb;\n")
        f.write("  output [3:0] py;\n  output pp;\n  output ppb;\n  output [3:0] ph;\n  output [3:0] phb;\n")
        f.write("  input [71:0] xa;\n  output [11:0] xh;\n  output [11:0] xhb;\n  output [11:0] xq;\n  output [11:0] xqb;\n")
        f.write("  output [15:0] ck;\n  output [23:0] q;\n  output [7:0] r;\n")
        f.write("  output t_hi;\n  output t_lo;\n  output t_hin;\n  output t_lob;\n")
        for w in nl.wires:
            f.write(f"  wire {w};\n")
        for cell, name, pins in nl.insts:
            conns = ", ".join(f".{p}({n})" for p, n in pins.items())
            f.write(f"  {cell} {name} ({conns});\n")
        f.write("endmodule\n")


def main():
    args = sys.argv[1:]
    seed = 20240601
    if "--seed" in args:
        k = args.index("--seed")
        seed = int(args[k + 1])
        del args[k:k + 2]
    if len(args) != 1:
        sys.exit("usage: gen_block.py OUT.v [--seed N]")
    nl = build(seed)
    write(nl, args[0])
    counts = {}
    for c, _, _ in nl.insts:
        counts[c] = counts.get(c, 0) + 1
    print(f"gen_block: {len(nl.insts)} instances, {len(nl.wires)} wires -> {args[0]}")
    print("  " + " ".join(f"{c}:{n}" for c, n in sorted(counts.items())))


if __name__ == "__main__":
    main()
