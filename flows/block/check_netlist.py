#!/usr/bin/env python3
"""Check a structural Verilog netlist of branchsense cells before `make block`
places and routes it.

Usage: check_netlist.py --liberty LIB NETLIST TOP [--clock PORT] [--info FILE]

The library is read from the Liberty file: its cells, each pin's direction,
which pins are clocks (`clock : true`) and which cells are buffers or
inverters (one input, one output, function A or !A). Nothing is assumed
about cell names or sizes.

Refused, each with one line on stderr naming the problem (file:line where
there is one) and exit 1; the first problem found is reported:
  - a missing file, no module TOP, a construct other than port/wire
    declarations and named-pin cell instances (assign, constants,
    concatenations, parameters, positional connections, inout ports);
  - a port in the module header with no direction, or a direction for a
    name not in the header; undeclared nets; bit-selects outside a bus;
    a whole bus on a one-bit pin; nets or ports named VDD or VSS (the power
    grid's); two instances of one name; an empty module;
  - an unknown cell, a physical-only cell (TAP, FILL: the flow places
    them), a pin the cell does not have, a pin connected twice;
  - a missing port: a cell input left unconnected (unconnected outputs are
    allowed);
  - a net driven twice (two cell outputs, or an input port and a cell
    output);
  - no clock net: a clock pin whose net cannot be traced back through
    buffers and inverters to an input port, clock pins on more than one
    port, or CLOCK naming no input port of TOP (or not the port the clock
    pins are on);
  - a net read by a cell, or an output port, with no driver.
On success prints one summary line; with --info writes key=value lines
(clock, clocked, instances, cells) to FILE, with --instances the netlist's
"instance cell" pairs (a third word "clock" on the clocked cells and the
buffers and inverters that carry their clock).
"""
import argparse
import re
import sys

RESERVED = {"VDD", "VSS"}


class Bad(Exception):
    pass


def fail(msg, where=None):
    raise Bad(f"{where}: {msg}" if where else msg)


# ------------------------------------------------------------------ Liberty
def read_liberty(path):
    """{cell: {"pins": {pin: direction}, "clock": {pins}, "func": {pin: function}}}."""
    try:
        text = open(path).read()
    except OSError as e:
        fail(f"cannot read the Liberty {path}: {e.strerror}")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    cells, stack, cell, pin = {}, [], None, None
    for tok in re.finditer(r"(\w+)\s*\(\s*\"?([^\"()]*?)\"?\s*\)\s*\{|\{|\}|(\w+)\s*:\s*(\"[^\"]*\"|[^;]*);", text):
        if tok.group(1):
            kind, name = tok.group(1), tok.group(2).strip()
            stack.append(kind)
            if kind == "cell" and len(stack) == 2:
                cell = cells.setdefault(name, {"pins": {}, "clock": set(), "func": {}})
            elif kind == "pin" and cell is not None and len(stack) == 3:
                pin = name
                cell["pins"].setdefault(pin, None)
        elif tok.group(0) == "{":
            stack.append("?")
        elif tok.group(0) == "}":
            if stack:
                k = stack.pop()
                if k == "pin" and len(stack) == 2:
                    pin = None
                elif k == "cell" and len(stack) == 1:
                    cell = None
        elif tok.group(3) and cell is not None and pin is not None and len(stack) == 3:
            key, val = tok.group(3), tok.group(4).strip().strip('"')
            if key == "direction":
                cell["pins"][pin] = val
            elif key == "clock" and val == "true":
                cell["clock"].add(pin)
            elif key == "function":
                cell["func"][pin] = val.replace(" ", "")
    if not cells:
        fail(f"no cells in the Liberty {path}")
    return cells


def buffer_input(c):
    """The input pin of a buffer or inverter cell, else None."""
    ins = [p for p, d in c["pins"].items() if d == "input"]
    outs = [p for p, d in c["pins"].items() if d == "output"]
    if len(ins) == 1 and len(outs) == 1 and c["func"].get(outs[0]) in (ins[0], f"!{ins[0]}", f"({ins[0]})'"):
        return ins[0]
    return None


# ------------------------------------------------------------------ Verilog
ID = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def strip_comments(text):
    """Comments replaced by spaces, newlines kept (line numbers stay right)."""
    def blank(m):
        return re.sub(r"[^\n]", " ", m.group(0))
    return re.sub(r"//[^\n]*|/\*.*?\*/", blank, text, flags=re.S)


def clean(name):
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def parse(path, top):
    try:
        raw = open(path).read()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")
    text = strip_comments(raw)
    mods = re.findall(rf"\bmodule\s+({ID})", text)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        fail(f"no module {top} in {path}" + (f" (modules: {', '.join(mods[:8])})" if mods else " (no module at all)"))
    base = m.start(1)
    body = m.group(1)
    stmts, pos = [], 0
    for part in body.split(";"):
        line = text.count("\n", 0, base + pos) + 1 + part[:len(part) - len(part.lstrip())].count("\n")
        stmts.append((part.strip(), f"{path}:{line}"))
        pos += len(part) + 1
    header, hwhere = stmts[0]
    nl = {"ports": {}, "order": [], "buses": {}, "wires": set(), "insts": [], "inst_where": {}}
    # header: "(a, b)" or ANSI "(input clk, output [3:0] y)"
    hm = re.match(r"^\((.*)\)$", header, re.S) if header else None
    if header and not hm:
        fail("cannot read the module header", hwhere)
    if hm and hm.group(1).strip():
        direction, rng = None, None
        for item in hm.group(1).split(","):
            toks = item.split()
            d = re.match(r"^(input|output|inout)\b\s*(?:wire\b)?\s*(\[\s*-?\d+\s*:\s*-?\d+\s*\])?\s*(.*)$", item.strip(), re.S)
            if d:
                direction, rng = d.group(1), d.group(2)
                name = d.group(3).strip()
                declare(nl, direction, rng, [name], hwhere)
                nl["order"].append(clean(name))
            elif direction is not None:
                declare(nl, direction, rng, [item.strip()], hwhere)
                nl["order"].append(clean(item.strip()))
            elif len(toks) == 1 and re.fullmatch(ID, toks[0]):
                nl["order"].append(clean(toks[0]))
            else:
                fail(f"cannot read port '{item.strip()}' in the module header", hwhere)
    for s, where in stmts[1:]:
        if not s:
            continue
        d = re.match(r"^(input|output|inout)\b\s*(?:wire\b)?\s*(\[\s*-?\d+\s*:\s*-?\d+\s*\])?\s*(.*)$", s, re.S)
        if d:
            declare(nl, d.group(1), d.group(2), d.group(3).split(","), where)
            continue
        d = re.match(r"^wire\b\s*(\[\s*-?\d+\s*:\s*-?\d+\s*\])?\s*(.*)$", s, re.S)
        if d:
            for n in d.group(2).split(","):
                n = clean(n)
                if not re.fullmatch(r"\S+", n):
                    fail(f"cannot read wire declaration '{s[:60]}'", where)
                if d.group(1):
                    nl["buses"][n] = bus_range(d.group(1))
                nl["wires"].add(n)
            continue
        kw = re.match(r"^(assign|reg|always|initial|supply0|supply1|parameter|localparam|generate|tri|wand|wor|defparam|function|task)\b", s)
        if kw:
            hint = " (connect cells directly: a BUF for a copy, TIEHI/TIELO for a constant)" if kw.group(1) == "assign" else ""
            fail(f"'{kw.group(1)}' is not supported in a netlist of library cells{hint}", where)
        im = re.match(rf"^({ID})\s*(#\s*\(.*\))?\s*({ID})\s*(\[[^\]]*\])?\s*\((.*)\)$", s, re.S)
        if not im:
            fail(f"cannot read statement '{' '.join(s.split())[:60]}'", where)
        cell, inst = clean(im.group(1)), clean(im.group(3))
        if im.group(2):
            fail(f"{inst}: parameters on a cell instance are not supported", where)
        if im.group(4):
            fail(f"{inst}: instance arrays are not supported", where)
        conns = im.group(5).strip()
        pins = []
        if conns:
            for part in split_top(conns):
                cm = re.match(rf"^\.\s*({ID})\s*\((.*)\)$", part.strip(), re.S)
                if not cm:
                    fail(f"{inst} ({cell}): positional or unreadable connection '{part.strip()[:40]}'; "
                         f"connect pins by name (.A(net))", where)
                pins.append((clean(cm.group(1)), cm.group(2).strip()))
        if inst in nl["inst_where"]:
            fail(f"two instances named {inst} (the other at {nl['inst_where'][inst]})", where)
        nl["inst_where"][inst] = where
        nl["insts"].append((cell, inst, pins, where))
    for p in nl["order"]:
        if p not in nl["ports"]:
            fail(f"port {p} of module {top} has no direction (input/output declaration)", hwhere)
    for p in nl["ports"]:
        if p not in nl["order"]:
            fail(f"{nl['ports'][p]} {p} is declared but not in the header of module {top}", hwhere)
    return nl


def bus_range(r):
    a, b = re.findall(r"-?\d+", r)
    return int(a), int(b)


def declare(nl, direction, rng, names, where):
    if direction == "inout":
        fail("inout ports are not supported", where)
    for n in names:
        n = clean(n)
        if not n:
            continue
        if not re.fullmatch(r"\S+", n):
            fail(f"cannot read port declaration '{n[:40]}'", where)
        nl["ports"][n] = direction
        if rng:
            nl["buses"][n] = bus_range(rng)


def split_top(s):
    """Split on commas outside parentheses and braces."""
    out, depth, cur = [], 0, ""
    for ch in s:
        if ch in "({":
            depth += 1
        elif ch in ")}":
            depth -= 1
        if ch == "," and depth == 0:
            out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur.strip():
        out.append(cur)
    return out


def bits(nl, name):
    """Every bit-level net name of a port or wire."""
    if name in nl["buses"]:
        a, b = nl["buses"][name]
        step = -1 if a >= b else 1
        return [f"{name}[{i}]" for i in range(a, b + step, step)]
    return [name]


def resolve(nl, expr, where, who):
    """A connection expression -> one bit-level net name (None if empty)."""
    e = expr.strip()
    if not e:
        return None
    if re.match(r"^(\d+\s*)?'\s*[sS]?[bBhHdDoO]", e) or re.fullmatch(r"\d+", e):
        fail(f"{who}: constant {e} on a pin; use a TIEHI or TIELO cell", where)
    if "{" in e:
        fail(f"{who}: concatenation {e[:30]} on a pin is not supported", where)
    m = re.fullmatch(rf"({ID})\s*(?:\[\s*(-?\d+)\s*\])?", e)
    if not m:
        if re.fullmatch(rf"({ID})\s*\[\s*-?\d+\s*:\s*-?\d+\s*\]", e):
            fail(f"{who}: part-select {e} on a one-bit pin", where)
        fail(f"{who}: cannot read net '{e[:40]}'", where)
    name, idx = clean(m.group(1)), m.group(2)
    if name in RESERVED or name.split("[")[0] in RESERVED:
        fail(f"{who}: net {name} is reserved for the power grid (VDD/VSS are connected by the flow)", where)
    declared = name in nl["ports"] or name in nl["wires"]
    if idx is None:
        if name in nl["buses"]:
            a, b = nl["buses"][name]
            if a != b:
                fail(f"{who}: bus {name}[{a}:{b}] on a one-bit pin; connect one bit ({name}[i])", where)
            return f"{name}[{a}]"
        return name if declared else ("?", name)
    i = int(idx)
    if name not in nl["buses"]:
        if declared:
            fail(f"{who}: {e}: {name} is not a bus", where)
        return ("?", f"{name}[{i}]")
    a, b = nl["buses"][name]
    if not min(a, b) <= i <= max(a, b):
        fail(f"{who}: {e} is outside {name}[{a}:{b}]", where)
    return f"{name}[{i}]"


# ------------------------------------------------------------------ checks
def check(nl, lib, top, clock):
    for p in nl["ports"]:
        if p in RESERVED:
            fail(f"port {p} is reserved for the power grid (the flow makes the VDD/VSS pins)")
    if not nl["insts"]:
        fail(f"module {top} has no cell instances")
    drivers, loads, undeclared = {}, {}, {}
    for p, d in nl["ports"].items():
        for b in bits(nl, p):
            (drivers if d == "input" else loads).setdefault(b, []).append(("port", p if b == p else b))
    conn = {}  # inst -> {pin: net}
    clocked = []  # (inst, cell, pin, net, where)
    for cell, inst, pins, where in nl["insts"]:
        if cell not in lib:
            fail(f"{inst}: unknown cell {cell} (not in the branchsense library)", where)
        c = lib[cell]
        if not c["pins"]:
            fail(f"{inst}: {cell} is a physical-only cell (no pins); the flow places TAP and FILL cells itself", where)
        seen = {}
        for pin, expr in pins:
            who = f"{inst} ({cell})"
            if pin not in c["pins"]:
                fail(f"{who}: {cell} has no pin {pin} (pins: {' '.join(c['pins'])})", where)
            if pin in seen:
                fail(f"{who}: pin {pin} connected twice", where)
            net = resolve(nl, expr, where, f"{who} pin {pin}")
            if isinstance(net, tuple):
                undeclared.setdefault(net[1], (who, pin, where))
                net = net[1]
            seen[pin] = net
        for pin, d in c["pins"].items():
            net = seen.get(pin)
            if d == "input" and net is None:
                fail(f"{inst} ({cell}): missing port: input pin {pin} is not connected", where)
            if net is None:
                continue
            if d == "output":
                drivers.setdefault(net, []).append(("pin", f"{inst}/{pin}"))
            else:
                loads.setdefault(net, []).append(("pin", f"{inst}/{pin}"))
            if pin in c["clock"]:
                clocked.append((inst, cell, pin, net, where))
        conn[inst] = (cell, seen, where)
    for net, ds in drivers.items():
        if len(ds) > 1:
            names = [("input port " + n) if k == "port" else n for k, n in ds]
            times = "twice" if len(ds) == 2 else f"{len(ds)} times"
            where = next((conn[n.split("/")[0]][2] for k, n in ds if k == "pin"), None)
            fail(f"net {net} driven {times}: {' and '.join(names)}", where)

    # clock: trace every clock pin back through buffers/inverters to an input port
    drv = {net: ds[0] for net, ds in drivers.items()}
    if clock is not None and nl["ports"].get(clock) != "input":
        ins = [p for p, d in nl["ports"].items() if d == "input"]
        fail(f"no clock net: CLOCK={clock} is not an input port of {top} (input ports: {' '.join(ins[:12])}"
             f"{' ...' if len(ins) > 12 else ''})")
    if clock is not None and clock in nl["buses"]:
        fail(f"no clock net: CLOCK={clock} is a bus; the clock is a one-bit input port")
    sources = {}
    clknet = set()
    for inst, cell, pin, net, where in clocked:
        clknet.add(inst)
        cur, seen = net, set()
        while True:
            if cur in seen:
                fail(f"no clock net: {inst}/{pin} ({cell}) sits on a loop of buffers/inverters", where)
            seen.add(cur)
            d = drv.get(cur)
            if d is None:
                fail(f"no clock net: {inst}/{pin} ({cell}) is on net {cur}, which nothing drives", where)
            kind, name = d
            if kind == "port":
                sources.setdefault(name, f"{inst}/{pin}")
                break
            dinst = name.split("/")[0]
            clknet.add(dinst)
            dcell, dpins, _ = conn[dinst]
            bin_ = buffer_input(lib[dcell])
            if bin_ is None:
                fail(f"no clock net: {inst}/{pin} ({cell}) is driven by {dinst} ({dcell}), "
                     f"not from an input port through buffers and inverters", where)
            cur = dpins[bin_]
    if len(sources) > 1:
        fail("no clock net: clock pins on more than one port (" +
             ", ".join(f"{p}: {s}" for p, s in sorted(sources.items())) + "); one clock per block")
    if clock is not None and sources and clock not in sources:
        (p, s), = sources.items()
        fail(f"no clock net: the clock pins are on port {p} ({s}), not on CLOCK={clock}")
    clk = clock if clock is not None else (next(iter(sources)) if sources else None)

    for name, (who, pin, where) in undeclared.items():
        fail(f"{who} pin {pin}: net {name} is not declared", where)
    for net, ls in loads.items():
        if net in drivers:
            continue
        k, n = ls[0]
        if k == "port":
            fail(f"output port {n} has no driver")
        inst = n.split("/")[0]
        fail(f"net {net} has no driver (read by {n}"
             + (f" and {len(ls) - 1} more" if len(ls) > 1 else "") + ")", conn[inst][2])
    counts = {}
    for cell, *_ in nl["insts"]:
        counts[cell] = counts.get(cell, 0) + 1
    return clk, clocked, counts, clknet


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--liberty", required=True)
    ap.add_argument("--clock")
    ap.add_argument("--info")
    ap.add_argument("--instances", help="write 'instance cell' lines to this file")
    ap.add_argument("netlist")
    ap.add_argument("top")
    a = ap.parse_args()
    try:
        lib = read_liberty(a.liberty)
        nl = parse(a.netlist, a.top)
        clk, clocked, counts, clknet = check(nl, lib, a.top, a.clock or None)
    except Bad as e:
        print(f"block: {e}", file=sys.stderr)
        sys.exit(1)
    n = sum(counts.values())
    print(f"check_netlist: {a.top}: {n} instances of {len(counts)} cells, {len(nl['ports'])} ports, "
          + (f"clock {clk} ({len(clocked)} clocked cells)" if clk else "no clock"))
    if a.info:
        with open(a.info, "w") as f:
            f.write(f"clock={clk or ''}\nclocked={len(clocked)}\ninstances={n}\n")
            f.write("cells=" + " ".join(f"{c}:{k}" for c, k in sorted(counts.items())) + "\n")
    if a.instances:
        with open(a.instances, "w") as f:
            for cell, inst, _, _ in nl["insts"]:
                f.write(f"{inst} {cell}" + (" clock" if inst in clknet else "") + "\n")


if __name__ == "__main__":
    main()
