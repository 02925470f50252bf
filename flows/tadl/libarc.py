"""Tables of one Liberty file, read strictly: the clocked arcs and the
constraints the arc checks compare with simulation (arrival.py,
arcs_vs_bench.py). A cell, pin, timing group or table that is not there,
a value that is not a finite number, a row of the wrong length or a point
off the table's grid is an error (LibertyError), never a default.
Standard library only."""
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402  (block_at, templates_of)


class LibertyError(Exception):
    pass


def read(path):
    """The text of a Liberty file and its templates."""
    try:
        text = open(path).read()
    except OSError as e:
        raise LibertyError(f"Liberty {path} unreadable: {e}")
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise LibertyError(f"{path} is not a Liberty file (no library group)")
    return text, spec.templates_of(text)


def _groups(text, head):
    """The bodies of the groups opened by `head` (a regex) in text."""
    return [spec.block_at(text, m.start()) for m in re.finditer(head, text)]


def cell(text, name):
    found = _groups(text, rf"\n\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{")
    if len(found) != 1:
        raise LibertyError(f"cell {name}: {len(found)} groups in the Liberty (want 1)")
    return found[0]


def pin(cell_text, cname, name):
    found = _groups(cell_text, rf"\n\s*pin\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{")
    if len(found) != 1:
        raise LibertyError(f"{cname}.{name}: {len(found)} pin groups (want 1)")
    return found[0]


def number(s, what):
    try:
        v = float(s)
    except ValueError:
        raise LibertyError(f"{what}: '{s}' is not a number")
    if not math.isfinite(v):
        raise LibertyError(f"{what}: '{s}' is not a finite number")
    return v


def attribute(block, key, what):
    """A simple attribute of a group (before its first sub-group)."""
    head = re.split(r"\n\s*\w+\s*\([^)]*\)\s*\{", block)[0]
    m = re.findall(rf"\b{key}\s*:\s*([^;]+);", head)
    if len(m) != 1:
        raise LibertyError(f"{what}: {len(m)} '{key}' attributes (want 1)")
    return number(m[0].strip().strip('"'), f"{what} {key}")


def _list(s, what):
    return [number(x.strip(), what) for x in s.replace("\\", " ").split(",") if x.strip()]


def table(group, kind, templates, what):
    """(index_1, index_2, rows) of the KIND table of a timing group."""
    k = list(re.finditer(rf"\b{kind}\s*\(\s*(\w*)\s*\)\s*\{{", group))
    if len(k) != 1:
        raise LibertyError(f"{what}: {len(k)} {kind} tables (want 1)")
    body = spec.block_at(group, k[0].start())
    tmpl = k[0].group(1)
    if tmpl not in templates:
        raise LibertyError(f"{what}: {kind} names template '{tmpl}', which the file does not define")
    i1, i2 = templates[tmpl]
    f1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
    f2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
    i1 = _list(f1.group(1), f"{what} index_1") if f1 else i1
    i2 = _list(f2.group(1), f"{what} index_2") if f2 else i2
    v = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not v or not i1 or not i2:
        raise LibertyError(f"{what}: {kind} has no values or no indexes")
    rows = [_list(r, f"{what} {kind}") for r in re.findall(r"\"([^\"]*)\"", v.group(1))]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"{what}: {kind} is not {len(i1)} x {len(i2)} values")
    return i1, i2, rows


def timing(pin_text, related, ttype, what):
    """The one timing group of a pin with this related pin and type."""
    found = [g for g in _groups(pin_text, r"\btiming\s*\(\s*\)\s*\{")
             if re.search(rf"related_pin\s*:\s*\"{re.escape(related)}\"\s*;", g)
             and re.search(rf"timing_type\s*:\s*{ttype}\s*;", g)]
    if len(found) != 1:
        raise LibertyError(f"{what}: {len(found)} {ttype} groups related to {related} (want 1)")
    return found[0]


def arc(text, templates, cname, pname, related, ttype, kind):
    """(index_1, index_2, rows) of cell CNAME, pin PNAME, the timing group
    related to RELATED of type TTYPE, table KIND."""
    what = f"{cname}.{pname} {related} {ttype}"
    g = timing(pin(cell(text, cname), cname, pname), related, ttype, what)
    return table(g, kind, templates, what)


def _bracket(axis, x, what):
    if not axis[0] - 1e-12 <= x <= axis[-1] + 1e-12:
        raise LibertyError(f"{what}: {x} lies off the table's axis {axis[0]} .. {axis[-1]}")
    for i in range(len(axis) - 1):
        if x <= axis[i + 1] + 1e-12:
            return i, (x - axis[i]) / (axis[i + 1] - axis[i])
    return len(axis) - 2, 1.0


def at(t, x, y, what="table"):
    """Bilinear value of table t = (index_1, index_2, rows) at (x, y), on
    the table's grid (no extrapolation)."""
    i1, i2, rows = t
    a, fa = _bracket(i1, x, what)
    b, fb = _bracket(i2, y, what)
    return ((1 - fa) * ((1 - fb) * rows[a][b] + fb * rows[a][b + 1])
            + fa * ((1 - fb) * rows[a + 1][b] + fb * rows[a + 1][b + 1]))
