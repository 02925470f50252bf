"""Every cell of the library placed in the routed block (flows/pnr/run.sh).

  python3 cells_placed.py LEF DEF

The MACROs of our LEF (one or more, each closed by its END, the file by
END LIBRARY) against the
masters of the DEF's COMPONENTS section (its header count equal to the
entries in it, each entry "- NAME MASTER ..."; '#' lines skipped: a planted
copy's header). Prints "N library cells, N placed", or exits 1 naming the
cells not in the block, or the file or line not read.
"""
import re
import sys


def macros(lines):
    """The MACRO names of LEF lines, in order; ValueError on a MACRO never
    closed by its END, on none, or on no END LIBRARY line."""
    out, open_ = [], None
    for n, line in enumerate(lines, 1):
        t = line.split()
        if t[:1] == ["MACRO"] and len(t) == 2:
            if open_:
                raise ValueError(f"line {n}: MACRO {t[1]} inside MACRO {open_}")
            open_ = t[1]
            out.append(t[1])
        elif open_ and t == ["END", open_]:
            open_ = None
    if open_:
        raise ValueError(f"MACRO {open_} is never closed")
    if not out:
        raise ValueError("no MACRO")
    if not any(ln.split() == ["END", "LIBRARY"] for ln in lines):
        raise ValueError("no END LIBRARY (the file stops part-way)")
    return out


def components(lines):
    """{master: count} of a DEF's COMPONENTS section; ValueError if the
    section is missing or unclosed, an entry is not read, or the count in
    its header differs from the entries."""
    start = next((i for i, ln in enumerate(lines) if ln.startswith("COMPONENTS ")), None)
    if start is None:
        raise ValueError("no COMPONENTS section")
    m = re.fullmatch(r"COMPONENTS (\d+) ;", lines[start].strip())
    if not m:
        raise ValueError(f"line {start + 1} not read: {lines[start].strip()!r}")
    out, n, entry = {}, 0, ""
    for i in range(start + 1, len(lines)):
        t = lines[i].strip()
        if t.startswith("END COMPONENTS"):
            if entry:
                raise ValueError(f"line {i + 1}: component entry not closed by ';'")
            if n != int(m.group(1)):
                raise ValueError(f"COMPONENTS {m.group(1)} in the header, {n} entries")
            return out
        if not t or t.startswith("#"):
            continue
        entry = f"{entry} {t}".strip()
        if not entry.endswith(";"):
            continue
        e = re.fullmatch(r"- (\S+) (\S+)( .*)? ;", entry)
        if not e:
            raise ValueError(f"line {i + 1} not read: {entry!r}")
        out[e.group(2)] = out.get(e.group(2), 0) + 1
        n, entry = n + 1, ""
    raise ValueError("COMPONENTS section never closed (END COMPONENTS)")


def main(argv):
    if len(argv) != 2:
        print("usage: cells_placed.py LEF DEF", file=sys.stderr)
        return 2
    lef, def_ = argv
    try:
        cells = macros(open(lef).readlines())
    except (OSError, ValueError) as e:
        print(f"cells: FAIL: {lef} not read: {e}")
        return 1
    try:
        placed = components(open(def_).readlines())
    except (OSError, ValueError) as e:
        print(f"cells: FAIL: {def_} not read: {e}")
        return 1
    missing = [c for c in cells if c not in placed]
    print(f"{len(cells)} library cells, {len(cells) - len(missing)} placed")
    if missing:
        print(f"cells: FAIL: not in the block: {' '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
