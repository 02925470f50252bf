"""Waveforms of an ngspice `wrdata` file (`set wr_singlescale`, `set
wr_vecnames`), a run folder's saved JSON and subcircuit ports of a SPICE
netlist: the pieces every bench of the project reads (vectors.py,
domino.py, hold.py, report/kit.py, row_vectors.py). Standard library only."""
import bisect
import json
import os


class Wave:
    """One signal: sample times t and values y, linear in between."""

    def __init__(self, t, y):
        self.t, self.y = t, y

    def at(self, x):
        t, y = self.t, self.y
        i = bisect.bisect_right(t, x)
        if i <= 0:
            return y[0]
        if i >= len(t):
            return y[-1]
        t0, t1 = t[i - 1], t[i]
        if t1 == t0:
            return y[i]
        return y[i - 1] + (y[i] - y[i - 1]) * (x - t0) / (t1 - t0)

    def min_in(self, a, b):
        """(lowest value, its time) over [a, b]."""
        i, j = bisect.bisect_left(self.t, a), bisect.bisect_right(self.t, b)
        best = (self.at(a), a)
        for k in range(i, j):
            if self.y[k] < best[0]:
                best = (self.y[k], self.t[k])
        return min(best, (self.at(b), b))

    def max_in(self, a, b):
        """(highest value, its time) over [a, b]."""
        i, j = bisect.bisect_left(self.t, a), bisect.bisect_right(self.t, b)
        best = max((self.at(a), a), (self.at(b), b))
        for k in range(i, j):
            if self.y[k] > best[0]:
                best = (self.y[k], self.t[k])
        return best

    def span(self, a, b):
        """(min, max) over [a, b]."""
        i, j = bisect.bisect_left(self.t, a), bisect.bisect_right(self.t, b)
        ys = [self.at(a), self.at(b)] + self.y[i:j]
        return min(ys), max(ys)

    def crossings(self, a, b, level):
        """[(time, +1 rise / -1 fall)] of level crossings in [a, b]."""
        t, y = self.t, self.y
        out = []
        for k in range(max(bisect.bisect_left(t, a), 1), min(bisect.bisect_right(t, b) + 1, len(t))):
            y0, y1 = y[k - 1] - level, y[k] - level
            if (y0 < 0 <= y1) or (y0 >= 0 > y1):
                tc = t[k - 1] + (-y0) * (t[k] - t[k - 1]) / (y1 - y0) if y1 != y0 else t[k]
                if a <= tc <= b:
                    out.append((tc, 1 if y1 > y0 else -1))
        return out

    def fall_cross(self, a, b, level):
        """First time in [a, b] the wave goes from above to at/below level
        (None if it starts at/below: not a falling edge in this window)."""
        return self._first_cross(a, b, level, -1)

    def rise_cross(self, a, b, level):
        """First time in [a, b] the wave goes from below to at/above level."""
        return self._first_cross(a, b, level, +1)

    def _first_cross(self, a, b, level, sense):
        t, y = self.t, self.y
        if (self.at(a) - level) * sense >= 0:
            return None
        for k in range(max(bisect.bisect_left(t, a), 1), min(bisect.bisect_right(t, b) + 1, len(t))):
            if (y[k - 1] - level) * sense < 0 <= (y[k] - level) * sense:
                tc = t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1])
                return tc if a <= tc <= b else None
        return None


def read_waves(path):
    """{lower-case vector name: Wave} of a wrdata file with one time column.
    Leading lines that start with "#" are skipped (a planted copy says there
    that it is a deliberate test bug); after the names every non-empty line
    must hold one number per name, else ValueError names the line."""
    lines = open(path).read().split("\n")
    skipped = 0
    while lines and lines[0].startswith("#"):
        lines.pop(0)
        skipped += 1
    names = lines[0].split() if lines else []
    if len(names) < 2:
        raise ValueError(f"{path}: no vector names on line {skipped + 1}")
    cols = [[] for _ in names]
    for n, ln in enumerate(lines[1:], skipped + 2):
        p = ln.split()
        if not p:
            continue
        try:
            vals = [float(v) for v in p]
        except ValueError:
            vals = []
        if len(vals) != len(names):
            raise ValueError(f"{path}: line {n} is not {len(names)} numbers: {ln[:80]!r}")
        for c, v in zip(cols, vals):
            c.append(v)
    if not cols[0]:
        raise ValueError(f"{path}: no samples")
    return {nm.lower(): Wave(cols[0], c) for nm, c in zip(names[1:], cols[1:])}


def load_json(path, error):
    """The JSON of a run folder's file at path; error (the judge's exception
    class) with one line if it is missing or unreadable."""
    if not os.path.isfile(path):
        raise error(f"{path} missing")
    try:
        return json.load(open(path))
    except (OSError, ValueError) as ex:
        raise error(f"{path} unreadable: {ex}")


def load_waves(path, error):
    """read_waves of a run folder's wave file at path; error (the judge's
    exception class) with one line if it is missing or not a wave file."""
    if not os.path.isfile(path):
        raise error(f"{path} missing")
    try:
        return read_waves(path)
    except ValueError as ex:
        raise error(str(ex))


def subckt_ports(files, name):
    """Ports of .subckt `name` in the first of `files` that defines it."""
    for fn in files:
        text = open(fn).read().replace("\n+", " ")
        for line in text.splitlines():
            t = line.split()
            if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
                return [x for x in t[2:] if "=" not in x]
    return None
