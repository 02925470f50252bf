#!/usr/bin/env python3
"""Planted copies for the OpenSTA gates, and their verdicts.

A planted copy moves one judged slack to a set value (just below or just
above 0) and touches no other check: the instance that holds the judged
check is given a copy of its cell (CELL_PLANTED, in a copy of the Liberty)
whose constraint or delay is shifted, and a copy of the netlist names that
copy for this one instance. The shift is the intact run's slack less the
target, so it is computed from the report, never typed in. Both copies
start with a comment saying they are a DELIBERATE TEST BUG.

  sta_planted.py plant LIB NETLIST INTACT_LOG ITEM TARGET OUTDIR
      ITEM is a slack line of INTACT_LOG (flows/sta_tadl.tcl: "setup
      u1->u2", "hold u1->u2", "hold u1/A1"; flows/block/sta.tcl: "setup",
      "hold", the path of least slack among its groups' worst paths). TARGET: the slack wanted (ns, e.g.
      -0.001). Writes OUTDIR/planted.lib and OUTDIR/planted.v and prints
      "planted: ENDPOINT KIND slack S -> TARGET ...".
  sta_planted.py limit LIB NETLIST INTACT_LOG KIND past|inside OUTDIR
      KIND: max_slew, max_capacitance, min_capacitance, max_fanout; the
      pin flows/block/sta.tcl reports worst for it in INTACT_LOG: its
      instance on a copy of its cell whose limit is two units of the
      report's last digit (fanout: one) past the pin's value (a violation)
      or inside it (none). Prints "planted: INST/PIN ...".
  sta_planted.py tadl LOG
      the verdict of the two-stage register-to-register run: the u1 ->
      l1 -> u2 path is timed with a library setup and hold check, every
      slack line parses, none is negative, no endpoint violates.
  sta_planted.py falling HIGH_LOG LOW_LOG
      the verdict of the falling-edge hold scenario: u1/A1's hold in
      HIGH_LOG (inputs changing in the high phase) is its falling-edge
      hold and negative; in LOW_LOG (after the fall) every slack is >= 0.

Each verdict prints one line per judged item and a last line "verdict:
met" or "verdict: FAILED: ..." naming the items past their limit; exit 0
when met, 1 otherwise (a missing or unparsed log is a failure).
"""
import os
import re
import sys

NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def die(msg):
    print(f"sta_planted: {msg}", file=sys.stderr)
    sys.exit(2)


def read(path, what):
    try:
        return open(path).read()
    except OSError as e:
        die(f"cannot read {what} {path}: {e.strerror}")


# ---- the logs' slack lines ------------------------------------------------
# flows/sta_tadl.tcl:   == sta_tadl: slack ITEM SLACK ENDPOINT
#                       == sta_tadl: violators KIND N [ENDPOINT...]
# flows/block/sta.tcl:  == sta CORNER: worst_path KIND SLACK PIN... (launch to endpoint)
#                       == sta CORNER: violators KIND N [PIN...]

def tadl_slacks(text):
    """{item: (slack or None, endpoint)} from the == sta_tadl: slack lines
    (one a path group): each item's least slack ("none" only alone)."""
    out = {}
    for m in re.finditer(r"^== sta_tadl: slack (.+?) (none|-?\d+\.\d+) (\S+)$", text, re.M):
        item, s = m.group(1), (None if m.group(2) == "none" else float(m.group(2)), m.group(3))
        if item in out and (s[0] is None or out[item][0] is None):
            raise ValueError(f"slack lines for {item} both none and a value")
        if item not in out or s[0] < out[item][0]:
            out[item] = s
    return out


def violators(text, prefix):
    """{kind: [endpoint...]} from the violators lines (the count must match)."""
    out = {}
    for m in re.finditer(rf"^{prefix} violators (\S+) (\d+)((?: \S+)*)$", text, re.M):
        names = m.group(3).split()
        if int(m.group(2)) != len(names):
            raise ValueError(f"violators {m.group(1)}: count {m.group(2)} but {len(names)} named")
        out[m.group(1)] = names
    return out


def worst_path(text, kind):
    """(slack, [pin...]) of the least slack among the block log's
    worst_path lines of KIND (one a path group)."""
    m = re.findall(rf"^== sta \S+: worst_path {kind} (-?\d+\.\d+) (.+)$", text, re.M)
    if not m:
        die(f"no worst_path {kind} line with a slack in the block's STA log")
    s, pins = min(m, key=lambda r: float(r[0]))
    return float(s), pins.split()


# ---- Liberty and netlist copies -------------------------------------------

def _cell(text, cell):
    c0 = text.find(f"\n  cell ({cell}) {{\n")
    if c0 < 0:
        die(f"no cell {cell} in the Liberty")
    c0 += 1
    c1 = text.find("\n  cell (", c0)
    c1 = text.rindex("\n}") + 1 if c1 < 0 else c1 + 1
    return c0, c1


def _pin(body, pin):
    p0 = body.find(f"\n    pin ({pin}) {{\n")
    if p0 < 0:
        die(f"the cell has no pin {pin}")
    p1 = body.find("\n    pin (", p0 + 1)
    p1 = len(body) if p1 < 0 else p1
    return p0, p1


def _shift_values(group, delta, tables=None):
    """DELTA added to every value of GROUP's tables (only TABLES if given)."""
    def table(m):
        if tables is not None and m.group(1) not in tables:
            return m.group(0)
        vals = NUM.sub(lambda k: f"{float(k.group()) + delta:.6g}", m.group(3))
        return m.group(1) + m.group(2) + vals + ");"
    return re.sub(r"(\w+)( \([^)]*\) \{\s*values \()(.*?)\);", table, group, flags=re.S)


def shift_cell(body, pin, kind, delta, related=None):
    """BODY (one cell's text) with DELTA added: KIND a timing_type prefix
    (setup, hold, hold_falling ...): every value of PIN's groups of that
    type; KIND "delay": cell_rise and cell_fall of PIN's arc from RELATED.
    Returns (body, number of groups changed)."""
    p0, p1 = _pin(body, pin)
    seg = body[p0:p1]
    n = 0
    out = []
    last = 0
    for m in re.finditer(r"^      timing \(\) \{\n", seg, re.M):
        end = seg.index("\n      }\n", m.end()) + len("\n      }\n")
        g = seg[m.start():end]
        tt = re.search(r"timing_type : (\w+);", g)
        rp = re.search(r'related_pin : "(\w+)";', g)
        if kind == "delay":
            hit = rp and rp.group(1) == related and "cell_rise" in g and "cell_fall" in g
            new = _shift_values(g, delta, {"cell_rise", "cell_fall"}) if hit else g
        else:
            hit = tt and tt.group(1).startswith(kind)
            new = _shift_values(g, delta) if hit else g
        n += bool(hit)
        out.append(seg[last:m.start()] + new)
        last = end
    out.append(seg[last:])
    return body[:p0] + "".join(out) + body[p1:], n


def _instance(netlist, inst):
    """(NETLIST's text, the match of INST's line: group 2 its cell)."""
    v = read(netlist, "netlist")
    m = re.search(rf"^(\s*)(\w+)(\s+\\?{re.escape(inst)}\s*\()", v, re.M)
    if not m:
        die(f"no instance {inst} in {netlist}")
    return v, m


def _write_copies(outdir, lt, c1, body, lib_head, v, m, v_head):
    """OUTDIR/planted.lib: the Liberty text lt with body (a changed copy of
    the cell of INST's line m, ending at c1) added after it as CELL_PLANTED;
    OUTDIR/planted.v: the netlist v with INST on the copy. Each file's first
    line (lib_head, v_head) says it is a deliberate test bug."""
    cell = m.group(2)
    new = f"{cell}_PLANTED"
    body = body.replace(f"  cell ({cell}) {{", f"  cell ({new}) {{", 1)
    # the characterizer's notes describe the original values: not the copy's
    body = re.sub(r"^ *(/\*.*?\*/ *\n)", "", body, flags=re.M)
    os.makedirs(outdir, exist_ok=True)
    open(os.path.join(outdir, "planted.lib"), "w").write(lib_head + lt[:c1] + body + lt[c1:])
    open(os.path.join(outdir, "planted.v"), "w").write(v_head + v[:m.start(2)] + new + v[m.end(2):])


def plant_copies(lib, netlist, inst, pin, kind, delta, outdir, note, related=None):
    """OUTDIR/planted.lib (LIB with a copy of INST's cell, shifted) and
    OUTDIR/planted.v (NETLIST with INST on that copy)."""
    v, m = _instance(netlist, inst)
    cell = m.group(2)
    text = read(lib, "Liberty")
    c0, c1 = _cell(text, cell)
    body, n = shift_cell(text[c0:c1], pin, kind, delta, related)
    if n == 0:
        die(f"{cell}.{pin} has no {kind} group" + (f" from {related}" if related else ""))
    new = f"{cell}_PLANTED"
    head = (f"/* DELIBERATE TEST BUG: cell {new}, a copy of {cell} with {n} {kind} group(s) of pin {pin}"
            f"{' from ' + related if related else ''} shifted by {delta:+.6f} ns, for instance {inst} ({note});"
            f" the copy's values to 6 significant digits, the comments below describe the intact cells */\n")
    vhead = f"// DELIBERATE TEST BUG: instance {inst} uses {new} (planted.lib: {cell} with a shifted {kind}; {note})\n"
    _write_copies(outdir, text, c1, body, head, v, m, vhead)
    return cell, n


TADL = {  # item: (instance, pin, timing_type prefix) whose constraint sets its slack
    "setup u1->u2": ("u2", "A1", "setup"),
    "hold u1->u2": ("u2", "A1", "hold"),
    "hold u1/A1": ("u1", "A1", "hold_falling"),
}


def plant(lib, netlist, log, item, target, outdir):
    text = read(log, "intact STA log")
    target = float(target)
    if item in TADL:
        s = tadl_slacks(text).get(item)
        if s is None or s[0] is None:
            die(f"no slack for {item} in {log}")
        inst, pin, kind = TADL[item]
        slack, endpoint, related = s[0], s[1], None
        delta = slack - target   # a larger constraint: a smaller slack
    elif item in ("setup", "hold"):
        slack, pins = worst_path(text, item)
        endpoint = pins[-1]
        if "/" in endpoint:      # a cell's data pin: its setup or hold constraint
            inst, pin = endpoint.rsplit("/", 1)
            kind, related = item, None
            delta = slack - target
        else:                    # an output port: the delay of the last cell arc before it
            if len(pins) < 3 or "/" not in pins[-2] or "/" not in pins[-3]:
                die(f"the worst {item} path to {endpoint} has no cell arc before it")
            inst, pin = pins[-2].rsplit("/", 1)
            i2, related = pins[-3].rsplit("/", 1)
            if i2 != inst:
                die(f"the worst {item} path's last two pins {pins[-3]} {pins[-2]} are not one cell's arc")
            kind = "delay"
            # setup: a later arrival (+); hold: an earlier one (-)
            delta = (slack - target) * (1 if item == "setup" else -1)
    else:
        die(f"unknown item {item!r}")
    note = f"{item} slack {slack:.6f} ns at {endpoint} moved to {target:+.4f} ns"
    cell, n = plant_copies(lib, netlist, inst, pin, kind, delta, outdir, note, related)
    print(f"planted: {endpoint} {item} slack {slack:.6f} -> {target:+.4f} ns "
          f"({inst} on {cell}_PLANTED, {n} {kind} group(s) of {pin}{' from ' + related if related else ''} {delta:+.6f} ns)")


LIMIT_ATTR = {"max_slew": "max_transition", "max_capacitance": "max_capacitance",
              "min_capacitance": "min_capacitance", "max_fanout": "max_fanout"}


def limit(lib, netlist, log, kind, side, outdir):
    """The pin flows/block/sta.tcl reports worst for limit KIND in LOG (the
    intact run): its instance given a copy of its cell whose pin limit is
    just past its value there (side past: a violation) or just inside it
    (inside: none), two units of the report's last digit (fanout: one)."""
    if kind not in LIMIT_ATTR or side not in ("past", "inside"):
        die(f"limit KIND is one of {', '.join(LIMIT_ATTR)}, SIDE past or inside")
    text = read(log, "intact STA log")
    sec = kind.replace("_", " ")
    m = re.search(rf"^{sec}\n\n.*\n-+\n(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$", text, re.M)
    if not m:
        die(f"no {sec} report with a worst pin in {log}")
    inst, pin = m.group(1).rsplit("/", 1)
    value = float(m.group(3))
    step = 1 if kind == "max_fanout" else 0.0002
    # a max limit is passed below the value, a min limit above it
    up = (side == "past") == kind.startswith("min")
    want = value + step if up else value - step
    want = str(int(want)) if kind == "max_fanout" else f"{want:.6g}"
    attr = LIMIT_ATTR[kind]
    v, mi = _instance(netlist, inst)
    cell = mi.group(2)
    lt = read(lib, "Liberty")
    c0, c1 = _cell(lt, cell)
    body = lt[c0:c1]
    p0, p1 = _pin(body, pin)
    t = re.search(r"^      (timing|internal_power) \(", body[p0:p1], re.M)
    head_end = p0 + (t.start() if t else p1 - p0)
    am = re.compile(rf"^      {attr} : ([^;]+);", re.M).search(body, p0, head_end)
    if am:
        old = am.group(1)
        body = body[:am.start(1)] + want + body[am.end(1):]
    else:
        old = "none (the library default)"
        d = body.index(";", body.index("direction", p0)) + 1
        body = body[:d] + f"\n      {attr} : {want};" + body[d:]
    new = f"{cell}_PLANTED"
    note = f"{kind} of {inst}/{pin}: {value} in the block, {attr} {old} -> {want} ({side})"
    _write_copies(outdir, lt, c1, body,
                  f"/* DELIBERATE TEST BUG: cell {new}, a copy of {cell}: {note}; the comments below describe the intact cells */\n",
                  v, mi, f"// DELIBERATE TEST BUG: instance {inst} uses {new} (planted.lib: {note})\n")
    print(f"planted: {inst}/{pin} {note}")


# ---- verdicts ---------------------------------------------------------------

def _finish(bad, problems):
    if problems:
        print("verdict: FAILED: " + "; ".join(problems))
        return 1
    print("verdict: met" if not bad else "verdict: FAILED: " + "; ".join(bad))
    return 1 if bad else 0


def _violators(v, path, problems, say=""):
    """(kind, endpoints) of the setup and hold violators lines read into v,
    each printed (say before it); a line missing is a problem."""
    for kind in ("setup", "hold"):
        if kind not in v:
            problems.append(f"no {kind} violators line in {path}")
            continue
        print(f"{say}{kind} violators: {len(v[kind])} {' '.join(v[kind])}".rstrip())
        yield kind, v[kind]


def _log(path, problems):
    if not os.path.isfile(path):
        problems.append(f"no STA log {path}")
        return None
    text = open(path).read()
    for ln in text.splitlines():
        if re.match(r"(Error|Warning)", ln):
            problems.append(f"{path}: {ln.strip()}")
    return text


def tadl(path):
    problems, bad = [], []
    text = _log(path, problems)
    if problems:   # no log, or OpenSTA's errors: those alone
        return _finish(bad, problems)
    for want in ("Startpoint: u1 (rising edge-triggered flip-flop clocked by clk)",
                 "Endpoint: u2 (rising edge-triggered flip-flop clocked by clk')",
                 "library setup time", "library hold time"):
        if want not in text:
            problems.append(f"no '{want}' in {path}")
    try:
        s, v = tadl_slacks(text), violators(text, "== sta_tadl:")
    except ValueError as e:
        problems.append(f"{path}: {e}")
        return _finish(bad, problems)
    for item in ("setup u1->u2", "hold u1->u2"):
        if item not in s or s[item][0] is None:
            problems.append(f"no {item} slack in {path}")
            continue
        sl, ep = s[item]
        print(f"{item} (u1/CLK -> l1 -> u2/A1): slack {sl:.4f} ns at {ep}: {'VIOLATED' if sl < 0 else 'met'}")
        if sl < 0:
            bad.append(f"{item} slack {sl:.4f} ns VIOLATED at {ep}")
    for kind, eps in _violators(v, path, problems):
        for ep in eps:
            if not any(b.startswith(kind) and b.endswith(f"at {ep}") for b in bad):
                bad.append(f"{kind} VIOLATED at {ep}")
    return _finish(bad, problems)


def _hold_section(text, path, problems):
    m = re.search(r"^== hold at u1/A1\n(.*?)^== end hold at u1/A1", text or "", re.M | re.S)
    if not m:
        problems.append(f"no hold report at u1/A1 in {path}")
        return None
    sec = m.group(1)
    sl = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", sec, re.M)
    if not sl or "library hold time" not in sec:
        problems.append(f"the hold report at u1/A1 in {path} has no library hold time and slack")
        return None
    return sec, float(sl.group(1))


def falling(high, low):
    problems, bad = [], []
    th, tl = _log(high, problems), _log(low, problems)
    if problems:
        return _finish(bad, problems)
    h = _hold_section(th, high, problems)
    lo = _hold_section(tl, low, problems)
    if h:
        sec, sl = h
        edge = "fall" if "clock clk (fall edge)" in sec else "rise"
        print(f"high phase: u1/A1 hold slack {sl:.4f} ns against the CLK {edge}: {'flagged' if sl < 0 else 'NOT FLAGGED'}")
        if sl >= 0:
            bad.append(f"NOT FLAGGED: u1/A1 hold slack {sl:.4f} ns met for a change in the high phase")
        elif edge != "fall":
            bad.append(f"NOT FLAGGED by the falling-edge hold: u1/A1's worst hold is against the CLK rise")
    if lo and tl is not None:
        sec, sl = lo
        print(f"after the fall: u1/A1 hold slack {sl:.4f} ns: {'VIOLATED' if sl < 0 else 'met'}")
        try:
            v = violators(tl, "== sta_tadl:")
        except ValueError as e:
            problems.append(f"{low}: {e}")
            v = {}
        for kind, eps in _violators(v, low, problems, "after the fall: "):
            for ep in eps:
                bad.append(f"NOT CLEAN: {kind} VIOLATED at {ep}" + (f" (slack {sl:.4f} ns)" if ep == "u1/A1" and kind == "hold" else ""))
        if sl < 0 and not any("u1/A1" in b for b in bad):
            bad.append(f"NOT CLEAN: hold VIOLATED at u1/A1 (slack {sl:.4f} ns)")
    return _finish(bad, problems)


if __name__ == "__main__":
    a = sys.argv[1:]
    if a[:1] == ["plant"] and len(a) == 7:
        plant(*a[1:])
    elif a[:1] == ["limit"] and len(a) == 7:
        limit(*a[1:])
    elif a[:1] == ["tadl"] and len(a) == 2:
        sys.exit(tadl(a[1]))
    elif a[:1] == ["falling"] and len(a) == 3:
        sys.exit(falling(a[1], a[2]))
    else:
        die("usage: see the docstring of flows/sta_planted.py")
