#!/usr/bin/env python3
"""The area and delay record: reports/area.md and reports/area.csv.

For each function (NAND3..9, XOR3..9) and style — TADL (PreH-Sing-1
NANDn_PHS1 / PreH-Diff-1 XORn_PHD1), conventional domino (NANDn_DOM),
conventional dynamic DCVS (XORn_DCVS) and the nearest sg13g2_stdcell
composition plus its flip-flop — area, transistors, delay, energy and
leakage at tt and slow, all post-extraction, with the ratio to the kit
composition.  Standard library only; numbers are rounded to 3 significant
digits, so the same inputs give the same file.

  report.py [--runs DIR] [--kit JSON] [--prep DIR] [--lef F] [--out DIR] [--check]

Sources (all made by `make report`, see the Makefile):
  --runs  build/tadl/runs/CELL_CORNER/summary.json of flows/tadl/vectors.py
          (TADL, DCVS), --dom-runs build/domino/runs/... of flows/tadl/domino.py
          (domino): worst CLK->output
          delay over every vector, mean energy per cycle from the gate's own
          supply;
  --kit   build/report/kit.json of flows/report/kit.py;
  --prep  build/prep/CELL.sp (extracted, prepared netlists): transistors, and
          the leakage bench run here (ngspice .op, CLK low, every input 0
          (complements 1), the gate alone, VDD current x VDD);
  --lef   build/branchsense.lef: cell areas (SIZE).
--check compares with the committed files instead of writing them (exit 1
on any difference, each figure that differs named by function, style and
column with both values) — the reproducibility check of `make test`. A
committed file's leading comment lines ('#' in the CSV, '<!-- ... -->' in
the Markdown: a planted copy's header) are no part of the record.
"""
import argparse
import concurrent.futures
import csv as csvfile
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CORNERS = {"tt": ("mos_tt", 1.2, 25.0), "slow": ("mos_ss", 1.08, 125.0)}
NS = (3, 5, 7, 9)
LATCH = "SDL_N"


def sig(v, d=3):
    """Round to d significant digits (as the Liberty writer does)."""
    if v is None:
        return None
    if v == 0:
        return 0.0
    from math import floor, log10
    return round(v, d - 1 - int(floor(log10(abs(v)))))


def fmt(v):
    if v is None:
        return "n/a"
    return f"{v:g}"


def styles(func, n):
    """(style, cell or None, reason when None) for one function."""
    if func == "NAND":
        return [("TADL", f"NAND{n}_PHS1", None), ("domino", f"NAND{n}_DOM", None),
                ("DCVS", f"NAND{n}_DCVS", None), ("kit", None, None)]
    return [("TADL", f"XOR{n}_PHD1", None),
            ("domino", None, "none: a single-rail domino gate cannot compute XOR (not monotone); "
                             "dual-rail domino is the DCVS gate"),
            ("DCVS", f"XOR{n}_DCVS", None), ("kit", None, None)]


def lef_areas(path):
    areas, cur = {}, None
    for line in open(path):
        t = line.split()
        if t[:1] == ["MACRO"]:
            cur = t[1]
        elif t[:1] == ["SIZE"] and cur:
            areas[cur] = float(t[1]) * float(t[3])
    return areas


def transistors(prep, cell):
    text = open(os.path.join(prep, f"{cell}.sp")).read()
    return sum(1 for l in text.splitlines() if l[:1] in "XxMm" and re.search(r"sg13_lv_[np]mos", l))


def ports(prep, cell):
    for line in open(os.path.join(prep, f"{cell}.sp")).read().replace("\n+", " ").splitlines():
        t = line.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return [x for x in t[2:] if "=" not in x]
    raise SystemExit(f"report: no .subckt {cell} in {prep}")


def leakage(prep, cell, corner, work):
    """Supply current x VDD in nW of one cell alone, at DC. A gate: CLK low,
    every input 0, complements 1 (precharge with idle inputs), operating
    point. The SDL_N latch: H high, HB swept from 0 to VDD (each point from
    the one before), so it holds Q = 1 with both inputs precharged — a bare
    operating point of the symmetric latch can sit at its metastable point."""
    lib, vdd, temp = CORNERS[corner]
    d = os.path.join(work, f"{cell}_{corner}")
    os.makedirs(d, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, d)
    with open(os.path.join(d, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    pins = ports(prep, cell)
    latch = "Q" in pins
    nodes = []
    for p in pins:
        if p in ("VDD", "VSS") or (latch and p == "HB"):
            nodes.append(p.lower())
        elif re.fullmatch(r"A\d+_N", p) or (latch and p == "H"):
            nodes.append("vdd")
        elif re.fullmatch(r"A\d+|CLK", p):
            nodes.append("0")
        else:
            nodes.append(p.lower())
    run = [f"VHB hb 0 0", f"dc VHB 0 {vdd} {vdd / 20:g}", "print -i(vvdd)[20]"] if latch else ["op", "print -i(vvdd)"]
    deck = [f"* leakage {cell} {corner}", f".lib cornerMOSlv.lib {lib}",
            f".include {os.path.abspath(os.path.join(prep, cell + '.sp'))}",
            f".temp {temp}", ".option reltol=1e-4", f"VVDD vdd 0 {vdd}", "VVSS vss 0 0",
            f"XDUT {' '.join(nodes)} {cell}"] + run[:1 if latch else 0] + [".control"] + run[1 if latch else 0:] + [
            ".endc", ".end", ""]
    with open(os.path.join(d, "leak.sp"), "w") as f:
        f.write("\n".join(deck))
    r = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    m = re.search(r"-i\(vvdd\)(?:\[20\])?\s*=\s*([-+0-9.eE]+)", r.stdout)
    if not m:
        raise SystemExit(f"report: leakage bench of {cell} at {corner} failed (see {d})")
    return float(m.group(1)) * vdd * 1e9


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--runs", default=os.path.join(ROOT, "build", "tadl", "runs"))
    ap.add_argument("--dom-runs", default=os.path.join(ROOT, "build", "domino", "runs"))
    ap.add_argument("--kit", default=os.path.join(ROOT, "build", "report", "kit.json"))
    ap.add_argument("--prep", default=os.path.join(ROOT, "build", "prep"))
    ap.add_argument("--lef", default=os.path.join(ROOT, "build", "branchsense.lef"))
    ap.add_argument("--out", default=os.path.join(ROOT, "reports"))
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("report: PDK_ROOT is not set")
    kit = json.load(open(a.kit))
    areas = lef_areas(a.lef)
    work = os.path.join(ROOT, "build", "report", "leak")
    # Every leakage bench at once (one ngspice each, a few seconds in all).
    cells = [LATCH] + [c for f in ("NAND", "XOR") for n in NS for _, c, _ in styles(f, n) if c]
    jobs = [(c, k) for c in cells for k in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as ex:
        leak = dict(zip(jobs, ex.map(lambda ck: leakage(a.prep, ck[0], ck[1], work), jobs)))
    latch_leak = {c: leak[(LATCH, c)] for c in CORNERS}
    rows = []
    for func in ("NAND", "XOR"):
        for n in NS:
            fk = kit[f"{func}{n}"]
            row_kit = fk
            kit_area = fk["area_um2"]
            for style, cell, why in styles(func, n):
                row = dict(function=f"{func}{n}", style=style)
                if style == "kit":
                    counts = {}
                    for k in fk["cells"]:
                        counts[k] = counts.get(k, 0) + 1
                    names = [(f"{m} x " if m > 1 else "") + k.replace("sg13g2_", "") for k, m in counts.items()]
                    row.update(cells=" + ".join(names), area=sig(kit_area), stage_area=sig(kit_area),
                               transistors=fk["transistors"])
                    for c in CORNERS:
                        k = fk[c]
                        row.update({f"delay_{c}": sig(k["stage_ps"]), f"energy_{c}": sig(k["energy_fj"]),
                                    f"leak_{c}": sig(k["leakage_nw"])})
                elif cell is None:
                    row.update(cells=why)
                else:
                    latch = LATCH if style in ("TADL", "DCVS") else None
                    area = areas[cell]
                    stage = area + (areas[latch] if latch else 0.0)
                    row.update(cells=cell + (f" + {latch}" if latch else ""), area=sig(area), stage_area=sig(stage),
                               transistors=transistors(a.prep, cell) + (transistors(a.prep, latch) if latch else 0))
                    for c in CORNERS:
                        runs = a.dom_runs if style == "domino" else a.runs
                        s = json.load(open(os.path.join(runs, f"{cell}_{c}", "summary.json")))
                        if s.get("fail"):
                            raise SystemExit(f"report: {cell} at {c} did not pass its bench: {s['fail']}")
                        e = s["energy_fj"] + (s["latch_energy_fj"] if latch else 0.0)
                        lk = leak[(cell, c)] + (latch_leak[c] if latch else 0.0)
                        row.update({f"delay_{c}": sig(s["worst_delay_ps"]), f"energy_{c}": sig(e),
                                    f"leak_{c}": sig(lk)})
                if row.get("stage_area") is not None:
                    row["area_ratio"] = sig(row["stage_area"] / kit_area)
                    row["delay_ratio_tt"] = sig(row["delay_tt"] / fk["tt"]["stage_ps"])
                    row["energy_ratio_tt"] = sig(row["energy_tt"] / fk["tt"]["energy_fj"])
                rows.append(row)
    cols = ["function", "style", "cells", "area", "stage_area", "area_ratio", "transistors", "delay_tt",
            "delay_slow", "delay_ratio_tt", "energy_tt", "energy_slow", "energy_ratio_tt", "leak_tt", "leak_slow"]
    csv = ",".join(cols) + "\n" + "".join(
        ",".join(fmt(r.get(k)) if k not in ("function", "style", "cells") else f'"{r.get(k, "")}"' for k in cols) + "\n"
        for r in rows)
    md = render_md(rows, kit)
    if a.check:
        bad = 0
        for f, t in (("area.md", md), ("area.csv", csv)):
            path = os.path.join(a.out, f)
            if not os.path.exists(path):
                print(f"report: {path} missing")
                bad += 1
                continue
            old = record_text(open(path).read(), f)
            if old != t:
                print(f"report: {path} differs from the regenerated record:")
                for d in differences(old, t, f):
                    print(f"report:   {d}")
                bad += 1
        if bad:
            return 1
        print("report: regenerated record equals the committed reports/area.md and area.csv")
        return 0
    os.makedirs(a.out, exist_ok=True)
    open(os.path.join(a.out, "area.md"), "w").write(md)
    open(os.path.join(a.out, "area.csv"), "w").write(csv)
    print(md)
    return 0


def record_text(text, name):
    """A committed file's text less its leading comment lines ('#' lines
    of the CSV, '<!-- ... -->' lines of the Markdown: a planted copy's
    header), which hold no figure of the record."""
    lines = text.split("\n")
    if name.endswith(".csv"):
        def note(ln):
            return ln.startswith("#")
    else:
        def note(ln):
            return ln.startswith("<!--") and ln.rstrip().endswith("-->")
    k = 0
    while k < len(lines) - 1 and note(lines[k]):
        k += 1
    return "\n".join(lines[k:])


def _table(text, name):
    """({(function, style): {column: text}}, columns, other lines) of the
    record's CSV, or of the Markdown's table (the rest its other lines)."""
    rows, cols, other = {}, None, []
    if name.endswith(".csv"):
        lines = list(csvfile.reader(text.splitlines()))
        cols = lines[0] if lines else []
        for n, r in enumerate(lines[1:], 2):
            if len(r) != len(cols) or len(r) < 2:
                other.append((n, ",".join(r)))
            else:
                rows.setdefault((r[0], r[1]), dict(zip(cols, r)))
        return rows, cols, other
    for n, ln in enumerate(text.split("\n"), 1):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")] if ln.startswith("| ") else None
        if cells and cells[0] == "function" and cols is None:
            cols = cells
        elif cells and cols and len(cells) == len(cols):
            rows.setdefault((cells[0], cells[1]), dict(zip(cols, cells)))
        else:
            other.append((n, ln))
    return rows, cols or [], other


def differences(old, new, name):
    """What differs between the committed record (old) and the regenerated
    one (new): each figure by function, style and column, with both
    values; a row in one only; any other line by its number."""
    (ro, co, oo), (rn, cn, on) = _table(old, name), _table(new, name)
    out = []
    if co != cn:
        out.append(f"{name}: columns {co} (committed), {cn} (regenerated)")
    for key in list(rn) + [k for k in ro if k not in rn]:
        if key not in ro or key not in rn:
            out.append(f"{name}: row {' '.join(key)} only in the {'regenerated' if key in rn else 'committed'} record")
            continue
        for c in cn:
            if ro[key].get(c) != rn[key][c]:
                out.append(f"{name}: {' '.join(key)} {c}: committed {ro[key].get(c)}, regenerated {rn[key][c]}")
    for (n, a), (_, b) in zip(oo, on):
        if a != b:
            out.append(f"{name}: line {n}: committed '{a[:80]}', regenerated '{b[:80]}'")
    if len(oo) != len(on):
        out.append(f"{name}: {len(oo)} lines outside the table committed, {len(on)} regenerated")
    return out or [f"{name}: differs (white space or line ends)"]


def render_md(rows, kit):
    bench = kit["bench"]
    L = ["# Area and delay record", "",
         "Generated by `make report` (flows/report/report.py); `make test` fails if regenerating it changes",
         "any number. All figures post-extraction (Magic, C only) with the kit's models; every number is",
         "rounded to 3 significant digits; fixed seeds and fixed simulator options (`.option reltol=1e-4`,",
         "gear integration for the dynamic gates).", "",
         "- **stage area**: what a pipeline stage of the function needs: the gate plus the SDL_N latch that",
         "  holds a dual-rail result (TADL, DCVS); the domino gate alone (its output feeds the next domino",
         "  stage directly and is not held through precharge); the kit's static logic plus sg13g2_dfrbp_1.",
         "  Ratios are stage area, delay and energy over the kit composition's.",
         "- **transistors** of the stage, as extracted (the latch or flip-flop included).",
         "- **delay**: TADL / domino / DCVS: worst CLK 50 % → falling (TADL, DCVS) or rising (domino) output",
         "  50 % over every input vector and history of the every-vector bench (flows/tadl/vectors.py,",
         "  flows/tadl/domino.py; 4 ns clock, SDL_N load for the dual-rail gates); the SDL_N's own H/HB → Q",
         "  delay (about 0.08 ns at tt, see reports/datasheets/SDL_N.md) is not added. Kit: the flip-flop's",
         "  CLK→Q plus the worst input→output delay of the logic (" + bench["stage"] + ").",
         "- **energy** per clock cycle of the stage (gate plus SDL_N for the dual-rail gates, each on a",
         "  supply of its own): TADL / domino / DCVS: mean over the every-vector bench's sequence; kit: "
         + bench["energy"] + ".",
         "- **leakage** of the stage: TADL / domino / DCVS: DC operating point with CLK low and every input 0",
         "  (complements 1), plus SDL_N holding Q = 1 with both inputs high; kit: " + bench["leakage"] + ".",
         "- **kit composition**: " + bench["liberty"] + "; " + bench["extraction"] + "; " + bench["simulator"] + ".",
         "- **kit delay parts**: CLK→Q: " + bench["clk_q"] + ". Logic: " + bench["logic"] + ".",
         "", "| function | style | cells | area um² | stage area um² | × kit | transistors | delay tt ps |"
         " delay slow ps | × kit (tt) | energy tt fJ | energy slow fJ | × kit (tt) | leakage tt nW | leakage slow nW |",
         "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        L.append("| " + " | ".join([r["function"], r["style"], r.get("cells", "")] + [
            fmt(r.get(k)) for k in ("area", "stage_area", "area_ratio", "transistors", "delay_tt", "delay_slow",
                                    "delay_ratio_tt", "energy_tt", "energy_slow", "energy_ratio_tt", "leak_tt",
                                    "leak_slow")]) + " |")
    L.append("")
    return "\n".join(L)


if __name__ == "__main__":
    sys.exit(main())
