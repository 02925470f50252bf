#!/usr/bin/env python3
"""Convert a flat structural Verilog netlist (OpenROAD write_verilog
-include_pwr_gnd) into a CDL netlist for the kit LVS.

Usage: v2cdl.py IN.v CELLS.cdl TOP OUT.cdl [--flatten] [--drop CELL,...] [--liberty LIB]

By default the output .INCLUDEs CELLS.cdl and instantiates its subcircuits
with the pin order of their .SUBCKT lines. With --flatten each instance is
replaced by its cell's devices from CELLS.cdl, verbatim but for the names:
devices become M<inst>/<dev>, cell pins become the instance's nets and
internal nets <inst>/<net>. (Why: the block LVS, Magic + netgen, compares
one flat layout netlist; our cells are tapless, so compared cell by cell each
layout cell would carry its NWell and substrate as two extra pins.) The top subcircuit's pins are the
module's ports (buses expanded to NAME[i]). Any construct this converter does not know
(assign, constants, a cell or pin missing from CELLS.cdl, an unconnected cell
pin) stops it with exit 1, so nothing is silently dropped. With --liberty,
an unconnected cell *output* (by the Liberty's pin direction) becomes a net
of its own, <inst>/<pin>, as it is in the layout; an unconnected input still
stops it.
"""
import os
import re
import sys

ID = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def cdl_subckts(path):
    """{cell: pins} and {cell: [device lines as token lists]}."""
    subs, bodies, cur = {}, {}, None
    with open(path) as f:
        for l in f:
            t = l.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].upper() == ".SUBCKT":
                cur = t[1]
                subs[cur], bodies[cur] = t[2:], []
            elif t[0].upper() == ".ENDS":
                cur = None
            elif t[0].startswith("+"):
                sys.exit(f"v2cdl: continuation lines in {path} are not supported")
            elif cur is not None:
                if t[0][0].upper() != "M":
                    sys.exit(f"v2cdl: {cur}: only M devices can be flattened, got {t[0]}")
                bodies[cur].append(t)
    return subs, bodies


def clean(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name


def parse_verilog(text, top):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        sys.exit(f"v2cdl: module {top} not found")
    body = m.group(1)
    stmts = [s.strip() for s in body.split(";")]
    ports, order, insts = {}, [], []
    header = stmts[0]  # "(a, b, ...)"
    order = [clean(p) for p in re.sub(r"[()]", " ", header).replace(",", " ").split()]
    for s in stmts[1:]:
        if not s:
            continue
        mm = re.match(r"^(input|output|inout)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", s, re.S)
        if mm:
            names = [clean(n) for n in mm.group(5).split(",")]
            for n in names:
                if mm.group(2):
                    hi, lo = int(mm.group(3)), int(mm.group(4))
                    step = -1 if hi >= lo else 1
                    ports[n] = [f"{n}[{i}]" for i in range(hi, lo + step, step)]
                else:
                    ports[n] = [n]
            continue
        if re.match(r"^wire\b", s):
            continue
        if re.match(r"^(assign|reg|always|initial|supply[01])\b", s):
            sys.exit(f"v2cdl: unsupported statement: {s[:60]}")
        mm = re.match(rf"^({ID})\s+({ID})\s*\((.*)\)\s*$", s, re.S)
        if not mm:
            sys.exit(f"v2cdl: cannot parse statement: {s[:80]}")
        cell, inst, conns = mm.group(1), clean(mm.group(2)), mm.group(3)
        pins = {}
        for cm in re.finditer(rf"\.({ID})\s*\(\s*([^()]*?)\s*\)", conns):
            net = clean(cm.group(2))
            if not net:
                continue
            if re.match(r"^\d*'[bhd]", net) or "{" in net:
                sys.exit(f"v2cdl: {inst}: constant or concatenation on pin {cm.group(1)}: {net}")
            pins[clean(cm.group(1))] = net
        insts.append((cell, inst, pins))
    for p in order:
        if p not in ports:
            sys.exit(f"v2cdl: port {p} has no direction declaration")
    return order, ports, insts


def main():
    args = sys.argv[1:]
    drop = set()
    flatten = "--flatten" in args
    if flatten:
        args.remove("--flatten")
    outputs = {}
    if "--liberty" in args:
        k = args.index("--liberty")
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        from check_netlist import read_liberty, Bad
        try:
            lib = read_liberty(args[k + 1])
        except Bad as e:
            sys.exit(f"v2cdl: {e}")
        outputs = {c: {p for p, d in v["pins"].items() if d == "output"} for c, v in lib.items()}
        del args[k:k + 2]
    if "--drop" in args:
        k = args.index("--drop")
        drop = set(args[k + 1].split(","))
        del args[k:k + 2]
    if len(args) != 4:
        sys.exit("usage: v2cdl.py IN.v CELLS.cdl TOP OUT.cdl [--flatten] [--drop CELL,...] [--liberty LIB]")
    vin, cells_cdl, top, out = args
    subs, bodies = cdl_subckts(cells_cdl)
    order, ports, insts = parse_verilog(open(vin).read(), top)
    pins = [b for p in order for b in ports[p]]
    lines = [f"* {top}: generated by flows/block/v2cdl.py from {os.path.basename(vin)}"
             + (f", cells flattened from {os.path.basename(cells_cdl)}" if flatten else ""),
             "" if flatten else f".INCLUDE {os.path.abspath(cells_cdl)}", "",
             f".SUBCKT {top} " + " ".join(pins)]
    ndev = 0
    n, dropped = 0, 0
    for cell, inst, conn in insts:
        if cell in drop:
            dropped += 1
            continue
        if cell not in subs:
            sys.exit(f"v2cdl: {inst}: cell {cell} not in {cells_cdl}")
        extra = set(conn) - set(subs[cell])
        if extra:
            sys.exit(f"v2cdl: {inst}: pins {sorted(extra)} not on {cell}")
        for p in subs[cell]:
            if p not in conn and p in outputs.get(cell, ()):
                conn[p] = f"{inst}/{p}"
        missing = [p for p in subs[cell] if p not in conn]
        if missing:
            sys.exit(f"v2cdl: {inst} ({cell}): pins {missing} unconnected "
                     f"(write the netlist with -include_pwr_gnd)")
        n += 1
        if not flatten:
            lines.append(f"X{inst} " + " ".join(conn[p] for p in subs[cell]) + f" {cell}")
            continue
        for t in bodies[cell]:
            nets = [conn[x] if x in conn else f"{inst}/{x}" for x in t[1:5]]
            lines.append(" ".join([f"M{inst}/{t[0][1:]}"] + nets + t[5:]))
            ndev += 1
    lines += [f".ENDS {top}", ""]
    open(out, "w").write("\n".join(lines))
    print(f"v2cdl: {out}: {n} instances ({dropped} dropped), {len(pins)} pins"
          + (f", flattened to {ndev} devices" if flatten else ""))


if __name__ == "__main__":
    main()
