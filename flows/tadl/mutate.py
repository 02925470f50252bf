#!/usr/bin/env python3
"""Write damaged copies of a TADL gate or SDL latch netlist, for proving the benches fail.

  mutate.py swap-n1n2 IN.sp OUT.sp [--cell NAME]
      exchange the sizes of the sense-amp pull-downs.  N1 = every NMOS whose gate
      is H and one of whose channel terminals is HB; N2 = every NMOS whose gate is
      HB and one of whose channel terminals is H.  Their sizes are exchanged:
      total widths (one device each: the w= values are swapped; several
      fingers or instances: each device's w is scaled by W2/W1 or W1/W2, m and
      ng kept) and channel lengths (the cells make N1 weaker by a longer l).
      In a balanced sense amplifier (PreH-Diff-1: N1 = N2) exchanging equal
      sizes would change nothing; there the two devices exchange places
      instead: N1 takes N2's gate (HB) and N2 takes N1's (H), so each is
      gated by its own drain and the cross-coupling is lost.
  mutate.py tree-to-h IN.sp OUT.sp [--cell NAME]
      move the logic tree to the other output: every NMOS whose gate is A1
      (or A1_N, for a differential tree) and one of whose channel terminals
      is HB gets that terminal on H instead.
  mutate.py cut-feedback IN.sp OUT.sp [--net Q]
      a latch netlist (one .subckt) in which every transistor gated by NET
      (default Q: the feedback input of the NAND/NOR that makes QB) has its
      gate on a node of its own, NET_cut, as a missing poly contact would
      leave it: floating, with a 0.1 fF stub to VSS and `.option rshunt=1e12`
      so the operating point exists.  It must fail flows/tadl/hold.py run.

Devices are found by their connections inside the gate's .subckt (the one
with ports A1 ... CLK H HB, or --cell), never by instance name, so the same
commands work on intent (schematic) netlists and on `branchsense prep` output
(Magic may write source and drain in either order).  Continuation lines (+)
are joined.  Other subckts in the file are copied unchanged.  Exit 1 if the
devices are not found.
"""
import argparse
import re
import sys

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si(v):
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", v.strip().lower())
    if not m:
        raise ValueError(f"cannot read value {v!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


class Dev:
    def __init__(self, idx, toks):
        self.idx = idx
        params = [t for t in toks if "=" in t]
        plain = [t for t in toks if "=" not in t]
        self.name, self.nodes, self.model = plain[0], plain[1:-1], plain[-1]
        self.params = params

    def is_nmos(self):
        return self.model.lower().endswith("nmos") and len(self.nodes) == 4

    def get(self, key):
        """A size parameter (w or l) in metres."""
        for p in self.params:
            k, _, v = p.partition("=")
            if k.lower() == key:
                return si(v)
        raise ValueError(f"{self.name}: no {key}=")

    def set(self, key, value):
        self.params = [f"{key}={value * 1e6:.6g}u" if p.split("=", 1)[0].lower() == key else p for p in self.params]

    def line(self):
        return " ".join([self.name] + self.nodes + [self.model] + self.params)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("kind", choices=["swap-n1n2", "tree-to-h", "cut-feedback"])
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("--cell")
    ap.add_argument("--net", default="Q", help="cut-feedback: the net whose gates are cut")
    a = ap.parse_args()
    lines = logical_lines(open(a.src).read())
    if a.kind == "cut-feedback":
        return cut_feedback(a, lines)

    # locate the gate subckt
    start = end = None
    for i, ln in enumerate(lines):
        t = ln.split()
        if t and t[0].lower() == ".subckt" and start is None:
            ports = [x for x in t[2:] if "=" not in x]
            if (a.cell and t[1] == a.cell) or (not a.cell and {"A1", "CLK", "H", "HB"} <= set(ports)):
                start, cell = i, t[1]
        elif t and t[0].lower() == ".ends" and start is not None and end is None:
            end = i
    if start is None or end is None:
        sys.exit(f"mutate: no gate .subckt {'named ' + a.cell if a.cell else 'with ports A1 CLK H HB'} in {a.src}")

    devs = []
    for i in range(start + 1, end):
        t = lines[i].split()
        if t and t[0][0].upper() == "X":
            d = Dev(i, t)
            if d.is_nmos():
                devs.append(d)

    def chan(d, net):
        return d.nodes[0] == net or d.nodes[2] == net

    if a.kind == "swap-n1n2":
        n1 = [d for d in devs if d.nodes[1] == "H" and chan(d, "HB")]
        n2 = [d for d in devs if d.nodes[1] == "HB" and chan(d, "H")]
        if not n1 or not n2:
            sys.exit(f"mutate: N1 ({len(n1)}) or N2 ({len(n2)}) not found in {cell}")
        w1, w2 = sum(d.get('w') for d in n1), sum(d.get('w') for d in n2)
        l1, l2 = n1[0].get('l'), n2[0].get('l')
        if abs(w1 - w2) <= 1e-3 * w1 and abs(l1 - l2) <= 1e-3 * l1:
            for d in n1:
                d.nodes[1] = "HB"
            for d in n2:
                d.nodes[1] = "H"
            for d in n1 + n2:
                lines[d.idx] = d.line()
            msg = (f"balanced (N1 = N2 = w {w1 * 1e6:.4g}u l {l1 * 1e6:.4g}u): N1 {','.join(d.name for d in n1)} "
                   f"now gated by HB, N2 {','.join(d.name for d in n2)} by H")
            write(a, lines, msg)
            return
        for d in n1:
            d.set('w', d.get('w') * w2 / w1)
            d.set('l', l2)
        for d in n2:
            d.set('w', d.get('w') * w1 / w2)
            d.set('l', l1)
        changed = n1 + n2
        msg = (f"N1 {','.join(d.name for d in n1)} w {w1 * 1e6:.4g}u l {l1 * 1e6:.4g}u -> w {w2 * 1e6:.4g}u l {l2 * 1e6:.4g}u; "
               f"N2 {','.join(d.name for d in n2)} w {w2 * 1e6:.4g}u l {l2 * 1e6:.4g}u -> w {w1 * 1e6:.4g}u l {l1 * 1e6:.4g}u")
    else:
        top = [d for d in devs if d.nodes[1] in ("A1", "A1_N") and chan(d, "HB")]
        if not top:
            sys.exit(f"mutate: no NMOS with gate A1 or A1_N on HB in {cell}")
        for d in top:
            d.nodes = ["H" if (k in (0, 2) and n == "HB") else n for k, n in enumerate(d.nodes)]
        changed = top
        msg = f"tree top {','.join(d.name for d in top)}: HB -> H"
    for d in changed:
        lines[d.idx] = d.line()
    write(a, lines, msg)


def cut_feedback(a, lines):
    hdr = [l.split() for l in lines if l.split()[:1] and l.split()[0].lower() == ".subckt"]
    if len(hdr) != 1:
        sys.exit(f"mutate: {a.src} must hold exactly one .subckt")
    ports = [x for x in hdr[0][2:] if "=" not in x]
    if a.net not in ports:
        sys.exit(f"mutate: {a.net} is not a port of {hdr[0][1]}")
    vss = "VSS" if "VSS" in ports else None
    cut = f"{a.net}_cut"
    out, n = [".option rshunt=1e12"], 0
    for l in lines:
        t = l.split()
        if t and t[0][0] in "Xx" and len(t) >= 6 and re.match(r"sg13_(lv|hv)_[np]mos$", t[5]) and t[2] == a.net:
            t[2] = cut          # X d g s b model ...
            l = " ".join(t)
            n += 1
        if t and t[0].lower() == ".ends":
            out += [f"* the gates of {n} transistors moved from {a.net} to {cut} (floating poly)",
                    f"Ccut {cut} {vss} 0.1f"]
        out.append(l)
    if n == 0:
        sys.exit(f"mutate: no transistor in {a.src} is gated by {a.net}")
    write(a, out, f"{n} gates moved from {a.net} to {cut}")


def write(a, lines, msg):
    with open(a.dst, "w") as f:
        f.write(f"* damaged copy of {a.src}: {a.kind}: {msg}\n")
        f.write("\n".join(lines) + "\n")
    print(f"mutate {a.kind}: {msg} -> {a.dst}")


if __name__ == "__main__":
    main()
