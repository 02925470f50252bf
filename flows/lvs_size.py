#!/usr/bin/env python3
"""W and L at each LVS set-up's tolerance: copies of the schematic with one
device's width or length moved just past the tolerance (LVS alone must fail)
and, where the set-up allows one, just inside it (LVS must match). Each copy
goes through the project's own LVS wrapper, so a tolerance slipped into a
wrapper, or another set-up put in the kit's place, fails this check.

  lvs_size.py kit --out DIR CELL...
      The kit KLayout deck (flows/lvs.sh), per cell: the layout
      build/check/lvs/CELL_TAPPED.gds against copies of CELL_TAPPED.cdl.
      The deck sets no MOS W/L tolerance (its only tolerance statements are
      in the inductor and diode classes of rule_decks/custom_devices.lvs),
      so there is no inside case; the past cases are one database unit of
      the layout (read from the GDS: 1 nm), the least length a layout can
      hold: the cell's widest device 1 dbu wider and 1 dbu narrower, its
      longest device (with every finger in parallel with it) 1 dbu longer
      and 1 dbu shorter. The intact schematic is compared first (must
      match); each copy must then be "Netlists don't match". The copy is
      read back before the run: it differs from the intact schematic in the
      planted numbers only, so the flipped verdict is theirs.
  lvs_size.py netgen --out DIR --gds GDS --top TOP --cdl CDL --layout-netlist SPICE --instance INST...
      Magic + netgen with the kit's netgen set-up (flows/lvs_netgen.sh, on
      the one extraction SPICE), the flattened schematic CDL of TOP. The
      tolerance is read from the kit's setup file (`property ... tolerance
      {w T} {l T}` of the device's model). Netgen merges parallel devices
      (W added, L critical) and calls a pair different when 2|a-b|/(a+b)
      > T. The devices: each INST's widest (for W) and longest (for L); its
      parallel group is the one device netgen compares, so W moves the
      group's sum (one finger takes the change) and L moves every finger.
      Past: 1.2 T above and below (must be "Circuits match uniquely." with
      "Property errors were found.", the one property error that group's W
      or L at the planted value); inside: 0.8 T above and below (must match).
      The intact schematic is compared first (must match).

Every copy's first line says it is a deliberate test damage. A table of the
cases ends the run. Exit 0 when every case gives its expected verdict, 1
when one does not (each named), 2 when there is no verdict (a missing or
unparsed input, a crash, a wrapper that wrote no report).
Run with $PYTHON_EXE (the kit case reads the GDS database unit with klayout.db).
"""
import argparse
import functools
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CHECK = os.path.join(ROOT, "build/check/lvs")   # each cell between TAPs: GDS and intent CDL
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NETGEN_SETUP = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl")
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PAST, INSIDE = 1.2, 0.8          # multiples of a relative tolerance
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}  # to um
NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)$", re.I)


class NoVerdict(Exception):
    pass


def um(text):
    """A SPICE number (1u, 0.13u, 1e-6, 500n) in micrometres."""
    m = NUM.match(text)
    if not m or m.group(2).lower() == "meg":
        raise NoVerdict(f"unparsed number '{text}'")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def read_cdl(path):
    """The file's lines (continuations joined) and, per subcircuit, its MOS
    devices: dicts of index, name, d g s b, model, w, l (um)."""
    try:
        raw = open(path).read().splitlines()
    except OSError as e:
        raise NoVerdict(f"{path}: {e.strerror}")
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    subckts, cur = {}, None
    for k, line in enumerate(lines):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        head = t[0].upper()
        if head == ".SUBCKT":
            cur = subckts.setdefault(t[1], [])
        elif head == ".ENDS":
            cur = None
        elif head.startswith("M") and cur is not None:
            if len(t) < 6 or t[5] not in MODELS:
                raise NoVerdict(f"{path}:{k + 1}: unparsed device line: {line}")
            params = dict(p.split("=", 1) for p in t[6:] if "=" in p)
            if "w" not in params or "l" not in params:
                raise NoVerdict(f"{path}:{k + 1}: device without w or l: {line}")
            cur.append({"index": k, "name": t[0], "d": t[1], "g": t[2], "s": t[3], "b": t[4],
                        "model": t[5], "w": um(params["w"]), "l": um(params["l"])})
    return lines, subckts


def parallel_group(dev, devices):
    """The devices a set-up merges with DEV: same model, gate, bulk, L and
    the same two diffusion nets (either way round)."""
    key = lambda x: (x["model"], x["g"], x["b"], frozenset((x["d"], x["s"])), round(x["l"], 9))
    return [x for x in devices if key(x) == key(dev)]


def widest(devices):
    return max(devices, key=lambda x: x["w"])      # first of equals


def longest(devices):
    return max(devices, key=lambda x: x["l"])


def netgen_moved(was, r, sign):
    """The value netgen finds r off WAS, above (sign 1) or below (-1): its
    difference 2|a-b|/(a+b) of the two is r."""
    return was * (2 + sign * r) / (2 - sign * r)


def write_copy(lines, subckts, changes, what, dst):
    """LINES with each (index, param, um) of CHANGES written in, the first
    line saying it is a deliberate test damage. The copy is read back: every
    device as it was but the planted numbers."""
    out = list(lines)
    planted = {}
    for k, param, value in changes:
        t = out[k].split()
        hits = [i for i, x in enumerate(t) if x.lower().startswith(param + "=")]
        if len(hits) != 1:
            raise NoVerdict(f"device line without one {param}=: {out[k]}")
        t[hits[0]] = f"{param}={value:.10g}u"
        out[k] = " ".join(t)
        planted[(k, param)] = value
    os.makedirs(os.path.dirname(dst), exist_ok=True)
    with open(dst, "w") as f:
        f.write(f"* DELIBERATE TEST BUG (flows/lvs_size.py): {what}\n")
        f.write("\n".join(out) + "\n")
    _, back = read_cdl(dst)
    same = lambda a, b: all(a[x] == b[x] for x in ("name", "d", "g", "s", "b", "model"))
    for name, devs in subckts.items():
        got = back.get(name, [])
        if len(got) != len(devs) or not all(same(a, b) for a, b in zip(devs, got)):
            raise NoVerdict(f"{dst}: .SUBCKT {name} does not read back as written")
        for a, b in zip(devs, got):
            for param in ("w", "l"):
                want = planted.get((a["index"], param), a[param])
                if abs(b[param] - want) > 1e-9:
                    raise NoVerdict(f"{dst}: {a['name']} {param} reads back {b[param]}, not {want}")


def run(cmd, env=None):
    r = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


# ---- the kit KLayout deck, per cell ----------------------------------------

def dbu_of(gds):
    import klayout.db as kdb
    if not os.path.isfile(gds):
        raise NoVerdict(f"no layout {gds}")
    layout = kdb.Layout()
    layout.read(gds)
    return layout.dbu


def kit_lvs(cell, cdl, rundir):
    """flows/lvs.sh of CELL_TAPPED against CDL: True on a match (exit 0),
    False on a mismatch (exit 1); anything else is no verdict."""
    top = f"{cell}_TAPPED"
    rc, text = run(["flows/lvs.sh", os.path.join(CHECK, top + ".gds"), cdl, top, rundir])
    if rc not in (0, 1):
        raise NoVerdict(f"{cell}: kit LVS gave no verdict (exit {rc}): {text.strip()}")
    return rc == 0


def kit(args):
    rows, fails = [], []
    for cell in args.cells:
        cdl = os.path.join(CHECK, f"{cell}_TAPPED.cdl")
        lines, subckts = read_cdl(cdl)
        devices = subckts.get(cell)
        if not devices:
            raise NoVerdict(f"{cdl}: no devices in .SUBCKT {cell}")
        step = dbu_of(os.path.join(CHECK, f"{cell}_TAPPED.gds"))
        if not kit_lvs(cell, cdl, os.path.join(args.out, f"lvs_{cell}_control")):
            raise NoVerdict(f"{cell}: the intact schematic does not match")
        for param, dev in (("W", widest(devices)), ("L", longest(devices))):
            for sign in (1, -1):
                delta = sign * step
                if param == "W":        # one finger: the merged W moves by delta
                    group = [dev]
                    changes = [(dev["index"], "w", dev["w"] + delta)]
                else:                   # every finger, or the group would split
                    group = parallel_group(dev, devices)
                    changes = [(x["index"], "l", x["l"] + delta) for x in group]
                name = "+".join(x["name"] for x in group)
                was = dev[param.lower()]
                tag = f"{param}{'+' if sign > 0 else '-'}"
                what = (f"{cell} {name} {param} {was:g} um -> {was + delta:.10g} um "
                        f"(one database unit {'more' if sign > 0 else 'less'})")
                copy = os.path.join(args.out, f"{cell}.{tag}.cdl")
                write_copy(lines, subckts, changes, what, copy)
                caught = not kit_lvs(cell, copy, os.path.join(args.out, f"lvs_{cell}_{tag}"))
                rows.append((cell, name, param, f"{was:g}", f"{was + delta:.10g}",
                             f"{delta * 1000:+.0f} nm", "mismatch", "mismatch" if caught else "match"))
                if not caught:
                    fails.append(f"{cell} {name} {param} {delta * 1000:+.0f} nm: kit LVS matched it")
    return rows, fails


# ---- Magic + netgen on a block ---------------------------------------------

@functools.lru_cache(maxsize=None)
def netgen_tolerance(model):
    """{'w': T, 'l': T} of MODEL from the kit's netgen setup: the block of
    `lappend devices` that names it, its `tolerance` statements (every one
    the same)."""
    try:
        text = open(NETGEN_SETUP).read()
    except OSError as e:
        raise NoVerdict(f"netgen setup {NETGEN_SETUP}: {e.strerror}")
    found = []
    for block in re.split(r"^set devices \{\}", text, flags=re.M)[1:]:
        if not re.search(rf"^lappend devices {re.escape(model)}\s*$", block, re.M):
            continue
        for stmt in re.findall(r"property\s+\"-circuit[12] \$dev\"\s+tolerance\s+(.*)", block):
            pairs = dict((k, float(v)) for k, v in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", stmt))
            found.append(pairs)
    if not found or any(set(f) != {"w", "l"} or f != found[0] for f in found):
        raise NoVerdict(f"{NETGEN_SETUP}: no single w/l tolerance for {model}: {found}")
    return found[0]


def final_result(comp):
    """netgen's final result lines."""
    lines, on = [], False
    for line in comp.splitlines():
        if line.startswith("Final result:"):
            on = True
            line = line[len("Final result:"):].strip()
            if line:
                lines.append(line)
            continue
        if on:
            if line.strip() == "." or (not line.strip() and lines):
                break
            if line.strip():
                lines.append(line.strip())
    return lines


def property_errors(comp):
    """(circuit1 device, circuit2 device, [(param, v1, v2)]) per pair netgen
    lists with property errors."""
    out, cur = [], None
    for line in comp.splitlines():
        m = re.match(r"^(\S+):(\S+) vs\. (\S+):(\S+):$", line)
        if m:
            cur = (m.group(2), m.group(4), [])
            out.append(cur)
            continue
        m = re.match(r"^\s+(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=", line)
        if m and cur:
            cur[2].append((m.group(1), float(m.group(2)), float(m.group(3))))
        elif not line.strip():
            cur = None
    return out


def netgen_case(args, copy, rundir):
    env = dict(os.environ, LAYOUT_NETLIST=args.layout_netlist)
    rc, text = run(["flows/lvs_netgen.sh", args.gds, args.top, copy, rundir], env)
    comp = os.path.join(rundir, "comp.out")
    if rc not in (0, 1) or not os.path.isfile(comp):
        raise NoVerdict(f"lvs_netgen.sh gave no verdict (exit {rc}): {text.strip()}")
    body = open(comp).read()
    return rc, final_result(body), property_errors(body)


def netgen(args):
    if not os.path.isfile(args.layout_netlist):
        raise NoVerdict(f"no layout netlist {args.layout_netlist}")
    lines, subckts = read_cdl(args.cdl)
    devices = subckts.get(args.top)
    if not devices:
        raise NoVerdict(f"{args.cdl}: no devices in .SUBCKT {args.top}")
    picks = []
    for inst in args.instance:
        mine = [d for d in devices if d["name"].startswith(f"M{inst}/")]
        if not mine:
            raise NoVerdict(f"{args.cdl}: no device of instance {inst}")
        for param, dev in (("w", widest(mine)), ("l", longest(mine))):
            picks.append((inst, param, dev, netgen_tolerance(dev["model"])[param]))
    rc, final, _ = netgen_case(args, args.cdl, os.path.join(args.out, "control"))
    if rc != 0:
        raise NoVerdict(f"the intact schematic does not match: {' '.join(final)}")
    rows, fails = [], []
    for inst, param, dev, tol in picks:
        group = parallel_group(dev, devices)
        label = "+".join(x["name"].split("/", 1)[1] for x in group)
        was = sum(x["w"] for x in group) if param == "w" else dev["l"]
        names = {p + x["name"] for x in group for p in ("", "X")}   # as netgen names them
        for k, expect in ((PAST, "property error"), (INSIDE, "match")):
            for sign in (1, -1):
                r = k * tol
                new = netgen_moved(was, r, sign)
                if param == "w":
                    changes = [(dev["index"], "w", dev["w"] + new - was)]
                else:
                    changes = [(x["index"], "l", new) for x in group]
                tag = f"{inst}.{param}{'+' if sign > 0 else '-'}{k:g}"
                what = (f"{inst}: device {label} {param} {was:g} um -> {new:.10g} um as netgen "
                        f"merges it ({k:g} x the set-up's tolerance {tol:g}, "
                        f"{'above' if sign > 0 else 'below'})")
                copy = os.path.join(args.out, f"{args.top}.{tag}.cdl")
                write_copy(lines, subckts, changes, what, copy)
                rc, final, errs = netgen_case(args, copy, os.path.join(args.out, "lvs_" + tag))
                got = "match" if rc == 0 else " ".join(final)
                why = ""
                if expect == "match" and rc != 0:
                    why = f"did not match: {got}"
                elif expect == "property error":
                    if rc == 0:
                        why = "netgen matched it"
                    elif final != ["Circuits match uniquely.", "Property errors were found."]:
                        why = f"not a property error alone: {got}"
                    elif (len(errs) != 1 or errs[0][1] not in names or len(errs[0][2]) != 1
                          or errs[0][2][0][0] != param
                          or abs(errs[0][2][0][2] * 1e6 - new) > 1e-4 * new):
                        why = f"property errors elsewhere: {errs}"
                    else:
                        got = "property error"
                rows.append((inst, label, param.upper(), f"{was:g}", f"{new:.6g}",
                             f"{sign * r * 100:+.2f} %", expect, got))
                if why:
                    fails.append(f"{tag}: {why}")
    return rows, fails


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="setup", required=True)
    k = sub.add_parser("kit")
    k.add_argument("--out", required=True)
    k.add_argument("cells", nargs="+")
    n = sub.add_parser("netgen")
    for a in ("--out", "--gds", "--top", "--cdl", "--layout-netlist"):
        n.add_argument(a, required=True)
    n.add_argument("--instance", required=True, nargs="+")
    args = ap.parse_args()
    for a in ("out", "gds", "cdl", "layout_netlist"):   # the wrappers run in ROOT
        if getattr(args, a, None):
            setattr(args, a, os.path.abspath(getattr(args, a)))
    os.makedirs(args.out, exist_ok=True)
    try:
        rows, fails = kit(args) if args.setup == "kit" else netgen(args)
    except NoVerdict as e:
        print(f"lvs_size: no verdict: {e}", file=sys.stderr)
        sys.exit(2)
    head = ("cell", "device", "param", "from um", "to um", "change", "expected", "got")
    widths = [max(len(str(r[i])) for r in rows + [head]) for i in range(len(head))]
    for r in [head] + rows:
        print("  ".join(str(x).ljust(w) for x, w in zip(r, widths)).rstrip())
    for f in fails:
        print(f"FAIL {f}")
    print(f"lvs_size {args.setup}: {len(rows) - len(fails)} of {len(rows)} cases as expected")
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
