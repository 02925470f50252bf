"""Gates given a removed or garbled input must fail, never pass ($PYTHON_EXE:
KLayout Python for the GDS copies).

  fail_open.py case CASE_DIR RUN_DIR --bin BIN --lef LEF --gds GDS --lib TT --ext EXT
      every [[input]] of CASE_DIR/case.toml (the case c-fail-open: files of
      the run, or of the case folder, removed or garbled) is made in RUN_DIR
      and given to its gate. The case's empty_cell.gds is made in RUN_DIR
      as the case describes it (one cell, no shape): no GDS is committed. An input this script does not know how to make
      is a failure, so a case that grows is never half run.
  fail_open.py own RUN_DIR --bin BIN --lef LEF --gds GDS --lib TT --ext EXT
      the same gates given inputs of the same kinds that are not in the
      case: each gate's input file missing, cut part-way, or with a value
      that is not a number, and the damage moved to other cells and tables.

Each input passes here when its gate exits non-zero and its output names
what is wrong (the cell, pin or "no verdict"); a gate that exits 0, or fails
without naming it (a crash), is a miss. Prints a table; exit 1 on any miss,
2 on bad arguments or a case that cannot be read.

The gates: branchsense verify-arc (tt), flows/lef_vs_gds.py,
flows/lef_antenna.py, flows/kit_xor.py; with `own` also
flows/clkbuf_balance.py, which reads the same Liberty.
"""
import os
import re
import shutil
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
PY = os.environ.get("PYTHON_EXE", sys.executable)


class Ctx:
    def __init__(self, run, args):
        self.run, self.bin, self.lef, self.gds, self.lib, self.ext = run, args["--bin"], args["--lef"], args["--gds"], args["--lib"], args["--ext"]
        self.case = None

    def path(self, name):
        return os.path.join(self.run, name)


def views(kind, src, dst, *rest):
    """A copy made by flows/damage_views.py KIND."""
    subprocess.run([sys.executable, os.path.join(HERE, "damage_views.py"), kind, src, dst, *rest], check=True,
                   stdout=subprocess.DEVNULL)
    return dst


def cut(src, dst, frac):
    """The first FRAC of SRC's bytes (a file that stops part-way)."""
    data = open(src, "rb").read()
    open(dst, "wb").write(data[:int(len(data) * frac)])
    return dst


def edit_after(src, dst, start_pat, regex, fn):
    """SRC with the first match of REGEX after START_PAT replaced by
    FN(match) (the numbers found in the file, not written here)."""
    text = open(src).read()
    m = re.compile(regex, re.S).search(text, text.index(start_pat))
    if m is None:
        raise SystemExit(f"fail_open: no {regex!r} after {start_pat!r} in {src}")
    open(dst, "w").write(text[:m.start()] + fn(m) + text[m.end():])
    return dst


def table_in(cell, table):
    """(start pattern, regex of the values list) of CELL's first TABLE."""
    return f"  cell ({cell}) {{", table + r" \(\w+\) \{\s*values \((.*?)\);"


def drop_last_row(m):
    """A table's values list (a table_in match) without its last row."""
    return re.sub(r',\s*\\\s*"[^"]*"\s*\);$', " );", m.group(0))


def gds_plus_empty(src, dst, name="EMPTY_EXTRA"):
    """SRC (none: a new layout of 1 nm units) with one more top cell NAME
    that holds no shape."""
    import klayout.db as kdb
    ly = kdb.Layout()
    if src:
        ly.read(src)
    else:
        ly.dbu = 0.001
    ly.create_cell(name)
    ly.write(dst)
    return dst


def empty_gds(dst):
    return gds_plus_empty(None, dst, "EMPTY")


# ---- the gates: argv for an input ---------------------------------------------
def verify_arc(c, lib, tag, cell="INV_1"):
    return [c.bin, "verify-arc", "--lib", lib, "--corner", "tt", "--ext", c.ext, "--out", c.path(f"verify_{tag}"), cell]


def lef_vs_gds(c, lef, gds=None):
    return [PY, os.path.join(HERE, "lef_vs_gds.py"), lef, gds or c.gds]


def lef_antenna(c, lef, gds=None):
    return [PY, os.path.join(HERE, "lef_antenna.py"), lef, gds or c.gds]


def kit_xor(c, gds):
    return [PY, os.path.join(HERE, "kit_xor.py"), gds]


def nan_lib(c, dst, cell, pin, ttype, tables):
    src = c.lib
    for k, t in enumerate(tables):
        out = dst if k == len(tables) - 1 else c.path(f"{os.path.basename(dst)}.{k}")
        views("lib_nan", src, out, cell, pin, ttype, t)
        src = out
    return dst


# ---- the case's inputs: (gate words, make words) -> [(label, argv, must name)]
def case_inputs(c, i, inp):
    gate, make = inp.get("gate", ""), inp.get("make", "")
    if "verify-arc" in gate and "nan" in make and "INV_1" in make and "cell_rise" in make and "cell_fall" in make:
        lib = nan_lib(c, c.path("inv1_nan.lib"), "INV_1", "Y", "combinational", ["cell_rise", "cell_fall"])
        return [("tt Liberty, INV_1 cell_rise and cell_fall all nan", verify_arc(c, lib, f"case{i}"), r"INV_1.*not a finite number")]
    lefs = {
        "empty.lef": ("empty.lef of the case", lambda: os.path.join(c.case, "empty.lef"), r"no macro"),
        "MACRO INV_1": ("LEF without MACRO INV_1", lambda: views("lef_drop", c.lef, c.path("no_inv1.lef"), "INV_1"), r"^INV_1: in the GDS, no LEF macro"),
        "PIN A": ("LEF without INV_1's PIN A", lambda: views("lef_drop", c.lef, c.path("no_inv1_a.lef"), "INV_1", "A"), r"^INV_1\.A: labelled on Metal1 in the GDS, no LEF pin"),
    }
    for gname, run in (("lef_vs_gds", lef_vs_gds), ("lef_antenna", lef_antenna)):
        if gname not in gate:
            continue
        if "three LEF inputs above" in make:
            return [(f"{lbl}", run(c, mk()), pat) for lbl, mk, pat in lefs.values()]
        for key, (lbl, mk, pat) in lefs.items():
            if key in make:
                return [(lbl, run(c, mk()), pat)]
    if "kit_xor" in gate and "empty_cell.gds" in make:
        # GDS is never committed: the case's file (one cell, EMPTY, no
        # shape, 1 nm database unit) is made here as the case describes it.
        return [("empty_cell.gds as the case describes it", kit_xor(c, empty_gds(c.path("empty_cell.gds"))), r"no verdict")]
    return None


# ---- inputs of the same kinds, not in the case ---------------------------------
def own_inputs(c):
    tt, lef, gds = c.lib, c.lef, c.gds
    out = []
    # verify-arc: the Liberty removed, cut, or with one value that is not a
    # number in a table it does not sample (every table is read), in another
    # cell, or with a row short.
    out.append(("verify-arc", "no Liberty file", verify_arc(c, c.path("missing.lib"), "missing"), r"unreadable"))
    start, rise = table_in("INV_1", "cell_rise")
    out.append(("verify-arc", "tt Liberty cut mid-line in INV_1's cell_rise values", verify_arc(c, cut_at(
        tt, c.path("cut.lib"), start, "values (", 40), "cut"), r"ends inside|never ends"))
    out.append(("verify-arc", "INV_1 rise_transition nan (a table verify-arc does not sample)",
                verify_arc(c, nan_lib(c, c.path("inv1_tr.lib"), "INV_1", "Y", "combinational", ["rise_transition"]), "tr"), r"INV_1.*rise_transition.*not a finite number"))
    out.append(("verify-arc", "NAND5_PHS1 CLK->HB precharge (falling_edge cell_rise) nan, INV_1 checked", verify_arc(c, nan_lib(c, c.path("nand5_nan.lib"), "NAND5_PHS1", "HB", "falling_edge", ["cell_rise"]), "nand5"), r"NAND5_PHS1.*cell_rise.*not a finite number"))
    start, fall = table_in("INV_1", "cell_fall")
    out.append(("verify-arc", "INV_1 cell_fall's first value written 0.0x5", verify_arc(c, edit_after(
        tt, c.path("garbled.lib"), start, fall, lambda m: re.sub(r'"[-0-9.eE]+', '"0.0x5', m.group(0), count=1)), "garbled"),
        r"INV_1.*\"0\.0x5\" is not a number"))
    out.append(("verify-arc", "INV_1 cell_rise without its last row", verify_arc(c, edit_after(
        tt, c.path("short.lib"), start, rise, drop_last_row), "short"),
        r"INV_1.*values, its indexes make"))
    out.append(("verify-arc", "INV_1 pin A capacitance nan", verify_arc(c, edit_after(
        tt, c.path("cap.lib"), start, r"capacitance : [-0-9.eE]+", lambda m: "capacitance : nan"), "cap"), r"INV_1, pin A.*capacitance"))
    # LEF gates: each file removed, the LEF cut, a coordinate not a number,
    # another cell's macro or pin dropped, a macro for a cell not in the GDS.
    for gname, run in (("lef_vs_gds", lef_vs_gds), ("lef_antenna", lef_antenna)):
        out.append((gname, "no LEF file", run(c, c.path("missing.lef")), r"no file"))
        out.append((gname, "no GDS file", run(c, lef, c.path("missing.gds")), r"no file"))
        out.append((gname, "LEF cut inside MACRO SDL_P", run(c, cut_at(lef, c.path("cut.lef"), "MACRO SDL_P", "PIN QB")), r"stops before END LIBRARY|never ends"))
        out.append((gname, "LEF with END LIBRARY alone", run(c, write(c.path("end_only.lef"), "END LIBRARY\n")), r"no macro"))
        out.append((gname, "an INV_1 RECT coordinate nan", run(c, edit_after(lef, c.path("nan_rect.lef"), "MACRO INV_1", r"RECT [-0-9.]+", lambda m: "RECT nan")), r"not a finite number"))
        out.append((gname, "LEF without MACRO TAP", run(c, views("lef_drop", lef, c.path("no_tap.lef"), "TAP")), r"^TAP: in the GDS, no LEF macro"))
        out.append((gname, "LEF without NAND9_PHS1's PIN CLK", run(c, views("lef_drop", lef, c.path("no_clk.lef"), "NAND9_PHS1", "CLK")), r"^NAND9_PHS1\.CLK: labelled on Metal1 in the GDS, no LEF pin"))
        out.append((gname, "LEF without the USE of SDL_P's first pin", run(c, edit_after(lef, c.path("no_use.lef"), "MACRO SDL_P", r"[ \t]*USE \w+ ;[ \t]*\n", lambda m: "")), r"^SDL_P\.\w+: LEF pin without USE"))
    # the clock buffer's balance check reads the same Liberty
    cb = [sys.executable, os.path.join(HERE, "clkbuf_balance.py")]
    out.append(("clkbuf_balance", "no Liberty file", cb + [c.path("missing.lib"), "CLKBUF"], r"No such file"))
    out.append(("clkbuf_balance", "CLKBUF cell_fall nan", cb + [nan_lib(c, c.path("clkbuf_nan.lib"), "CLKBUF", "X", "combinational", ["cell_fall"]), "CLKBUF"], r"CLKBUF cell_fall: nan is not a finite number"))
    out.append(("clkbuf_balance", "CLKBUF rise_transition without its last row", cb + [edit_after(
        tt, c.path("clkbuf_short.lib"), *table_in("CLKBUF", "rise_transition"), drop_last_row), "CLKBUF"], r"CLKBUF: tables of unequal"))
    out.append(("kit_xor", "no GDS file", kit_xor(c, c.path("missing.gds")), r"no file"))
    out.append(("kit_xor", "library GDS cut in half", kit_xor(c, cut(gds, c.path("cut.gds"), 0.5)), r"unreadable"))
    out.append(("kit_xor", "library GDS plus one empty cell", kit_xor(c, gds_plus_empty(gds, c.path("plus_empty.gds"))), r"no verdict: EMPTY_EXTRA"))
    return out


def cut_at(src, dst, start_pat, pat, more=0):
    """SRC cut MORE characters after the first PAT after START_PAT."""
    text = open(src).read()
    j = text.index(pat, text.index(start_pat)) + more
    open(dst, "w").write(text[:j])
    return dst


def write(dst, text):
    open(dst, "w").write(text)
    return dst


def run_one(argv, pat, log):
    try:
        p = subprocess.run(argv, capture_output=True, text=True)
        rc, out = p.returncode, p.stdout + p.stderr
    except OSError as e:
        rc, out = None, f"could not start {argv[0]}: {e}"
    open(log, "w").write(" ".join(argv) + "\n" + out)
    named = re.search(pat, out, re.M) is not None
    verdict = "fails, names it" if rc not in (0, None) and named else (
        "PASSES" if rc == 0 else "fails without naming it" if rc is not None else "did not run")
    return rc, verdict, verdict == "fails, names it"


def main(argv):
    if not argv or argv[0] not in ("case", "own"):
        sys.exit(__doc__)
    mode, argv = argv[0], argv[1:]
    pos = [a for k, a in enumerate(argv) if not a.startswith("--") and (k == 0 or not argv[k - 1].startswith("--"))]
    opts = {argv[k]: argv[k + 1] for k in range(len(argv) - 1) if argv[k].startswith("--")}
    need = ["--bin", "--lef", "--gds", "--lib", "--ext"]
    if len(pos) != (2 if mode == "case" else 1) or any(k not in opts for k in need):
        sys.exit(__doc__)
    run = pos[-1]
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    c = Ctx(run, opts)
    rows = []
    if mode == "case":
        c.case = pos[0]
        try:
            case = tomllib.load(open(os.path.join(c.case, "case.toml"), "rb"))
        except (OSError, tomllib.TOMLDecodeError) as e:
            print(f"fail_open: case {c.case} unreadable: {e}")
            return 2
        inputs = case.get("input", [])
        if not inputs:
            print(f"fail_open: case {c.case} lists no input")
            return 2
        for i, inp in enumerate(inputs, 1):
            made = case_inputs(c, i, inp)
            if made is None:
                rows.append((f"#{i}", inp.get("gate", "?")[:40], inp.get("make", "?")[:60], "-", "NOT KNOWN to this script", False))
                continue
            for k, (label, cmd, pat) in enumerate(made):
                rc, verdict, ok = run_one(cmd, pat, c.path(f"case{i}_{k}.out"))
                rows.append((f"#{i}", os.path.basename(cmd[1] if cmd[0] == PY else cmd[0]), label, rc, verdict, ok))
    else:
        for i, (gate, label, cmd, pat) in enumerate(own_inputs(c), 1):
            rc, verdict, ok = run_one(cmd, pat, c.path(f"own{i}.out"))
            rows.append((f"#{i}", gate, label, rc, verdict, ok))
    w = max(len(r[2]) for r in rows)
    print(f"{'input':<6} {'gate':<14} {'what was given':<{w}}  {'exit':>4}  verdict")
    for n, g, label, rc, verdict, ok in rows:
        print(f"{n:<6} {g:<14} {label:<{w}}  {str(rc):>4}  {verdict}")
    miss = sum(not r[5] for r in rows)
    print(f"{len(rows)} input(s), {len(rows) - miss} failed their gate and were named, {miss} miss(es); outputs in {run}")
    return 1 if miss else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
