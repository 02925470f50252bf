"""A LEF read strictly, and its macros and pins set beside the GDS cells and
their Metal1 labels (KLayout Python). Shared by lef_vs_gds.py and
lef_antenna.py, so both judge the same file the same way.

read_lef(path) reads the statements our LEF writer and the kit's
sg13g2_stdcell LEF write (VERSION, BUSBITCHARS, DIVIDERCHAR,
PROPERTYDEFINITIONS, SITE, MACRO with CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY,
SITE, PROPERTY, PIN with DIRECTION, USE, SHAPE, NETEXPR, ANTENNA* and
PORT, OBS, LAYER, RECT, END LIBRARY). Any other statement, a number that
is not a finite number, an END that names another block, or a file that
stops before END LIBRARY raises LefError with the line: a LEF that cannot be
read whole is never judged.

coverage(macros, ly) names every GDS cell without a macro, every macro
without a GDS cell, every Metal1 label without a LEF pin and every LEF pin
without a label; no cell on either side is itself a problem."""
import math
import os
import sys

import klayout.db as kdb

M1, M1_TEXT, BOUNDARY = (8, 0), (8, 25), (189, 0)


# Statements that open a block and end with their line (no ';'): token count.
OPENERS = {"MACRO": 2, "PIN": 2, "SITE": 2, "PORT": 1, "OBS": 1, "PROPERTYDEFINITIONS": 1}
# Pin antenna statements other than the two compared: a number, then LAYER name.
OTHER_ANTENNA = {"ANTENNAMAXAREACAR", "ANTENNAMAXCUTCAR", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA"}
SYMMETRY = {"X", "Y", "R90"}


class LefError(Exception):
    pass


def _num(tok, line):
    try:
        v = float(tok)
    except ValueError:
        raise LefError(f"line {line}: \"{tok}\" is not a number") from None
    if not math.isfinite(v):
        raise LefError(f"line {line}: \"{tok}\" is not a finite number")
    return v


def _statements(path):
    """(line, [tokens]) per statement; ';' ends one, and so does a line
    that opens or closes a block (MACRO x, PIN x, PORT, OBS, END x)."""
    if not os.path.isfile(path):
        raise LefError(f"no file {path}")
    cur, start = [], 0
    for n, raw in enumerate(open(path), 1):
        toks = raw.split("#", 1)[0].replace(";", " ; ").split()
        for t in toks:
            if not cur:
                start = n
            if t == ";":
                yield start, cur
                cur = []
            else:
                cur.append(t)
        if cur and (cur[0] == "END" and len(cur) <= 2 or OPENERS.get(cur[0]) == len(cur)):
            yield start, cur
            cur = []
    if cur:
        raise LefError(f"line {start}: a statement that never ends ({' '.join(cur[:6])})")


def read_lef(path):
    """{macro: {"size": (w, h) | None, "line": n, "pins": {pin: {"use",
    "direction", "rects": [(layer, (x0, y0, x1, y1))], "gate": [(area,
    layer)], "diff": [...], "model": bool, "gate_before_model": bool}}}}"""
    macros = {}
    stack = []          # open blocks: (kind, name)
    macro = pin = None
    layer = None
    ended = False
    seen = 0
    for line, t in _statements(path):
        seen += 1
        if ended:
            raise LefError(f"line {line}: {' '.join(t)} after END LIBRARY")
        kw, where = t[0], stack[-1][0] if stack else "LIBRARY"
        if kw == "END":
            if t[1:] == ["LIBRARY"]:
                if stack:
                    raise LefError(f"line {line}: END LIBRARY inside {stack[-1][0]} {stack[-1][1]}")
                ended = True
                continue
            if not stack:
                raise LefError(f"line {line}: END {' '.join(t[1:])} closes no block")
            kind, name = stack.pop()
            if t[1:] != ([name] if name else []):
                raise LefError(f"line {line}: END {' '.join(t[1:])} closes {kind} {name}".rstrip())
            if kind == "MACRO":
                macro = None
            elif kind == "PIN":
                pin = None
            layer = None
            continue
        if where == "LIBRARY":
            if kw in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and len(t) == 2:
                continue
            if kw == "SITE" and len(t) == 2:
                stack.append(("SITE", t[1]))
                continue
            if kw == "PROPERTYDEFINITIONS" and len(t) == 1:
                stack.append((kw, kw))
                continue
            if kw == "MACRO" and len(t) == 2:
                if t[1] in macros:
                    raise LefError(f"line {line}: MACRO {t[1]} a second time")
                macro = macros[t[1]] = {"size": None, "line": line, "pins": {}}
                stack.append(("MACRO", t[1]))
                continue
        elif where == "PROPERTYDEFINITIONS":
            if len(t) >= 3:
                continue
        elif where == "SITE":
            if kw == "CLASS" and len(t) == 2 or kw == "SYMMETRY" and 1 < len(t) <= 4 and set(t[1:]) <= SYMMETRY:
                continue
            if kw == "SIZE" and len(t) == 4 and t[2] == "BY":
                _num(t[1], line), _num(t[3], line)
                continue
        elif where == "MACRO":
            if (kw == "CLASS" and len(t) in (2, 3) or kw == "SITE" and len(t) == 2 or kw == "PROPERTY" and len(t) == 3
                    or kw == "SYMMETRY" and 1 < len(t) <= 4 and set(t[1:]) <= SYMMETRY):
                continue
            if kw == "FOREIGN" and len(t) == 4 or kw == "ORIGIN" and len(t) == 3:
                for v in t[-2:]:
                    _num(v, line)
                continue
            if kw == "SIZE" and len(t) == 4 and t[2] == "BY":
                macro["size"] = (_num(t[1], line), _num(t[3], line))
                continue
            if kw == "PIN" and len(t) == 2:
                if t[1] in macro["pins"]:
                    raise LefError(f"line {line}: PIN {t[1]} a second time in MACRO {stack[-1][1]}")
                pin = macro["pins"][t[1]] = {"use": None, "direction": None, "rects": [], "gate": [], "diff": [],
                                             "model": False, "gate_before_model": False}
                stack.append(("PIN", t[1]))
                continue
            if kw == "OBS" and len(t) == 1:
                stack.append(("OBS", ""))
                continue
        elif where == "PIN":
            if kw in ("USE", "DIRECTION", "SHAPE") and len(t) == 2:
                if kw != "SHAPE":
                    pin[kw.lower()] = t[1]
                continue
            if kw == "NETEXPR" and len(t) >= 2:
                continue
            if kw in OTHER_ANTENNA and len(t) in (2, 4) and (len(t) == 2 or t[2] == "LAYER"):
                _num(t[1], line)
                continue
            if kw == "ANTENNAMODEL" and len(t) == 2:
                pin["model"] = t[1] == "OXIDE1"
                continue
            if kw in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and len(t) in (2, 4) and (len(t) == 2 or t[2] == "LAYER"):
                key = "gate" if kw == "ANTENNAGATEAREA" else "diff"
                pin[key].append((_num(t[1], line), t[3] if len(t) == 4 else None))
                if key == "gate" and not pin["model"]:
                    pin["gate_before_model"] = True
                continue
            if kw == "PORT" and len(t) == 1:
                stack.append(("PORT", ""))
                continue
        elif where in ("PORT", "OBS"):
            if kw == "LAYER" and len(t) == 2:
                layer = t[1]
                continue
            if kw == "RECT" and len(t) == 5:
                box = tuple(_num(v, line) for v in t[1:])
                if layer is None:
                    raise LefError(f"line {line}: RECT before any LAYER")
                if where == "PORT":
                    pin["rects"].append((layer, box))
                continue
        raise LefError(f"line {line}: unread statement \"{' '.join(t)}\" in {where}")
    if not seen:
        raise LefError(f"{path} holds no statement: no macro")
    if not ended:
        raise LefError("the file stops before END LIBRARY" + (f" (inside {stack[-1][0]} {stack[-1][1]})" if stack else ""))
    return macros


def read_gds(path):
    if not os.path.isfile(path):
        raise LefError(f"no file {path}")
    ly = kdb.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise LefError(f"GDS {path} unreadable: {str(e).splitlines()[0]}") from None
    return ly


def labels(ly, cell):
    """{label: Point} of the cell's own Metal1 text."""
    li = ly.find_layer(*M1_TEXT)
    out = {}
    if li is None:
        return out
    for s in cell.each_shape(li):
        if s.is_text():
            out.setdefault(s.text.string, kdb.Point(s.text.x, s.text.y))
    return out


def coverage(macros, ly):
    """Problems (strings) in matching LEF macros and pins to GDS cells and
    Metal1 labels, both ways."""
    bad = []
    cells = {c.name: c for c in ly.each_cell()}
    if not cells:
        bad.append("the GDS holds no cell")
    if not macros:
        bad.append(f"the LEF holds no macro (the GDS holds {len(cells)} cells)")
    for name in cells:
        if name not in macros:
            bad.append(f"{name}: in the GDS, no LEF macro")
    for name, m in macros.items():
        cell = cells.get(name)
        if cell is None:
            bad.append(f"{name}: in the LEF, not in the GDS")
            continue
        if m["size"] is None:
            bad.append(f"{name}: LEF macro without SIZE")
        lab = labels(ly, cell)
        if not lab:
            bad.append(f"{name}: no Metal1 label in the GDS")
        for p in lab:
            if p not in m["pins"]:
                bad.append(f"{name}.{p}: labelled on Metal1 in the GDS, no LEF pin")
        for p, pin in m["pins"].items():
            if p not in lab:
                bad.append(f"{name}.{p}: LEF pin without a Metal1 label in the GDS")
            if not pin["rects"]:
                bad.append(f"{name}.{p}: LEF pin without a RECT")
            if pin["use"] is None:
                bad.append(f"{name}.{p}: LEF pin without USE")
    return bad


def load(lef, gds, prog):
    """(macros, layout, coverage problems) of LEF and GDS; a file that
    cannot be read whole is printed as PROG's one-line error, exit 2."""
    try:
        macros, ly = read_lef(lef), read_gds(gds)
    except LefError as e:
        print(f"{prog}: {e}")
        sys.exit(2)
    return macros, ly, coverage(macros, ly)
