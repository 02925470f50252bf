#!/usr/bin/env python3
"""Planted copies of the record for its regeneration check (make test:
damage_report_digit).

  report_planted.py --out DIR [--src DIR] [CASE...]

Each case copies reports/area.md and area.csv to DIR/CASE and moves ONE
number of one of them by one unit of its last printed digit (the record
prints 3 significant digits: 228 -> 229, 40.6 -> 40.5), then runs
`flows/report/report.py --check --out DIR/CASE` (which re-runs the leakage
benches and reads this run's bench summaries):

  md_up     area.md,  NAND3 TADL "delay tt ps" one unit up
  md_down   area.md,  NAND3 TADL "delay tt ps" one unit down
  csv_up    area.csv, XOR5 DCVS energy_tt one unit up
  csv_down  area.csv, XOR5 DCVS energy_tt one unit down

The check must exit 1 and name that figure alone: exactly one difference
line, "FILE: FUNCTION STYLE COLUMN: committed NEW, regenerated OLD". The
changed copy's first line says it is a deliberate test bug (a '#' line in
the CSV, an HTML comment in the Markdown: comment lines report.py drops
before comparing). Prints one line per case; exit 0 every case as
expected, 1 one or more not, 2 an input missing.
"""
import argparse
import csv
import os
import shutil
import subprocess
import sys
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
CASES = {"md_up": ("area.md", "NAND3", "TADL", "delay tt ps", 1),
         "md_down": ("area.md", "NAND3", "TADL", "delay tt ps", -1),
         "csv_up": ("area.csv", "XOR5", "DCVS", "energy_tt", 1),
         "csv_down": ("area.csv", "XOR5", "DCVS", "energy_tt", -1)}


def last_digit(text, step):
    """text (a number as printed) moved by step units of its last digit."""
    d = Decimal(text)
    return str(d + step * Decimal(1).scaleb(d.as_tuple().exponent))


def plant(text, name, func, style, col, step):
    """(new text, old value, new value): the one figure moved."""
    lines = text.split("\n")
    if name.endswith(".csv"):
        head = next(csv.reader([lines[0]]))
        k = head.index(col)
        for i, ln in enumerate(lines[1:], 1):
            r = next(csv.reader([ln])) if ln else []
            if r[:2] == [func, style]:
                old = r[k]
                cells = ln.split(",")  # the figures hold no comma; the names before them none either
                if cells[k] != old:
                    break
                cells[k] = last_digit(old, step)
                lines[i] = ",".join(cells)
                return "\n".join(lines), old, cells[k]
    else:
        head = None
        for i, ln in enumerate(lines):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")] if ln.startswith("| ") else None
            if cells and cells[0] == "function":
                head = cells
            elif cells and head and cells[:2] == [func, style]:
                k = head.index(col)
                old = cells[k]
                cells[k] = last_digit(old, step)
                lines[i] = "| " + " | ".join(cells) + " |"
                return "\n".join(lines), old, cells[k]
    sys.exit(f"report_planted: no {func} {style} {col} in {name}")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--src", default=os.path.join(ROOT, "reports"))
    ap.add_argument("case", nargs="*", help="cases to run (all if none)")
    a = ap.parse_args(argv)
    todo = a.case or list(CASES)
    for c in todo:
        if c not in CASES:
            print(f"report_planted: no case {c} (cases: {', '.join(CASES)})")
            return 2
    for f in ("area.md", "area.csv"):
        if not os.path.isfile(os.path.join(a.src, f)):
            print(f"report_planted: input missing: {os.path.join(a.src, f)}")
            return 2
    bad = 0
    for c in todo:
        name, func, style, col, step = CASES[c]
        d = os.path.join(a.out, c)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        for f in ("area.md", "area.csv"):
            shutil.copy(os.path.join(a.src, f), d)
        text, old, new = plant(open(os.path.join(a.src, name)).read(), name, func, style, col, step)
        what = f"DELIBERATE TEST BUG (flows/report/report_planted.py): {func} {style} {col} {old} -> {new}"
        head = f"# {what}\n" if name.endswith(".csv") else f"<!-- {what} -->\n"
        open(os.path.join(d, name), "w").write(head + text)
        r = subprocess.run([sys.executable, os.path.join(HERE, "report.py"), "--check", "--out", d],
                           capture_output=True, text=True)
        said = r.stdout + r.stderr
        named = [ln for ln in said.splitlines() if ln.startswith("report:   ")]
        want = f"report:   {name}: {func} {style} {col}: committed {new}, regenerated {old}"
        ok = r.returncode == 1 and named == [want]
        bad += not ok
        print(f"{'ok  ' if ok else 'MISS'} {c}: {name} {func} {style} {col} {old} -> {new}: exit {r.returncode}: "
              + ("; ".join(n.removeprefix("report:   ") for n in named) or said.strip()[-300:]))
    print(f"report_planted: {len(todo)} cases, {len(todo) - bad} as expected")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
