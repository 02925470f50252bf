#!/usr/bin/env python3
"""Which cells the generator builds at a row height other than the default.

  heights.py --tracks N --out DIR [--bin B] [--template F] [--cases D] [--jobs J]

Writes DIR/template.toml (the template with `tracks = N`), then builds every
cell of the case files alone at that height (with the TAP and the latch it
loads, as `branchsense build CELL` does), the latches first: a cell whose
load latch did not build is not tried (it would fail on the latch) and says
so. The cells that built are then built together into DIR/out, whose
check layouts make test checks (out/check/drc_top.gds by the kit DRC,
out/check/lvs/*_TAPPED by the kit LVS). DIR/heights.tsv has
one line per cell: tracks, cell, "built" or "not built: REASON" (the
builder's one-line error). Exit 1 only if the cells that built one by one
fail together. Standard library only.
"""
import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def build(a, out, cells):
    """Run from the repository root so that errors name files as the README does."""
    r = subprocess.run([a.bin, "build", "--template", os.path.abspath(os.path.join(a.out, "template.toml")),
                        "--cases", a.cases, "--out", os.path.abspath(out)] + cells,
                       cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    err = r.stderr.strip().splitlines()
    return r.returncode == 0, (err[-1] if err else f"exit {r.returncode}").removeprefix("branchsense: error: ")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--tracks", type=int, required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--bin", default=os.path.join(ROOT, "target/release/branchsense"))
    ap.add_argument("--template", default=os.path.join(ROOT, "template/branchsense.toml"))
    ap.add_argument("--cases", default="tests/cases", help="relative to the repository root")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    a = ap.parse_args()
    for d in ("one", "out"):  # cells of an earlier run must not be checked again
        shutil.rmtree(os.path.join(a.out, d), ignore_errors=True)
    os.makedirs(a.out, exist_ok=True)
    text = open(a.template).read()
    if not re.search(r"(?m)^tracks = ", text):
        sys.exit(f"heights: no 'tracks = ' line in {a.template}")
    open(os.path.join(a.out, "template.toml"), "w").write(re.sub(r"(?m)^tracks = .*$", f"tracks = {a.tracks}", text))
    cells, load = [], {}
    for f in sorted(glob.glob(os.path.join(ROOT, a.cases, "*.toml"))):
        for c in tomllib.load(open(f, "rb")).get("cell", []):
            cells.append(c["name"])
            if "load" in c:
                load[c["name"]] = c["load"]
    latches = sorted(set(load.values()))
    status = {}

    def one(c):
        ok, why = build(a, os.path.join(a.out, "one", c), [c])
        return c, "built" if ok else f"not built: {why}"

    with concurrent.futures.ThreadPoolExecutor(max(1, a.jobs)) as ex:
        status.update(ex.map(one, latches))
        rest = [c for c in cells if c not in latches]
        for c in rest:
            if c in load and status.get(load[c]) != "built":
                status[c] = f"not built: its load {load[c]} is not built at {a.tracks} tracks"
        status.update(ex.map(one, [c for c in rest if c not in status]))
    built = [c for c in cells if status[c] == "built"]
    with open(os.path.join(a.out, "heights.tsv"), "w") as f:
        for c in cells:
            f.write(f"{a.tracks}\t{c}\t{status[c]}\n")
    print(f"heights: {a.tracks} tracks: {len(built)} of {len(cells)} cells built")
    for c in cells:
        if status[c] != "built":
            print(f"  {c}: {status[c]}")
    ok, why = build(a, os.path.join(a.out, "out"), built)
    if not ok:
        print(f"heights: the {len(built)} cells that built alone fail together: {why}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
