"""make block's detailed-route verdict, read from the files pnr.tcl wrote.

  python3 route_check.py PNR_STATS DRT_REPORT

PNR_STATS (pnr_stats.txt) must hold one line "drt_violations N" (N the
count OpenROAD's detailed_route_num_drvs gave), and DRT_REPORT (the
report of detailed_route -output_drc) must be there and read whole: each
violation is a "violation type: T" line followed by indented "srcs: ..."
and "bbox = (x0, y0) - (x1, y1) on Layer L" lines ('#' lines are skipped:
a planted copy's header). The check passes only when the count is 0 and
the report lists no violation; otherwise it exits 1 naming the count and
each violation listed (type, layer, place), or the line or file not read.
pnr.tcl already stops on a non-zero count; this reads the outputs again so
that the verdict can be run on copies of them.
"""
import re
import sys

BBOX = re.compile(r"bbox = \((-?[\d.]+), (-?[\d.]+)\) - \((-?[\d.]+), (-?[\d.]+)\) on Layer (\S+)")


def stats_count(lines, key="drt_violations"):
    """The integer of the one KEY line; ValueError if none, several or not an integer."""
    hits = [ln.split() for ln in lines if ln.split()[:1] == [key]]
    if len(hits) != 1 or len(hits[0]) != 2 or not re.fullmatch(r"\d+", hits[0][1]):
        raise ValueError(f"no detailed-route violation count (one line '{key} N'): "
                         f"{' | '.join(' '.join(h) for h in hits) or 'no such line'}")
    return int(hits[0][1])


def read_drt(lines):
    """[(type, layer, x0, y0, srcs)] of a detailed-route report; ValueError
    naming a line that is not of its form, or a violation without a bbox."""
    out, cur = [], None

    def close(n):
        if cur is not None and cur[1] is None:
            raise ValueError(f"line {n}: violation '{cur[0]}' without a bbox line")

    for n, line in enumerate(lines, 1):
        t = line.strip()
        if not t or t.startswith("#"):
            continue
        if line.startswith("violation type:") and t[15:].strip():
            close(n)
            cur = [t[15:].strip(), None, None, None, ""]
            out.append(cur)
        elif line[:1] in ("\t", " ") and cur is not None and t.startswith("srcs:"):
            cur[4] = t[5:].strip()
        elif line[:1] in ("\t", " ") and cur is not None and BBOX.fullmatch(t) and cur[1] is None:
            m = BBOX.fullmatch(t)
            cur[1], cur[2], cur[3] = m.group(5), float(m.group(1)), float(m.group(2))
        else:
            raise ValueError(f"line {n} not read: {t!r}")
    close(len(lines))
    return [tuple(v) for v in out]


def main(argv):
    if len(argv) != 2:
        print("usage: route_check.py PNR_STATS DRT_REPORT", file=sys.stderr)
        return 2
    stats, rpt = argv
    try:
        n = stats_count(open(stats).readlines())
    except (OSError, ValueError) as e:
        print(f"route: FAIL: {stats}: {e}")
        return 1
    try:
        viols = read_drt(open(rpt).readlines())
    except (OSError, ValueError) as e:
        print(f"route: FAIL: the detailed-route report {rpt} not read: {e}")
        return 1
    bad = 0
    if n != 0:
        print(f"route: FAIL: {n} detailed-route violation(s) counted ({stats})")
        bad = 1
    if viols:
        listed = "; ".join(f"{t} on {layer} at ({x:g}, {y:g}) [{srcs}]" for t, layer, x, y, srcs in viols[:10])
        print(f"route: FAIL: {len(viols)} detailed-route violation(s) listed in {rpt}: {listed}")
        bad = 1
    if not bad:
        print(f"route: 0 detailed-route violations ({stats}: drt_violations 0; {rpt} lists none)")
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
