#!/usr/bin/env python3
"""Planted copies for the run figures check (make test: damage_readme_figures).

  figures_damage.py OUTDIR [--run DIR] [--readme F] [--block-doc F] [--jobs N]

Each case is a copy under OUTDIR/<case>/ of the README, docs/block.md and
the run's input files (flows/figures.py INPUTS, from DIR), one of them
changed, checked by `flows/figures.py check` on the copy:

  intact          no change: must pass (exit 0);
  readme_N_up/dn  one number of one README figure one unit of its last
                  digit up / down, the rest untouched: exit 1, exactly one
                  figure named, that one;
  doc_N_up/dn     the same for one number of the CI pipeline summary in
                  docs/block.md: exit 1, that summary line alone named;
  row_dropped, row_added      a README figure row gone / one more: exit 1;
  *_markers, *_garbled        a section's markers gone, a row not a row: exit 2;
  no_<input>, garbled_<input> each run input missing, or its line the check
                              reads garbled: exit 2, naming the file.

Prints one line per case and "N planted, N caught"; exit 1 unless every
case came out as it must.
"""
import argparse
import concurrent.futures
import decimal
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import figures  # noqa: E402

NUMBER = re.compile(r"(?<![\w.-])(\d+(?:\.\d+)?)(?![\w.])")


def bump(tok, sign):
    """TOK moved one unit of its last digit to one side, in the same form."""
    d = len(tok.split(".")[1]) if "." in tok else 0
    v = decimal.Decimal(tok) + sign * decimal.Decimal(1).scaleb(-d)
    return f"{v:.{d}f}"


def garble(name, text):
    """The run input TEXT with the line the check reads made unreadable."""
    subs = {
        "cargo.log": (r"(test result: \w+\. )\d+", r"\1x"),
        "checks.txt": (r"\A(\S+)", r"\1 and more"),
        "bench.txt": (r"^built \d+", "built x"),
        "pnr_block.log": (r"(worst setup slack )[-\d.]+", r"\1nan"),
        "block_ci.log": (r"(   area +netlist )[\d.]+", r"\1x"),
        "orfs_route.log": (r"(antenna: pins with antenna data )\d+", r"\1x"),
    }
    pat, rep = subs.get(name, (r"\A(heights: \d+ tracks: )\d+", r"\1x"))
    new, n = re.subn(pat, rep, text, count=1, flags=re.M)
    if n != 1:
        raise SystemExit(f"figures_damage: cannot garble {name}: no line of the form {pat!r}")
    return new


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("out")
    p.add_argument("--run", default=os.path.join(figures.ROOT, "build", "test"))
    p.add_argument("--readme", default=os.path.join(figures.ROOT, "README.md"))
    p.add_argument("--block-doc", default=os.path.join(figures.ROOT, "docs", "block.md"))
    p.add_argument("--jobs", type=int, default=1)
    a = p.parse_args()
    readme, doc = open(a.readme).read(), open(a.block_doc).read()
    inputs = {n: open(os.path.join(a.run, n), errors="replace").read() for n in figures.INPUTS}
    head, section, tail = figures.between(a.readme, figures.BEGIN, figures.END)
    dhead, sample, dtail = figures.between(a.block_doc, figures.DOC_BEGIN, figures.DOC_END)
    made_by = section.split("\n")[0]
    rows = [(f, v, by) for f, (v, by) in figures.readme_rows(a.readme, section).items()]

    def readme_with(rs):
        return head + figures.readme_section(rs, made_by) + tail

    if readme_with(rows) != readme:
        sys.exit(f"figures_damage: the run figures section of {a.readme} is not as `figures.py write` makes it")

    # (case, README text, docs/block.md text, {input: text or None}, rc, what the output must name)
    cases = [("intact", readme, doc, {}, 0, "all as the run printed them")]
    k = 0
    for j, (f, v, by) in enumerate(rows):
        for m in NUMBER.finditer(v):
            for sign, tag in ((1, "up"), (-1, "dn")):
                nv = v[:m.start()] + bump(m.group(1), sign) + v[m.end():]
                cases.append((f"readme_{k}_{tag}", readme_with(rows[:j] + [(f, nv, by)] + rows[j + 1:]), doc, {}, 1,
                              f"run figure '{f}'"))
            k += 1
    slines = sample.split("\n")
    k = 0
    for i, line in enumerate(slines):
        m0 = re.fullmatch(figures.SUMMARY_LINE, line)
        if not m0:
            continue
        for m in NUMBER.finditer(line, m0.start(2)):
            for sign, tag in ((1, "up"), (-1, "dn")):
                new = slines[:i] + [line[:m.start()] + bump(m.group(1), sign) + line[m.end():]] + slines[i + 1:]
                cases.append((f"doc_{k}_{tag}", readme, dhead + "\n".join(new) + dtail, {}, 1,
                               f"CI pipeline summary line '{m0.group(1)}'"))
            k += 1
    line0 = "| {} | {} | {} |".format(*rows[0])
    cases.append(("row_dropped", readme_with(rows[1:]), doc, {}, 1, f"run figure '{rows[0][0]}' missing"))
    cases.append(("row_added", readme_with(rows[:1] + [("cells built at 16 tracks", "1 of 37", "x")] + rows[1:]), doc, {}, 1,
                  "run figure 'cells built at 16 tracks' is no figure"))
    cases.append(("readme_markers", readme.replace(figures.BEGIN, ""), doc, {}, 2, "markers"))
    cases.append(("readme_garbled", head + section.replace(line0, line0.replace(" | ", " ", 1), 1) + tail, doc, {}, 2,
                  "not a table row"))
    cases.append(("doc_markers", readme, doc.replace(figures.DOC_END, ""), {}, 2, "markers"))
    for n in figures.INPUTS:
        cases.append((f"no_{n}", readme, doc, {n: None}, 2, f"{n}: missing"))
        cases.append((f"garbled_{n}", readme, doc, {n: garble(n, inputs[n])}, 2, n))

    def run(case):
        name, rtext, dtext, edits, rc_want, say = case
        d = os.path.join(a.out, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(os.path.join(d, "run"))
        open(os.path.join(d, "README.md"), "w").write(rtext)
        open(os.path.join(d, "block.md"), "w").write(dtext)
        for n, text in inputs.items():
            text = edits.get(n, text)
            if text is not None:
                open(os.path.join(d, "run", n), "w").write(text)
        r = subprocess.run([sys.executable, os.path.join(HERE, "figures.py"), "check", "--run", os.path.join(d, "run"),
                            "--readme", os.path.join(d, "README.md"), "--block-doc", os.path.join(d, "block.md")],
                           capture_output=True, text=True)
        out = r.stdout + r.stderr
        fails = [x for x in out.split("\n") if x.startswith("FAIL ")]
        ok = r.returncode == rc_want and say in out and (rc_want != 1 or len(fails) == 1)
        why = out.strip().split("\n")[0] if out.strip() else "(no output)"
        return name, ok, f"exit {r.returncode} (want {rc_want}): {why}"

    caught = 0
    with concurrent.futures.ThreadPoolExecutor(max(1, a.jobs)) as ex:
        for name, ok, msg in ex.map(run, cases):
            caught += ok
            print(f"{'ok  ' if ok else 'MISS'} {name:24} {msg}")
    print(f"{len(cases)} planted, {caught} caught")
    return 0 if caught == len(cases) else 1


if __name__ == "__main__":
    sys.exit(main())
