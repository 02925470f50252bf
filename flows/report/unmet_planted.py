#!/usr/bin/env python3
"""Planted copies for the targets of flows/report/unmet.py (make test:
damage_unmet_targets, unmet_targets_inside).

  unmet_planted.py --out DIR [--targets F] [--csv F] [--lef F] [--lib F]
                   [--kit-lef F] [--runs DIR] [--jobs N] [CASE...]

Each case is one copy of one input of unmet.py (the record reports/area.csv,
the LEF, the tt Liberty, the PreH-Sing-1 cells' slow summaries) in which
every item of ONE target kind is set just inside its target, and in a
just-past case one item (named below) just past it; unmet.py is run with
the copy in place of that input (its other inputs as in make test) and
the rows of that kind in the unmet.md it writes are read:

  stage_ratio  reports/area.csv: each function's TADL area_ratio (target
               [stage_ratio], at most) 0.999 x its target; past: XOR3's
               1.001 x.
  shrink       the LEF: each [before_sites] cell's SIZE width floor(before x
               [shrink] max_fraction) sites (at most); past: XOR7_DCVS one
               site more.
  kit_width    the LEF: each [row.kit] cell's SIZE width its kit cell's
               sites (at most; the kit LEF's SIZE over its CoreSite
               width); past: BUF_2 one site more.
  delay_ratio  the tt Liberty: each [row.kit] cell's cell_rise and cell_fall
               tables scaled so that its worst delay at [row] slew_ns /
               load_pf is 0.999 x max_delay_ratio x its kit cell's (the
               kit's Liberty); past: INV_4 at 1.001 x.
  tadl_delay   reports/area.csv: each [tadl_before] function's TADL delay_tt
               and energy_tt 0.999 x max_ratio x its record; past: NAND5's
               delay 1.001 x.
  tadl_energy  as tadl_delay; past: XOR7's energy 1.001 x.
  stay_high    copies of the summaries (build/tadl/runs/CELL_slow/
               summary.json): each [phs1_stay_high] cell's min_stay_high
               1.001 x min_v (at least); past: NAND7_PHS1 at 0.999 x; one
               summary removed (NAND5_PHS1: the row must name it not
               measured), one cut two thirds in (NAND9_PHS1: unmet.py must
               fail naming that file).

A just-past case must give exactly one row of its kind, naming that item
(for stay_high: the cell in the measured value); a just-inside case none.
The targets are read from tests/cases/targets.toml (not typed here); the
scale factor of a Liberty table follows from the delay unmet.py reads
there (a table scaled by f reads f x, at any point). Each copy's first line
says it is a deliberate test bug. Prints one line per case; exit 0 every
case as expected, 1 one or more not (each named), 2 an input missing.
"""
import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)
import unmet  # noqa: E402  (the delay it reads, to scale a table to)

UP, DOWN = 1.001, 0.999
PAST = {"stage_ratio": "XOR3", "shrink": "XOR7_DCVS", "kit_width": "BUF_2", "delay_ratio": "INV_4",
        "tadl_delay": "NAND5", "tadl_energy": "XOR7", "stay_high": "NAND7_PHS1"}
MISSING, CUT = "NAND5_PHS1", "NAND9_PHS1"
# the rows of each kind in unmet.md: group 1 names the item
ROWS = {"stage_ratio": r"^\| (\w+) stage area \(gate \+ SDL_N\) / kit composition \|",
        "shrink": r"^\| (\w+) width \(33 % below",
        "kit_width": r"^\| (\w+) width \| <= \d+ sites \(",
        "delay_ratio": r"^\| (\w+) delay at [\d.]+ ns / [\d.]+ fF, tt \|",
        "tadl_delay": r"^\| (\w+) TADL delay at tt \|",
        "tadl_energy": r"^\| (\w+) TADL energy at tt \|",
        "stay_high": r"^\| lowest stay-high output of the PreH-Sing-1 cells at \w+ \|[^|]*\| ([^|]*) \|"}


def bug(what, style="#"):
    line = f"DELIBERATE TEST BUG (flows/report/unmet_planted.py): {what}"
    return f"/* {line} */\n" if style == "/*" else f"# {line}\n"


def g(v):
    return f"{v:.9g}"


# ---- the copies ------------------------------------------------------------

def csv_copy(src, dst, what, cols):
    """area.csv with cols {(function, column): value} of the TADL rows set."""
    rows = list(csv.reader(open(src)))
    head = rows[0]
    done = set()
    for r in rows[1:]:
        for (func, col), v in cols.items():
            if r[0] == func and r[1] == "TADL":
                r[head.index(col)] = g(v)
                done.add((func, col))
    if done != set(cols):
        sys.exit(f"unmet_planted: {src}: no TADL row for {sorted(set(cols) - done)}")
    # numbers unquoted, the names quoted, as the record writes them
    text = "\n".join(",".join(f'"{x}"' if i < 3 else x for i, x in enumerate(r)) for r in rows[1:])
    open(dst, "w").write(bug(what) + ",".join(head) + "\n" + text + "\n")


def lef_widths(path):
    """{macro: (start, end) of its SIZE width in the text}, the text."""
    text = open(path).read()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", text, re.M | re.S):
        s = re.search(r"\bSIZE\s+([\d.]+)\s+BY", m.group(2))
        if s:
            out[m.group(1)] = (m.start(2) + s.start(1), m.start(2) + s.end(1))
    return out, text


def site_width(text, site=None):
    name = re.escape(site) if site else r"\S+"
    m = re.search(r"^SITE\s+" + name + r"\s*\n(?:.*\n)*?\s*SIZE\s+([\d.]+)\s+BY", text, re.M)
    if not m:
        sys.exit("unmet_planted: no SITE definition with a SIZE in a LEF")
    return float(m.group(1))


def lef_copy(src, dst, what, sites):
    """The LEF with each {macro: sites}'s SIZE width that many sites."""
    spans, text = lef_widths(src)
    site = site_width(text)
    for cell, n in sorted(sites.items(), key=lambda kv: -spans[kv[0]][0]):
        a, b = spans[cell]
        text = text[:a] + f"{n * site:.3f}" + text[b:]
    open(dst, "w").write(bug(what) + text)


def lib_copy(src, dst, what, factors):
    """The Liberty with every value of each {cell: f}'s cell_rise and
    cell_fall tables multiplied by f."""
    text = open(src).read()
    for cell, f in factors.items():
        c0 = text.index(f"cell ({cell})")
        c1 = text.find("\n  cell (", c0 + 1)
        c1 = len(text) if c1 < 0 else c1
        body = re.sub(r"(\b(?:cell_rise|cell_fall)\s*\(\w*\)\s*\{.*?values\s*\()(.*?)(\)\s*;)",
                      lambda m: m.group(1) + re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                                                    lambda k: g(float(k.group()) * f), m.group(2)) + m.group(3),
                      text[c0:c1], flags=re.S)
        text = text[:c0] + body + text[c1:]
    open(dst, "w").write(bug(what, "/*") + text)


def runs_copy(src, dst, what, cells, corner, values, drop=None, cut=None):
    for cell in cells:
        d = os.path.join(dst, f"{cell}_{corner}")
        os.makedirs(d, exist_ok=True)
        if cell == drop:
            continue
        s = json.load(open(os.path.join(src, f"{cell}_{corner}", "summary.json")))
        s["min_stay_high"] = values[cell]
        # JSON has no comments: the copy's first key says what it is
        text = json.dumps({"planted": f"DELIBERATE TEST BUG (flows/report/unmet_planted.py): {what}", **s}, indent=1)
        open(os.path.join(d, "summary.json"), "w").write(text[:len(text) * 2 // 3] if cell == cut else text)


# ---- the cases ---------------------------------------------------------------

def cases(a, t):
    """[(name, kind, expected item or None, unmet.py options, builder)]."""
    out = []
    sr = t["stage_ratio"]
    for past in (PAST["stage_ratio"], None):
        cols = {(f, "area_ratio"): lim * (UP if f == past else DOWN) for f, lim in sr.items()}
        out.append(("stage_ratio", past, "--csv", "area.csv",
                    lambda p, cols=cols, past=past: csv_copy(a.csv, p, f"stage area ratios 0.999 x their targets"
                                                             + (f", {past} 1.001 x" if past else ""), cols)))
    frac = t["shrink"]["max_fraction"]
    for past in (PAST["shrink"], None):
        sites = {c: math.floor(b * frac) + (c == past) for c, b in t["before_sites"].items()}
        out.append(("shrink", past, "--lef", "branchsense.lef",
                    lambda p, sites=sites, past=past: lef_copy(a.lef, p, "widths at floor(before x max_fraction) sites"
                                                               + (f", {past} one site more" if past else ""), sites)))
    kspans, ktext = lef_widths(a.kit_lef)
    ksite = site_width(ktext, "CoreSite")
    ksites = {c: round(float(ktext[slice(*kspans[k])]) / ksite) for c, k in t["row"]["kit"].items()}
    for past in (PAST["kit_width"], None):
        sites = {c: n + (c == past) for c, n in ksites.items()}
        out.append(("kit_width", past, "--lef", "branchsense.lef",
                    lambda p, sites=sites, past=past: lef_copy(a.lef, p, "row cells as wide as their kit cells"
                                                               + (f", {past} one site more" if past else ""), sites)))
    x, y, rmax = t["row"]["slew_ns"], t["row"]["load_pf"], t["row"]["max_delay_ratio"]
    ours, kit = unmet.liberty_cells(a.lib), unmet.liberty_cells(a.kit_lib)
    now = {c: unmet.worst_delay(ours[c], x, y) / unmet.worst_delay(kit[k], x, y) for c, k in t["row"]["kit"].items()}
    for past in (PAST["delay_ratio"], None):
        f = {c: rmax * (UP if c == past else DOWN) / r for c, r in now.items()}
        out.append(("delay_ratio", past, "--lib", os.path.basename(a.lib),
                    lambda p, f=f, past=past: lib_copy(a.lib, p, "row cells' delay tables scaled to 0.999 x the delay ratio"
                                                       + (f", {past} to 1.001 x" if past else ""), f)))
    tb = {k: v for k, v in t["tadl_before"].items() if isinstance(v, dict)}
    bmax = t["tadl_before"]["max_ratio"]
    for kind, col, key in (("tadl_delay", "delay_tt", "delay_ps"), ("tadl_energy", "energy_tt", "energy_fj")):
        pasts = (PAST[kind], None) if kind == "tadl_delay" else (PAST[kind],)
        for past in pasts:
            cols = {}
            for func, before in tb.items():
                for c, k in (("delay_tt", "delay_ps"), ("energy_tt", "energy_fj")):
                    cols[(func, c)] = before[k] * bmax * (UP if (func, c) == (past, col) else DOWN)
            out.append((kind if past else "tadl_delay+tadl_energy", past, "--csv", "area.csv",
                        lambda p, cols=cols, past=past, col=col: csv_copy(
                            a.csv, p, "TADL delays and energies 0.999 x their +10 % targets"
                            + (f", {past}'s {col} 1.001 x" if past else ""), cols)))
    sh = t["phs1_stay_high"]
    for past in (PAST["stay_high"], None):
        vals = {c: sh["min_v"] * (DOWN if c == past else UP) for c in sh["cells"]}
        out.append(("stay_high", past, "--runs", "runs",
                    lambda p, vals=vals, past=past: runs_copy(
                        a.runs, p, "min_stay_high 1.001 x min_v" + (f", {past} 0.999 x" if past else ""),
                        sh["cells"], sh["corner"], vals)))
    vals = {c: sh["min_v"] * UP for c in sh["cells"]}
    out.append(("stay_high", f"not measured: {MISSING}", "--runs", "runs",
                lambda p: runs_copy(a.runs, p, f"min_stay_high 1.001 x min_v, {MISSING}'s summary removed",
                                    sh["cells"], sh["corner"], vals, drop=MISSING)))
    out.append(("stay_high", f"cut:{CUT}", "--runs", "runs",
                lambda p: runs_copy(a.runs, p, f"min_stay_high 1.001 x min_v, {CUT}'s summary cut two thirds in",
                                    sh["cells"], sh["corner"], vals, cut=CUT)))
    return out


def name_of(kind, past):
    if past is None:
        return f"{kind} inside"
    if past.startswith("cut:"):
        return f"{kind} {past[4:]} summary cut"
    if past.startswith("not measured"):
        return f"{kind} {MISSING} summary removed"
    return f"{kind} {past} past"


def run_case(a, k, case):
    kind, past, opt, fname, build = case
    d = os.path.join(a.out, f"{k:02d}_{name_of(kind, past).replace(' ', '_')}")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    copy = os.path.join(d, fname)
    build(copy)
    r = subprocess.run([sys.executable, os.path.join(HERE, "unmet.py"), "--out", os.path.join(d, "out")]
                       + a.unmet_args + [opt, copy], capture_output=True, text=True)
    said = (r.stdout + r.stderr).strip()
    if past and past.startswith("cut:"):
        ok = (r.returncode != 0 and re.search(rf"{re.escape(copy)}/{past[4:]}_\w+/summary.json", said)
              and "Traceback" not in said and len(said.splitlines()) == 1)
        return ok, f"exit {r.returncode}: {said.splitlines()[-1] if said else ''}"
    if r.returncode != 0:
        return False, f"unmet.py exit {r.returncode}: {said[-300:]}"
    md = open(os.path.join(d, "out", "unmet.md")).read().splitlines()
    kinds = kind.split("+")
    rows = [(kk, m.group(1), l) for l in md for kk in kinds for m in [re.search(ROWS[kk], l)] if m]
    if past is None:
        return not rows, f"{len(rows)} row(s) of {kind}" + (f": {rows[0][2]}" if rows else "")
    if past.startswith("not measured"):
        ok = len(rows) == 1 and past in rows[0][1]
    elif kind == "stay_high":
        ok = len(rows) == 1 and f"({past})" in rows[0][1]
    else:
        ok = len(rows) == 1 and rows[0][1] == past
    return ok, f"{len(rows)} row(s) of {kind}" + (": " + "; ".join(r[2] for r in rows) if rows else "")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--targets", default=os.path.join(ROOT, "tests/cases/targets.toml"))
    ap.add_argument("--csv", default=os.path.join(ROOT, "reports/area.csv"))
    ap.add_argument("--lef", default=os.path.join(ROOT, "build/branchsense.lef"))
    ap.add_argument("--lib", default=os.path.join(ROOT, "build/branchsense_typ_1p20V_25C.lib"))
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    ap.add_argument("--kit-lib", default=os.path.join(pdk, "lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
    ap.add_argument("--kit-lef", default=os.path.join(pdk, "lef/sg13g2_stdcell.lef"))
    ap.add_argument("--runs", default=os.path.join(ROOT, "build/tadl/runs"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("case", nargs="*", help="kinds to run (all if none)")
    a = ap.parse_args(argv)
    for f in (a.targets, a.csv, a.lef, a.lib, a.kit_lib, a.kit_lef):
        if not os.path.isfile(f):
            print(f"unmet_planted: input missing: {f}")
            return 2
    # unmet.py's other inputs as given here (the rest its defaults, as in make test)
    a.unmet_args = ["--targets", a.targets, "--kit-lib", a.kit_lib, "--kit-lef", a.kit_lef]
    for opt, v in (("--csv", a.csv), ("--lef", a.lef), ("--lib", a.lib), ("--runs", a.runs)):
        a.unmet_args += [opt, v]
    t = tomllib.load(open(a.targets, "rb"))
    todo = [c for c in cases(a, t) if not a.case or any(k in a.case for k in c[0].split("+"))]
    os.makedirs(a.out, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda kc: run_case(a, *kc), enumerate(todo)))
    bad = 0
    for c, (ok, said) in zip(todo, res):
        bad += not ok
        print(f"{'ok  ' if ok else 'MISS'} {name_of(c[0], c[1])}: {said}")
    print(f"unmet_planted: {len(todo)} cases, {len(todo) - bad} as expected")
    return 1 if bad or not todo else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
