#!/usr/bin/env python3
"""Kit LVS of a built cell against a subcircuit its drawing code did not
write: a reference case (a folder holding case.toml and a reference CDL
made apart from the generator, e.g. from the README and the case file's
sizes).

  intent_ref.py CASE_DIR RUN_DIR [--gds FILE] [--lvs-dir DIR] [--expect match|mismatch]

case.toml: cell = "NAME", reference = "FILE.cdl", expected_landed = "match"
(or "mismatch"). The layout is DIR/NAME_TAPPED.gds (TAP | cell | TAP; DIR
defaults to build/check/lvs) or --gds; its LVS context is DIR/NAME_TAPPED.cdl
with the cell's own subcircuit replaced by the reference (the instance
joins the reference's ports by position, so its port order must be the
cell's CDL order: another order is a mismatch). The kit's verdict
is flows/lvs.sh's (it reads the kit's log: exit 0 "Congratulations! Netlists
match.", 1 "Netlists don't match", 2 neither); exit 0 when it is the
expected one (--expect, else the case's expected_landed), 1 when it is the
other, 2 when there is none (a missing or unparsed input, a crash: never a
pass). Standard library only.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
NUM = re.compile(r"^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?[unp]?$", re.I)


def die(msg):
    print(f"intent_ref: {msg}", file=sys.stderr)
    sys.exit(2)


def reference_block(path, cell):
    """The reference file's one subcircuit, checked line by line."""
    try:
        text = open(path).read()
    except OSError as e:
        die(f"reference {path} unreadable: {e.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    block, inside, seen = [], False, 0
    for k, line in enumerate(lines, 1):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        head = t[0].upper()
        if head == ".SUBCKT":
            if inside or len(t) < 3 or t[1] != cell:
                die(f"{path}:{k}: expected one .SUBCKT {cell} with its ports: {line.strip()}")
            inside, seen = True, seen + 1
            block.append(" ".join(t))
        elif head == ".ENDS":
            if not inside or (len(t) > 1 and t[1] != cell):
                die(f"{path}:{k}: .ENDS without its .SUBCKT {cell}: {line.strip()}")
            inside = False
            block.append(f".ENDS {cell}")
        elif inside and head.startswith("M"):
            params = dict(p.split("=", 1) for p in t[6:] if "=" in p)
            if (len(t) < 8 or t[5] not in MODELS or any("=" in x for x in t[1:6])
                    or not {"w", "l"} <= params.keys() or not all(NUM.match(params[x]) for x in ("w", "l"))
                    or any("=" not in p for p in t[6:])):
                die(f"{path}:{k}: not a device line 'Mname d g s b model w=.. l=..': {line.strip()}")
            block.append(" ".join(t))
        else:
            die(f"{path}:{k}: unparsed line: {line.strip()}")
    if seen != 1 or inside:
        die(f"{path}: expected exactly one complete .SUBCKT {cell} ... .ENDS")
    if not any(b.upper().startswith("M") for b in block):
        die(f"{path}: .SUBCKT {cell} has no device")
    return block


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("case")
    ap.add_argument("run")
    ap.add_argument("--gds")
    ap.add_argument("--lvs-dir", default=os.path.join(ROOT, "build/check/lvs"))
    ap.add_argument("--expect", choices=["match", "mismatch"])
    a = ap.parse_args()
    toml = os.path.join(a.case, "case.toml")
    try:
        case = tomllib.load(open(toml, "rb"))
    except OSError as e:
        die(f"{toml} unreadable: {e.strerror}")
    except tomllib.TOMLDecodeError as e:
        die(f"{toml}: {e}")
    cell, ref, landed = case.get("cell"), case.get("reference"), case.get("expected_landed")
    if not isinstance(cell, str) or not isinstance(ref, str) or landed not in ("match", "mismatch"):
        die(f"{toml}: needs cell, reference and expected_landed (match or mismatch)")
    expect = a.expect or landed
    block = reference_block(os.path.join(a.case, ref), cell)
    top = f"{cell}_TAPPED"
    ctx = os.path.join(a.lvs_dir, f"{top}.cdl")
    gds = a.gds or os.path.join(a.lvs_dir, f"{top}.gds")
    for p in (ctx, gds):
        if not os.path.isfile(p):
            die(f"{p} missing (build the library first)")
    # The LVS context with the cell's own subcircuit replaced by the reference.
    out, skip, swapped = [], False, 0
    for line in open(ctx).read().splitlines():
        t = line.split()
        if t[:2] == [".SUBCKT", cell]:
            out.extend(block)
            skip, swapped = True, swapped + 1
        elif skip:
            skip = t[:2] != [".ENDS", cell]
        else:
            out.append(line)
    if swapped != 1 or skip:
        die(f"{ctx}: no single .SUBCKT {cell} ... .ENDS {cell} to replace")
    os.makedirs(a.run, exist_ok=True)
    cdl = os.path.join(a.run, f"{top}.ref.cdl")
    open(cdl, "w").write("\n".join(out) + "\n")
    lvs = os.path.join(a.run, "lvs")
    rc = subprocess.run([os.path.join(ROOT, "flows/lvs.sh"), gds, cdl, top, lvs]).returncode
    if rc not in (0, 1):
        die(f"kit LVS gave no verdict for {gds} against {cdl} (see {lvs})")
    got = "match" if rc == 0 else "mismatch"
    print(f"intent_ref: {cell} ({os.path.basename(gds)}) against {ref}: {got} (expected {expect})")
    return 0 if got == expect else 1


if __name__ == "__main__":
    sys.exit(main())
