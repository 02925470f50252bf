#!/usr/bin/env python3
"""Planted copies of a bench's waveform file (ngspice `wrdata`, one time
column, `set wr_vecnames`) for the cases just past and just inside a bench's
limits: the checks of flows/test.sh judge the copy, never the product's own
runs.

  plant_wave.py SRC DST --why TEXT --set SIGNAL TIME VOLTS [--set ...]

DST is SRC with, for each --set, one sample inserted at TIME (seconds; the
other vectors linearly interpolated there, as the benches read them) and
SIGNAL's value there set to VOLTS; a sample already at TIME is changed in
place. So a bench that reads SIGNAL at TIME reads VOLTS, and one that takes
the lowest or highest value over a window holding TIME finds VOLTS unless
the wave goes further itself. DST's first line is a "#" comment saying it
is a deliberate test bug and why (flows/tadl/waves.py skips it).
Standard library only. Exit 2 with one line on bad input."""
import argparse
import bisect
import os
import re
import sys


def read(path):
    lines = open(path).read().split("\n")
    head = []
    while lines and lines[0].startswith("#"):
        head.append(lines.pop(0))
    names = lines[0].split()
    rows = []
    for n, ln in enumerate(lines[1:], 2 + len(head)):
        p = ln.split()
        if not p:
            continue
        if len(p) != len(names):
            raise ValueError(f"{path}: line {n} is not {len(names)} numbers")
        rows.append([float(v) for v in p])
    if len(names) < 2 or not rows:
        raise ValueError(f"{path}: no vector names or no samples")
    return names, rows


def plant(names, rows, signal, t, v):
    """rows with SIGNAL = v at time t (a row inserted there if none is)."""
    low = [n.lower() for n in names]
    if signal.lower() not in low[1:]:
        raise ValueError(f"no vector {signal} (the file has {' '.join(names[1:])})")
    col = low.index(signal.lower())
    ts = [r[0] for r in rows]
    if not ts[0] < t < ts[-1]:
        raise ValueError(f"time {t:g} s is outside the wave ({ts[0]:g} .. {ts[-1]:g} s)")
    i = bisect.bisect_left(ts, t)
    if ts[i] != t:
        a, b = rows[i - 1], rows[i]
        f = (t - a[0]) / (b[0] - a[0])
        rows.insert(i, [t] + [x + (y - x) * f for x, y in zip(a[1:], b[1:])])
    rows[i][col] = v
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    # a value such as -9.9e-10 is a number, not an option (argparse's own
    # pattern knows no exponent)
    ap._negative_number_matcher = re.compile(r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("--why", required=True)
    ap.add_argument("--set", nargs=3, action="append", required=True, metavar=("SIGNAL", "TIME", "VOLTS"))
    a = ap.parse_args()
    if os.path.abspath(a.src) == os.path.abspath(a.dst):
        sys.exit("plant_wave: DST must be a copy, not SRC itself")
    try:
        names, rows = read(a.src)
        for sig, t, v in a.set:
            rows = plant(names, rows, sig, float(t), float(v))
    except (OSError, ValueError) as e:
        print(f"plant_wave: {e}", file=sys.stderr)
        return 2
    with open(a.dst, "w") as f:
        f.write(f"# DELIBERATE TEST BUG (flows/tadl/plant_wave.py): {a.why}\n")
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.12e}" for x in r) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
