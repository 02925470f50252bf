#!/usr/bin/env python3
"""Every number of the Verilog models read back and compared, edge by edge,
with the Liberty value it should come from.

  verilog_vs_lib.py MODELS.v LIBERTY.lib [--point DOC]

The claim checked is the one of DOC (docs/verilog.md, which the README's
"Verilog models" links): every number of the models is read from the tt
Liberty at the nominal point "X ns CLK / data / input transition and Y fF
per output", interpolated in the tables. The point is read from that
sentence (not from the generator's set-up), the Liberty with this script's
own reader (flows/tadl/libarc.py, not the generator's Rust reader), and the
expected value of each number follows from what the Verilog construct
means, not from the writer's code:

- a specify path `(I => O) = (r, f);`: r is O's 0->1 delay, so it must be
  the Liberty's `cell_rise` of O's timing group related to I, f its
  `cell_fall` (whichever timing_type holds each: for a precharged-high gate
  the rise is the `falling_edge` group's, the precharge); `(I => O) = d;`
  (one delay for both edges) only where the Liberty has one of the two
  tables for that arc, and d is it;
- `$setup(E D, posedge CLK, v)`: D's `setup_rising` group related to CLK,
  `rise_constraint` for E = posedge, `fall_constraint` for negedge;
  `$hold(posedge CLK, E D, v)`: `hold_rising`; `$nochange(posedge CLK, E D,
  0, v)`: `hold_falling` (the input held from the CLK rise until v after
  the CLK fall); a negative Liberty value is written as 0 (Verilog checks
  take none);
- the Icarus blocks (`ifdef __ICARUS__`), which do the same checks in
  behavioural code: every `violation("$check(...)")` names its check, data
  pin and edge; the number it compares with must be the check's limit, the
  time it compares must be the check's (the data edge's own time for
  $setup, the CLK rise for $hold, the CLK fall for $nochange) and a hold or
  no-change message must sit in the branch of its own data pin and edge.

Each number must equal the Liberty value to the writer's rounding: within
half a unit of the third significant digit of the Liberty value (0 exactly
where the Liberty value is 0 or below). Every Liberty delay arc and
constraint must be in the models (specify and Icarus blocks alike), and no
path or check may be there without one; every Liberty cell has a module
and every module a Liberty cell. The models' header must name the Liberty
(its library group) and the same point.

Prints one line per difference ("CELL: ..."), then a summary. Exit 0: every
number agrees; 1: one or more differ (each named); 2: the check could not
run (a missing or unreadable file, a line of a specify or Icarus block it
cannot parse, a Liberty table it cannot read, no point in DOC): never a
pass. Standard library only.
"""
import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "tadl"))
sys.path.insert(0, HERE)
import libarc  # noqa: E402
import spec  # noqa: E402  (block_at)

ROOT = os.path.dirname(HERE)
NUM = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
DELAY_TABLES = ("cell_rise", "cell_fall")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
# timing_type -> (Verilog check, its CLK edge)
CONSTRAINTS = {"setup_rising": "$setup", "hold_rising": "$hold", "hold_falling": "$nochange"}
EDGE_TABLE = {"posedge": "rise_constraint", "negedge": "fall_constraint"}


class CannotRun(Exception):
    pass


def tolerance(want):
    """Half a unit of the third significant digit of want (0 for 0)."""
    if want == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(want))) - 2) * (1 + 1e-9)


def agrees(got, want):
    return abs(got - want) <= tolerance(want)


def written_limit(v):
    """The limit a Verilog timing check holds for a Liberty constraint v:
    the greater of v and 0 (Verilog checks take no negative limit)."""
    return max(v, 0.0)


# ---- the claim: the point -----------------------------------------------

def point_of(doc):
    """(transition ns, load pF) of the sentence in DOC."""
    try:
        text = " ".join(open(doc).read().split())
    except OSError as e:
        raise CannotRun(f"{doc} unreadable: {e}")
    m = re.search(rf"nominal point, ({NUM}) ns CLK / data / input transition and ({NUM}) fF per output", text)
    if not m:
        raise CannotRun(f"{doc}: no sentence 'nominal point, X ns CLK / data / input transition and Y fF per output'")
    return float(m.group(1)), float(m.group(2)) / 1000.0


# ---- the Liberty ---------------------------------------------------------

def _variables(text):
    """{template: (variable_1, variable_2)}."""
    out = {}
    for m in re.finditer(r"\blu_table_template\s*\(\s*(\w+)\s*\)\s*\{", text):
        body = spec.block_at(text, m.start())
        v = [re.search(rf"variable_{i}\s*:\s*(\w+)\s*;", body) for i in (1, 2)]
        out[m.group(1)] = tuple(x.group(1) if x else None for x in v)
    return out


AXIS = {"input_net_transition": "slew", "related_pin_transition": "slew",
        "constrained_pin_transition": "slew", "total_output_net_capacitance": "load"}


def _groups(text, head):
    return [(m.group(1), spec.block_at(text, m.start())) for m in re.finditer(head, text)]


def _attr(block, key):
    head = re.split(r"\n\s*\w+\s*\([^)]*\)\s*\{", block)[0]
    m = re.findall(rf"\b{key}\s*:\s*\"?([^;\"]+)\"?\s*;", head)
    return m[0].strip() if len(m) == 1 else None


def liberty(path, slew, load):
    """{cell: {"delay": {(related, out): {table: (value, timing_type)}},
    "check": {(pin, related, timing_type, table): value}}} at the point."""
    try:
        text, templates = libarc.read(path)
    except libarc.LibertyError as e:
        raise CannotRun(str(e))
    if text.count("{") != text.count("}"):
        raise CannotRun(f"{path}: {text.count('{')} '{{' but {text.count('}')} '}}' (cut or garbled)")
    lib = re.search(r"^\s*library\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M).group(1)
    if _attr(text[text.index("{"):], "time_unit") != "1ns":
        raise CannotRun(f"{path}: time_unit is not 1ns")
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise CannotRun(f"{path}: capacitive_load_unit is not (1, pf)")
    variables = _variables(text)
    where = {"slew": slew, "load": load}
    cells = {}
    for cname, cbody in _groups(text, r"\n\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{"):
        c = cells.setdefault(cname, {"delay": {}, "check": {}})
        for pname, pbody in _groups(cbody, r"\n\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{"):
            for _, g in _groups(pbody, r"\n\s*(timing)\s*\(\s*\)\s*\{"):
                rel, tt = _attr(g, "related_pin"), _attr(g, "timing_type")
                what = f"{cname}.{pname} {rel} {tt}"
                if rel is None or tt is None:
                    raise CannotRun(f"{what}: a timing group without one related_pin and one timing_type")
                kinds = DELAY_TABLES if tt in DELAY_TYPES else ("rise_constraint", "fall_constraint") if tt in CONSTRAINTS else None
                if kinds is None:
                    raise CannotRun(f"{what}: timing_type {tt}, which the models have no construct for")
                for kind in kinds:
                    m = re.search(rf"\b{kind}\s*\(\s*(\w*)\s*\)\s*\{{", g)
                    if not m:
                        continue
                    value = _value(g, kind, m.group(1), templates, variables, where, what)
                    if tt in DELAY_TYPES:
                        tabs = c["delay"].setdefault((rel, pname), {})
                        if kind in tabs:
                            raise CannotRun(f"{what}: a second {kind} for {rel} -> {pname} (in {tabs[kind][1]} too): which one the models take is undecided")
                        tabs[kind] = (value, tt)
                    else:
                        c["check"][(pname, rel, tt, kind)] = value
    return lib, cells


def _value(group, kind, tmpl, templates, variables, where, what):
    try:
        if tmpl == "scalar":
            body = spec.block_at(group, re.search(rf"\b{kind}\s*\(\s*scalar\s*\)\s*\{{", group).start())
            v = re.findall(r"\"([^\"]*)\"", body)
            if len(v) != 1:
                raise CannotRun(f"{what}: {kind} (scalar) has {len(v)} values")
            return libarc.number(v[0].strip(), f"{what} {kind}")
        t = libarc.table(group, kind, templates, what)
        if tmpl not in variables or None in variables[tmpl] or any(x not in AXIS for x in variables[tmpl]):
            raise CannotRun(f"{what}: template {tmpl} has variables {variables.get(tmpl)}, not ones this check places the point on")
        x, y = (where[AXIS[v]] for v in variables[tmpl])
        return libarc.at(t, x, y, f"{what} {kind}")
    except libarc.LibertyError as e:
        raise CannotRun(str(e))


# ---- the models ----------------------------------------------------------

def modules(path):
    try:
        text = open(path).read()
    except OSError as e:
        raise CannotRun(f"{path} unreadable: {e}")
    heads = list(re.finditer(r"^module (\w+) \(", text, re.M))
    if not heads:
        raise CannotRun(f"{path}: no module")
    out = {}
    for i, m in enumerate(heads):
        end = heads[i + 1].start() if i + 1 < len(heads) else len(text)
        body = text[m.start():end]
        if not re.search(r"^endmodule\s*$", body, re.M):
            raise CannotRun(f"{path}: module {m.group(1)} has no endmodule")
        out[m.group(1)] = body
    return text, out


def header(text, path):
    m = re.search(rf"^// Timing: (\S+), tables read at ({NUM}) ns transition and ({NUM}) pF load", text, re.M)
    if not m:
        raise CannotRun(f"{path}: no header line '// Timing: LIB, tables read at X ns transition and Y pF load'")
    ts = re.search(r"^`timescale\s+1ns\s*/", text, re.M)
    if not ts:
        raise CannotRun(f"{path}: no `timescale 1ns (the numbers' unit)")
    return m.group(1), float(m.group(2)), float(m.group(3))


def _check_args(s, what):
    """(kind, data pin, data edge, limit) of '$setup(posedge A, posedge CLK, v' etc."""
    a = [x.strip() for x in s.split(",")]
    k = a[0][:a[0].index("(")] if "(" in a[0] else None
    a[0] = a[0][a[0].index("(") + 1:] if k else a[0]
    try:
        if k == "$setup" and len(a) >= 3:
            (de, d), (ce, c) = a[0].split(), a[1].split()
            return k, d, de, ce, c, float(a[2])
        if k == "$hold" and len(a) >= 3:
            (ce, c), (de, d) = a[0].split(), a[1].split()
            return k, d, de, ce, c, float(a[2])
        if k == "$nochange" and len(a) >= 4 and float(a[2]) == 0:
            (ce, c), (de, d) = a[0].split(), a[1].split()
            return k, d, de, ce, c, float(a[3])
    except ValueError:
        pass
    raise CannotRun(f"{what}: cannot read the check '{s}'")


def specify(cell, body):
    """(paths {(I, O): [numbers]}, checks {(kind, D, edge): limit}) of the
    specify block; every line read."""
    blocks = re.findall(r"^\s*specify\n(.*?)^\s*endspecify\n", body, re.M | re.S)
    if len(blocks) > 1:
        raise CannotRun(f"{cell}: {len(blocks)} specify blocks")
    if re.search(r"^\s*specify\s*$", body, re.M) and not blocks:
        raise CannotRun(f"{cell}: a specify block without endspecify")
    paths, checks = {}, {}
    for ln in (blocks[0].split("\n") if blocks else []):
        s = ln.strip()
        if not s or s in ("`ifndef __ICARUS__", "`endif"):
            continue
        m = re.fullmatch(rf"\((\w+) => (\w+)\) = (?:\(({NUM}), ({NUM})\)|({NUM}));", s)
        if m:
            key = (m.group(1), m.group(2))
            if key in paths:
                raise CannotRun(f"{cell}: path {key[0]} => {key[1]} twice")
            paths[key] = [float(x) for x in (m.group(3, 4) if m.group(3) else (m.group(5),))]
            continue
        m = re.fullmatch(r"(\$\w+\(.*), notifier\);", s)
        if m:
            k, d, de, ce, c, v = _check_args(m.group(1), f"{cell} specify")
            key = (k, d, de)
            if ce != "posedge" or c != "CLK" or de not in EDGE_TABLE:
                raise CannotRun(f"{cell}: check '{s}' is not against posedge CLK or has no data edge")
            if key in checks:
                raise CannotRun(f"{cell}: {k} of {de} {d} twice")
            checks[key] = v
            continue
        raise CannotRun(f"{cell}: unparsed specify line '{s}'")
    return paths, checks


ICARUS_SKIP = re.compile(
    r"(// .*|real [\w, ]+;|initial begin [^;]+; [^;]+; end|task violation\(input \[8\*128:1\] what\);|begin|end|endtask|"
    r"\$display\(.*\);|notifier = \(notifier === 1'b0\);|t_rise = \$realtime;|t_\w+_[rf] = \$realtime;)")


def icarus(cell, body):
    """({(kind, D, edge): [limits]}, [misplaced checks]) of the Icarus
    block; every line read."""
    blocks = re.findall(r"^`ifdef __ICARUS__\n(.*?)^`endif\n", body, re.M | re.S)
    if len(blocks) > 1:
        raise CannotRun(f"{cell}: {len(blocks)} Icarus blocks")
    found, misplaced, pin, edge = {}, [], None, None
    for ln in (blocks[0].split("\n") if blocks else []):
        s = ln.strip()
        if not s or ICARUS_SKIP.fullmatch(s):
            continue
        if s == "always @(posedge CLK) if (CLK === 1'b1) begin":
            pin, edge = "CLK", None
            continue
        if s == "always @(negedge CLK) if (CLK === 1'b0) t_fall = $realtime;":
            pin, edge = None, None
            continue
        m = re.fullmatch(r"always @\((\w+)\) begin", s)
        if m:
            pin, edge = m.group(1), None
            continue
        m = re.fullmatch(r"if \((\w+) !== 1'b([01])\) begin", s)
        if m and m.group(1) == pin:
            edge = "posedge" if m.group(2) == "0" else "negedge"
            continue
        m = re.fullmatch(r"(?:else )?if \((.*)\) violation\(\"(\$\w+\([^)]*\))(: \w+ changed while CLK is high)?\"\);", s)
        if not m:
            raise CannotRun(f"{cell}: unparsed Icarus line '{s}'")
        cond, msg = m.group(1), m.group(2)
        k, d, de, ce, c, v = _check_args(msg[:-1], f"{cell} Icarus")
        if ce != "posedge" or c != "CLK" or de not in EDGE_TABLE:
            raise CannotRun(f"{cell}: Icarus check '{msg}' is not against posedge CLK or has no data edge")
        key = (k, d, de)
        cmp = re.search(rf"\$realtime - (t_\w+) < ({NUM})$", cond)
        if k == "$setup":
            if pin != "CLK" or not cmp:
                raise CannotRun(f"{cell}: Icarus '{msg}' is not a comparison at the CLK rise")
        elif (pin, edge) != (d, de):
            misplaced.append(f"'{msg}' sits in the branch of {edge} {pin}")
        if cmp:
            want_t = {"$setup": f"t_{d}_{'r' if de == 'posedge' else 'f'}", "$hold": "t_rise", "$nochange": "t_fall"}[k]
            if cmp.group(1) != want_t:
                misplaced.append(f"'{msg}' compares {cmp.group(1)}, not {want_t}")
            found.setdefault(key, []).append(float(cmp.group(2)))
        elif "changed while CLK is high" not in (m.group(3) or ""):
            raise CannotRun(f"{cell}: Icarus '{msg}' compares no time")
        found.setdefault(key, []).append(v)
    return found, misplaced


# ---- the comparison -------------------------------------------------------

def compare(models_path, lib_path, doc):
    """(differences, counts); CannotRun when it cannot be decided."""
    slew, load = point_of(doc)
    lib, cells = liberty(lib_path, slew, load)
    text, mods = modules(models_path)
    hname, hslew, hload = header(text, models_path)
    bad = []
    if hname != f"{lib}.lib":
        bad.append(f"header: the models say their timing is from {hname}, the Liberty is {lib}.lib")
    if not (agrees(hslew, slew) and agrees(hload, load)):
        bad.append(f"header: the models say {hslew} ns / {hload} pF, {doc} says {slew} ns / {load} pF")
    for name in sorted(set(cells) - set(mods)):
        bad.append(f"{name}: in the Liberty, no module in the models")
    for name in sorted(set(mods) - set(cells)):
        bad.append(f"{name}: a module with no Liberty cell")
    n_delay, compared = 0, {"specify": 0, "Icarus": 0}
    for name in sorted(set(cells) & set(mods)):
        c, body = cells[name], mods[name]
        paths, checks = specify(name, body)
        found, misplaced = icarus(name, body)
        bad += [f"{name}: Icarus {p}" for p in misplaced]
        # path delays
        for key in sorted(set(c["delay"]) | set(paths)):
            i, o = key
            tabs, got = c["delay"].get(key), paths.get(key)
            if got is None:
                bad.append(f"{name}: ({i} => {o}) missing; the Liberty has {', '.join(sorted(tabs))} for it")
                continue
            if tabs is None:
                bad.append(f"{name}: ({i} => {o}) = {got}: the Liberty has no cell_rise or cell_fall of {o} related to {i}")
                continue
            if len(got) == 2:
                slots = [("rise", "cell_rise", got[0]), ("fall", "cell_fall", got[1])]
            elif len(tabs) == 1:
                (kind,) = tabs
                slots = [("both edges", kind, got[0])]
            else:
                bad.append(f"{name}: ({i} => {o}) = {got[0]}: one delay for both edges, the Liberty has cell_rise and cell_fall")
                continue
            for slot, kind, v in slots:
                n_delay += 1
                if kind not in tabs:
                    bad.append(f"{name}: ({i} => {o}) {slot} {v}: the Liberty has no {kind} of {o} related to {i}")
                    continue
                want, tt = tabs[kind]
                if not agrees(v, want):
                    bad.append(f"{name}: ({i} => {o}) {slot} = {v}; the Liberty's {tt} {kind} at {slew} ns, {load} pF is "
                               f"{want:.6g} (off by {v - want:+.3g}, limit {tolerance(want):.2g})")
        # timing-check limits, specify and Icarus
        expected = {}
        for (pin, rel, tt, kind), v in c["check"].items():
            if rel != "CLK":
                bad.append(f"{name}: {pin} has a {tt} group related to {rel}; the models check against CLK only")
                continue
            edge = "posedge" if kind == "rise_constraint" else "negedge"
            expected[(CONSTRAINTS[tt], pin, edge)] = (written_limit(v), v, f"{tt} {kind}")
        for where, have in (("specify", {k: [v] for k, v in checks.items()}), ("Icarus", found)):
            for key in sorted(set(expected) | set(have)):
                k, d, de = key
                label = f"{k}({de} {d})" if k == "$setup" else f"{k}(posedge CLK, {de} {d})"
                got = have.get(key)
                if key not in expected:
                    bad.append(f"{name}: {where} {label}: the Liberty has no such constraint")
                    continue
                want, raw, src = expected[key]
                if not got:
                    bad.append(f"{name}: {where} {label} missing; the Liberty's {src} is {raw:.6g}")
                    continue
                for v in got:
                    compared[where] += 1
                    if not agrees(v, want):
                        note = " (written as 0: negative)" if raw < 0 else ""
                        bad.append(f"{name}: {where} {label} limit {v}; the Liberty's {src} at {slew} ns is {raw:.6g}{note} "
                                   f"(off by {v - want:+.3g}, limit {tolerance(want):.2g})")
    return bad, (n_delay, compared["specify"], compared["Icarus"], lib, slew, load)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("models")
    ap.add_argument("liberty")
    ap.add_argument("--point", default=os.path.join(ROOT, "docs", "verilog.md"),
                    help="the document stating the point (default docs/verilog.md)")
    a = ap.parse_args(argv)
    try:
        bad, (nd, ns, ni, lib, slew, load) = compare(a.models, a.liberty, a.point)
    except CannotRun as e:
        print(f"verilog_vs_lib: cannot run: {e}")
        return 2
    except Exception as e:  # a crash is no verdict (exit 1 would read as one)
        print(f"verilog_vs_lib: cannot run: {type(e).__name__}: {e}")
        return 2
    bad = list(dict.fromkeys(bad))  # the Icarus blocks repeat a check in two branches
    for b in bad:
        print(b)
    verdict = "all agree" if not bad else f"{len(bad)} difference(s)"
    print(f"verilog_vs_lib: {a.models} against {lib}.lib at {slew} ns / {load * 1000:g} fF: "
          f"{nd} path delays, {ns} specify and {ni} Icarus timing-check limits compared: {verdict}")
    if nd == 0 or ns == 0 or ni == 0:
        print("verilog_vs_lib: cannot run: no path delay, specify limit or Icarus limit found (nothing compared is no pass)")
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
