#!/usr/bin/env python3
"""Summarise a KLayout .lyrdb: one line per violated rule with its count and
the first marker's cell and bounding box. Exit 1 if any marker, 0 if none.
Usage: drc_report.py REPORT.lyrdb"""
import sys
import xml.etree.ElementTree as ET


def main(path):
    root = ET.parse(path).getroot()
    counts, first = {}, {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        counts[cat] = counts.get(cat, 0) + 1
        if cat not in first:
            vals = [v.text or "" for v in item.iter("value")]
            first[cat] = ((item.findtext("cell") or "?"), vals[0][:120] if vals else "")
    for cat, n in sorted(counts.items()):
        cell, where = first[cat]
        print(f"  {cat:<14} {n:>5}  first in {cell}: {where}")
    total = sum(counts.values())
    print(f"  {total} marker(s)")
    return 1 if total else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
