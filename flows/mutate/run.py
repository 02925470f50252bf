#!/usr/bin/env python3
"""Mutation run over the worst, least and greatest picks (a score, not a
check of make test): each change in flows/mutate/picks.py turns one pick
round; the unit tests must fail on it.

  python3 flows/mutate/run.py [rust|py|all]     (default all)

Copies the working tree (not a git clone: uncommitted changes count) to
build/mutate/orig once (pristine) and build/mutate/src (the copy mutated),
without target/ and build/. For each change: restore the one file from
orig, apply the change, run the tests, record KILLED / SURVIVED /
NOCOMPILE with one failing test, restore the file. Rust: cargo test
--release --locked -q -j 2 with CARGO_TARGET_DIR=build/mutate/target
(seeded from target/release if empty). Python: python3 -B
flows/reductions_test.py. Results: build/mutate/results.tsv (rows of the
languages run replace that language's earlier rows), logs in
build/mutate/logs/. Remove build/mutate/orig to take a new copy of the
tree. Nothing outside build/mutate is written.
"""
import os
import re
import shutil
import subprocess
import sys

MAIN = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BASE = os.path.join(MAIN, "build", "mutate")
ORIG = os.path.join(BASE, "orig")
SRC = os.path.join(BASE, "src")
TARGET = os.path.join(BASE, "target")
LOGS = os.path.join(BASE, "logs")
RESULTS = os.path.join(BASE, "results.tsv")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from picks import PY, RUST  # noqa: E402


def sh(cmd, **kw):
    return subprocess.run(cmd, shell=True, check=True, **kw)


def prepare():
    os.makedirs(BASE, exist_ok=True)
    for d in (ORIG, SRC):
        if not os.path.isdir(d):
            sh(f"rsync -a --exclude /target --exclude /build --exclude /.git {MAIN}/ {d}/")
    os.makedirs(LOGS, exist_ok=True)
    sh(f"find {SRC}/flows -name __pycache__ -type d -prune -exec rm -rf {{}} +")
    if not os.path.isdir(os.path.join(TARGET, "release")):
        os.makedirs(TARGET, exist_ok=True)
        sh(f"cp -a {MAIN}/target/release {TARGET}/")


def restore(rel):
    # copy, not copy2: a fresh mtime, so cargo rebuilds after every restore
    # (an old mtime would leave a mutated binary looking up to date).
    shutil.copy(os.path.join(ORIG, rel), os.path.join(SRC, rel))


def apply(rel, old, new):
    path = os.path.join(SRC, rel)
    text = open(path).read()
    n = text.count(old)
    if n != 1:
        raise SystemExit(f"{rel}: {old!r} occurs {n} times (want 1)")
    open(path, "w").write(text.replace(old, new))


def run_rust(log):
    env = dict(os.environ, CARGO_TARGET_DIR=TARGET)
    p = subprocess.run("cargo test --release --locked -q -j 2", shell=True, cwd=SRC, env=env,
                       capture_output=True, text=True)
    out, rc = p.stdout + p.stderr, p.returncode
    open(log, "w").write(out)
    if rc == 0:
        return "SURVIVED", ""
    if "could not compile" in out or re.search(r"^error(\[E\d+\])?:", out, re.M) and "test result" not in out:
        return "NOCOMPILE", ""
    m = re.search(r"^---- (\S+) stdout ----", out, re.M) or re.search(r"^test (\S+) \.\.\. FAILED", out, re.M)
    if not m:
        m = re.search(r"^failures:\n+\s+(\S+)", out, re.M)
    return "KILLED", m.group(1) if m else "(unknown)"


def run_py(log, rel):
    c = subprocess.run([sys.executable, "-B", "-c", "import sys; compile(open(sys.argv[1]).read(), sys.argv[1], 'exec')",
                        os.path.join(SRC, rel)], capture_output=True, text=True)
    if c.returncode != 0:
        open(log, "w").write(c.stdout + c.stderr)
        return "NOCOMPILE", ""
    # -B, no cache: a .pyc keyed on a same-second mtime and an equal size
    # could stand in for the mutated source.
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    p = subprocess.run([sys.executable, "-B", "flows/reductions_test.py"], cwd=SRC, env=env,
                       capture_output=True, text=True)
    out, rc = p.stdout + p.stderr, p.returncode
    open(log, "w").write(out)
    if rc == 0:
        return "SURVIVED", ""
    m = re.search(r"^(?:FAIL|ERROR): (\S+) \((\S+)\)", out, re.M)
    if m:
        parts = m.group(2).split(".")
        cls = parts[-2] if parts[-1] == m.group(1) and len(parts) > 1 else parts[-1]
        return "KILLED", f"{cls}.{m.group(1)}"
    return "KILLED", "(import/other: see log)"


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else "all"
    prepare()
    sets = []
    if which in ("rust", "all"):
        sets.append(("rust", RUST))
    if which in ("py", "all"):
        sets.append(("python", PY))
    # Baselines: the unmutated copy must pass.
    for lang, muts in sets:
        for rel in {m[0] for m in muts}:
            restore(rel)
        log = os.path.join(LOGS, f"{lang}_baseline.log")
        r = run_rust(log) if lang == "rust" else run_py(log, muts[0][0])
        if r[0] != "SURVIVED":
            raise SystemExit(f"{lang} baseline does not pass: see {log}")
    rows = []
    if os.path.exists(RESULTS):
        langs = {l for l, _ in sets}
        rows = [ln for ln in open(RESULTS).read().splitlines()[1:] if ln and ln.split("\t")[0] not in langs]
    for lang, muts in sets:
        for n, (rel, fn, old, new, label) in enumerate(muts, 1):
            restore(rel)
            apply(rel, old, new)
            log = os.path.join(LOGS, f"{lang}_{n:02d}.log")
            try:
                status, test = run_rust(log) if lang == "rust" else run_py(log, rel)
            finally:
                restore(rel)
            row = "\t".join([lang, rel, fn, label, status, test])
            print(f"{n:3d} {row}", flush=True)
            rows.append(row)
            with open(RESULTS, "w") as f:
                f.write("language\tfile\tfunction\tchange\tresult\tfailing_test\n")
                f.write("\n".join(rows) + "\n")
    # The copy is left as the working tree was.
    for lang, muts in sets:
        for rel in {m[0] for m in muts}:
            restore(rel)


if __name__ == "__main__":
    main()
