#!/usr/bin/env python3
"""The run figures the README and docs/block.md quote, from what the checks
of one `make test` run printed.

  figures.py check [--run DIR] [--readme F] [--block-doc F]
  figures.py write --made-by TEXT [--run DIR] [--readme F] [--block-doc F]

DIR is the run's folder (default build/test): cargo.log (the Rust unit
tests), checks.txt (the names of flows/test.sh's checks, one per line),
bench.txt (`branchsense build`: the cells built at the template's height),
h11.txt .. h15.txt (flows/heights.py: the cells built at the other
heights), pnr_block.log and block_ci.log (the summaries of the every-cell
block and of the CI pipeline through `make block`), orfs_route.log (the
ORFS run's antenna check).

The README's section "Figures of the last run" (between its markers) is a
line naming the run that wrote it, then a table of figures; docs/block.md
holds the CI pipeline's summary between its markers (the time line, which
differs from run to run, left out). `check` renders both from DIR and
compares them with the files: each figure that differs is named with both
values (exit 1). An input that is missing, a line it reads that is not
there or not in its form, or a section without its markers is no verdict
(exit 2). `write` rewrites both sections from DIR; its line naming the run
is TEXT (command, commit, machine), which `check` does not compare.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- figures:begin (flows/figures.py write makes this section from a make test run; " \
        "the check readme_figures fails when a figure here is not the one its check printed in the same run) -->"
END = "<!-- figures:end -->"
DOC_BEGIN = "<!-- summary:begin (flows/figures.py write copies this from the CI pipeline's summary in a make test run; " \
            "the check readme_figures compares it) -->"
DOC_END = "<!-- summary:end -->"
HEIGHTS = (11, 12, 14, 15)
# The files of the run folder the figures are read from.
INPUTS = ("cargo.log", "checks.txt", "bench.txt") + tuple(f"h{t}.txt" for t in HEIGHTS) + \
    ("pnr_block.log", "block_ci.log", "orfs_route.log")
# The block summary lines the README quotes, per block (docs/block.md has all but `time`).
BLOCK_ROWS = ("netlist", "floorplan", "area", "antenna", "lvs", "sta")


class NoVerdict(Exception):
    """An input the figures cannot be read from."""


def read(path):
    if not os.path.isfile(path):
        raise NoVerdict(f"{path}: missing")
    return open(path, errors="replace").read()


def one(path, pattern, text=None, what=None):
    """The match of PATTERN (re.M) in the file; exactly one must be there."""
    text = read(path) if text is None else text
    ms = list(re.finditer(pattern, text, re.M))
    if len(ms) != 1:
        raise NoVerdict(f"{path}: {len(ms)} lines of the form {what or pattern!r} (one expected)")
    return ms[0]


def checks(run):
    """(unit tests, checks of flows/test.sh)."""
    path = os.path.join(run, "cargo.log")
    lines = [x for x in read(path).split("\n") if x.startswith("test result:")]
    results = [re.match(r"test result: \w+\. (\d+) passed; (\d+) failed;", x) for x in lines]
    if not lines or not all(results):
        raise NoVerdict(f"{path}: no 'test result:' line, or one not 'test result: ok. N passed; N failed;'")
    units = sum(int(m.group(1)) + int(m.group(2)) for m in results)
    path = os.path.join(run, "checks.txt")
    names = read(path).split("\n")
    if names[-1] != "" or any(not re.fullmatch(r"[A-Za-z0-9_.-]+", n) for n in names[:-1]) or len(names) < 2:
        raise NoVerdict(f"{path}: not one check name per line")
    n = len(names) - 1
    return units, n


def heights(run):
    """{tracks: (built, cells)} at the template's height and the others."""
    out = {}
    for t in HEIGHTS:
        path = os.path.join(run, f"h{t}.txt")
        first = read(path).split("\n")[0]
        m = re.fullmatch(rf"heights: {t} tracks: (\d+) of (\d+) cells built", first)
        if not m:
            raise NoVerdict(f"{path}: first line {first!r} is not 'heights: {t} tracks: N of M cells built'")
        out[t] = int(m.group(1)), int(m.group(2))
    totals = {c for _, c in out.values()}
    if len(totals) != 1:
        raise NoVerdict(f"{run}/h*.txt: the heights give different cell totals {sorted(totals)}")
    total = totals.pop()
    path = os.path.join(run, "bench.txt")
    m = one(path, r"^built (\d+) cells, (\d+) tracks \(", what="built N cells, T tracks (")
    built, t = int(m.group(1)), int(m.group(2))
    if t in out:
        raise NoVerdict(f"{path}: the template's height {t} is one of the other heights")
    out[t] = built, total
    return dict(sorted(out.items()))


SUMMARY_LINE = r"   (antenna deck|sta \S+|\S+)\s+(\S.*)"
N, D, G = r"\d+", r"-?\d+\.\d+", r"\d+(?:\.\d+)?"
# The form of each summary line `make block` prints (flows/block/run.sh).
FORMS = {
    "==": r"block \S+: clean",
    "netlist": rf"\S+: check_netlist: \S+: {N} instances of {N} cells, {N} ports\b.*",
    "constraints": r".+ \(constraints\.sdc\)",
    "floorplan": rf"core {D} x {D} um \({N} rows x {N} sites\), die {D} x {D} um",
    "area": rf"netlist {D} um2; placed {D} um2 with TAPs and clock buffers; core utilisation {D} %",
    "taps": rf"{N} TAP cells, largest TAP-to-TAP gap {D} um \(limit {D}\)",
    "power": rf"Metal1 rails, Metal4 straps; VDD/VSS pins {N}/{N} Metal4 shapes",
    "cts": rf"{N} clock buffers added on the clock nets of \S+ \(.+\)|none \(no clocked cells\)",
    "route": rf"{N} detailed-route violations \(signals and clocks on \S+\)",
    "drc": rf"{N} marker\(s\) \(kit deck, full, --no_density\)",
    "antenna": rf"pins with antenna data {N} = signal pins {N}; violations {N}; worst {D} of limit at \S+ \(\S+\) \S+ {D} / {G} \(OpenROAD check_antennas\)",
    "antenna deck": rf"{N} marker\(s\) \(kit antenna deck\)",
    "lvs": rf"netlists match \({N} layout devices, {N} schematic devices; Magic \+ netgen\)",
    "sta": rf"worst setup slack ({D}|none) ns, worst hold slack ({D}|none) ns: met",
    "models": r"\S+ elaborates with branchsense\.v \(iverilog -gspecify\), no warning",
    "time": r".+",
}
ORFS_ANTENNA = rf"pins with antenna data {N} = signal pins {N}; violations {N}; worst {D} of limit at \S+ \(\S+\) \S+ {D} / {G}"


def summary(path, top):
    """The block summary `make block` printed into a check's log: [(key, text)]
    in order, the netlist path made relative to the repository."""
    text = read(path)
    m = one(path, rf"^== block {re.escape(top)}: (.*)\n((?:   .*\n)+)", text, f"== block {top}: ... and its lines")
    rows = [("==", f"block {top}: {m.group(1)}")]
    for line in m.group(2).rstrip("\n").split("\n"):
        k = re.fullmatch(SUMMARY_LINE, line)
        if not k:
            raise NoVerdict(f"{path}: summary line {line!r} has no key and value")
        rows.append((k.group(1), k.group(2).replace(ROOT + "/", "")))
    keys = [k for k, _ in rows]
    for want in FORMS:
        if want != "sta" and keys.count(want) != 1:
            raise NoVerdict(f"{path}: {keys.count(want)} summary lines '{want}' (one expected)")
    if not any(k.startswith("sta ") for k in keys):
        raise NoVerdict(f"{path}: no summary line 'sta CORNER'")
    for k, v in rows:
        form = FORMS.get(k.split()[0] if k.startswith("sta ") else k)
        if form is None:
            raise NoVerdict(f"{path}: summary line '{k}' is none that make block prints")
        if not re.fullmatch(form, v):
            raise NoVerdict(f"{path}: summary line '{k}' {v!r} is not of its form")
    return rows


def summary_text(rows):
    """The summary as `make block` prints it, the time line left out."""
    return "".join(f"== {v}\n" if k == "==" else f"   {k:<12} {v}\n" for k, v in rows if k != "time")


def block_rows(label, rows):
    """The summary lines the README quotes; the netlist line without its
    file and top (summary() has checked its form)."""
    return [(f"{label}: {k}", re.fullmatch(r"\S+: check_netlist: \S+: (.*)", v).group(1) if k == "netlist" else v)
            for k, v in rows if k.split()[0] in BLOCK_ROWS]


def orfs_antenna(run):
    path = os.path.join(run, "orfs_route.log")
    m = one(path, r"^\s*antenna: (pins with antenna data .*)$", what="antenna: pins with antenna data ...")
    if not re.fullmatch(ORFS_ANTENNA, m.group(1)):
        raise NoVerdict(f"{path}: antenna line {m.group(1)!r} is not of its form")
    return m.group(1)


def figures(run):
    """[(figure, value, printed by)] of the run, and the CI pipeline's
    summary as docs/block.md quotes it."""
    units, n = checks(run)
    rows = [("checks of make test", f"{units + n} ({units} Rust unit tests, {n} checks of flows/test.sh)",
             "`make test`: its last line, N passed + N failed")]
    h = heights(run)
    for t, (built, total) in h.items():
        rows.append((f"cells built at {t} tracks", f"{built} of {total}",
                     "`branchsense build`" if t not in HEIGHTS else f"`flows/heights.py --tracks {t}`"))
    blocks = {}
    for label, check, top in (("every-cell block", "pnr_block", "block"), ("CI pipeline", "block_ci", "ci_pipe")):
        blocks[check] = summary(os.path.join(run, f"{check}.log"), top)
        for k, v in block_rows(label, blocks[check]):
            rows.append((k, v, f"`{check}`: the summary of `make block`"))
    rows.append(("ORFS one-lane pipeline: antenna", orfs_antenna(run), "`orfs_route`: `flows/block/antenna.py`"))
    for f, v, _ in rows:
        if "|" in v:
            raise NoVerdict(f"figure '{f}': value {v!r} holds a '|'")
    return rows, "```\n" + summary_text(blocks["block_ci"]) + "```\n"


def readme_section(rows, made_by):
    out = [made_by, "", "| figure | value | printed by |", "|---|---|---|"]
    out += [f"| {f} | {v} | {p} |" for f, v, p in rows]
    return "\n".join(out) + "\n"


def between(path, begin, end):
    """(text before, the section, text after) of the file; no verdict without
    exactly one pair of markers."""
    text = read(path)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise NoVerdict(f"{path}: {text.count(begin)} begin and {text.count(end)} end markers of the run figures (one each expected)")
    a = text.index(begin) + len(begin) + 1
    b = text.index(end)
    if b < a:
        raise NoVerdict(f"{path}: the end marker of the run figures comes before the begin marker")
    return text[:a], text[a:b], text[b:]


def readme_rows(path, section):
    """The README section's figure rows {figure: (value, printed by)}."""
    lines = section.rstrip("\n").split("\n")
    if len(lines) < 4 or lines[1] != "" or lines[2:4] != ["| figure | value | printed by |", "|---|---|---|"] \
            or not lines[0].startswith("Printed by "):
        raise NoVerdict(f"{path}: the run figures section is not a line 'Printed by ...', a blank line and the table header")
    got = {}
    for line in lines[4:]:
        m = re.fullmatch(r"\| ([^|]+) \| ([^|]+) \| ([^|]+) \|", line)
        if not m:
            raise NoVerdict(f"{path}: run figures line {line!r} is not a table row")
        if m.group(1) in got:
            raise NoVerdict(f"{path}: run figure '{m.group(1)}' given twice")
        got[m.group(1)] = m.group(2), m.group(3)
    return got


def check(a):
    rows, want = figures(a.run)
    _, section, _ = between(a.readme, BEGIN, END)
    got = readme_rows(a.readme, section)
    bad = []
    for f, v, by in rows:
        if f not in got:
            bad.append(f"{a.readme}: run figure '{f}' missing (the run printed {v})")
        elif got[f][0] != v:
            bad.append(f"{a.readme}: run figure '{f}' says {got[f][0]}; the run printed {v}")
        elif got[f][1] != by:
            bad.append(f"{a.readme}: run figure '{f}' says it was printed by {got[f][1]}, not {by}")
    printed = {r[0] for r in rows}
    for f in got:
        if f not in printed:
            bad.append(f"{a.readme}: run figure '{f}' is no figure the run printed")
    _, sample, _ = between(a.block_doc, DOC_BEGIN, DOC_END)
    if sample != want:
        s, w = sample.split("\n"), want.split("\n")
        for i in range(max(len(s), len(w))):
            x, y = (s[i] if i < len(s) else "(none)"), (w[i] if i < len(w) else "(none)")
            if x != y:
                k = re.fullmatch(SUMMARY_LINE, y if y != "(none)" else x)
                key = k.group(1) if k else (y or x)
                bad.append(f"{a.block_doc}: CI pipeline summary line '{key}' says {x!r}; the run printed {y!r}")
    for b in bad:
        print(f"FAIL {b}")
    print(f"run figures: {len(rows)} in {a.readme}, the CI pipeline summary in {a.block_doc}: "
          + ("all as the run printed them" if not bad else f"{len(bad)} differ"))
    return 1 if bad else 0


def write(a):
    rows, sample = figures(a.run)
    if "\n" in a.made_by or not a.made_by.startswith("Printed by "):
        raise NoVerdict("--made-by: one line starting 'Printed by ' (command, commit, machine)")
    edits = []
    for path, begin, end, body in ((a.readme, BEGIN, END, readme_section(rows, a.made_by)),
                                   (a.block_doc, DOC_BEGIN, DOC_END, sample)):
        head, _, tail = between(path, begin, end)
        edits.append((path, head + body + tail))
    for path, text in edits:
        open(path, "w").write(text)
        print(f"wrote the run figures of {a.run} into {path}")
    return 0


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    for name in ("check", "write"):
        s = sub.add_parser(name)
        s.add_argument("--run", default=os.path.join(ROOT, "build", "test"))
        s.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
        s.add_argument("--block-doc", default=os.path.join(ROOT, "docs", "block.md"))
        if name == "write":
            s.add_argument("--made-by", required=True)
    a = p.parse_args()
    try:
        return check(a) if a.cmd == "check" else write(a)
    except NoVerdict as e:
        print(f"run figures: no verdict: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
