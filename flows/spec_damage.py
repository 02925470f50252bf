#!/usr/bin/env python3
"""Planted copies for the specification check (make test: damage_spec_values).

  spec_damage.py OUTDIR --jobs N CHECK-ARGS...

CHECK-ARGS are those of an untouched `flows/spec.py check` run (--sdc F
--lib F --sta-log F --pnr-stats F ...). For each compared item, and each
side of it where a value has two, one copy of the one file that holds it is
written under OUTDIR with that one value just past the specification's
tolerance (1.5 tolerances off; integers one off; a name or a path
changed), and the check is run with that copy in place of the file, the
rest untouched: it must fail and name the item. First the untouched run
must pass. Prints one line per case and "N planted, N caught"; exit 1
unless every one was caught.
"""
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import spec  # noqa: E402

ROOT = spec.ROOT


def past(v, tol, sign):
    """v moved 1.5 tolerances (relative, or absolute for 0) to one side."""
    return v + sign * 1.5 * max(tol["rel"] * abs(v), tol["abs"])


def g(v):
    return f"{v:.9g}"


def sdc_cases(path, tol):
    """(name, expected item text, new text) per numeric value of an SDC."""
    text = open(path).read()
    lines = text.splitlines(keepends=True)
    out = []
    for i, line in enumerate(lines):
        code = line.split("#")[0]
        body = re.match(r"\s*(?:if \{.*\} \{ )?(\w+)", code)
        if not body:
            continue
        cmd = body.group(1)
        items = {"create_clock": "clock period", "set_clock_transition": "clock transition",
                 "set_input_delay": "input delay", "set_output_delay": "output delay",
                 "set_input_transition": "input transition", "set_load": "load", "set_timing_derate": "derate"}
        if cmd not in items:
            continue
        m = re.search(r"-period (\S+)", code) if cmd == "create_clock" else \
            re.search(rf"{cmd}(?: -early| -late)? (-?[\d.eE+-]+)", code)
        if not m:
            continue
        v = float(m.group(1))
        item = items[cmd]
        if "vclk" in code and cmd in ("set_input_delay", "set_output_delay"):
            item = "unclocked " + item
        if cmd == "set_timing_derate":
            item += " early" if "-early" in code else " late"
        for sign, side in ((1, "above"), (-1, "below")):
            new = line[:m.start(1)] + g(past(v, tol, sign)) + line[m.end(1):]
            out.append((f"{item} line {i + 1} {side}", item, "".join(lines[:i] + [new] + lines[i + 1:])))
        if cmd == "set_input_delay" and "vclk" not in code:
            new = line.replace(" -clock_fall", "") if "-clock_fall" in line else \
                re.sub(r"(-clock \S+)", r"\1 -clock_fall", line, count=1)
            out.append((f"input delay edge line {i + 1}", "input delay edge", "".join(lines[:i] + [new] + lines[i + 1:])))
    return out


def lib_cases(path, tol, s):
    text = open(path).read()
    out = []
    m = re.search(r"default_max_transition : ([\d.eE+-]+);", text)
    for sign, side in ((1, "above"), (-1, "below")):
        out.append((f"default_max_transition {side}", "default_max_transition",
                    text[:m.start(1)] + g(past(float(m.group(1)), tol, sign)) + text[m.end(1):]))
    for key in ("nom_voltage", "nom_temperature", "default_fanout_load"):
        m = re.search(rf"\b{key} : ([-\d.eE+]+);", text)
        for sign, side in ((1, "above"), (-1, "below")):
            out.append((f"{key} {side}", key, text[:m.start(1)] + g(past(float(m.group(1)), tol, sign)) + text[m.end(1):]))
    m = re.search(r"corner: (\w+),", text)
    out.append(("models section", "models section", text[:m.start(1)] + "mos_nokit" + text[m.end(1):]))
    # one clock pin, one output: the first of each in the file
    m = re.search(r"clock : true;\n\s*max_transition : ([\d.eE+-]+);", text)
    if m:
        for sign, side in ((1, "above"), (-1, "below")):
            out.append((f"clock pin max_transition {side}", "max_transition",
                        text[:m.start(1)] + g(past(float(m.group(1)), tol, sign)) + text[m.end(1):]))
    for cell in s["liberty"]["clock_drivers"]:
        c = text.index(f"cell ({cell})")
        m = re.compile(r"direction : output;(?:\n\s*function : [^;]*;)?\n\s*max_transition : ([\d.eE+-]+);").search(text, c)
        for sign, side in ((1, "above"), (-1, "below")):
            out.append((f"{cell} output max_transition {side}", f"{cell}.",
                        text[:m.start(1)] + g(past(float(m.group(1)), tol, sign)) + text[m.end(1):]))
    m = re.search(r"max_capacitance : ([\d.eE+-]+);", text)
    # the rule's value, not the rounded one written: past the tolerance from it
    lib = spec.liberty_limits(path)
    pins = [(k, p) for k, p in lib["pins"].items() if p["dir"] == "output" and p["tables"]]
    first = min(pins, key=lambda kp: text.index(f"cell ({kp[0][0]})"))
    want = spec.max_capacitance(first[1]["tables"], s["liberty"]["max_transition_ns"])
    cell = first[0][0]
    for sign, side in ((1, "above"), (-1, "below")):
        out.append((f"{cell} max_capacitance {side}", f"{cell}.{first[0][1]} max_capacitance",
                    text[:m.start(1)] + g(past(want, tol, sign)) + text[m.end(1):]))
    m = re.search(r"max_fanout : (\d+);", text)
    for d, side in ((1, "above"), (-1, "below")):
        out.append((f"{cell} max_fanout {side}", f"{cell}.{first[0][1]} max_fanout",
                    text[:m.start(1)] + str(int(m.group(1)) + d) + text[m.end(1):]))
    # A min_capacitance on the first output without a noted load range.
    pin = f"{cell}.{first[0][1]}"
    d = re.compile(r"direction : output;\n").search(text, text.index(f"cell ({cell})"))
    out.append((f"{cell} min_capacitance without a load range", f"{pin} min_capacitance",
                text[:d.end()] + "      min_capacitance : 0.002;\n" + text[d.end():]))
    # The load ranges the characterization noted (src/charz/history.rs):
    # the first output with a lower end, its min_capacitance past it on
    # each side; the first with an upper end below the transition rule, its
    # max_capacitance past that end on each side.
    low = high = None
    for (c, p_), (lo, hi) in sorted(lib["ranges"].items(), key=lambda kv: text.index(f"cell ({kv[0][0]})")):
        pp = lib["pins"][(c, p_)]
        if low is None and pp["min_capacitance"] is not None:
            low = (c, p_, lo)
        if high is None and hi < spec.max_capacitance(pp["tables"], s["liberty"]["max_transition_ns"]) * (1 - 1e-9):
            high = (c, p_, hi)
    for which, found in (("min_capacitance", low), ("max_capacitance", high)):
        if found is None:
            continue   # this file notes no such range: nothing to plant against
        c, p_, v = found
        c0 = text.index(f"cell ({c})")
        pm = re.compile(rf"pin \({p_}\) \{{(?:\n[^\n]*?)*?\n\s*{which} : ([\d.eE+-]+);").search(text, c0)
        for sign, side in ((1, "above"), (-1, "below")):
            out.append((f"{c}.{p_} {which} {side} its noted load range", f"{c}.{p_} {which}",
                        text[:pm.start(1)] + g(past(v, tol, sign)) + text[pm.end(1):]))
    return out


def sub1(text, pattern, repl):
    new = re.sub(pattern, repl, text, count=1, flags=re.M)
    assert new != text, pattern
    return new


def num_cases(text, pattern, item, tol, integer=False):
    """Both sides of the one number PATTERN's group 1 matches."""
    m = re.search(pattern, text, re.M)
    v = float(m.group(1))
    out = []
    for sign, side in ((1, "above"), (-1, "below")):
        nv = str(int(v) + sign) if integer else g(past(v, tol, sign))
        out.append((f"{item} {side}", item, text[:m.start(1)] + nv + text[m.end(1):]))
    return out


def cases(a, s):
    """(argument, original file, case name, item, new text)."""
    tol = s["tolerance"]
    out = []
    for f in a.sdc:
        out += [("--sdc", f, f"{os.path.basename(os.path.dirname(f))}/{os.path.basename(f)}: {n}", i, t)
                for n, i, t in sdc_cases(f, tol)]
    for f in a.lib:
        out += [("--lib", f, f"{os.path.basename(f)}: {n}", i, t) for n, i, t in lib_cases(f, tol, s)]
    t = open(a.template).read()
    for pat, item, integer in ((r"^tracks = (\d+)", "template tracks", True),
                               (r"^track_um = ([\d.]+)", "template track_um", False),
                               (r"^width_um = ([\d.]+)\n\n\[rails\]", "template site width_um", False),
                               (r"^max_tap_spacing_um = ([\d.]+)", "template max_tap_spacing_um", False)):
        out += [("--template", a.template, n, i, x) for n, i, x in num_cases(t, pat, item, tol, integer)]
    t = open(a.template_rs).read()
    for k in ("MIN_TRACKS", "MAX_TRACKS"):
        out += [("--template-rs", a.template_rs, n, i, x)
                for n, i, x in num_cases(t, rf"const {k}: u32 = (\d+);", f"generator {k}", tol, True)]
    t = open(a.targets).read()
    out.append(("--targets", a.targets, "targets heights one fewer", "targets heights",
                sub1(t, r"^(tracks = \[)11, ", r"\1")))
    out.append(("--targets", a.targets, "targets heights one more", "targets heights",
                sub1(t, r"^(tracks = \[11, 12, )", r"\g<1>13, ")))
    t = open(a.char).read()
    out += [("--char", a.char, n, i, x) for n, i, x in
            num_cases(t, r"^period_ns = ([\d.]+)", "characterization clock period", tol)]
    out += [("--char", a.char, n, i, x) for n, i, x in
            num_cases(t, r"^nominal_slew_ns = ([\d.]+)", "characterization nominal slew", tol)]
    out.append(("--char", a.char, "a characterized corner without a Liberty file", "characterized corner fs",
                sub1(t, r'^(liberty_corners = \["tt", "slow")\]', r'\1, "fs"]')))
    t = open(a.config_mk).read()
    for pat, repl, item in ((r"^(export RCX_RULES \?= ).*$", r"\1$(KIT)/libs.tech/librelane/openrcx/nokit.rules", "RCX_RULES"),
                            (r"^(export MIN_ROUTING_LAYER \?= ).*$", r"\1Metal1", "MIN_ROUTING_LAYER"),
                            (r"^(export MAX_ROUTING_LAYER \?= ).*$", r"\1Metal5", "MAX_ROUTING_LAYER"),
                            (r"^(export TYP_LIB_FILES \?= ).*$", r"\1$(BRANCHSENSE_ROOT)/lib/branchsense_typ_1p32V_25C.lib", "TYP_LIB_FILES"),
                            (r"^(export SLOW_LIB_FILES \?= ).*$", r"\1$(BRANCHSENSE_ROOT)/lib/branchsense_slow_1p08V_m40C.lib", "SLOW_LIB_FILES"),
                            (r"^(export LIB_FILES \?= ).*$", r"\1$(TYP_LIB_FILES)", "LIB_FILES")):
        out.append(("--config-mk", a.config_mk, f"config.mk {item}", item, sub1(t, pat, repl)))
    load = s["block"]["output_load_pf"] * 1000
    for sign, side in ((1, "above"), (-1, "below")):
        out.append(("--config-mk", a.config_mk, f"config.mk ABC_LOAD_IN_FF {side}", "ABC_LOAD_IN_FF",
                    sub1(t, r"^(export ABC_LOAD_IN_FF :?= ).*$", rf"\g<1>{g(past(load, tol, sign))}")))
    t = open(a.setrc).read()
    out.append(("--setrc", a.setrc, "setRC.tcl estimate", "setRC.tcl estimate",
                sub1(t, r"platforms/ihp-sg13g2/setRC.tcl", "platforms/nokit/setRC.tcl")))
    for f in a.sta_log:
        t = open(f).read()
        out.append(("--sta-log", f, f"{os.path.basename(f)}: RC set-up", "RC set-up",
                    sub1(t, r"^(== sta \S+: rc )\S+", r"\1max")))
    for f in a.pnr_stats:
        t = open(f).read()
        b = os.path.basename(os.path.dirname(f))
        out.append(("--pnr-stats", f, f"{b} pnr OpenRCX rules", "pnr OpenRCX rules",
                    sub1(t, r"^(rcx_rules \S*/)[^/\s]+$", r"\1ihp-sg13g2.max.magic.rules")))
        out.append(("--pnr-stats", f, f"{b} pnr CTS Liberty", "pnr CTS Liberty",
                    sub1(t, r"^(cts_liberty \S*/branchsense_)\w+(\.lib)$", r"\1typ_1p20V_25C\2")))
    t = open(a.readme).read()
    out.append(("--readme", a.readme, "README constraint section", "README constraint section",
                sub1(t, r"^(\| output load \| )[\d.]+ fF", r"\g<1>50 fF")))
    # a flow file that types the spec's output load into its own SDC command
    out.append(("--sources", ROOT, "an SDC number typed in a flow", "SDC number typed outside the spec",
                " ".join(["set_load", str(s["block"]["output_load_pf"]), "[all_outputs]\n"])))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("outdir")
    ap.add_argument("--jobs", type=int, default=2)
    spec.check_inputs(ap)
    a = ap.parse_args()
    s = spec.load()
    base = [sys.executable, os.path.join(HERE, "spec.py"), "check"]
    args = []
    for k in spec.CHECK_LISTS:
        for f in getattr(a, k):
            args += ["--" + k.replace("_", "-"), f]
    for k in spec.CHECK_FILES:
        args += ["--" + k.replace("_", "-"), getattr(a, k)]
    r = subprocess.run(base + args, capture_output=True, text=True)
    if r.returncode != 0:
        print(r.stdout + r.stderr)
        sys.exit("spec_damage: the untouched run does not pass")
    print(r.stdout.strip().splitlines()[-1])
    shutil.rmtree(a.outdir, ignore_errors=True)
    todo = cases(a, s)

    def run(k):
        opt, orig, name, item, text = todo[k]
        d = os.path.join(a.outdir, f"{k:03d}")
        os.makedirs(d)
        if opt == "--sources":  # a tree of one flow file
            copy = os.path.join(d, "src")
            os.makedirs(os.path.join(copy, "flows"))
            open(os.path.join(copy, "flows", "planted.tcl"), "w").write(text)
            args_k = args + ["--sources", copy]
        else:
            copy = os.path.join(d, os.path.basename(orig))
            open(copy, "w").write(text)
            args_k = args
        new, i, swapped = list(args_k), 0, False
        while i < len(new):
            if new[i] == opt and new[i + 1] == orig and not swapped:
                new[i + 1], swapped = copy, True
            i += 2
        r = subprocess.run(base + new, capture_output=True, text=True)
        fails = [l for l in r.stdout.splitlines() if l.startswith("spec: FAIL")]
        ok = r.returncode == 1 and fails and all(item in l for l in fails)
        return k, ok, fails, r
    caught = 0
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        for k, ok, fails, r in sorted(ex.map(run, range(len(todo)))):
            name, item = todo[k][2], todo[k][3]
            caught += bool(ok)
            print(f"{'caught    ' if ok else 'NOT CAUGHT'} {name}: " +
                  (fails[0][len('spec: FAIL '):] if fails else f"exit {r.returncode} {r.stderr.strip()[-200:]}")
                  + (f" (+{len(fails) - 1} more)" if len(fails) > 1 else ""))
    print(f"{len(todo)} planted, {caught} caught")
    sys.exit(0 if caught == len(todo) else 1)


if __name__ == "__main__":
    main()
