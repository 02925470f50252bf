#!/usr/bin/env python3
"""The specification (tests/cases/spec.toml) for the flows.

  spec.py get KEY                 one value (dotted: block.clock_period_ns,
                                  rc.nominal.rules, corner.slow.model)
  spec.py corner SUFFIX FIELD     a field of the corner whose Liberty suffix
                                  is SUFFIX (typ_1p20V_25C rc -> nominal)
  spec.py sdc [--clock C] [--period NS] [--rise-inputs P] [--unclocked-inputs P]
              [--unclocked-outputs P] [--out F]
                                  the SDC every flow uses (make block, the
                                  every-cell block, ORFS, the TADL STA)
  spec.py readme                  the README's constraint section
  spec.py check [--sdc F]... [--lib F]... [--sta-log F]... [--pnr-stats F]...
              [--config-mk F] [--setrc F] [--template F] [--template-rs F]
              [--targets F] [--char F] [--readme F] [--sources DIR]
                                  compare what the flows wrote with the
                                  specification; one line per compared item,
                                  "spec: FAIL <item>: ..." for each that is
                                  off, exit 1 if any is; exit 2 and "spec:
                                  cannot run: ..." for an input missing or
                                  one it cannot read (an SDC line it does
                                  not know, a Liberty cut, a config.mk make
                                  refuses)

Other scripts import it: spec.load(), spec.corners() ({name: (model, vdd,
temp)}, the benches' corners). --spec F (before the command) reads another
copy. Standard library only.
"""
import argparse
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = os.path.join(ROOT, "tests", "cases", "spec.toml")


def load(path=None):
    with open(path or SPEC, "rb") as f:
        return tomllib.load(f)


def corners(path=None):
    """{name: (model section, VDD, temperature)} of every corner."""
    return {c["name"]: (c["model"], c["vdd"], c["temp"]) for c in load(path)["corner"]}


def get(s, key):
    """A dotted key; corner.NAME.FIELD looks the corner up by name."""
    parts = key.split(".")
    if parts[0] == "corner" and len(parts) == 3:
        for c in s["corner"]:
            if c["name"] == parts[1]:
                return c[parts[2]]
        raise KeyError(key)
    v = s
    for p in parts:
        v = v[p]
    return v


def fmt(v):
    """A number as the SDC and the tools write it: at most 6 significant digits."""
    return f"{v:.6g}"


# ---- SDC -------------------------------------------------------------------

def sdc(s, clock=None, period=None, rise_inputs="", unclocked_in="", unclocked_out=""):
    """The constraints of a block. With a clock: a clock of the period on
    it; data inputs a fraction of the period after the clock fall (rise
    for rise_inputs: those feed gates on the inverted clock); outputs at the
    rise. Ports named unclocked_in / unclocked_out (or every port, without
    a clock) are timed input to output against a virtual clock."""
    b, d = s["block"], s["derate"]
    p = float(period) if period else b["clock_period_ns"]
    edge = {"fall": " -clock_fall", "rise": ""}
    other = {"fall": "rise", "rise": "fall"}
    out = ["# written by flows/spec.py from tests/cases/spec.toml: edit that file, not this one"]
    if clock:
        out += [f"create_clock -name {clock} -period {fmt(p)} [get_ports {clock}]",
                f"set_clock_transition {fmt(b['clock_transition_ns'])} [get_clocks {clock}]"]
    virt = not clock or unclocked_in or unclocked_out
    if virt:
        out.append(f"create_clock -name vclk -period {fmt(p)}")
    if clock and virt:
        out.append(f"set_clock_groups -asynchronous -group {clock} -group vclk")
    if clock:
        skip = " ".join(x for x in (clock, rise_inputs, unclocked_in) if x)
        e = b["input_delay_edge"]
        out.append(f"# spec: data inputs {b['input_delay_fraction']:g} of the period after the clock {e}"
                   + (f"; rise-referenced inputs {{{rise_inputs}}} (they feed gates on the inverted clock)" if rise_inputs else ""))
        out.append(f"set data_inputs [delete_from_list [all_inputs] [get_ports {{{skip}}}]]")
        out.append(f"if {{[llength $data_inputs] > 0}} {{ set_input_delay {fmt(b['input_delay_fraction'] * p)} "
                   f"-clock {clock}{edge[e]} $data_inputs }}")
        if rise_inputs:
            out.append(f"set_input_delay {fmt(b['input_delay_fraction'] * p)} -clock {clock}{edge[other[e]]} "
                       f"[get_ports {{{rise_inputs}}}]")
        outs = f"[delete_from_list [all_outputs] [get_ports {{{unclocked_out}}}]]" if unclocked_out else "[all_outputs]"
        out.append(f"set_output_delay {fmt(b['output_delay_ns'])} -clock {clock}{edge[b['output_delay_edge']]} {outs}")
    if virt:
        ins = f"[get_ports {{{unclocked_in}}}]" if clock else "[all_inputs]"
        outs = f"[get_ports {{{unclocked_out}}}]" if clock else "[all_outputs]"
        if not clock or unclocked_in:
            out.append(f"set_input_delay {fmt(b['unclocked_input_delay_ns'])} -clock vclk {ins}")
        if not clock or unclocked_out:
            out.append(f"set_output_delay {fmt(b['unclocked_output_delay_ns'])} -clock vclk {outs}")
    out += [f"set_input_transition {fmt(b['input_transition_ns'])} [all_inputs]",
            f"set_load {fmt(b['output_load_pf'])} [all_outputs]",
            f"set_timing_derate -early {fmt(d['early'])}",
            f"set_timing_derate -late {fmt(d['late'])}"]
    return "\n".join(out) + "\n"


SDC_READ = ("create_clock", "set_clock_transition", "set_clock_groups", "set", "set_input_delay", "set_output_delay",
            "set_input_transition", "set_load", "set_timing_derate")


def parse_sdc(text):
    """The constrained values of an SDC: {'clocks': {name: period},
    'clock_transition': [..], 'input_delay': [(value, clock, edge, ports)],
    'output_delay': [...], 'input_transition': [..], 'load': [..],
    'derate': {'early': v, 'late': v}, 'rise_inputs': str or None}.
    ValueError for a line it cannot read: a command other than those
    spec.sdc writes (SDC_READ), unbalanced brackets or braces, or a
    command's value that is not a number."""
    r = {"clocks": {}, "clock_transition": [], "input_delay": [], "output_delay": [],
         "input_transition": [], "load": [], "derate": {}, "rise_inputs": None}
    m = re.search(r"rise-referenced inputs \{([^}]*)\}", text)
    if m:
        r["rise_inputs"] = m.group(1)
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if line.count("[") != line.count("]") or line.count("{") != line.count("}"):
            raise ValueError(f"line {n}: unbalanced brackets or braces: '{raw.strip()}'")
        # the one-line if of the data inputs: its body is the command
        m = re.match(r"if \{.*\} \{ (.*) \}$", line)
        if m:
            line = m.group(1)
        w = line.split()
        if not w:
            continue
        cmd = w[0]
        if cmd not in SDC_READ:
            raise ValueError(f"line {n}: unparsed line '{raw.strip()}'")
        if cmd == "create_clock":
            value = w[w.index("-period") + 1] if "-period" in w[:-1] else None
            if "-name" not in w[:-1]:
                raise ValueError(f"line {n}: create_clock without -name: '{raw.strip()}'")
        elif cmd == "set_timing_derate":
            value = w[2] if len(w) > 2 and w[1] in ("-early", "-late") else None
        elif cmd in ("set_input_delay", "set_output_delay") and "-clock" not in w[:-1]:
            raise ValueError(f"line {n}: {cmd} without -clock: '{raw.strip()}'")
        else:
            value = w[1] if len(w) > 1 else None
        if cmd not in ("set", "set_clock_groups"):
            try:
                float(value)
            except (TypeError, ValueError):
                raise ValueError(f"line {n}: {cmd} without a number where its value goes: '{raw.strip()}'")

        def opt(name):
            return w[w.index(name) + 1] if name in w else None

        def first_num():
            for t in w[1:]:
                try:
                    return float(t)
                except ValueError:
                    continue
            return None
        if cmd == "create_clock":
            r["clocks"][opt("-name")] = float(opt("-period"))
        elif cmd == "set_clock_transition":
            r["clock_transition"].append(first_num())
        elif cmd in ("set_input_delay", "set_output_delay"):
            ports = line[line.index(opt("-clock")) + len(opt("-clock")):].replace("-clock_fall", "").strip()
            r[cmd[4:]].append((first_num(), opt("-clock"), "fall" if "-clock_fall" in w else "rise", ports))
        elif cmd == "set_input_transition":
            r["input_transition"].append(first_num())
        elif cmd == "set_load":
            r["load"].append(first_num())
        elif cmd == "set_timing_derate":
            for k in ("early", "late"):
                if "-" + k in w:
                    r["derate"][k] = first_num()
    return r


# ---- Liberty limits ----------------------------------------------------------

def block_at(text, start):
    """The text of the brace block that opens at or after start."""
    i = text.index("{", start) + 1
    depth, j = 1, i
    while depth:
        c = text[j]
        depth += (c == "{") - (c == "}")
        j += 1
    return text[i:j - 1]


def nums(s):
    return [float(x) for x in re.findall(r"-?[\d.]+(?:[eE][-+]?\d+)?", s)]


def templates_of(text):
    """{name: (index_1, index_2)} of a Liberty file's table templates."""
    templates = {}
    for m in re.finditer(r"(?:lu_table_template|power_lut_template)\s*\(\s*(\w+)\s*\)\s*\{", text):
        body = block_at(text, m.start())
        i1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", body)
        i2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", body)
        templates[m.group(1)] = (nums(i1.group(1)) if i1 else None, nums(i2.group(1)) if i2 else None)
    return templates


def liberty_limits(path):
    """Library default and, per cell pin: direction, clock, capacitance,
    max_transition, max_capacitance, max_fanout and the output's
    transition tables [(index_1 slews, index_2 loads, values)]."""
    text = open(path).read()
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise ValueError("not a Liberty file (no library group)")
    if text.count("{") != text.count("}"):
        raise ValueError(f"{text.count('{')} '{{' but {text.count('}')} '}}' (cut or garbled)")
    templates = templates_of(text)
    lib = {"pins": {}, "templates": templates}
    for key in ("default_max_transition", "default_fanout_load", "nom_voltage", "nom_temperature"):
        m = re.search(rf"\b{key}\s*:\s*([-\d.eE+]+)", text)
        lib[key] = float(m.group(1)) if m else None
    m = re.search(r"corner: (\w+),", text)  # the header comment's models section
    lib["model"] = m.group(1) if m else None
    lib["ranges"] = {}
    for cm in re.finditer(r"\n\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        cell = cm.group(1)
        body = block_at(text, cm.start() + 1)
        # the characterization's load ranges (a cell's notes, as
        # src/charz/history.rs range_note writes them)
        for rm in re.finditer(r"/\*\s*(\w+): loads (\S+) \.\. (\S+) pF \(min_capacitance / max_capacitance\)", body):
            lib["ranges"][(cell, rm.group(1))] = (float(rm.group(2)), float(rm.group(3)))
        for pm in re.finditer(r"\n\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            pb = block_at(body, pm.start() + 1)
            # the pin's own attributes: before its first group
            head = re.split(r"\n\s*\w+\s*\([^)]*\)\s*\{", pb)[0]

            def attr(k):
                a = re.search(rf"\b{k}\s*:\s*\"?([^;\"]+)\"?\s*;", head)
                return a.group(1).strip() if a else None
            p = {"dir": attr("direction"), "clock": attr("clock") == "true",
                 "capacitance": float(attr("capacitance")) if attr("capacitance") else None,
                 "max_transition": float(attr("max_transition")) if attr("max_transition") else None,
                 "max_capacitance": float(attr("max_capacitance")) if attr("max_capacitance") else None,
                 "min_capacitance": float(attr("min_capacitance")) if attr("min_capacitance") else None,
                 "max_fanout": float(attr("max_fanout")) if attr("max_fanout") else None,
                 "tables": []}
            if p["dir"] == "output":
                for t in re.finditer(r"timing\s*\(\s*\)\s*\{", pb):
                    tb = block_at(pb, t.start())
                    if re.search(r"timing_type\s*:\s*(setup|hold)", tb):
                        continue
                    for kind in ("rise_transition", "fall_transition"):
                        t = table_of(tb, kind, templates)
                        if t:
                            p["tables"].append(t)
            lib["pins"][(cell, pm.group(1))] = p
    return lib


def max_capacitance(tables, max_tr):
    """The spec's rule: the load at which the output's worst transition
    (over the tables, over input slews up to max_tr) reaches max_tr, linear
    between table loads, at most the largest table load."""
    loads = tables[0][1]
    worst = []
    for k, ld in enumerate(loads):
        v = [vals[i][k] for i1, i2, vals in tables for i, sl in enumerate(i1) if sl <= max_tr + 1e-12]
        worst.append(max(v))
    if worst[0] >= max_tr:
        return loads[0]
    for k in range(1, len(loads)):
        if worst[k] >= max_tr:
            return loads[k - 1] + (max_tr - worst[k - 1]) / (worst[k] - worst[k - 1]) * (loads[k] - loads[k - 1])
    return loads[-1]


def max_fanout(max_cap, median_cin):
    """The spec's rule: max_capacitance over the median input capacitance,
    rounded down, at least 1."""
    return max(1, math.floor(max_cap / median_cin + 1e-9))


def capped(max_cap, lo_hi):
    """max_capacitance no more than the upper end of the load range the
    characterization noted (lo_hi None: none noted, max_cap as it is)."""
    return min(max_cap, lo_hi[1]) if lo_hi else max_cap


def covers(slews, max_tr):
    """Whether a template's largest slew reaches max_tr."""
    return max(slews) >= max_tr


def tolerance(rel, abs_, want):
    """The looser of the relative (rel x |want|) and the absolute tolerance."""
    return max(rel * abs(want), abs_)


def median_input(lib):
    return statistics.median(p["capacitance"] for p in lib["pins"].values() if p["dir"] == "input" and p["capacitance"])


# ---- the check ---------------------------------------------------------------

class Report:
    def __init__(self, s):
        self.rel, self.abs = s["tolerance"]["rel"], s["tolerance"]["abs"]
        self.n = self.bad = 0

    def num(self, item, got, want, where):
        self.n += 1
        ok = got is not None and abs(got - want) <= tolerance(self.rel, self.abs, want)
        if not ok:
            self.bad += 1
            print(f"spec: FAIL {item}: {got} (spec {want:g}) in {where}")
        return ok

    def same(self, item, got, want, where):
        self.n += 1
        if got != want:
            self.bad += 1
            if len(repr(got)) + len(repr(want)) > 200:
                print(f"spec: FAIL {item}: differs from the specification's in {where}")
            else:
                print(f"spec: FAIL {item}: {got!r} (spec {want!r}) in {where}")


def check_sdc(rep, s, path):
    b, d = s["block"], s["derate"]
    r = parse_sdc(open(path).read())
    name = os.path.relpath(path, ROOT) if path.startswith(ROOT) else path
    real = [c for c in r["clocks"] if c != "vclk"]
    for c, p in r["clocks"].items():
        rep.num(f"clock period ({c})", p, b["clock_period_ns"], name)
    for v in r["clock_transition"]:
        rep.num("clock transition", v, b["clock_transition_ns"], name)
    per = b["clock_period_ns"]
    rise = set((r["rise_inputs"] or "").split())
    other = {"fall": "rise", "rise": "fall"}[b["input_delay_edge"]]
    for v, clk, edge, ports in r["input_delay"]:
        if clk == "vclk":
            rep.num("unclocked input delay", v, b["unclocked_input_delay_ns"], name)
            continue
        rep.num(f"input delay ({ports})", v, b["input_delay_fraction"] * per, name)
        want = other if rise and set(re.sub(r"[\[\]{}]|get_ports", " ", ports).split()) <= rise else b["input_delay_edge"]
        rep.same(f"input delay edge ({ports})", edge, want, name)
    for v, clk, edge, ports in r["output_delay"]:
        if clk == "vclk":
            rep.num("unclocked output delay", v, b["unclocked_output_delay_ns"], name)
            continue
        rep.num("output delay", v, b["output_delay_ns"], name)
        rep.same("output delay edge", edge, b["output_delay_edge"], name)
    for key, spec_key in (("input_transition", "input_transition_ns"), ("load", "output_load_pf")):
        rep.same(f"{key} commands", len(r[key]), 1, name)
        for v in r[key]:
            rep.num(key.replace("_", " "), v, b[spec_key], name)
    for k in ("early", "late"):
        rep.num(f"derate {k}", r["derate"].get(k), d[k], name)
    if real:
        rep.same("clocked input delays", len([x for x in r["input_delay"] if x[1] != "vclk"]) > 0, True, name)


def check_liberty(rep, s, path):
    L = s["liberty"]
    lib = liberty_limits(path)
    name = os.path.basename(path)
    rep.num("default_max_transition", lib["default_max_transition"], L["max_transition_ns"], name)
    rep.num("default_fanout_load", lib["default_fanout_load"], L["fanout_load"], name)
    suffix = re.sub(r"^branchsense_|\.lib$", "", name)
    c = [x for x in s["corner"] if x["suffix"] == suffix]
    rep.same(f"corner of {name}", len(c), 1, "tests/cases/spec.toml (a corner with this suffix)")
    if c:
        for key, want in (("nom_voltage", c[0]["vdd"]), ("nom_temperature", c[0]["temp"])):
            rep.num(key, lib[key], want, name)
        rep.same("models section", lib["model"], c[0]["model"], name)
    for t, (i1, _) in lib["templates"].items():
        if i1 and t != "hold_falling_template":
            rep.same(f"{t} covers max_transition", covers(i1, L["max_transition_ns"]), True, name)
    med = median_input(lib)
    for (cell, pin), p in sorted(lib["pins"].items()):
        if p["dir"] == "input" and p["clock"]:
            rep.num(f"{cell}.{pin} max_transition", p["max_transition"], L["clock_max_transition_ns"], name)
        if p["dir"] != "output" or not p["tables"]:
            continue
        max_tr = L["max_transition_ns"]
        if cell in L["clock_drivers"]:
            max_tr = L["clock_max_transition_ns"]
            rep.num(f"{cell}.{pin} max_transition", p["max_transition"], max_tr, name)
        mc = max_capacitance(p["tables"], max_tr)
        # A load range the characterization noted: max_capacitance no more
        # than its upper end, min_capacitance its lower end where that is
        # above the table's first load; none noted, no min_capacitance.
        lo_hi = lib["ranges"].get((cell, pin))
        mc = capped(mc, lo_hi)
        want_min = lo_hi[0] if lo_hi and lo_hi[0] > p["tables"][0][1][0] * (1 + 1e-9) else None
        if want_min is None:
            rep.same(f"{cell}.{pin} min_capacitance", p["min_capacitance"], None, name)
        else:
            rep.num(f"{cell}.{pin} min_capacitance", p["min_capacitance"], want_min, name)
        if rep.num(f"{cell}.{pin} max_capacitance", p["max_capacitance"], mc, name):
            rep.num(f"{cell}.{pin} max_fanout", p["max_fanout"], max_fanout(p["max_capacitance"], med), name)


def make_vars(config_mk, names):
    """Values of a platform config.mk, as make sees them."""
    prog = "".join(f"\t@echo '{n}=$({n})'\n" for n in names)
    # the platform's own folder, wherever the file read lies (a copy reads the repository's)
    env = dict(os.environ, KLAYOUT_TECH_FILE="none", PLATFORM_DIR=os.path.join(ROOT, "platforms", "branchsense"))
    r = subprocess.run(["make", "-s", "--no-print-directory", "-f", config_mk, "-f", "-", "spec_print"],
                       input=f"spec_print:\n{prog}", capture_output=True, text=True, env=env)
    if r.returncode != 0:
        raise ValueError("make cannot read it: " + (r.stderr.strip().splitlines() or ["exit %d" % r.returncode])[0])
    return dict(l.split("=", 1) for l in r.stdout.splitlines() if "=" in l)


def check_platform(rep, s, config_mk, setrc):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    v = make_vars(config_mk, ["RCX_RULES", "MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER", "ABC_LOAD_IN_FF",
                              "TYP_LIB_FILES", "SLOW_LIB_FILES", "LIB_FILES"])
    name = os.path.relpath(config_mk, ROOT) if config_mk.startswith(ROOT) else config_mk
    rcs = {c["rc"] for c in s["corner"]}
    rep.same("RC set-ups of the corners", len(rcs), 1, "tests/cases/spec.toml (one OpenRCX rules file)")
    rc = s["rc"][sorted(rcs)[0]]
    rep.same("RCX_RULES", v.get("RCX_RULES"), os.path.join(kit, rc["rules"]), name)
    rep.same("MIN_ROUTING_LAYER", v.get("MIN_ROUTING_LAYER"), s["block"]["routing_layers"][0], name)
    rep.same("MAX_ROUTING_LAYER", v.get("MAX_ROUTING_LAYER"), s["block"]["routing_layers"][1], name)
    try:
        load = float(v.get("ABC_LOAD_IN_FF", ""))
    except ValueError:
        load = None
    rep.num("ABC_LOAD_IN_FF", load, s["block"]["output_load_pf"] * 1000, name)
    for var, cname in (("TYP_LIB_FILES", "tt"), ("SLOW_LIB_FILES", "slow"), ("LIB_FILES", s["block"]["cts_corner"])):
        rep.same(var, os.path.basename(v.get(var, "")), f"branchsense_{get(s, f'corner.{cname}.suffix')}.lib", name)
    src = re.findall(r"^\s*source\s+(\S+)", open(setrc).read(), re.M)
    rep.same("setRC.tcl estimate", [x.replace("$::env(FLOW_HOME)/", "") for x in src], [rc["estimate"]],
             os.path.relpath(setrc, ROOT) if setrc.startswith(ROOT) else setrc)


def check_sta_pairs(rep, s, sta_logs, pnr_stats):
    """Each corner's block STA read the SPEF of its corner's RC set-up."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    by_suffix = {c["suffix"]: c for c in s["corner"]}
    for f in pnr_stats:
        st = dict((l.split(" ", 1) + [""])[:2] for l in open(f).read().splitlines())
        rules = st.get("rcx_rules", "").strip()
        rep.same("pnr OpenRCX rules", rules, os.path.join(kit, s["rc"]["nominal"]["rules"]), f)
        rep.same("pnr CTS Liberty", os.path.basename(st.get("cts_liberty", "").strip()),
                 f"branchsense_{get(s, 'corner.' + s['block']['cts_corner'] + '.suffix')}.lib", f)
    for f in sta_logs:
        m = re.search(r"^== sta (\S+): rc (\S+) spef (\S+)", open(f).read(), re.M)
        if not m:
            rep.same("STA rc line", None, "== sta CORNER: rc NAME spef FILE", f)
            continue
        c = by_suffix.get(m.group(1))
        rep.same(f"STA {m.group(1)} corner", c is not None, True, f)
        if c:
            rep.same(f"STA {m.group(1)} RC set-up", m.group(2), c["rc"], f)


def check_template(rep, s, template, template_rs, targets, char):
    T = s["template"]
    t = tomllib.load(open(template, "rb"))
    rep.num("template tracks", t["row"]["tracks"], T["tracks_default"], template)
    rep.num("template track_um", t["row"]["track_um"], T["track_um"], template)
    rep.num("template site width_um", t["site"]["width_um"], T["site_um"], template)
    rep.num("template max_tap_spacing_um", t["taps"]["max_tap_spacing_um"], T["max_tap_spacing_um"], template)
    rs = open(template_rs).read()
    for k, key in (("MIN_TRACKS", "tracks_min"), ("MAX_TRACKS", "tracks_max")):
        m = re.search(rf"const {k}: u32 = (\d+);", rs)
        rep.num(f"generator {k}", float(m.group(1)) if m else None, T[key], template_rs)
    h = tomllib.load(open(targets, "rb"))["heights"]["tracks"]
    want = [n for n in range(T["tracks_min"], T["tracks_max"] + 1) if n != T["tracks_default"]]
    rep.same("targets heights", h, want, targets)
    c = tomllib.load(open(char, "rb"))
    rep.num("characterization clock period", c["clocked"]["period_ns"], s["block"]["clock_period_ns"], char)
    rep.num("characterization nominal slew", c["clocked"]["nominal_slew_ns"], s["block"]["clock_transition_ns"], char)
    names = {x["name"] for x in s["corner"] if x["liberty"]}
    for n in c["liberty_corners"]:
        rep.same(f"characterized corner {n} is a Liberty corner", n in names, True, char)


SDC_CMDS = ("create_clock", "set_clock_transition", "set_input_delay", "set_output_delay", "set_input_transition",
            "set_load", "set_timing_derate", "set_max_fanout", "set_max_transition", "set_max_capacitance",
            "set_clock_uncertainty", "set_clock_latency", "set_driving_cell")


def typed_sdc_numbers(root):
    """Lines of the repository's source files that give an SDC command a
    number of their own (the specification is the one place for them)."""
    files = subprocess.run(["git", "-C", root, "ls-files"], capture_output=True, text=True).stdout.split()
    if not files:  # not a git checkout: every file under root
        files = [os.path.relpath(os.path.join(d, f), root) for d, _, fs in os.walk(root) for f in fs]
        files = [f for f in files if not f.startswith((".git/", "build/", "target/"))]
    hits = []
    for f in files:
        if f.endswith((".md", ".toml", ".lib", ".lef", ".v")) or f.startswith(("build/", "target/")):
            continue
        try:
            text = open(os.path.join(root, f)).read()
        except (UnicodeDecodeError, OSError):
            continue
        for i, line in enumerate(text.splitlines(), 1):
            code = line.split("#")[0] if not f.endswith((".py", ".rs")) else line
            for cmd in SDC_CMDS:
                for m in re.finditer(rf"\b{cmd}\b(.*)", code):
                    args = re.sub(r"\$\w+|\$\{[^}]*\}|\$::env\(\w+\)", " ", m.group(1))
                    # [get_ports ...] and the like hold no value; an [expr ...] may
                    prev = None
                    while prev != args:
                        prev, args = args, re.sub(r"\[(?!expr)[^\[\]]*\]", " ", args)
                    args = re.split(r"[;\]]", args)[0] if "[expr" not in args else args
                    if re.search(r"(?<![\w.$-])-?\d*\.?\d+(?:e-?\d+)?(?![\w.])", args):
                        hits.append(f"{f}:{i}: {line.strip()}")
    return hits


def readme_section(s):
    b, d, L = s["block"], s["derate"], s["liberty"]
    per = b["clock_period_ns"]
    rows = [("clock period", f"{per:g} ns", "every clock of the default constraints"),
            ("clock transition", f"{b['clock_transition_ns']:g} ns", ""),
            ("data input delay", f"{b['input_delay_fraction'] * per:g} ns ({b['input_delay_fraction']:g} of the period) after the clock {b['input_delay_edge']}",
             "inputs of a gate on the inverted clock: after the other edge"),
            ("output delay", f"{b['output_delay_ns']:g} ns at the clock {b['output_delay_edge']}", ""),
            ("input transition", f"{b['input_transition_ns']:g} ns", "every input"),
            ("output load", f"{b['output_load_pf'] * 1000:g} fF", "every output"),
            ("parts without a clock", f"virtual clock of the period, {b['unclocked_input_delay_ns']:g} ns in, {b['unclocked_output_delay_ns']:g} ns out", ""),
            ("derate", f"early {d['early']:g}, late {d['late']:g}", "set_timing_derate in every SDC"),
            ("routing layers", "-".join(b["routing_layers"]), "signals and clocks"),
            ("max_transition", f"{L['max_transition_ns']:g} ns (CLK pins and the outputs of {', '.join(L['clock_drivers'])}: {L['clock_max_transition_ns']:g} ns)", "Liberty default_max_transition; max_transition on every CLK pin and clock driver output"),
            ("max_capacitance", "per output: the load at which its worst transition reaches its max_transition; a clocked output no more than the load range its cell notes (min_capacitance its lower end)", "Liberty, each output; checked by the block STA"),
            ("clock tree", f"sized with the {b['cts_corner']} corner's Liberty", "make block's CTS"),
            ("max_fanout", "per output: max_capacitance over the median input capacitance, rounded down", "Liberty, each output; checked by the block STA")]
    out = ["| constraint | value | applies to |", "|---|---|---|"]
    out += [f"| {a} | {v} | {w} |" for a, v, w in rows]
    out += ["", "| corner | models | VDD | temperature | RC set-up | Liberty |", "|---|---|---|---|---|---|"]
    for c in s["corner"]:
        out.append(f"| {c['name']} | {c['model']} | {c['vdd']:g} V | {c['temp']:g} C | {c['rc']} "
                   f"({os.path.basename(s['rc'][c['rc']]['rules'])}) | {'branchsense_' + c['suffix'] + '.lib' if c['liberty'] else 'bench only'} |")
    return "\n".join(out) + "\n"


README_BEGIN = "<!-- spec:begin (flows/spec.py readme writes this table from tests/cases/spec.toml) -->"
README_END = "<!-- spec:end -->"


# the files the check compares, in the order spec_damage.py hands them on
CHECK_LISTS = ("sdc", "lib", "sta_log", "pnr_stats")
CHECK_FILES = {"config_mk": "platforms/branchsense/config.mk", "setrc": "platforms/branchsense/setRC.tcl",
               "template": "template/branchsense.toml", "template_rs": "src/template.rs",
               "targets": "tests/cases/targets.toml", "char": "tests/cases/char.toml", "readme": "README.md"}


def check_inputs(parser):
    """The check's inputs as options (spec.py check, spec_damage.py)."""
    for k in CHECK_LISTS:
        parser.add_argument("--" + k.replace("_", "-"), action="append", default=[])
    for k, f in CHECK_FILES.items():
        parser.add_argument("--" + k.replace("_", "-"), default=os.path.join(ROOT, f))


def table_of(block, kind, templates):
    """(index_1, index_2, rows) of the first KIND (cell_rise, rise_transition
    ...) table in a timing group's text, its indexes from its template where
    it gives none; None if it has none."""
    k = re.search(kind + r"\s*\(\s*(\w*)\s*\)\s*\{", block)
    if not k:
        return None
    kb = block_at(block, k.start())
    i1, i2 = templates.get(k.group(1), (None, None))
    f1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", kb)
    f2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", kb)
    rows = re.findall(r"\"([^\"]*)\"", re.search(r"values\s*\((.*?)\)\s*;", kb, re.S).group(1))
    return (nums(f1.group(1)) if f1 else i1, nums(f2.group(1)) if f2 else i2, [nums(x) for x in rows])


def main():
    ap = argparse.ArgumentParser(description="the specification for the flows")
    ap.add_argument("--spec", default=SPEC)
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("get")
    g.add_argument("key")
    w = sub.add_parser("sdc")
    w.add_argument("--clock")
    w.add_argument("--period")
    w.add_argument("--rise-inputs", default="")
    w.add_argument("--unclocked-inputs", default="")
    w.add_argument("--unclocked-outputs", default="")
    w.add_argument("--out")
    k = sub.add_parser("corner")
    k.add_argument("suffix")
    k.add_argument("field")
    r = sub.add_parser("readme")
    r.add_argument("--update", metavar="README", help="write the table between the markers of this file")
    c = sub.add_parser("check")
    check_inputs(c)
    c.add_argument("--sources", default=ROOT, help="the tree searched for SDC numbers typed outside the spec")
    a = ap.parse_args()
    try:
        s = load(a.spec)
    except (OSError, tomllib.TOMLDecodeError) as e:
        sys.exit(f"spec: {a.spec}: {e}")
    if a.cmd == "get":
        try:
            v = get(s, a.key)
        except (KeyError, TypeError):
            sys.exit(f"spec: no value {a.key} in {a.spec}")
        print(" ".join(map(str, v)) if isinstance(v, list) else v)
    elif a.cmd == "corner":
        c = [x for x in s["corner"] if x["suffix"] == a.suffix]
        if not c or a.field not in c[0]:
            sys.exit(f"spec: no corner with the Liberty suffix {a.suffix} (or no field {a.field}) in {a.spec}")
        print(c[0][a.field])
    elif a.cmd == "sdc":
        if a.period is not None and not re.fullmatch(r"[0-9]*\.?[0-9]+", a.period):
            sys.exit(f"spec: period {a.period} is not a number of ns")
        text = sdc(s, a.clock, a.period, a.rise_inputs, a.unclocked_inputs, a.unclocked_outputs)
        if a.out:
            open(a.out, "w").write(text)
        else:
            sys.stdout.write(text)
    elif a.cmd == "readme":
        if a.update:
            text = open(a.update).read()
            m = re.search(re.escape(README_BEGIN) + r"\n(.*?)" + re.escape(README_END), text, re.S)
            if not m:
                sys.exit(f"spec: no {README_BEGIN} ... {README_END} in {a.update}")
            open(a.update, "w").write(text[:m.start(1)] + readme_section(s) + text[m.end(1):])
        else:
            sys.stdout.write(readme_section(s))
    else:
        for f in a.sdc + a.lib + a.sta_log + a.pnr_stats + [a.config_mk, a.setrc, a.template, a.template_rs,
                                                             a.targets, a.char, a.readme]:
            if not os.path.isfile(f):
                print(f"spec: cannot run: input missing: {f}")
                sys.exit(2)

        def guarded(what, fn, *args):
            """fn(*args); an input it cannot read is no verdict (exit 2), named."""
            try:
                fn(*args)
            except Exception as e:  # noqa: BLE001 (a crash is no verdict either)
                print(f"spec: cannot run: {what}: {type(e).__name__}: {e}")
                sys.exit(2)
        rep = Report(s)
        guarded(f"{a.template}, {a.template_rs}, {a.targets} or {a.char}", check_template,
                rep, s, a.template, a.template_rs, a.targets, a.char)
        for f in a.sdc:
            guarded(f, check_sdc, rep, s, f)
        for f in a.lib:
            guarded(f, check_liberty, rep, s, f)
        guarded(f"{a.config_mk} or {a.setrc}", check_platform, rep, s, a.config_mk, a.setrc)
        guarded("the STA logs or pnr stats " + ", ".join(a.sta_log + a.pnr_stats), check_sta_pairs,
                rep, s, a.sta_log, a.pnr_stats)
        text = open(a.readme).read()
        m = re.search(re.escape(README_BEGIN) + r"\n(.*?)" + re.escape(README_END), text, re.S)
        rep.same("README constraint section", m.group(1) if m else None, readme_section(s), a.readme)
        for h in typed_sdc_numbers(a.sources):
            rep.n += 1
            rep.bad += 1
            print(f"spec: FAIL SDC number typed outside the spec: {h}")
        print(f"spec: {rep.n} items compared ({len(a.sdc)} SDC, {len(a.lib)} Liberty, {len(a.sta_log)} STA logs), "
              f"{rep.bad} off the specification")
        sys.exit(1 if rep.bad else 0)


if __name__ == "__main__":
    main()
