"""The machinery the planted-run drivers share (flows/tadl/bench_planted.py,
flows/tadl/hold_planted.py, flows/row_planted.py,
flows/report/kit_planted.py): a case folder with copies of intact run
folders, a planted copy whose first line says it is a DELIBERATE TEST BUG,
a judge's command line run on the folders, its output split into per-run
blocks or read line by line, and the loop over a driver's fixed case table
(one CASE line a case, a closing count; exit 1 if any case is not as
expected, 2 with one line on an unknown case). Each driver keeps its own
case table and what is its bench's own. Standard library only.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
PLANT_WAVE = os.path.join(HERE, "tadl", "plant_wave.py")


# ---- the case folder and its copies ----------------------------------------

def case_dir(out, case):
    """OUT/CASE, new and empty."""
    d = os.path.join(out, case)
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    return d


def copy_run(src, run, d, runfile, check):
    """D/RUN: a copy of the intact run folder SRC/RUN (which must hold runfile;
    check: the check of flows/test.sh that makes it)."""
    if not os.path.isfile(os.path.join(src, run, runfile)):
        raise RuntimeError(f"{os.path.join(src, run)}: no intact run folder (no {runfile}; run the {check} check first)")
    shutil.copytree(os.path.join(src, run), os.path.join(d, run))
    return os.path.join(d, run)


def run_folders(src, check):
    """The run folders in SRC, sorted (RuntimeError if none)."""
    ds = sorted(x for x in os.listdir(src) if os.path.isdir(os.path.join(src, x)))
    if not ds:
        raise RuntimeError(f"{src}: no run folders (run the {check} check first)")
    return ds


# ---- planted copies -----------------------------------------------------------

def write_planted(path, header, why, lines):
    """PATH: a "#" line saying it is a deliberate test bug (header) and why, then lines."""
    with open(path, "w") as f:
        f.write(f"# {header}: {why}\n" + "\n".join(lines))


def write_rows(path, header, why, names, rows):
    """PATH: a wave file (names, rows of numbers) under the deliberate-test-bug line."""
    with open(path, "w") as f:
        f.write(f"# {header}: {why}\n" + " ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.12e}" for x in r) + "\n")


def cut_line(path, run, name, header):
    """The file at PATH (RUN/NAME) with its middle line cut to its first half,
    under the deliberate-test-bug line: (why, the line's index k in the
    intact file, the cut text, the lines written after that first line)."""
    lines = open(path).read().split("\n")
    k = len(lines) // 2
    cut = lines[k][:len(lines[k]) // 2]
    why = f"{run}/{name}: line {k + 1} of the intact file cut to its first {len(cut)} characters"
    lines[k] = cut
    write_planted(path, header, why, lines)
    return why, k, cut, lines


def cut_json(path, run, name, header, indent=None):
    """The JSON file at PATH (RUN/NAME) with a first key saying it is a
    deliberate test bug, cut two thirds in: why."""
    s = json.load(open(path))
    text = json.dumps(dict(_comment=f"{header}: this copy is cut two thirds in", **s), indent=indent)
    with open(path, "w") as f:
        f.write(text[:len(text) * 2 // 3])
    return f"{run}/{name} cut two thirds in (after a first key saying it is a deliberate test bug)"


def band_value(vdd, frac, level, side, where, delta):
    """A voltage delta x the band (frac x VDD about the rail of level: 1
    VDD, 0 ground) past (fails) or inside (passes) its edge; where: the
    band's inner edge (towards the other rail) or its outer edge."""
    lim, d = frac * vdd, delta * frac * vdd
    rail = vdd if level else 0.0
    edge = rail - lim if (where == "inner") == bool(level) else rail + lim
    toward = 1 if side == "inside" else -1
    return edge + toward * d * (1 if rail > edge else -1)


def num(x):
    """x as plant_wave.py's command line takes it (a plain decimal: argparse reads "-1e-09" as an option)."""
    return f"{x:.18f}"


def plant_wave(src, dst, why, sig, t, v):
    """flows/tadl/plant_wave.py: DST, the wave file SRC with sig set to v at t
    (t and v as its command line takes them): [] or the problem."""
    p = subprocess.run([sys.executable, PLANT_WAVE, src, dst, "--why", why, "--set", sig, t, v],
                       capture_output=True, text=True)
    return [] if p.returncode == 0 else [f"plant_wave failed: {p.stderr.strip()}"]


# ---- the judge and its verdict ------------------------------------------------

def judge(script, args):
    """python3 SCRIPT ARGS...: (exit status, stdout + stderr)."""
    p = subprocess.run([sys.executable, script] + list(args), capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def judge_all(script, flag, src, run, rd, check):
    """SCRIPT FLAG on every run folder of SRC, the copy RD in RUN's place:
    (exit status, output, how many folders)."""
    dirs = [rd if x == run else os.path.join(src, x) for x in run_folders(src, check)]
    rc, text = judge(script, [flag] + dirs)
    return rc, text, len(dirs)


def exit_is(rc, want):
    """[] if the exit status is want, else the problem."""
    return [] if rc == want else [f"exit {rc}, not {want}"]


def blocks(text, ends="== "):
    """{run: its report lines} and the other lines: a run's block starts at
    "== RUN  (" and ends at a line starting with ends."""
    out, cur, tail = {}, None, []
    for ln in text.splitlines():
        m = re.match(r"== (\S+)  \(", ln)
        if m:
            cur = m.group(1)
            out[cur] = []
        elif ln.startswith(ends):
            cur = None
            tail.append(ln)
        elif cur is not None:
            out[cur].append(ln)
        else:
            tail.append(ln)
    return out, tail


def tagged(lines, tag):
    """The lines that start with tag (e.g. "RESULT:"), stripped."""
    return [x.strip() for x in lines if x.strip().startswith(tag)]


def line_verdict(rc, text, n, passing, closing, head, pattern):
    """Problems with the output of a judge that says one line a folder and a
    closing count (empty: as expected), and the match of the one line not
    passing. passing(line): a pass or the count; closing(passed, failed):
    the count; head None: every one of the n folders passes, else exactly
    one line not passing, head then pattern (a regular expression)."""
    lines = text.splitlines()
    other = [x for x in lines if not passing(x)]
    if head is None:
        ok = rc == 0 and not other and lines[-1:] == [closing(n, 0)]
        return ([] if ok else [f"not a pass of all {n} (exit {rc})"]), None
    bad = exit_is(rc, 1)
    if lines[-1:] != [closing(n - 1, 1)]:
        bad.append(f"closing count {lines[-1:]}, not {n - 1} passed, 1 failed")
    m = re.fullmatch(re.escape(head) + pattern, other[0]) if len(other) == 1 else None
    if not m:
        bad.append(f"lines not PASS {other}: not exactly one /{head}{pattern}/")
    return bad, m


def read_back(m, value, tol, unit, shown):
    """[] if the judge's number (m.group(1); no match: nothing to read) is
    within tol of the planted value (shown as the case says it), else the problem."""
    if m and abs(float(m.group(1)) - value) > tol:
        return [f"the judge read {m.group(1)} {unit}, not the planted {shown} {unit}"]
    return []


# ---- the driver's command line and case loop -------------------------------

def arguments(doc, src=None, benches=None):
    """[BENCH] [--src D] --out DIR CASE...  (BENCH only where benches are given)."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    if benches:
        ap.add_argument("bench", choices=benches)
    ap.add_argument("--src", default=src)
    ap.add_argument("--out", required=True)
    ap.add_argument("cases", nargs="+")
    return ap.parse_args()


def chosen(prog, known, asked, what="case"):
    """The cases asked for ("all": every known one), or None after one line
    naming an unknown one."""
    todo = list(known) if asked == ["all"] else asked
    unknown = [c for c in todo if c not in known]
    if unknown:
        print(f"{prog}: unknown {what} {unknown[0]} (cases: {' '.join(known)})", file=sys.stderr)
        return None
    return todo


def run_cases(prog, todo, run, show=str.rstrip):
    """run(case) -> (problems, the judge's output) for each case (an exception
    is a problem): show(output), one CASE line a case, the count. 1 if any
    case is not as expected, else 0."""
    nbad = 0
    for c in todo:
        try:
            bad, text = run(c)
        except Exception as ex:  # a case that cannot run fails
            bad, text = [f"{type(ex).__name__}: {ex}"], ""
        print(show(text))
        print(f"CASE {c}: {'as expected' if not bad else 'NOT as expected: ' + '; '.join(bad)}\n")
        nbad += bool(bad)
    print(f"{prog}: {len(todo) - nbad} of {len(todo)} cases as expected")
    return 1 if nbad else 0


def without(drop):
    """show for run_cases: the output without the lines drop(line) is true of."""
    return lambda text: "\n".join(x for x in text.splitlines() if not drop(x))


def main(prog, doc, cases, run, src, show=str.rstrip):
    """The whole driver: its arguments, the cases chosen, run[case](src, out, case) for each."""
    a = arguments(doc, src)
    todo = chosen(prog, cases, a.cases)
    if todo is None:
        return 2
    return run_cases(prog, todo, lambda c: run[c](a.src, a.out, c), show)
