#!/usr/bin/env python3
"""The one list of target figures not yet met: reports/unmet.md, and the
row-cell table beside the kit: reports/rowcells.md.

  unmet.py [--lef F] [--csv F] [--lib F] [--kit-lib F] [--targets F] [--heights F] [--runs DIR] [--out DIR] [--check] [--print]

Targets come from tests/cases/targets.toml; measured values from this
run's views and the cells flows/heights.py built at the other heights: cell widths from the LEF (SIZE, in sites of the LEF's SITE),
stage-area ratios, delays and energies from the record (reports/area.csv
of the same run), row-cell delays from our tt Liberty and the kit's (the
NLDM tables bilinearly interpolated at the target slew and load; the worse
of rise and fall), the PreH-Sing-1 cells' lowest stay-high output from the
every-vector bench's summaries (--runs). A target met is no row; every target not met is one
row: figure, target, measured now, where it is measured. Then every
deliverable of the specification (tests/cases/spec.toml: cells, views,
Liberty corners, checks and fault classes) not present in this run is one
row of its own table, with what is missing and where it was looked for:
a cell is a MACRO of the LEF, a view its cell in the view's file, a corner
its Liberty file, a check or fault class its check in the run of make test
(--test-dir: NAME.desc), a file in the repository, a make target in the
Makefile. --check compares
with the committed files (exit 1 on a difference); --print writes the list
to stdout as well. Standard library only.
"""
import argparse
import csv
import json
import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flows"))
import spec  # noqa: E402  (the Liberty reader)


def lef_sizes(path):
    """{macro: (width um, height um)} and the site width; ValueError for a
    LEF that stops before END LIBRARY (a cut file lists fewer cells)."""
    text = open(path).read()
    if not re.search(r"^\s*END\s+LIBRARY\b", text, re.M):
        raise ValueError(f"{path}: no END LIBRARY (the file is cut)")
    site = float(re.search(r"SITE\s+\S+\s*\n(?:.*\n)*?\s*SIZE\s+([\d.]+)\s+BY", text).group(1))
    sizes = {}
    for m in re.finditer(r"MACRO\s+(\S+)(.*?)END\s+\1", text, re.S):
        s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if s:
            sizes[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return sizes, site


def liberty_cells(path):
    """{cell: {(related, out, 'cell_rise'|'cell_fall'): (idx1, idx2, values)}} for combinational arcs."""
    text = open(path).read()
    templates = spec.templates_of(text)
    out = {}
    for m in re.finditer(r"\n\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)\s*\{", text):
        body = spec.block_at(text, m.start() + 1)
        arcs = {}
        for p in re.finditer(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            pin = p.group(1)
            pbody = spec.block_at(body, p.start())
            for t in re.finditer(r"timing\s*\(\s*\)\s*\{", pbody):
                tbody = spec.block_at(pbody, t.start())
                rel = re.search(r"related_pin\s*:\s*\"?(\w+)\"?", tbody)
                if not rel or re.search(r"timing_type\s*:\s*\"?(rising_edge|falling_edge|setup|hold)", tbody):
                    continue
                for kind in ("cell_rise", "cell_fall"):
                    t = spec.table_of(tbody, kind, templates)
                    if t:
                        arcs[(rel.group(1), pin, kind)] = t
        out[m.group(1)] = arcs
    return out


def interp(i1, i2, vals, x, y):
    """Bilinear interpolation (extrapolation at the edges) of a 2-D table."""
    def bracket(idx, v):
        k = 0
        while k < len(idx) - 2 and idx[k + 1] < v:
            k += 1
        return k
    a, b = bracket(i1, x), bracket(i2, y)
    tx = (x - i1[a]) / (i1[a + 1] - i1[a])
    ty = (y - i2[b]) / (i2[b + 1] - i2[b])
    v00, v01, v10, v11 = vals[a][b], vals[a][b + 1], vals[a + 1][b], vals[a + 1][b + 1]
    return (v00 * (1 - tx) * (1 - ty) + v01 * (1 - tx) * ty + v10 * tx * (1 - ty) + v11 * tx * ty)


def worst_delay(arcs, x, y):
    """Worst cell_rise/cell_fall over the cell's combinational arcs, ns."""
    return worst_arc(arcs, x, y)[0]


def worst_arc(arcs, x, y):
    """(largest delay at (x, y), its arc key) over {arc key: table}; the
    first of equals."""
    return max(((interp(*t, x, y), k) for k, t in arcs.items()), key=lambda p: p[0])


def lowest(pairs):
    """The (value, cell) with the least value (None for none): the worst
    stay-high output is the lowest."""
    return min(pairs, key=lambda p: p[0]) if pairs else None


def gds_structures(path):
    """Structure names of a GDS file (STRNAME records)."""
    names, data = set(), open(path, "rb").read()
    i = 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        if data[i + 2] == 0x06:  # STRNAME
            names.add(data[i + 4:i + n].rstrip(b"\0").decode())
        i += n
    return names


def deliverables(sp, lef_cells, a):
    """(what, target, missing, where) of each deliverable of the spec not present."""
    rows = []
    built = set(lef_cells)
    for d in sp["deliverable"]:
        miss = [c for c in d["cells"] if c not in built]
        if miss:
            rows.append((d["what"], f"{len(d['cells'])} cells", "not built: " + ", ".join(miss),
                         "build/branchsense.lef (MACRO)"))
    outdir = os.path.dirname(a.lef)
    lib_corners = [c for c in sp["corner"] if c["liberty"]]
    for c in lib_corners:
        f = os.path.join(outdir, f"branchsense_{c['suffix']}.lib")
        if not os.path.isfile(f):
            rows.append((f"{c['name']} corner Liberty ({c['model']}, {c['vdd']:g} V, {c['temp']:g} C)",
                         "every cell", "not built", f"build/branchsense_{c['suffix']}.lib"))
    # views of every cell the LEF has
    v = sp["views"]
    cells = [c for d in sp["deliverable"] for c in d["cells"] if c in built]
    cells += sorted(built - set(cells))
    record_of = {c: d.get("record", v["record"]) for d in sp["deliverable"] for c in d["cells"]}

    def names(path, pattern):
        return set(re.findall(pattern, open(path).read(), re.M)) if os.path.isfile(path) else set()
    have = {
        "gds": (gds_structures(a.gds) if os.path.isfile(a.gds) else set(), a.gds),
        "cdl": (names(a.cdl, r"^\.SUBCKT\s+(\S+)"), a.cdl),
        "verilog": (names(a.verilog, r"^\s*module\s+(\w+)"), a.verilog),
    }
    where = {"gds": "build/branchsense.gds (structure)", "cdl": "build/branchsense.cdl (.SUBCKT)",
             "verilog": "build/branchsense.v (module)"}
    for view in v["every_cell"]:
        if view in have:
            got, _ = have[view]
            miss = [c for c in cells if c not in got]
            if miss:
                rows.append((f"{view} view", "every cell", "missing: " + ", ".join(miss), where[view]))
        elif view == "liberty":
            for c in lib_corners:
                f = os.path.join(outdir, f"branchsense_{c['suffix']}.lib")
                if os.path.isfile(f):
                    got = names(f, r"^\s*cell\s*\(\s*\"?(\w+)")
                    miss = [x for x in cells if x not in got]
                    if miss:
                        rows.append((f"Liberty view, {c['name']}", "every cell", "missing: " + ", ".join(miss),
                                     f"build/branchsense_{c['suffix']}.lib (cell)"))
        elif view == "datasheet":
            miss = [c for c in cells if c not in v["no_datasheet"]
                    and not os.path.isfile(os.path.join(a.datasheets, f"{c}.md"))]
            if miss:
                rows.append(("datasheet", "every cell but TAP and the fillers", "missing: " + ", ".join(miss),
                             "reports/datasheets/CELL.md"))
        elif view == "record":
            by_file = {}
            for c in cells:
                if c in v["no_record"]:
                    continue
                f = record_of.get(c, v["record"])
                p = os.path.join(ROOT, f)
                text = open(p).read() if os.path.isfile(p) else ""
                if not re.search(rf"\b{re.escape(c)}\b", text):
                    by_file.setdefault(f, []).append(c)
            for f, miss in by_file.items():
                rows.append(("record entry beside the kit", "every cell but TAP and the fillers",
                             "missing: " + ", ".join(miss), f))
    # checks and fault classes
    ran = {f[:-5] for f in os.listdir(a.test_dir) if f.endswith(".desc")} if os.path.isdir(a.test_dir) else set()
    targets = names(os.path.join(ROOT, "Makefile"), r"^([\w-]+)\s*:")
    for kind in ("check", "fault"):
        for d in sp.get(kind, []):
            tests = d.get("test", [])
            tests = [tests] if isinstance(tests, str) else tests
            miss = [f"check {t}" for t in tests if t not in ran]
            if "make" in d and d["make"] not in targets:
                miss.append(f"make {d['make']}")
            if "file" in d and not os.path.isfile(os.path.join(ROOT, d["file"])):
                miss.append(d["file"])
            if miss:
                rows.append((d["what"], "built and run" if kind == "check" else "planted and caught",
                             "not built: " + ", ".join(miss),
                             "build/test/NAME.desc (make test)" + (", Makefile" if "make" in d else "")
                             + (", the repository" if "file" in d else "")))
    return rows


def g3(v):
    return f"{v:.3g}"


def shown(v, lim):
    """(v, lim) as text: 3 significant digits, more (up to 9) while the
    two texts would not read in the order the numbers are in (a value just
    past its target must not print equal to it)."""
    for n in range(3, 10):
        a, b = f"{v:.{n}g}", f"{lim:.{n}g}"
        if (float(a) > float(b)) == (v > lim) and (float(a) < float(b)) == (v < lim):
            return a, b
    return f"{v:.9g}", f"{lim:.9g}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", default=os.path.join(ROOT, "build/branchsense.lef"))
    ap.add_argument("--csv", default=os.path.join(ROOT, "reports/area.csv"))
    ap.add_argument("--lib", default=os.path.join(ROOT, "build/branchsense_typ_1p20V_25C.lib"))
    ap.add_argument("--kit-lib", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"))
    ap.add_argument("--kit-lef", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"))
    ap.add_argument("--targets", default=os.path.join(ROOT, "tests/cases/targets.toml"))
    ap.add_argument("--heights", default=os.path.join(ROOT, "build/test/heights.tsv"),
                    help="tracks, cell, built or 'not built: why' (flows/heights.py, in make test)")
    ap.add_argument("--runs", default=os.path.join(ROOT, "build/tadl/runs"),
                    help="CELL_CORNER/summary.json of flows/tadl/vectors.py")
    ap.add_argument("--spec", default=os.path.join(ROOT, "tests/cases/spec.toml"))
    ap.add_argument("--gds", default=os.path.join(ROOT, "build/branchsense.gds"))
    ap.add_argument("--cdl", default=os.path.join(ROOT, "build/branchsense.cdl"))
    ap.add_argument("--verilog", default=os.path.join(ROOT, "build/branchsense.v"))
    ap.add_argument("--datasheets", default=os.path.join(ROOT, "reports/datasheets"))
    ap.add_argument("--test-dir", default=os.path.join(ROOT, "build/test"),
                    help="the run of make test: a check NAME ran if NAME.desc is here")
    ap.add_argument("--out", default=os.path.join(ROOT, "reports"))
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--print", action="store_true")
    a = ap.parse_args()
    for f in (a.lef, a.csv, a.lib, a.kit_lib, a.kit_lef, a.targets, a.heights, a.spec):
        if not os.path.isfile(f):
            sys.exit(f"unmet: input missing: {f}")
    t = tomllib.load(open(a.targets, "rb"))
    sizes, site = lef_sizes(a.lef)
    kit_sizes, _ = lef_sizes(a.kit_lef) if "SITE" in open(a.kit_lef).read() else (None, None)
    if kit_sizes is None:
        kit_sizes = {m.group(1): (float(m.group(2)), 0.0) for m in
                     re.finditer(r"MACRO\s+(\S+)(?:.*?\n)*?\s*SIZE\s+([\d.]+)\s+BY", open(a.kit_lef).read())}
    kit_site = 0.48
    # (a line beginning '#' is no record row: a planted copy's header)
    rec = {(r["function"], r["style"]): r for r in csv.DictReader(l for l in open(a.csv) if not l.startswith("#"))}
    rows = []  # (figure, target, measured, where)

    def sites(cell):
        return round(sizes[cell][0] / site)

    for func, lim in t["stage_ratio"].items():
        r = rec.get((func, "TADL"))
        v = float(r["area_ratio"]) if r else None
        if v is None or v > lim:
            vs, ls = shown(v, lim) if v is not None else ("n/a", f"{lim}")
            rows.append((f"{func} stage area (gate + SDL_N) / kit composition", f"<= {ls}",
                         vs, "reports/area.csv (stage_area, LEF SIZE)"))
    frac = t["shrink"]["max_fraction"]
    for cell, before in t["before_sites"].items():
        lim = int(before * frac)
        if cell not in sizes:
            rows.append((f"{cell} width", f"<= {lim} sites", "not built", "build/branchsense.lef"))
            continue
        if sites(cell) > lim:
            rows.append((f"{cell} width (33 % below {before} sites)", f"<= {lim} sites", f"{sites(cell)} sites",
                         "build/branchsense.lef SIZE"))
    ours = liberty_cells(a.lib)
    kit = liberty_cells(a.kit_lib)
    x, y, rmax = t["row"]["slew_ns"], t["row"]["load_pf"], t["row"]["max_delay_ratio"]
    table = []
    for cell, kcell in t["row"]["kit"].items():
        ks = round(kit_sizes[kcell][0] / kit_site)
        s = sites(cell) if cell in sizes else None
        d = worst_delay(ours[cell], x, y) if cell in ours and ours[cell] else None
        kd = worst_delay(kit[kcell], x, y)
        ratio = d / kd if d is not None else None
        table.append((cell, s, kcell, ks, d, kd, ratio))
        if s is None or s > ks:
            rows.append((f"{cell} width", f"<= {ks} sites ({kcell})", f"{s} sites", "build/branchsense.lef SIZE"))
        if ratio is None or ratio > rmax:
            rs, ls = shown(ratio, rmax) if ratio is not None else ("n/a", f"{rmax}")
            rows.append((f"{cell} delay at {x} ns / {y * 1000:g} fF, tt", f"<= {ls} x {kcell}",
                         "n/a" if ratio is None else f"{rs} x ({g3(d * 1000)} ps)",
                         "branchsense_typ_1p20V_25C.lib vs sg13g2_stdcell_typ_1p20V_25C.lib"))
    bmax = t["tadl_before"]["max_ratio"]
    for func, before in t["tadl_before"].items():
        if not isinstance(before, dict):
            continue
        r = rec.get((func, "TADL"))
        for key, col, unit in (("delay_ps", "delay_tt", "ps"), ("energy_fj", "energy_tt", "fJ")):
            v = float(r[col]) if r and r[col] not in ("", "n/a") else None
            if v is None or v > before[key] * bmax:
                vs, ls = shown(v, before[key] * bmax) if v is not None else ("n/a", g3(before[key] * bmax))
                rows.append((f"{func} TADL {key.split('_')[0]} at tt", f"<= {ls} {unit} (+10 %)",
                             "n/a" if v is None else f"{vs} {unit}", "reports/area.csv (every-vector bench)"))
    # The lowest stay-high output of the PreH-Sing-1 cells at slow (the
    # every-vector bench's summaries).
    sh = t["phs1_stay_high"]
    low = []
    for cell in sh["cells"]:
        p = os.path.join(a.runs, f"{cell}_{sh['corner']}", "summary.json")
        try:
            v = json.load(open(p))["min_stay_high"] if os.path.isfile(p) else None
            low.append((None if v is None else float(v), cell))
        except (ValueError, KeyError, TypeError) as e:
            sys.exit(f"unmet: {p}: no min_stay_high read ({type(e).__name__}: {e})")
    measured = [x for x in low if x[0] is not None]
    missing = [c for v, c in low if v is None]
    worst = lowest(measured)
    if worst is None or missing or worst[0] < sh["min_v"]:
        vs, ls = shown(worst[0], sh["min_v"]) if worst is not None else ("", f"{sh['min_v']}")
        rows.append((f"lowest stay-high output of the PreH-Sing-1 cells at {sh['corner']}", f">= {ls} V",
                     "not measured" if worst is None else f"{vs} V ({worst[1]})"
                     + (f"; not measured: {', '.join(missing)}" if missing and worst is not None else ""),
                     "build/tadl/runs/*/summary.json (every-vector bench)"))
    # Every clocked gate evaluates right under every evaluation history the
    # characterization screens, at every Liberty corner: the Liberty files'
    # cell notes name the histories under which it does not.
    hs = t["histories"]
    for c in tomllib.load(open(a.spec, "rb"))["corner"]:
        if not c["liberty"] or c["name"] not in hs["corners"]:
            continue
        f = os.path.join(os.path.dirname(a.lib), f"branchsense_{c['suffix']}.lib")
        if not os.path.isfile(f):
            continue  # a corner Liberty not built is a deliverable row below
        text = open(f).read()
        for m in re.finditer(r"\n\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
            body = spec.block_at(text, m.start() + 1)
            for w in re.finditer(r"/\*\s*(\w+): EVALUATES WRONG ([^*]*?)\s*\*/", body):
                rows.append((f"{m.group(1)} {w.group(1)} evaluates right under every screened history, {c['name']}",
                             "every history, at every table point of the nominal load", f"wrong {w.group(2)}",
                             f"build/branchsense_{c['suffix']}.lib (cell notes)"))
    # Every cell at every height the template allows (13, the default, is
    # the library build itself: every cell or nothing).
    built_at = {}
    for line in open(a.heights):
        n, cell, st = line.rstrip("\n").split("\t")
        built_at.setdefault(int(n), []).append((cell, st))
    for n in t["heights"]["tracks"]:
        cells = built_at.get(n)
        if cells is None:
            rows.append((f"cells built at {n} tracks", "every cell", "not measured", "build/test/heights.tsv"))
            continue
        why = {}
        for cell, st in cells:
            if st != "built":
                r = re.sub(rf"^(\S+\.toml: )?{re.escape(cell)}:? ", "", st.removeprefix("not built: "))
                why.setdefault(r, []).append(cell)
        if why:
            nb = sum(len(v) for v in why.values())
            rows.append((f"cells built at {n} tracks (what builds is kit DRC and LVS checked)", f"all {len(cells)}",
                         f"{len(cells) - nb} of {len(cells)}; not built: " +
                         "; ".join(f"{', '.join(v)} ({r})" for r, v in why.items()),
                         "build/test/heights.tsv (flows/heights.py)"))
    drows = deliverables(tomllib.load(open(a.spec, "rb")), sizes, a)
    md = ["# Target figures not yet met, and deliverables not yet built", "",
          "Regenerated by `flows/report/unmet.py` from this run's views, record and checks (`make test`",
          "compares it and prints it at the end); targets in `tests/cases/targets.toml`, deliverables in",
          "`tests/cases/spec.toml`. No release is tagged while this list holds a row.", ""]
    if rows:
        md += ["| figure | target | measured now | where measured |", "|---|---|---|---|"]
        md += [f"| {f} | {tg} | {m} | {w} |" for f, tg, m, w in rows]
    else:
        md.append("Every target is met.")
    md += ["", "## Deliverables not yet built", ""]
    if drows:
        md += ["| deliverable | target | missing now | where looked for |", "|---|---|---|---|"]
        md += [f"| {f} | {tg} | {m} | {w} |" for f, tg, m, w in drows]
    else:
        md.append("Every deliverable of the specification is built.")
    md.append("")
    rc = ["# Row cells beside the kit", "",
          f"Width in sites and the worst of rise and fall delay at {x} ns input slew and {y * 1000:g} fF load",
          "(tt, NLDM tables interpolated), from `build/branchsense_typ_1p20V_25C.lib` and the kit's",
          "`sg13g2_stdcell_typ_1p20V_25C.lib`; regenerated by `flows/report/unmet.py`.", "",
          "| cell | sites | kit cell | kit sites | delay ps | kit delay ps | ratio |", "|---|---:|---|---:|---:|---:|---:|"]
    for cell, s, kcell, ks, d, kd, ratio in table:
        rc.append(f"| {cell} | {s} | {kcell} | {ks} | {'n/a' if d is None else g3(d * 1000)} | {g3(kd * 1000)} | "
                  f"{'n/a' if ratio is None else g3(ratio)} |")
    rc.append("")
    files = {"unmet.md": "\n".join(md), "rowcells.md": "\n".join(rc)}
    if a.print:
        print(files["unmet.md"])
    bad = 0
    for name, body in files.items():
        path = os.path.join(a.out, name)
        if a.check:
            old = open(path).read() if os.path.isfile(path) else None
            if old != body:
                print(f"unmet: {path} differs from the one regenerated from this run")
                bad = 1
        else:
            os.makedirs(a.out, exist_ok=True)
            open(path, "w").write(body)
    sys.exit(bad)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, IndexError, TypeError, AttributeError) as e:
        sys.exit(f"unmet: cannot read its inputs: {type(e).__name__}: {e}")
