#!/usr/bin/env python3
"""Damaged copies of text views (the library files are never touched).

  damage_views.py lef_pin_move IN.lef OUT.lef MACRO PIN DX
      every RECT of MACRO's PIN shifted by DX um (off its Metal1 shape).
  damage_views.py lef_antenna_scale IN.lef OUT.lef MACRO PIN KEY FACTOR
      MACRO's PIN statement KEY (ANTENNAGATEAREA, ANTENNADIFFAREA) multiplied
      by FACTOR (0.5: the pin's gate area halved).
  damage_views.py lef_antenna_drop IN.lef OUT.lef MACRO PIN
      every ANTENNA* statement of MACRO's PIN removed (a pin without data).
  damage_views.py lef_drop IN.lef OUT.lef MACRO [PIN]
      the whole MACRO ... END MACRO block removed, or with PIN only that
      pin's PIN ... END PIN block (the GDS keeps the cell and its label).
  damage_views.py lib_halve IN.lib OUT.lib CELL TABLE
      every value of the first TABLE (cell_rise, cell_fall ...) of CELL halved.
  damage_views.py cdl_swap_pins IN.cdl OUT.cdl CELL PIN1,PIN2
      PIN1 and PIN2 exchanged in the port list of CELL's .SUBCKT line (its
      instances keep their order): the nets meant for one input reach the
      other's gates.
  damage_views.py v_swap_conns IN.v OUT.v INST PIN1,PIN2
      the nets on PIN1 and PIN2 of instance INST exchanged in a structural
      Verilog netlist (the block's wiring, not the cell, is damaged).
  damage_views.py lib_drop IN.lib OUT.lib TIMING_TYPE
      every timing group of that timing_type (hold_falling ...) removed.
  damage_views.py lib_shift IN.lib OUT.lib CELL TIMING_TYPE DELTA
      DELTA ns added to every value of CELL's TIMING_TYPE groups.
  damage_views.py lib_scale IN.lib OUT.lib CELL PIN TIMING_TYPE TABLE FACTOR
      every value of TABLE (cell_fall ...) in the TIMING_TYPE group
      (rising_edge ...) of CELL's PIN multiplied by FACTOR.
  damage_views.py lib_nan IN.lib OUT.lib CELL PIN TIMING_TYPE TABLE
      every value of that table written as nan (a garbled file).
  damage_views.py v_zero_delays IN.v OUT.v
      every specify path delay of the cell models set to 0.
  damage_views.py v_unguard IN.v OUT.v
      the `ifndef __ICARUS__ guards around the specify timing checks
      removed (Icarus then sees checks it does not perform).
  damage_views.py v_no_notifier IN.v OUT.v
      the notifier no longer drives the outputs to X (every model).
  damage_views.py v_latch_keeps_x IN.v OUT.v CELL
      latch CELL ignores an unknown input (keeps its state), as the old
      SDL models did.
  damage_views.py v_no_x_rule IN.v OUT.v CELL
      gate CELL evaluates an unknown data input as Verilog operators do
      (no X on the outputs when the other inputs decide the function).
  damage_views.py v_swap_path IN.v OUT.v CELL IN_PIN OUT_PIN
      the two delays of CELL's specify path (IN_PIN => OUT_PIN) exchanged
      (the rise delay written as the fall one and the fall as the rise).
  damage_views.py v_copy_path IN.v OUT.v CELL FROM TO OUT_PIN
      CELL's path (TO => OUT_PIN) given the delays of (FROM => OUT_PIN)
      (a number taken from the wrong arc).
  damage_views.py v_drop_line IN.v OUT.v CELL LINE
      the one line of CELL's module that contains LINE removed.
  damage_views.py v_number IN.v OUT.v CELL LINE WHICH NEW
      on the one line of CELL's module that contains LINE, number WHICH (0
      the first; "all": every one) set to NEW: a number, or "+Kh" / "-Kh",
      the number moved by K half units of its third significant digit (the
      rounding of the written models: 1.2h lies just past it, 0.8h inside).
  damage_views.py v_edit IN.v OUT.v CELL OLD NEW
      the one occurrence of OLD in CELL's module replaced by NEW ("\\n" for
      a line break; NEW empty: OLD removed).
In the v_ kinds below v_no_x_rule, CELL "-" edits the whole file (the
header too), and LINE may hold fragments joined by "..." that the line
must contain in that order. Each Verilog copy starts with a comment line
saying it is a deliberate test damage and which; every LEF and Liberty
copy starts with a comment line saying it is a deliberate test bug.
"""
import math
import os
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
    open(dst, "w").write(f"# DELIBERATE TEST BUG (flows/damage_views.py lef_pin_move): {macro}.{pin} moved {dx} um\n" + "".join(out))
    print(f"damage: {macro}.{pin}: {n} rect(s) moved by {dx} um")


def lef_antenna_scale(src, dst, macro, pin, key, factor):
    out, in_macro, in_pin, n = [], False, False, 0
    for line in open(src):
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        if in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        if in_pin and t[:1] == [key]:
            old = float(t[1])
            line = line.replace(f"{key} {t[1]} ", f"{key} {old * factor:.6g} ", 1)
            n += 1
        out.append(line)
    if n != 1:
        sys.exit(f"damage: {n} {key} statements on {macro}.{pin}, expected 1")
    open(dst, "w").write(f"# DELIBERATE TEST BUG (flows/damage_views.py lef_antenna_scale): {macro}.{pin} {key} x {factor}\n"
                         + "".join(out))
    print(f"damage: {macro}.{pin} {key} x {factor}")


def lef_antenna_drop(src, dst, macro, pin):
    out, in_macro, in_pin, n = [], False, False, 0
    for line in open(src):
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        if in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        if in_pin and t and t[0].startswith("ANTENNA"):
            n += 1
            continue
        out.append(line)
    if not n:
        sys.exit(f"damage: no ANTENNA statement on {macro}.{pin}")
    open(dst, "w").write(f"# DELIBERATE TEST BUG (flows/damage_views.py lef_antenna_drop): {macro}.{pin} without antenna data\n"
                         + "".join(out))
    print(f"damage: {macro}.{pin}: {n} ANTENNA statement(s) removed")


def lef_drop(src, dst, macro, pin=None):
    out, in_macro, cut, n = [], False, False, 0
    head, tail = (["MACRO", macro], ["END", macro]) if pin is None else (["PIN", pin], ["END", pin])
    for line in open(src):
        t = line.split()
        if t[:1] == ["MACRO"]:
            in_macro = t[1] == macro
        if in_macro and t[:2] == head:
            cut, n = True, n + 1
        if not cut:
            out.append(line)
        elif t[:2] == tail:
            cut = False
    if n != 1 or cut:
        sys.exit(f"damage: {macro}{'.' + pin if pin else ''}: {n} block(s) found{', never closed' if cut else ''}, expected 1")
    open(dst, "w").write(f"# DELIBERATE TEST BUG (flows/damage_views.py lef_drop): {macro}{' pin ' + pin if pin else ''} removed\n"
                         + "".join(out))
    print(f"damage: {macro}{' pin ' + pin if pin else ''} removed from the LEF")


def lib_halve(src, dst, cell, table):
    text = open(src).read()
    start = text.index(f"  cell ({cell}) {{")
    t = text.index(f"{table} (", start)
    v0 = text.index("values (", t)
    v1 = text.index(");", v0)
    halved = re.sub(r"-?\d+\.?\d*(?:[eE]-?\d+)?", lambda m: f"{float(m.group()) / 2:.6g}", text[v0 + 8:v1])
    head = f"/* DELIBERATE TEST BUG (flows/damage_views.py lib_halve): {cell}'s first {table} table halved */\n"
    open(dst, "w").write(head + text[:v0 + 8] + halved + text[v1:])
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


def v_swap_conns(src, dst, inst, pins):
    p1, p2 = pins.split(",")
    text = open(src).read()
    m = re.search(rf"^\s*\S+\s+\\?{re.escape(inst)}\s*\(.*?\);", text, re.M | re.S)
    if not m:
        sys.exit(f"damage: no instance {inst} in {src}")
    stmt = m.group(0)
    nets = {p: re.search(rf"\.{p}\s*\(([^()]*)\)", stmt) for p in (p1, p2)}
    if not all(nets.values()):
        sys.exit(f"damage: {inst} lacks pin {p1} or {p2}")
    a, b = nets[p1].group(1), nets[p2].group(1)
    swapped = re.sub(rf"\.({p1}|{p2})\s*\(([^()]*)\)",
                     lambda k: f".{k.group(1)}({b if k.group(1) == p1 else a})", stmt)
    open(dst, "w").write(text[:m.start()] + swapped + text[m.end():])
    print(f"damage: {inst}: {p1} now on {b.strip()}, {p2} on {a.strip()}")


def _groups(text, ttype):
    """(start, end) of every `timing () {` group of that timing_type."""
    out = []
    for m in re.finditer(r"^      timing \(\) \{\n", text, re.M):
        end = text.index("\n      }\n", m.end()) + len("\n      }\n")
        if f"timing_type : {ttype};" in text[m.end():end]:
            out.append((m.start(), end))
    return out


def _pin_table(text, cell, pin, ttype, table):
    """(start, end) of the values of TABLE in CELL's PIN's TTYPE group."""
    c0 = text.index(f"  cell ({cell}) {{")
    c1 = text.find("\n  cell (", c0 + 1)
    c1 = len(text) if c1 < 0 else c1
    p0 = text.find(f"\n    pin ({pin}) {{", c0, c1)
    if p0 < 0:
        sys.exit(f"damage: {cell} has no pin {pin}")
    p1 = text.find("\n    pin (", p0 + 1, c1)
    p1 = c1 if p1 < 0 else p1
    g = [(a, b) for a, b in _groups(text, ttype) if p0 < a < p1]
    if len(g) != 1:
        sys.exit(f"damage: {cell}.{pin} has {len(g)} {ttype} groups")
    t = text.find(f"{table} (", g[0][0], g[0][1])
    if t < 0:
        sys.exit(f"damage: {cell}.{pin} {ttype} has no {table}")
    v0 = text.index("values (", t) + len("values (")
    return v0, text.index(");", v0)


def lib_scale(src, dst, cell, pin, ttype, table, factor):
    text = open(src).read()
    v0, v1 = _pin_table(text, cell, pin, ttype, table)
    new = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group()) * factor:.6g}", text[v0:v1])
    head = f"/* DELIBERATE TEST BUG (flows/damage_views.py lib_scale): {cell}.{pin} {ttype} {table} multiplied by {factor:.6g} */\n"
    open(dst, "w").write(head + text[:v0] + new + text[v1:])
    print(f"damage: {cell}.{pin} {ttype} {table} x {factor:.6g}")


def lib_nan(src, dst, cell, pin, ttype, table):
    text = open(src).read()
    v0, v1 = _pin_table(text, cell, pin, ttype, table)
    new = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", "nan", text[v0:v1])
    head = f"/* DELIBERATE TEST BUG (flows/damage_views.py lib_nan): {cell}.{pin} {ttype} {table} written as nan */\n"
    open(dst, "w").write(head + text[:v0] + new + text[v1:])
    print(f"damage: {cell}.{pin} {ttype} {table} nan")


def lib_drop(src, dst, ttype):
    text = open(src).read()
    g = _groups(text, ttype)
    if not g:
        sys.exit(f"damage: no {ttype} groups in {src}")
    for a, b in reversed(g):
        text = text[:a] + text[b:]
    open(dst, "w").write(f"/* DELIBERATE TEST BUG (flows/damage_views.py lib_drop): every {ttype} group removed */\n" + text)
    print(f"damage: {len(g)} {ttype} group(s) removed")


def lib_shift(src, dst, cell, ttype, delta):
    text = open(src).read()
    c0 = text.index(f"  cell ({cell}) {{")
    c1 = text.find("\n  cell (", c0 + 1)
    c1 = len(text) if c1 < 0 else c1
    g = [(a, b) for a, b in _groups(text, ttype) if c0 < a < c1]
    if not g:
        sys.exit(f"damage: {cell} has no {ttype} groups")
    num = re.compile(r"-?\d+\.?\d*(?:[eE]-?\d+)?")
    for a, b in reversed(g):
        grp = text[a:b]
        grp = re.sub(r"values \(([^;]*)\);", lambda m: "values (" + num.sub(lambda k: f"{float(k.group()) + delta:.6g}", m.group(1)) + ");", grp)
        text = text[:a] + grp + text[b:]
    open(dst, "w").write(f"/* DELIBERATE TEST BUG (flows/damage_views.py lib_shift): {cell}'s {ttype} groups shifted by {delta} ns */\n"
                         + text)
    print(f"damage: {cell}: {len(g)} {ttype} group(s) shifted by {delta} ns")


def _module(text, cell):
    m = re.search(rf"^module {re.escape(cell)} \(.*?^endmodule\n", text, re.M | re.S)
    if not m:
        sys.exit(f"damage: no module {cell}")
    return m


def _write_v(dst, text, what):
    """A damaged Verilog copy, its first line saying so."""
    open(dst, "w").write(f"// DELIBERATE TEST BUG (flows/damage_views.py): {what}\n" + text)


def _edit_module(src, dst, cell, edit, what):
    """CELL's module of SRC (CELL "-": the whole file) through edit(body)
    -> body, written to DST."""
    text = open(src).read()
    a, b = (0, len(text)) if cell == "-" else _module(text, cell).span()
    body = edit(text[a:b])
    if body == text[a:b]:
        sys.exit(f"damage: {what}: {cell} unchanged")
    _write_v(dst, text[:a] + body + text[b:], what)
    print(f"damage: {what}")


def _line(body, cell, part):
    """The one line of body holding PART (fragments joined by "..." found
    in that order)."""
    frags = part.split("...")

    def holds(ln):
        at = 0
        for f in frags:
            at = ln.find(f, at)
            if at < 0:
                return False
            at += len(f)
        return True
    lines = [ln for ln in body.split("\n") if holds(ln)]
    if len(lines) != 1:
        sys.exit(f"damage: {len(lines)} lines of {cell} contain '{part}' (want 1)")
    return lines[0]


def v_drop_line(src, dst, cell, part):
    def edit(body):
        return body.replace(_line(body, cell, part) + "\n", "", 1)
    _edit_module(src, dst, cell, edit, f"{cell}: the line with '{part}' removed")


def _path(body, cell, i, o):
    ln = _line(body, cell, f"({i} => {o}) = ")
    m = re.fullmatch(r"(\s*\(\w+ => \w+\) = )(\(([^,]+), ([^)]+)\)|[^;]+);", ln)
    if not m:
        sys.exit(f"damage: {cell}: cannot read '{ln.strip()}'")
    return ln, m


def v_swap_path(src, dst, cell, i, o):
    def edit(body):
        ln, m = _path(body, cell, i, o)
        if not m.group(3):
            sys.exit(f"damage: {cell} ({i} => {o}) has one delay")
        return body.replace(ln, f"{m.group(1)}({m.group(4)}, {m.group(3)});")
    _edit_module(src, dst, cell, edit, f"{cell} ({i} => {o}): rise and fall delays exchanged")


def v_copy_path(src, dst, cell, frm, to, o):
    def edit(body):
        ln, m = _path(body, cell, to, o)
        _, f = _path(body, cell, frm, o)
        return body.replace(ln, f"{m.group(1)}{f.group(2)};")
    _edit_module(src, dst, cell, edit, f"{cell} ({to} => {o}) given the delays of ({frm} => {o})")


NUMBER = r"(?<![\w.$'])-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?(?![\w.'])"


def moved(v, new):
    """NEW for a number v: a number, or +Kh / -Kh half units of v's third
    significant digit."""
    m = re.fullmatch(r"([-+])([\d.]+)h", new)
    if not m:
        return new
    x = float(v)
    if x == 0:
        sys.exit("damage: a number 0 has no significant digit to move by")
    half = 0.5 * 10 ** (math.floor(math.log10(abs(x))) - 2)
    return f"{x + (1 if m.group(1) == '+' else -1) * float(m.group(2)) * half:.9g}"


def v_number(src, dst, cell, part, which, new):
    def edit(body):
        ln = _line(body, cell, part)
        nums = list(re.finditer(NUMBER, ln))
        idx = range(len(nums)) if which == "all" else [int(which)]
        if not nums or max(idx) >= len(nums):
            sys.exit(f"damage: '{ln.strip()}' has no number {which}")
        out = ln
        for k in sorted(idx, reverse=True):
            n = nums[k]
            out = out[:n.start()] + moved(n.group(0), new) + out[n.end():]
        print(f"damage: {cell}: '{ln.strip()}' -> '{out.strip()}'")
        return body.replace(ln, out)
    _edit_module(src, dst, cell, edit, f"{cell}: number {which} of the line with '{part}' set to {new}")


def v_edit(src, dst, cell, old, new):
    old, new = old.replace("\\n", "\n"), new.replace("\\n", "\n")
    def edit(body):
        if body.count(old) != 1:
            sys.exit(f"damage: '{old}' occurs {body.count(old)} times in {cell} (want 1)")
        return body.replace(old, new)
    _edit_module(src, dst, cell, edit, f"{cell}: '{old}' replaced by '{new}'")


def v_zero_delays(src, dst):
    text, n = re.subn(r"^(\s*\(\S+ => \S+\) = ).*;$", r"\g<1>0;", open(src).read(), flags=re.M)
    if not n:
        sys.exit("damage: no specify paths")
    _write_v(dst, text, "every specify path delay set to 0")
    print(f"damage: {n} specify path delays set to 0")


def v_unguard(src, dst):
    lines, out, n, skip_endif = open(src).read().split("\n"), [], 0, False
    for ln in lines:
        if ln.strip() == "`ifndef __ICARUS__":
            n += 1
            skip_endif = True
            continue
        if skip_endif and ln.strip() == "`endif":
            skip_endif = False
            continue
        out.append(ln)
    if not n:
        sys.exit("damage: no `ifndef __ICARUS__ guards")
    _write_v(dst, "\n".join(out), "the `ifndef __ICARUS__ guards of the timing checks removed")
    print(f"damage: {n} timing-check guards removed")


def v_no_notifier(src, dst):
    text, n = re.subn(r"^\s*always @\(notifier\).*\n", "", open(src).read(), flags=re.M)
    if not n:
        sys.exit("damage: no notifier processes")
    _write_v(dst, text, "the notifier no longer drives the outputs to X")
    print(f"damage: {n} notifier processes removed")


def v_latch_keeps_x(src, dst, cell):
    def edit(body):
        k = re.search(r"always @\((\w+) or (\w+)\) begin : (\w+)\n", body)
        if not k:
            sys.exit(f"damage: {cell} has no latch block")
        ins = f"    if (^{{{k.group(1)}, {k.group(2)}}} === 1'bx) disable {k.group(3)};\n"
        # after the block's declarations
        at = body.index("    integer i;\n", k.end()) + len("    integer i;\n")
        return body[:at] + ins + body[at:]
    _edit_module(src, dst, cell, edit, f"{cell} keeps its state on an unknown input")


def v_no_x_rule(src, dst, cell):
    def edit(body):
        body, n = re.subn(r"\^\{[^}]*\} !== 1'bx", "1'b1", body)
        if not n:
            sys.exit(f"damage: {cell} has no X rule")
        return body
    _edit_module(src, dst, cell, edit, f"{cell} evaluates unknown inputs as Verilog operators do")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    mode, src, dst = sys.argv[1:4]
    if mode == "lef_pin_move" and len(sys.argv) == 7:
        lef_pin_move(src, dst, sys.argv[4], sys.argv[5], float(sys.argv[6]))
    elif mode == "lef_antenna_scale" and len(sys.argv) == 8:
        lef_antenna_scale(src, dst, sys.argv[4], sys.argv[5], sys.argv[6], float(sys.argv[7]))
    elif mode == "lef_antenna_drop" and len(sys.argv) == 6:
        lef_antenna_drop(src, dst, sys.argv[4], sys.argv[5])
    elif mode == "lef_drop" and len(sys.argv) in (5, 6):
        lef_drop(src, dst, *sys.argv[4:])
    elif mode == "lib_halve" and len(sys.argv) == 6:
        lib_halve(src, dst, sys.argv[4], sys.argv[5])
    elif mode == "cdl_swap_pins" and len(sys.argv) == 6:
        cdl_swap_pins(src, dst, sys.argv[4], sys.argv[5])
    elif mode == "v_swap_conns" and len(sys.argv) == 6:
        v_swap_conns(src, dst, sys.argv[4], sys.argv[5])
    elif mode == "lib_drop" and len(sys.argv) == 5:
        lib_drop(src, dst, sys.argv[4])
    elif mode == "lib_scale" and len(sys.argv) == 9:
        lib_scale(src, dst, *sys.argv[4:8], float(sys.argv[8]))
    elif mode == "lib_nan" and len(sys.argv) == 8:
        lib_nan(src, dst, *sys.argv[4:8])
    elif mode == "lib_shift" and len(sys.argv) == 7:
        lib_shift(src, dst, sys.argv[4], sys.argv[5], float(sys.argv[6]))
    elif mode == "v_zero_delays" and len(sys.argv) == 4:
        v_zero_delays(src, dst)
    elif mode == "v_unguard" and len(sys.argv) == 4:
        v_unguard(src, dst)
    elif mode == "v_no_notifier" and len(sys.argv) == 4:
        v_no_notifier(src, dst)
    elif mode == "v_latch_keeps_x" and len(sys.argv) == 5:
        v_latch_keeps_x(src, dst, sys.argv[4])
    elif mode == "v_no_x_rule" and len(sys.argv) == 5:
        v_no_x_rule(src, dst, sys.argv[4])
    elif mode == "v_swap_path" and len(sys.argv) == 7:
        v_swap_path(src, dst, *sys.argv[4:7])
    elif mode == "v_copy_path" and len(sys.argv) == 8:
        v_copy_path(src, dst, *sys.argv[4:8])
    elif mode == "v_number" and len(sys.argv) == 8:
        v_number(src, dst, *sys.argv[4:8])
    elif mode == "v_drop_line" and len(sys.argv) == 6:
        v_drop_line(src, dst, *sys.argv[4:6])
    elif mode == "v_edit" and len(sys.argv) == 7:
        v_edit(src, dst, *sys.argv[4:7])
    else:
        sys.exit(__doc__)
