#!/usr/bin/env python3
"""verify-arc's 10 % limit with Liberty copies just past it and just inside.

  verify_planted.py run RUN_DIR --bin BIN --lib LIB --corner tt|slow --ext EXT

Runs `BIN verify-arc` (seed 1, --jobs 2) on the intact LIB for INV_1 (a
static cell), XOR3_PHD1 (a TADL gate: CLK->H and CLK->HB), NAND3_DOM (a
domino gate: CLK->Y) and SDL_N (a latch: H->QB/Q and HB->Q/QB), six arcs,
twelve edge values, with --report. A cell's table point depends on the
seed and the cell's name alone, so these are the points the run of every
cell (verify_tt, verify_slow) draws. From that report (full precision)
each case of the corner's fixed list below gets a copy of LIB in which the
value at the drawn point of each of the twelve tables is set to
sim x factor, sim being verify-arc's own simulation of that point:

  past cases:   one edge value at 1.101 or 0.899 x sim (10.1 % off: past
                the limit), the other eleven at 1.099 / 0.901 x sim
                (inside); verify-arc must exit 1, say "1 arc(s) differ",
                print FAIL on that cell and arc's line alone with an error
                of 10.1 %, and its report must hold that arc alone as
                failing;
  inside cases: all twelve at 1.099 / 0.901 x sim: verify-arc must exit 0,
                no line FAIL, every arc passing in its report.

Every copy's first line says it is a deliberate test bug and lists its
plants. Each planted run's report must hold the intact run's points and
every planted value read back, the error of each planted edge within
1e-4 of |factor - 1|. Prints one line per case; exit 1 on any wrong
verdict, 2 on bad arguments or an intact run that fails or leaves no
report (a check that cannot run is no pass).
"""
import json
import os
import re
import subprocess
import sys

CELLS = ["XOR3_PHD1", "NAND3_DOM", "INV_1", "SDL_N"]
# Each arc's kind and what its rise and fall edges are (as verify-arc
# reads them: a TADL output rises on precharge and falls on evaluation, a
# domino output the other way round; a latch's "rise" is the output that
# rises).
ARCS = [
    ("INV_1", "A->Y", "static"),
    ("XOR3_PHD1", "CLK->H", "TADL"),
    ("XOR3_PHD1", "CLK->HB", "TADL"),
    ("NAND3_DOM", "CLK->Y", "domino"),
    ("SDL_N", "H->QB/Q", "latch"),
    ("SDL_N", "HB->Q/QB", "latch"),
]
PAST_HI, PAST_LO, IN_HI, IN_LO = 1.101, 0.899, 1.099, 0.901
# The just-inside patterns for the values not past: A rise 1.099, fall
# 0.901; B rise 0.901, fall 1.099.
PATTERN = {"A": {"rise": IN_HI, "fall": IN_LO}, "B": {"rise": IN_LO, "fall": IN_HI}}

# (cell, arc, edge, factor) past the limit, pattern of the rest; every kind
# of arc on both edges and both sides at tt.
PAST = {
    "tt": [
        ("INV_1", "A->Y", "rise", PAST_HI),
        ("INV_1", "A->Y", "rise", PAST_LO),
        ("INV_1", "A->Y", "fall", PAST_HI),
        ("INV_1", "A->Y", "fall", PAST_LO),
        ("XOR3_PHD1", "CLK->H", "rise", PAST_HI),
        ("XOR3_PHD1", "CLK->H", "fall", PAST_LO),
        ("XOR3_PHD1", "CLK->HB", "rise", PAST_LO),
        ("XOR3_PHD1", "CLK->HB", "fall", PAST_HI),
        ("NAND3_DOM", "CLK->Y", "rise", PAST_HI),
        ("NAND3_DOM", "CLK->Y", "rise", PAST_LO),
        ("NAND3_DOM", "CLK->Y", "fall", PAST_HI),
        ("NAND3_DOM", "CLK->Y", "fall", PAST_LO),
        ("SDL_N", "H->QB/Q", "rise", PAST_HI),
        ("SDL_N", "H->QB/Q", "fall", PAST_LO),
        ("SDL_N", "HB->Q/QB", "rise", PAST_LO),
        ("SDL_N", "HB->Q/QB", "fall", PAST_HI),
    ],
    "slow": [
        ("INV_1", "A->Y", "fall", PAST_HI),
        ("XOR3_PHD1", "CLK->H", "rise", PAST_LO),
        ("NAND3_DOM", "CLK->Y", "fall", PAST_LO),
        ("SDL_N", "HB->Q/QB", "rise", PAST_HI),
    ],
}
INSIDE = {"tt": ["A", "B"], "slow": ["A"]}


def die(msg, code=2):
    print(f"verify_planted: {msg}")
    sys.exit(code)


def verify(args, lib, tag, run):
    """verify-arc on LIB for CELLS with a report: (exit code, stdout+stderr
    text, report or None)."""
    rep = os.path.join(run, f"{tag}.json")
    cmd = [args["--bin"], "verify-arc", "--lib", lib, "--corner", args["--corner"], "--ext", args["--ext"],
           "--out", os.path.join(run, tag), "--jobs", "2", "--report", rep, *CELLS]
    p = subprocess.run(cmd, capture_output=True, text=True)
    text = p.stdout + p.stderr
    open(os.path.join(run, f"{tag}.txt"), "w").write(text)
    report = None
    if os.path.exists(rep):
        try:
            report = json.load(open(rep))
        except (OSError, ValueError) as e:
            text += f"\nreport {rep} unreadable: {e}"
    return p.returncode, text, report


def arcs_of(report):
    """{(cell, arc): record}; an error if the report does not hold exactly
    the six arcs of ARCS."""
    got = {(a["cell"], a["arc"]): a for a in report.get("arcs", [])}
    want = {(c, a) for c, a, _ in ARCS}
    if set(got) != want or len(report["arcs"]) != len(want):
        raise ValueError(f"report holds arcs {sorted(got)}, not {sorted(want)}")
    return got


def table_span(text, cell, pin, related, ttype, kind):
    """(start, end) of the text between `values (` and `);` of table KIND in
    CELL's PIN timing group related_pin RELATED of TTYPE (exactly one)."""
    c0 = text.find(f"  cell ({cell}) {{")
    if c0 < 0:
        raise ValueError(f"no cell {cell}")
    c1 = text.find("\n  cell (", c0 + 1)
    c1 = len(text) if c1 < 0 else c1
    p0 = text.find(f"\n    pin ({pin}) {{", c0, c1)
    if p0 < 0:
        raise ValueError(f"{cell} has no pin {pin}")
    p1 = text.find("\n    pin (", p0 + 1, c1)
    p1 = c1 if p1 < 0 else p1
    groups = []
    for m in re.finditer(r"\n      timing \(\) \{\n", text[p0:p1]):
        g0 = p0 + m.start()
        g1 = text.find("\n      }\n", g0 + 1, p1)
        g1 = p1 if g1 < 0 else g1
        g = text[g0:g1]
        if f'related_pin : "{related}";' in g and f"timing_type : {ttype};" in g:
            groups.append((g0, g1))
    if len(groups) != 1:
        raise ValueError(f"{cell}.{pin}: {len(groups)} {ttype} groups related to {related}")
    g0, g1 = groups[0]
    t = text.find(f"        {kind} (", g0, g1)
    if t < 0:
        raise ValueError(f"{cell}.{pin} {ttype} {related}: no {kind}")
    v0 = text.find("values (", t, g1)
    v1 = text.find(");", v0, g1)
    if v0 < 0 or v1 < 0:
        raise ValueError(f"{cell}.{pin} {ttype} {kind}: no values ( ... );")
    return v0 + len("values ("), v1


def set_value(text, edge, value):
    """TEXT with the table value at the report's point of EDGE (a report
    edge record with its point i, j) written as VALUE."""
    v0, v1 = table_span(text, edge["cell"], edge["pin"], edge["related_pin"], edge["timing_type"], edge["table"])
    rows = list(re.finditer(r'"([^"]*)"', text[v0:v1]))
    i, j = edge["i"], edge["j"]
    if i >= len(rows):
        raise ValueError(f"{edge['cell']} {edge['table']}: no row {i}")
    toks = [x.strip() for x in rows[i].group(1).split(",")]
    if j >= len(toks):
        raise ValueError(f"{edge['cell']} {edge['table']}: row {i} has no column {j}")
    toks[j] = f"{value:.9g}"
    r = rows[i]
    a, b = v0 + r.start(1), v0 + r.end(1)
    return text[:a] + ", ".join(toks) + text[b:]


def plant(lib, dst, intact, factors, label):
    """A copy of LIB with each (cell, arc, edge) of FACTORS at sim x factor."""
    text = open(lib).read()
    for (cell, arc, e), f in factors.items():
        rec = intact[(cell, arc)]
        edge = dict(rec[e], cell=cell, i=rec["i"], j=rec["j"])
        text = set_value(text, edge, rec[e]["sim"] * f)
    head = (f"/* DELIBERATE TEST BUG (flows/verify_planted.py): {label}; the value at verify-arc's seed-1 point "
            f"of each table below is its simulation times the factor given: "
            + "; ".join(f"{c} {a} {e} x {f:g}" for (c, a, e), f in factors.items()) + " */\n")
    open(dst, "w").write(head + text)


def judge(rc, text, report, intact, factors, past):
    """'' when verify-arc's verdict on a planted copy is right, else why not.
    PAST: (cell, arc, edge, factor) past the limit, or None."""
    why = []
    want_rc = 1 if past else 0
    if rc != want_rc:
        why.append(f"exit {rc}, not {want_rc}")
    lines = [ln for ln in text.splitlines() if ln.split()[:1] and ln.split()[0] in CELLS]
    named = {(ln.split()[0], ln.split()[1]) for ln in lines}
    if len(lines) != len(ARCS) or named != set(intact):
        why.append(f"{len(lines)} arc lines printed, not the {len(ARCS)} arcs")
    fails = [ln for ln in lines if ln.rstrip().endswith("FAIL")]
    if past:
        cell, arc = past[0], past[1]
        if len(fails) != 1 or fails[0].split()[:2] != [cell, arc]:
            why.append(f"FAIL lines {[' '.join(f.split()[:2]) for f in fails]}, not {cell} {arc} alone")
        elif not fails[0].rstrip().endswith(f" {abs(past[3] - 1) * 100:.1f}%  FAIL"):
            why.append(f"its line does not show {abs(past[3] - 1) * 100:.1f} %: {fails[0].strip()}")
        if "1 arc(s) differ from the Liberty by more than 10 %" not in text:
            why.append("no \"1 arc(s) differ\" verdict")
    elif fails:
        why.append(f"FAIL lines {[' '.join(f.split()[:2]) for f in fails]}")
    if report is None:
        why.append("no report")
        return "; ".join(why)
    try:
        got = arcs_of(report)
    except (ValueError, KeyError) as e:
        why.append(str(e))
        return "; ".join(why)
    for key, rec in intact.items():
        g = got[key]
        if (g["i"], g["j"]) != (rec["i"], rec["j"]):
            why.append(f"{key[0]} {key[1]}: point ({g['i']}, {g['j']}), not the intact run's ({rec['i']}, {rec['j']})")
        want_pass = not (past and key == (past[0], past[1]))
        if g["pass"] != want_pass:
            why.append(f"{key[0]} {key[1]}: pass {g['pass']} in the report")
        for e in ("rise", "fall"):
            f = factors[(key[0], key[1], e)]
            err = g[e]["err"]
            if err is None or abs(err - abs(f - 1)) > 1e-4:
                why.append(f"{key[0]} {key[1]} {e}: error {err}, planted {abs(f - 1):.2f}")
    return "; ".join(why)


def main():
    if len(sys.argv) < 3 or sys.argv[1] != "run":
        die(__doc__.strip().splitlines()[2].strip())
    run = sys.argv[2]
    rest = sys.argv[3:]
    if len(rest) % 2:
        die(f"an option without its value: {rest[-1]}")
    args = dict(zip(rest[::2], rest[1::2]))
    need = ["--bin", "--lib", "--corner", "--ext"]
    if sorted(args) != sorted(need):
        die(f"give exactly {' '.join(need)} (got {' '.join(args)})")
    corner = args["--corner"]
    if corner not in PAST:
        die(f"no case list for corner {corner} (have {', '.join(PAST)})")
    os.makedirs(run, exist_ok=True)
    rc, text, report = verify(args, args["--lib"], "intact", run)
    print(text.rstrip())
    if rc != 0 or report is None:
        die(f"the intact run failed (exit {rc}) or wrote no report: no planted case can be made")
    try:
        intact = arcs_of(report)
        for rec in intact.values():
            for e in ("rise", "fall"):
                s = rec[e]["sim"]
                if not (isinstance(s, float) and s > 0):
                    raise ValueError(f"{rec['cell']} {rec['arc']} {e}: simulation {s}")
    except (ValueError, KeyError, TypeError) as e:
        die(f"intact report: {e}")
    print(f"\nplanted at the points above: past {PAST_HI:g} / {PAST_LO:g} x sim, inside {IN_HI:g} / {IN_LO:g} x sim")
    cases = [(f"past{k + 1}", p, "AB"[k % 2]) for k, p in enumerate(PAST[corner])]
    cases += [(f"inside_{pat}", None, pat) for pat in INSIDE[corner]]
    bad = 0
    for tag, past, pat in cases:
        factors = {(c, a, e): PATTERN[pat][e] for c, a, _ in ARCS for e in ("rise", "fall")}
        kinds = {(c, a): k for c, a, k in ARCS}
        if past:
            factors[past[:3]] = past[3]
            rec = intact[past[:2]][past[2]]
            what = (f"{past[0]} {past[1]} {past[2]} ({kinds[past[:2]]}, {rec['timing_type']} {rec['table']}) "
                    f"x {past[3]:g}, the other 11 inside ({pat})")
            label = f"{past[0]} {past[1]} {past[2]} {abs(past[3] - 1) * 100:.1f} % off, the rest just inside"
        else:
            what = f"all 12 values inside ({pat}: rise x {PATTERN[pat]['rise']:g}, fall x {PATTERN[pat]['fall']:g})"
            label = "every value just inside"
        dst = os.path.join(run, f"{tag}.lib")
        try:
            plant(args["--lib"], dst, intact, factors, label)
        except (OSError, ValueError, KeyError) as e:
            print(f"{tag:<9} {corner:<4} {what}: MISS, no copy made: {e}")
            bad += 1
            continue
        rc, text, rep = verify(args, dst, tag, run)
        why = judge(rc, text, rep, intact, factors, past)
        verdict = (f"fails naming {past[0]} {past[1]} alone" if past else "passes") if not why else f"MISS: {why}"
        print(f"{tag:<9} {corner:<4} {what}: exit {rc}, {verdict}")
        if why:
            bad += 1
            print("  " + text.replace("\n", "\n  ").rstrip())
    print(f"{len(cases) - bad} of {len(cases)} planted cases right")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
