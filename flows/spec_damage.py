#!/usr/bin/env python3
"""Planted copies for the specification check (make test: damage_spec_values).

  spec_damage.py OUTDIR --jobs N CHECK-ARGS...

CHECK-ARGS are those of an untouched `flows/spec.py check` run (--sdc F
--lib F --sta-log F --pnr-stats F ...). Each copy is one of the files the
check reads with a change, run in place of that file, the rest untouched.
First the untouched run must pass. The cases:

- just past: for each compared number, and each side, that one number
  set 1.2 tolerances from the specification's value (the value the check
  wants: tests/cases/spec.toml's, or its rule's for max_capacitance and
  the noted load ranges; tolerance tolerance.rel x |value|, at least
  tolerance.abs); an integer (tracks, max_fanout) one off, the least the
  file can hold: the check must fail and every line it fails must name
  that item;
- just inside: for each file with such numbers, one copy with every one
  of them 0.8 tolerances above the specification's value and one with
  every one 0.8 below: the check must pass;
- names and paths changed (an edge, a corner's models, a Liberty or
  rules file, a README row, an SDC number typed in a flow file): the check
  must fail naming that item;
- inputs: the first SDC, the first Liberty, the platform config.mk and
  the first STA log removed, and each garbled (an SDC, Liberty or
  config.mk cut two thirds in, mid-line; the STA log's RC line cut in
  half): the check must not pass and must name that file (spec.py: "cannot
  run", exit 2, for an input missing or one it cannot read; a FAIL naming
  the file where what it reads is left without its value: the config.mk
  cut, which make still reads, the STA log without its RC line).

Prints one line per case and "N planted, N as expected"; exit 1 unless
every case went as expected.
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


def moved(want, tol, k):
    """The specification's value want moved k tolerances (k signed; the
    tolerance relative, or absolute where that is looser)."""
    return want + k * max(tol["rel"] * abs(want), tol["abs"])


PAST, INSIDE = 1.2, 0.8


def g(v):
    return f"{v:.9g}"


# An edit is ("num", label, item, start, end, want, integer): the number at
# text[start:end] that the check compares with want, the specification's
# value; or ("text", label, item, new text): a name or path changed.

def sdc_edits(path, s):
    text = open(path).read()
    b, d = s["block"], s["derate"]
    per = b["clock_period_ns"]
    wants = {"clock period": per, "clock transition": b["clock_transition_ns"],
             "input delay": b["input_delay_fraction"] * per,
             "unclocked input delay": b["unclocked_input_delay_ns"], "output delay": b["output_delay_ns"],
             "unclocked output delay": b["unclocked_output_delay_ns"],
             "input transition": b["input_transition_ns"], "load": b["output_load_pf"],
             "derate early": d["early"], "derate late": d["late"]}
    items = {"create_clock": "clock period", "set_clock_transition": "clock transition",
             "set_input_delay": "input delay", "set_output_delay": "output delay",
             "set_input_transition": "input transition", "set_load": "load", "set_timing_derate": "derate"}
    out, at = [], 0
    lines = text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        here, at = at, at + len(line)
        code = line.split("#")[0]
        body = re.match(r"\s*(?:if \{.*\} \{ )?(\w+)", code)
        if not body or body.group(1) not in items:
            continue
        cmd = body.group(1)
        m = re.search(r"-period (\S+)", code) if cmd == "create_clock" else \
            re.search(rf"{cmd}(?: -early| -late)? (-?[\d.eE+-]+)", code)
        if not m:
            continue
        item = items[cmd]
        if "vclk" in code and cmd in ("set_input_delay", "set_output_delay"):
            item = "unclocked " + item
        if cmd == "set_timing_derate":
            item += " early" if "-early" in code else " late"
        out.append(("num", f"{item} line {i + 1}", item, here + m.start(1), here + m.end(1), wants[item], False))
        if cmd == "set_input_delay" and "vclk" not in code:
            new = line.replace(" -clock_fall", "") if "-clock_fall" in line else \
                re.sub(r"(-clock \S+)", r"\1 -clock_fall", line, count=1)
            out.append(("text", f"input delay edge line {i + 1}", "input delay edge", "".join(lines[:i] + [new] + lines[i + 1:])))
    return text, out


def span(text, pattern, start=0):
    """(start, end) of group 1 of the first match of pattern from start."""
    m = re.compile(pattern, re.M).search(text, start)
    assert m, pattern
    return m.start(1), m.end(1)


def lib_edits(path, s):
    text = open(path).read()
    L = s["liberty"]
    lib = spec.liberty_limits(path)
    suffix = re.sub(r"^branchsense_|\.lib$", "", os.path.basename(path))
    corner = [c for c in s["corner"] if c["suffix"] == suffix][0]
    out = []

    def num(label, item, sp, want, integer=False):
        out.append(("num", label, item, sp[0], sp[1], want, integer))
    num("default_max_transition", "default_max_transition", span(text, r"default_max_transition : ([\d.eE+-]+);"),
        L["max_transition_ns"])
    num("nom_voltage", "nom_voltage", span(text, r"\bnom_voltage : ([-\d.eE+]+);"), corner["vdd"])
    num("nom_temperature", "nom_temperature", span(text, r"\bnom_temperature : ([-\d.eE+]+);"), corner["temp"])
    num("default_fanout_load", "default_fanout_load", span(text, r"\bdefault_fanout_load : ([-\d.eE+]+);"),
        L["fanout_load"])
    m = re.search(r"corner: (\w+),", text)
    out.append(("text", "models section", "models section", text[:m.start(1)] + "mos_nokit" + text[m.end(1):]))
    # one clock pin, one output: the first of each in the file
    if re.search(r"clock : true;\n\s*max_transition : ([\d.eE+-]+);", text):
        num("clock pin max_transition", "max_transition",
            span(text, r"clock : true;\n\s*max_transition : ([\d.eE+-]+);"), L["clock_max_transition_ns"])
    for cell in L["clock_drivers"]:
        num(f"{cell} output max_transition", f"{cell}.",
            span(text, r"direction : output;(?:\n\s*function : [^;]*;)?\n\s*max_transition : ([\d.eE+-]+);",
                 text.index(f"cell ({cell})")), L["clock_max_transition_ns"])
    # the first output: its max_capacitance against the rule's value (not
    # the rounded one written), its max_fanout against the rule on the
    # max_capacitance written
    pins = [(k, p) for k, p in lib["pins"].items() if p["dir"] == "output" and p["tables"]]
    (cell, pin), p = min(pins, key=lambda kp: text.index(f"cell ({kp[0][0]})"))
    max_tr = L["clock_max_transition_ns"] if cell in L["clock_drivers"] else L["max_transition_ns"]
    want = spec.capped(spec.max_capacitance(p["tables"], max_tr), lib["ranges"].get((cell, pin)))
    num(f"{cell} max_capacitance", f"{cell}.{pin} max_capacitance", span(text, r"max_capacitance : ([\d.eE+-]+);"), want)
    num(f"{cell} max_fanout", f"{cell}.{pin} max_fanout", span(text, r"max_fanout : (\d+);"),
        spec.max_fanout(p["max_capacitance"], spec.median_input(lib)), True)
    # A min_capacitance on the first output without a noted load range.
    d = re.compile(r"direction : output;\n").search(text, text.index(f"cell ({cell})"))
    out.append(("text", f"{cell} min_capacitance without a load range", f"{cell}.{pin} min_capacitance",
                text[:d.end()] + "      min_capacitance : 0.002;\n" + text[d.end():]))
    # The load ranges the characterization noted (src/charz/history.rs):
    # the first output with a lower end, its min_capacitance against it;
    # the first with an upper end below the transition rule, its
    # max_capacitance against that end.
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
        num(f"{c}.{p_} {which} against its noted load range", f"{c}.{p_} {which}",
            span(text, rf"pin \({p_}\) \{{(?:\n[^\n]*?)*?\n\s*{which} : ([\d.eE+-]+);", text.index(f"cell ({c})")), v)
    return text, out


def sub1(text, pattern, repl):
    new = re.sub(pattern, repl, text, count=1, flags=re.M)
    assert new != text, pattern
    return new


def expand(opt, orig, prefix, text, edits, tol):
    """The cases of one file: (option, file, name, item, new text, expected)."""
    out, nums = [], [e for e in edits if e[0] == "num"]
    for e in edits:
        if e[0] == "text":
            out.append((opt, orig, prefix + e[1], e[2], e[3], "fail"))
            continue
        _, label, item, a, b, want, integer = e
        for sign, side in ((1, "above"), (-1, "below")):
            nv = str(int(want) + sign) if integer else g(moved(want, tol, sign * PAST))
            out.append((opt, orig, f"{prefix}{label} {side} ({nv})", item, text[:a] + nv + text[b:], "fail"))
    inside = sorted((e for e in nums if not e[6]), key=lambda e: e[3])
    assert all(x[4] <= y[3] for x, y in zip(inside, inside[1:])), f"{orig}: planted numbers overlap"
    for sign, side in ((1, "above"), (-1, "below")):
        if not inside:
            break
        new, at = [], 0
        for _, label, item, a, b, want, _ in inside:
            new += [text[at:a], g(moved(want, tol, sign * INSIDE))]
            at = b
        out.append((opt, orig, f"{prefix or os.path.basename(orig) + ': '}every number compared 0.8 tolerances {side} "
                    f"({', '.join(e[1] for e in inside)})", "", "".join(new) + text[at:], "pass"))
    return out


def cut(text):
    """text cut two thirds in, mid-line."""
    n = len(text) * 2 // 3
    while n < len(text) - 1 and "\n" in text[n - 1:n + 1]:
        n += 1
    return text[:n]


def cases(a, s):
    """(option, original file, case name, item, new text or None, expected)."""
    tol = s["tolerance"]
    out = []
    for f in a.sdc:
        out += expand("--sdc", f, f"{os.path.basename(os.path.dirname(f))}/{os.path.basename(f)}: ", *sdc_edits(f, s), tol)
    for f in a.lib:
        out += expand("--lib", f, f"{os.path.basename(f)}: ", *lib_edits(f, s), tol)
    T = s["template"]
    t = open(a.template).read()
    out += expand("--template", a.template, "", t, [
        ("num", "template tracks", "template tracks", *span(t, r"^tracks = (\d+)"), T["tracks_default"], True),
        ("num", "template track_um", "template track_um", *span(t, r"^track_um = ([\d.]+)"), T["track_um"], False),
        ("num", "template site width_um", "template site width_um", *span(t, r"^width_um = ([\d.]+)\n\n\[rails\]"),
         T["site_um"], False),
        ("num", "template max_tap_spacing_um", "template max_tap_spacing_um",
         *span(t, r"^max_tap_spacing_um = ([\d.]+)"), T["max_tap_spacing_um"], False)], tol)
    t = open(a.template_rs).read()
    out += expand("--template-rs", a.template_rs, "", t, [
        ("num", f"generator {k}", f"generator {k}", *span(t, rf"const {k}: u32 = (\d+);"), T[key], True)
        for k, key in (("MIN_TRACKS", "tracks_min"), ("MAX_TRACKS", "tracks_max"))], tol)
    t = open(a.targets).read()
    out += expand("--targets", a.targets, "", t, [
        ("text", "targets heights one fewer", "targets heights", sub1(t, r"^(tracks = \[)11, ", r"\1")),
        ("text", "targets heights one more", "targets heights", sub1(t, r"^(tracks = \[11, 12, )", r"\g<1>13, "))], tol)
    t = open(a.char).read()
    out += expand("--char", a.char, "", t, [
        ("num", "characterization clock period", "characterization clock period", *span(t, r"^period_ns = ([\d.]+)"),
         s["block"]["clock_period_ns"], False),
        ("num", "characterization nominal slew", "characterization nominal slew",
         *span(t, r"^nominal_slew_ns = ([\d.]+)"), s["block"]["clock_transition_ns"], False),
        ("text", "a characterized corner without a Liberty file", "characterized corner fs",
         sub1(t, r'^(liberty_corners = \["tt", "slow")\]', r'\1, "fs"]'))], tol)
    t = open(a.config_mk).read()
    edits = [("text", f"config.mk {item}", item, sub1(t, pat, repl)) for pat, repl, item in (
        (r"^(export RCX_RULES \?= ).*$", r"\1$(KIT)/libs.tech/librelane/openrcx/nokit.rules", "RCX_RULES"),
        (r"^(export MIN_ROUTING_LAYER \?= ).*$", r"\1Metal1", "MIN_ROUTING_LAYER"),
        (r"^(export MAX_ROUTING_LAYER \?= ).*$", r"\1Metal5", "MAX_ROUTING_LAYER"),
        (r"^(export TYP_LIB_FILES \?= ).*$", r"\1$(BRANCHSENSE_ROOT)/lib/branchsense_typ_1p32V_25C.lib", "TYP_LIB_FILES"),
        (r"^(export SLOW_LIB_FILES \?= ).*$", r"\1$(BRANCHSENSE_ROOT)/lib/branchsense_slow_1p08V_m40C.lib", "SLOW_LIB_FILES"),
        (r"^(export LIB_FILES \?= ).*$", r"\1$(TYP_LIB_FILES)", "LIB_FILES"))]
    # ABC_LOAD_IN_FF: its value written in place of the expression that reads the spec
    edits.append(("num", "config.mk ABC_LOAD_IN_FF", "ABC_LOAD_IN_FF", *span(t, r"^export ABC_LOAD_IN_FF :?= (.*)$"),
                  s["block"]["output_load_pf"] * 1000, False))
    out += expand("--config-mk", a.config_mk, "", t, edits, tol)
    t = open(a.setrc).read()
    out.append(("--setrc", a.setrc, "setRC.tcl estimate", "setRC.tcl estimate",
                sub1(t, r"platforms/ihp-sg13g2/setRC.tcl", "platforms/nokit/setRC.tcl"), "fail"))
    for f in a.sta_log:
        t = open(f).read()
        out.append(("--sta-log", f, f"{os.path.basename(f)}: RC set-up", "RC set-up",
                    sub1(t, r"^(== sta \S+: rc )\S+", r"\1max"), "fail"))
    for f in a.pnr_stats:
        t = open(f).read()
        b = os.path.basename(os.path.dirname(f))
        out.append(("--pnr-stats", f, f"{b} pnr OpenRCX rules", "pnr OpenRCX rules",
                    sub1(t, r"^(rcx_rules \S*/)[^/\s]+$", r"\1ihp-sg13g2.max.magic.rules"), "fail"))
        out.append(("--pnr-stats", f, f"{b} pnr CTS Liberty", "pnr CTS Liberty",
                    sub1(t, r"^(cts_liberty \S*/branchsense_)\w+(\.lib)$", r"\1typ_1p20V_25C\2"), "fail"))
    t = open(a.readme).read()
    out.append(("--readme", a.readme, "README constraint section", "README constraint section",
                sub1(t, r"^(\| output load \| )[\d.]+ fF", r"\g<1>50 fF"), "fail"))
    # a flow file that types the spec's output load into its own SDC command
    out.append(("--sources", ROOT, "an SDC number typed in a flow", "SDC number typed outside the spec",
                " ".join(["set_load", str(s["block"]["output_load_pf"]), "[all_outputs]\n"]), "fail"))
    # inputs removed or garbled: no pass, the file named
    for opt, f in (("--sdc", a.sdc[0]), ("--lib", a.lib[0]), ("--config-mk", a.config_mk), ("--sta-log", a.sta_log[0])):
        t = open(f).read()
        out.append((opt, f, f"{os.path.basename(f)} removed", "", None, "input"))
        if opt == "--sta-log":
            m = re.search(r"^== sta \S+: rc \S+", t, re.M)
            bad, how = t[:m.start()] + m.group(0)[:len(m.group(0)) // 2] + "\n" + t[m.end():], "its RC line cut in half"
        else:
            bad, how = cut(t), "cut two thirds in"
        out.append((opt, f, f"{os.path.basename(f)} {how}", "", bad, "input"))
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

    def header(path, name):
        """The copy's first line: a deliberate test bug, in its comment syntax."""
        what = f"DELIBERATE TEST BUG (flows/spec_damage.py): {name}"
        ext = os.path.splitext(path)[1]
        return {".lib": f"/* {what} */", ".rs": f"// {what}", ".md": f"<!-- {what} -->"}.get(ext, f"# {what}") + "\n"

    def run(k):
        opt, orig, name, item, text, expect = todo[k]
        d = os.path.join(a.outdir, f"{k:03d}")
        os.makedirs(d)
        if opt == "--sources":  # a tree of one flow file
            copy = os.path.join(d, "src")
            os.makedirs(os.path.join(copy, "flows"))
            p = os.path.join(copy, "flows", "planted.tcl")
            open(p, "w").write(header(p, name) + text)
            args_k = args + ["--sources", copy]
        else:
            copy = os.path.join(d, os.path.basename(orig))
            if text is not None:  # None: the input removed
                open(copy, "w").write(header(copy, name) + text)
            args_k = args
        new, i, swapped = list(args_k), 0, False
        while i < len(new):
            if new[i] == opt and new[i + 1] == orig and not swapped:
                new[i + 1], swapped = copy, True
            i += 2
        r = subprocess.run(base + new, capture_output=True, text=True)
        fails = [l for l in r.stdout.splitlines() if l.startswith("spec: FAIL")]
        said = r.stdout + r.stderr
        if expect == "fail":
            ok = r.returncode == 1 and fails and all(item in l for l in fails)
        elif expect == "pass":
            ok = r.returncode == 0 and not fails
        else:  # an input removed or garbled: no pass, and the file named
            ok = swapped and r.returncode != 0 and (copy in said or os.path.relpath(copy, ROOT) in said)
        cannot = [l for l in said.splitlines() if "cannot run" in l or "input missing" in l]
        return k, bool(ok), (fails or cannot or said.strip().splitlines()[-1:] or [""])[0], len(fails), r
    good = 0
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        for k, ok, first, nfail, r in sorted(ex.map(run, range(len(todo))), key=lambda x: x[0]):
            name, expect = todo[k][2], todo[k][5]
            good += ok
            verdict = {"fail": "caught", "pass": "passed", "input": "no pass"}[expect] if ok else "NOT AS EXPECTED"
            print(f"{verdict:<15} {name}: exit {r.returncode}: {first.removeprefix('spec: FAIL ')}"
                  + (f" (+{nfail - 1} more)" if nfail > 1 else ""))
    n = {e: sum(1 for c in todo if c[5] == e) for e in ("fail", "pass", "input")}
    print(f"{len(todo)} planted ({n['fail']} just past or changed: must fail naming the item; {n['pass']} just inside: "
          f"must pass; {n['input']} inputs removed or garbled: must not pass), {good} as expected")
    sys.exit(0 if good == len(todo) else 1)


if __name__ == "__main__":
    main()
