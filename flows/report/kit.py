#!/usr/bin/env python3
"""Area, transistors, delay, energy and leakage of the nearest sg13g2_stdcell
composition of NAND3..NAND9 and XOR3..XOR9, each followed by the pipeline
flip-flop sg13g2_dfrbp_1, measured post-extraction.  Standard library only.

  python3 flows/report/kit.py [--out build/report/kit.json] [--jobs N] [--record] [--work W] [FUNC...]
  python3 flows/report/kit.py --judge RUNDIR...

Steps (work files under W, default build/report/kit/):
 1. Yosys + ABC: tests/cases/kit/F.v (the static function, module F, inputs
    a1..an, output y) -> `read_verilog; synth -top F; abc -liberty <kit typ
    Liberty>; opt_clean; write_verilog -noattr` (TMPDIR=/tmp).  The fresh
    netlist must equal the recorded tests/cases/kit/F_kit.v (the Yosys banner
    line is ignored, so a netlist change shows up and a mere version bump does
    not; a version change is printed).  The recorded netlist is what is
    measured.  --record rewrites the recorded netlists.  ABC output was
    deterministic over repeated runs (Yosys 0.69).
 2. Area: sum of the kit LEF SIZE of every instance, dfrbp_1 included.
 3. Magic C-only extraction (coupling caps kept, cthresh 0) of every kit cell
    used, from the kit GDS, ports renumbered in the kit CDL order; transistors
    = devices in the extracted netlists (checked against the kit CDL count).
 4-6. ngspice benches per corner (tt: mos_tt 1.2 V 25 C; slow: mos_ss 1.08 V
    125 C), `.option reltol=1e-4`, kit .spiceinit + `set num_threads=1`:
    see BENCH below for what each measures.
 7. JSON keyed by function, values rounded to 3 significant digits.
Each bench is simulated into its run folder W/runs/FUNC_CORNER_KIND/
(bench.sp, ngspice.log, run.json: function, corner, kind, VDD, tstop and
the stimulus; wave.txt or leak.txt: ngspice wrdata) and then judged from
that folder alone (judge()).  `--judge` judges saved run folders (or copies)
again without simulating: one line per folder (PASS, FAIL with the reason,
or ERROR naming a missing or garbled file), then the count; exit 1 if any
is not PASS.  Judged limits: every transient reaches its tstop (within
TSTOP_TOL relative); the leakage sweep ends at RESET_B = VDD (within 1 uV)
with Q within Q_BAND x VDD of VSS and Q_N within Q_BAND x VDD of VDD; in
the energy bench y, sampled at y_sample_time(k) each cycle k, is within
Y_BAND x VDD of the function's rail; the clk->Q and logic benches' Q and y
reach the right side of VDD/2.
"""
import argparse
import concurrent.futures
import json
import os
import random
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "flows", "tadl"))
from waves import load_json, load_waves  # noqa: E402
CASES = os.path.join(ROOT, "tests", "cases", "kit")
WORK = os.path.join(ROOT, "build", "report", "kit")
FUNCS = [f"NAND{n}" for n in (3, 5, 7, 9)] + [f"XOR{n}" for n in (3, 5, 7, 9)]
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402  (tests/cases/spec.toml)
# the record's corners: tt and slow (tests/cases/spec.toml gives their models, VDD, temperature)
CORNERS = {k: v for k, v in spec.corners().items() if k in ("tt", "slow")}
FF = "sg13g2_dfrbp_1"
SEED = 1
T_CLK = 4e-9          # energy / clk->Q bench clock period
EDGE = 50e-12         # every ideal source edge (0-100 %)
N_CYC = 32            # random cycles measured in the energy bench
SPICE_OPTS = ".option reltol=1e-4"
Y_BAND = 0.1          # energy bench: y within Y_BAND x VDD of its rail every cycle
Q_BAND = 0.01         # leakage bench: Q, Q_N within Q_BAND x VDD of their rails
SWEEP_TOL = 1e-6      # leakage bench: the sweep's last RESET_B within this of VDD, V
TSTOP_TOL = 1e-6      # a transient's last sample at tstop x (1 - TSTOP_TOL) or later
RUNFILE = "run.json"


class RunInput(RuntimeError):
    """A run folder that cannot be judged (a file missing or garbled)."""

BENCH = {
    "clk_q": "dfrbp_1 (RESET_B tied high) with D from an ideal source; CLK period 4 ns, 50 % duty, "
             "50 ps edges; D = 0,1,0,1,0 over 5 cycles (changes 1 ns before each CLK rise); Q loads "
             "input a1 of the composition (other inputs sensitizing: NAND 1, XOR 0), whose output loads "
             "the D pin of a second dfrbp_1; clk_q_ps = worst of CLK rise 50 % to Q 50 % over the 2 "
             "rising and 2 falling Q edges",
    "logic": "inputs from ideal sources with 50 ps edges (no input buffer); output y loads the D pin of "
             "a dfrbp_1 (CLK held low, RESET_B high); single-input toggles: for each input ai, the others "
             "held sensitizing (NAND: all 1; XOR: all 0, and again all 1), ai toggled to the other "
             "level and back (rise and fall), 1.5 ns apart, 4 ns per input and background; "
             "delay = ai 50 % to the last y 50 % crossing; logic_ps = worst over all toggles",
    "stage": "stage_ps = clk_q_ps + logic_ps (clock edge through the flop to the next stage's logic output)",
    "energy": "logic + dfrbp_1 (D = y, RESET_B high, Q/Q_N unloaded) on one supply; CLK 4 ns period, 50 % "
              "duty, 50 ps edges; every input random each cycle (Python random, string seed "
              "'1:FUNC'), changing 0.25 ns after each CLK rise with 50 ps edges from ideal sources; "
              "energy_fj = supply energy over 32 cycles / 32 (the DC start cycle excluded); y and Q "
              "checked against the function every cycle",
    "leakage": "DC, logic + dfrbp_1 on one supply, all inputs 0, CLK low, flop holding its reset state "
               "Q = 0 with RESET_B high (a DC sweep of RESET_B from 0 to VDD, each point from the one "
               "before; a bare operating point can leave the slave latch metastable), Q and Q_N checked "
               "within 1 % of the rails; leakage_nw = supply current x VDD at RESET_B = VDD (input "
               "gate-leakage currents come from the ideal sources, not counted)",
    "extraction": "Magic 8.3 C-only extraction of the kit GDS cells (coupling caps kept, cthresh 0), "
                  "ports in kit CDL order",
    "simulator": "ngspice, .option reltol=1e-4, kit .spiceinit + set num_threads=1; tt = mos_tt 1.2 V "
                 "25 C, slow = mos_ss 1.08 V 125 C",
}


def kit(*p):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("kit.py: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", *p)
    if not os.path.exists(path):
        raise SystemExit(f"kit.py: kit file missing: {path}")
    return path


def sig3(x):
    return float(f"{x:.3g}")


def nin(func):
    return int(re.sub(r"\D", "", func))


def fvalue(func, bits):
    """y for a tuple of input bits (a1 first)."""
    if func.startswith("NAND"):
        return 0 if all(bits) else 1
    return sum(bits) % 2


# ---------------------------------------------------------------- synthesis
def strip_banner(text):
    return re.sub(r"^/\* Generated by Yosys.*?\*/\n", "", text, count=1)


def synth(func):
    rtl = os.path.join(CASES, f"{func}.v")
    if not os.path.exists(rtl):
        raise RuntimeError(f"RTL {rtl} missing")
    d = os.path.join(WORK, "synth", func)  # one run folder per parallel Yosys run
    os.makedirs(d, exist_ok=True)
    out = os.path.join(d, f"{func}_kit.v")
    lib = kit("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    script = f"read_verilog {rtl}; synth -top {func}; abc -liberty {lib}; opt_clean; write_verilog -noattr {out}"
    r = subprocess.run(["yosys", "-q", "-p", script], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0:
        raise RuntimeError(f"yosys failed on {func}: {(r.stdout + r.stderr).strip()[-400:]}")
    return open(out).read()


def parse_netlist(text, func):
    """Instances [(inst, cell, {pin: net})] of the one module of a write_verilog -noattr netlist."""
    if re.search(r"^\s*assign\b", text, re.M):
        raise RuntimeError(f"{func}: netlist has an assign statement (not handled)")
    insts = []
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3)))
        insts.append((m.group(2), m.group(1), {p: n.strip() for p, n in pins.items()}))
    if not insts:
        raise RuntimeError(f"{func}: no kit cell instance in the netlist")
    return insts


# ---------------------------------------------------------------- kit views
def lef_sizes():
    sizes, cur = {}, None
    for line in open(kit("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")):
        t = line.split()
        if len(t) >= 2 and t[0] == "MACRO":
            cur = t[1]
        elif cur and len(t) >= 4 and t[0] == "SIZE" and t[2] == "BY":
            sizes[cur] = (float(t[1]), float(t[3]))
    return sizes


def cdl_cells():
    """cell -> (ports, device count) from the kit CDL."""
    cells, cur = {}, None
    text = open(kit("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")).read().replace("\n+", " ")
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            cur = t[1]
            cells[cur] = [t[2:], 0]
        elif t[0].upper() == ".ENDS":
            cur = None
        elif cur and t[0][0] in "Mm":
            m = dict(x.split("=", 1) for x in t if "=" in x)
            cells[cur][1] += int(float(m.get("m", 1))) * int(float(m.get("ng", 1)))
    return cells


def extract(cells, cdl):
    """Magic C-only extraction of the kit GDS cells, ports in CDL order."""
    d = os.path.join(WORK, "extract")
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    tcl = [f"gds read {kit('libs.ref', 'sg13g2_stdcell', 'gds', 'sg13g2_stdcell.gds')}"]
    for c in cells:
        tcl += [f"load {c}", "select top cell", "port makeall"]
        tcl += [f"port {p} index {i}" for i, p in enumerate(cdl[c][0], 1)]
        tcl += [f"extract path {d}", "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                "ext2spice subcircuit top on", "ext2spice format ngspice", f"ext2spice -o {d}/{c}.spice"]
    tcl.append("quit -noprompt")
    with open(os.path.join(d, "extract.tcl"), "w") as f:
        f.write("\n".join(tcl) + "\n")
    with open(os.path.join(d, "extract.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", kit("libs.tech", "magic", "ihp-sg13g2.magicrc"),
                        "extract.tcl"], cwd=d, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    devices = {}
    for c in cells:
        p = os.path.join(d, f"{c}.spice")
        if not os.path.exists(p):
            raise RuntimeError(f"Magic did not extract {c} (see {d}/extract.log)")
        text = open(p).read().replace("\n+", " ")
        ports = None
        n = 0
        for line in text.splitlines():
            t = line.split()
            if t and t[0].lower() == ".subckt":
                ports = t[2:]
            elif t and t[0][0] in "Xx" and any(x.startswith("sg13_lv_") for x in t):
                n += 1
        if ports != cdl[c][0]:
            raise RuntimeError(f"{c}: extracted ports {ports}, kit CDL {cdl[c][0]}")
        devices[c] = n
    return d, devices


# ---------------------------------------------------------------- decks
def comp_subckt(func, insts, cdl):
    n = nin(func)
    ins = [f"a{i}" for i in range(1, n + 1)]

    def net(x):
        return x if x in ins or x == "y" else "n" + re.sub(r"\W", "_", x)

    L = [f".subckt {func} {' '.join(ins)} y VDD VSS"]
    for inst, cell, pins in insts:
        nets = []
        for p in cdl[cell][0]:
            if p in ("VDD", "VSS"):
                nets.append(p)
            elif p in pins:
                nets.append(net(pins[p]))
            else:
                raise RuntimeError(f"{func}: {inst} ({cell}) pin {p} unconnected")
        L.append(f"XU{re.sub(r'[^A-Za-z0-9]', '', inst)} {' '.join(nets)} {cell}")
    L.append(".ends")
    return "\n".join(L) + "\n"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def level_pwl(levels, times, vdd):
    """Ideal source: levels[k] (0/1) from times[k] (first from 0), 50 ps edges centred on times[k]."""
    pts = [(0.0, vdd * levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [(times[k] - EDGE / 2, vdd * levels[k - 1]), (times[k] + EDGE / 2, vdd * levels[k])]
    return pwl(pts)


def head(title, corner, includes):
    lib, vdd, temp = CORNERS[corner]
    L = [f"* {title}", f".lib cornerMOSlv.lib {lib}"]
    L += [f".include {f}" for f in includes]
    L += [f".temp {temp:g}", SPICE_OPTS, f"VVDD vdd 0 {vdd}", f"VVDDX vddx 0 {vdd}", "VVSS vss 0 0"]
    return L, vdd


def clk_pulse(vdd, first_rise, period):
    return f"VCLK clk 0 PULSE(0 {vdd} {first_rise - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})"


def tran(tstep, tstop, probes):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"tran {tstep:.6g} {tstop:.6g}", "wrdata wave.txt " + " ".join(probes), ".endc", ".end", ""]


def sens_bg(func):
    return [1] if func.startswith("NAND") else [0, 1]


def deck_clkq(func, corner, inc):
    n = nin(func)
    L, vdd = head(f"{func} clk->Q bench {corner} (flows/report/kit.py)", corner, inc)
    dseq = [0, 1, 0, 1, 0]
    tstop = len(dseq) * T_CLK + T_CLK / 2
    # CLK rises at k*T + T/2; D for cycle k changes at k*T - 1 ns (k >= 1)
    L.append(clk_pulse(vdd, T_CLK / 2, T_CLK))
    L.append("VD d 0 " + level_pwl(dseq, [k * T_CLK - 1e-9 + T_CLK / 2 for k in range(len(dseq))], vdd))
    bg = sens_bg(func)[0]
    L += [f"VA{i} a{i} 0 {vdd * bg}" for i in range(2, n + 1)]
    L += [f"XFF q qn clk d vdd vdd vss {FF}",
          f"XC q {' '.join(f'a{i}' for i in range(2, n + 1))} y vddx vss {func}",
          f"XLD ql qln vss y vddx vddx vss {FF}"]
    L += tran(T_CLK, tstop, ["v(clk)", "v(q)"])
    return "\n".join(L), dict(dseq=dseq, vdd=vdd, tstop=tstop)


def logic_tests(func):
    n = nin(func)
    tests = []
    for i in range(n):
        for bg in sens_bg(func):
            tests.append((i, bg))
    return tests


SLOT = 4e-9  # per (input, background): set at 0, ai toggles at +1 ns and back at +2.5 ns


def deck_logic(func, corner, inc):
    n = nin(func)
    L, vdd = head(f"{func} logic bench {corner} (flows/report/kit.py)", corner, inc)
    tests = logic_tests(func)
    # per input a list of (time, level) events
    lev = [[] for _ in range(n)]
    for s, (i, bg) in enumerate(tests):
        t0 = s * SLOT
        for j in range(n):
            lev[j].append((t0, bg))
        lev[i][-1] = (t0, 1 - bg)
        lev[i].append((t0 + 1e-9, bg))
        lev[i].append((t0 + 2.5e-9, 1 - bg))
    for j in range(n):
        levels = [lv for _, lv in lev[j]]
        times = [t for t, _ in lev[j]]
        L.append(f"VA{j + 1} a{j + 1} 0 " + level_pwl(levels, times, vdd))
    L += [f"XC {' '.join(f'a{i}' for i in range(1, n + 1))} y vdd vss {func}",
          f"XLD ql qln vss y vddx vddx vss {FF}"]
    tstop = len(tests) * SLOT
    L += tran(1e-9, tstop, [f"v(a{i})" for i in range(1, n + 1)] + ["v(y)"])
    return "\n".join(L), dict(tests=tests, vdd=vdd, tstop=tstop)


def energy_vectors(func):
    n = nin(func)
    rng = random.Random(f"{SEED}:{func}")
    return [tuple(rng.randrange(2) for _ in range(n)) for _ in range(N_CYC + 1)]


def deck_energy(func, corner, inc):
    n = nin(func)
    L, vdd = head(f"{func} energy bench {corner} (flows/report/kit.py)", corner, inc)
    vecs = energy_vectors(func)
    # CLK rises at k*T (k >= 1); vector k applied at k*T + 0.25 ns (vector 0 from the DC start)
    L.append(clk_pulse(vdd, T_CLK, T_CLK))
    times = [k * T_CLK + 0.25e-9 for k in range(len(vecs))]
    for j in range(n):
        L.append(f"VA{j + 1} a{j + 1} 0 " + level_pwl([v[j] for v in vecs], times, vdd))
    L += [f"XC {' '.join(f'a{i}' for i in range(1, n + 1))} y vdd vss {func}",
          f"XFF q qn clk y vdd vdd vss {FF}"]
    tstop = (N_CYC + 1) * T_CLK + T_CLK / 2
    L += tran(T_CLK, tstop, ["v(y)", "v(q)", "i(vvdd)"])
    return "\n".join(L), dict(vecs=vecs, vdd=vdd, tstop=tstop)


def deck_leak(func, corner, inc):
    n = nin(func)
    L, vdd = head(f"{func} leakage bench {corner} (flows/report/kit.py)", corner, inc)
    # A bare operating point left the flop's slave latch metastable (tens of uA
    # on NAND3 tt), .nodeset did not hold it, and a transient settle is too
    # noisy for nA.  So a DC sweep of RESET_B from 0 (flop reset, Q = 0) up to
    # VDD, each point starting from the one before: the last point is the
    # flop holding Q = 0 with RESET_B high.
    L += [f"VA{j} a{j} 0 0" for j in range(1, n + 1)] + ["VCLK clk 0 0", "VRST rst 0 0"]
    L += [f"XC {' '.join(f'a{i}' for i in range(1, n + 1))} y vdd vss {func}",
          f"XFF q qn clk y rst vdd vss {FF}",
          ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"dc VRST 0 {vdd:g} {vdd / 20:g}", "wrdata leak.txt i(vvdd) v(q) v(qn)", ".endc", ".end", ""]
    return "\n".join(L), dict(vdd=vdd)


# ---------------------------------------------------------------- reductions
def clk_q(rise, fall):
    """(slowest rise, slowest fall, the slower of the two), ps, of the
    flop's CLK->Q delays (s) of each Q edge."""
    r, f = max(rise) * 1e12, max(fall) * 1e12
    return r, f, max(r, f)


def slowest_arc(toggles):
    """(largest delay, its arc) over [(delay, arc)]; the first of equals;
    (-1.0, "") if none is above -1.0."""
    worst = (-1.0, "")
    for dly, arc in toggles:
        if dly > worst[0]:
            worst = (dly, arc)
    return worst


# ---------------------------------------------------------------- jobs
def run_spice(d, text):
    if os.path.isdir(d):
        shutil.rmtree(d)
    os.makedirs(d)
    shutil.copy(kit("libs.tech", "ngspice", ".spiceinit"), d)
    with open(os.path.join(d, ".spiceinit"), "a") as f:
        f.write("\nset num_threads=1\n")
    with open(os.path.join(d, "bench.sp"), "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(os.path.join(d, "ngspice.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, env=env, stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    logtxt = open(os.path.join(d, "ngspice.log")).read()
    bad = [l for l in logtxt.splitlines() if re.search(r"(?i)\berror\b|singular|timestep too small|could not find", l)]
    if r.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {d}: {(bad or ['rc %d' % r.returncode])[0].strip()[-200:]}")
    return logtxt


def y_sample_time(k):
    """When the energy bench judges y of cycle k: 0.1 ns before the CLK rise that ends it."""
    return (k + 1) * T_CLK - 0.1e-9


def simulate(func, corner, kind, inc):
    """Run one bench into WORK/runs/FUNC_CORNER_KIND/; run.json saves what the judge needs."""
    d = os.path.join(WORK, "runs", f"{func}_{corner}_{kind}")
    text, info = {"clkq": deck_clkq, "logic": deck_logic, "energy": deck_energy, "leak": deck_leak}[kind](
        func, corner, inc)
    run_spice(d, text)
    with open(os.path.join(d, RUNFILE), "w") as fh:
        json.dump(dict(info, func=func, corner=corner, kind=kind), fh)
        fh.write("\n")
    return d


def load_run(d):
    """The saved bench of run folder d (RUNFILE), checked."""
    path = os.path.join(d, RUNFILE)
    info = load_json(path, RunInput)
    need = {"clkq": ("dseq", "tstop"), "logic": ("tests", "tstop"), "energy": ("vecs", "tstop"), "leak": ()}
    if not (isinstance(info, dict) and info.get("func") in FUNCS and info.get("corner") in CORNERS
            and info.get("kind") in need and isinstance(info.get("vdd"), (int, float))
            and all(k in info for k in need[info["kind"]])):
        raise RunInput(f"{path}: not a kit.py run (func, corner, kind, vdd and its bench's stimulus)")
    for k in ("tests", "vecs"):
        if k in info:
            info[k] = [tuple(x) for x in info[k]]
    return info


def waves_of(d, name):
    return load_waves(os.path.join(d, name), RunInput)


def judge(d):
    """(func, corner, kind, results) of run folder d from its saved files alone; RuntimeError if it fails."""
    info = load_run(d)
    func, corner, kind, vdd = info["func"], info["corner"], info["kind"], info["vdd"]
    half = vdd / 2
    res = {}
    if kind == "leak":
        L = waves_of(d, "leak.txt")
        if not all(k in L for k in ("i(vvdd)", "v(q)", "v(qn)")):
            raise RunInput(f"{os.path.join(d, 'leak.txt')}: not the vectors i(vvdd) v(q) v(qn)")
        sweep, ivdd, vq, vqn = L["v(q)"].t[-1], L["i(vvdd)"].y[-1], L["v(q)"].y[-1], L["v(qn)"].y[-1]
        bad = []
        if abs(sweep - vdd) > SWEEP_TOL:
            bad.append(f"RESET_B = {sweep!r} V, not VDD = {vdd:g} V (within 1 uV)")
        if abs(vq) > Q_BAND * vdd:
            bad.append(f"Q = {vq!r} V, not within 1 % of VDD of 0 V")
        if abs(vqn - vdd) > Q_BAND * vdd:
            bad.append(f"Q_N = {vqn!r} V, not within 1 % of VDD of {vdd:g} V")
        if bad:
            raise RuntimeError(f"{d}: at the end of the sweep " + "; ".join(bad))
        m = [None, ivdd]
        res["leakage_nw"] = -m[1] * vdd * 1e9
        return func, corner, kind, res
    W = waves_of(d, "wave.txt")
    first = next(iter(W.values()))
    if first.t[-1] < info["tstop"] * (1 - TSTOP_TOL):
        raise RuntimeError(f"{d}: transient stopped at {first.t[-1]!r} s, before tstop {info['tstop']!r} s")
    if kind == "clkq":
        clk, q = W["v(clk)"], W["v(q)"]
        rise, fall = [], []
        for k in range(1, len(info["dseq"])):
            tc = k * T_CLK + T_CLK / 2
            want = info["dseq"][k]
            if want == info["dseq"][k - 1]:
                continue
            xs = [x for x in q.crossings(tc - EDGE, tc + 2e-9, half) if x[1] == (1 if want else -1)]
            if not xs or (q.at(tc + 2e-9) > half) != bool(want):
                raise RuntimeError(f"{d}: Q did not go to {want} after CLK rise {k}")
            (rise if want else fall).append(xs[-1][0] - tc)
        res["clk_q_rise_ps"], res["clk_q_fall_ps"], res["clk_q_ps"] = clk_q(rise, fall)
    elif kind == "logic":
        y = W["v(y)"]
        n = nin(func)
        toggles = []
        for s, (i, bg) in enumerate(info["tests"]):
            a = W[f"v(a{i + 1})"]
            for dt, lv in ((1e-9, bg), (2.5e-9, 1 - bg)):
                tin = s * SLOT + dt
                bits = [bg] * n
                bits[i] = lv
                want = fvalue(func, bits)
                tend = tin + 1.4e-9
                xs = [x for x in y.crossings(tin - EDGE, tend, half) if x[1] == (1 if want else -1)]
                if not xs or (y.at(tend) > half) != bool(want):
                    raise RuntimeError(f"{d}: y did not go to {want} after a{i + 1} -> {lv} (others {bg})")
                ta = [x for x in a.crossings(tin - EDGE, tin + EDGE, half)]
                dly = xs[-1][0] - ta[0][0]
                arc = f"a{i + 1} {'rise' if lv else 'fall'} (others {bg}) -> y {'rise' if want else 'fall'}"
                toggles.append((dly, arc))
        worst = slowest_arc(toggles)
        res["logic_ps"] = worst[0] * 1e12
        res["logic_worst_arc"] = worst[1]
    else:  # energy
        yv, q, iv = W["v(y)"], W["v(q)"], W["i(vvdd)"]
        vecs = info["vecs"]
        for k, v in enumerate(vecs):
            ts = y_sample_time(k)
            if (yv.at(ts) > half) != bool(fvalue(func, v)) or abs(yv.at(ts) - vdd * fvalue(func, v)) > Y_BAND * vdd:
                raise RuntimeError(f"{d}: y wrong in cycle {k} (vector {v}): {yv.at(ts):.6f} V at {ts * 1e9:.4f} ns, "
                                   f"not within 10 % of VDD of {vdd * fvalue(func, v):g} V")
            if k + 1 <= N_CYC:
                tq = (k + 1) * T_CLK + 1.5e-9
                if (q.at(tq) > half) != bool(fvalue(func, v)):
                    raise RuntimeError(f"{d}: Q wrong after cycle {k}")
        a, b = T_CLK - EDGE, (N_CYC + 1) * T_CLK - EDGE
        t, i = iv.t, iv.y
        qsum = 0.0
        for j in range(len(t) - 1):
            lo, hi = max(t[j], a), min(t[j + 1], b)
            if hi > lo:
                qsum += (hi - lo) * (iv.at(lo) + iv.at(hi)) / 2
        res["energy_fj"] = -qsum * vdd / N_CYC * 1e15
    return func, corner, kind, res


def job(func, corner, kind, inc):
    t0 = time.time()
    return judge(simulate(func, corner, kind, inc)) + (time.time() - t0,)


def judge_dirs(dirs):
    """--judge: one line per run folder, then the count; exit status."""
    nbad = 0
    for d in dirs:
        try:
            judge(d)
            print(f"PASS  {d}")
        except RunInput as e:
            print(f"ERROR {e}")
            nbad += 1
        except RuntimeError as e:  # its message names the folder
            print(f"FAIL  {e}")
            nbad += 1
        except (ValueError, KeyError, IndexError, TypeError) as e:
            print(f"FAIL  {d}: {type(e).__name__}: {e}")
            nbad += 1
    print(f"kit.py: judged {len(dirs)} run folder(s): {len(dirs) - nbad} passed, {nbad} failed")
    return 1 if nbad else 0


# ---------------------------------------------------------------- main
def tool_version(cmd):
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        for line in (r.stdout + r.stderr).splitlines():
            if re.search(r"(?i)yosys \d|ngspice-\d|^\d+\.\d+", line.strip(" *")):
                return line.strip(" *")
    except OSError:
        pass
    return "?"


def main():
    global WORK
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "report", "kit.json"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--record", action="store_true", help="rewrite tests/cases/kit/F_kit.v from a fresh synthesis")
    ap.add_argument("--work", default=WORK, help="work folder (default build/report/kit)")
    ap.add_argument("--judge", nargs="+", metavar="RUNDIR", help="judge saved run folders only")
    ap.add_argument("funcs", nargs="*", default=FUNCS)
    a = ap.parse_args()
    if a.judge:
        if a.funcs != FUNCS:
            raise SystemExit("kit.py: --judge takes run folders only")
        for d in a.judge:
            if not os.path.isdir(d):
                raise SystemExit(f"kit.py: {d}: no such run folder")
        sys.exit(judge_dirs(a.judge))
    WORK = os.path.abspath(a.work)
    for f in a.funcs:
        if f not in FUNCS:
            raise SystemExit(f"kit.py: unknown function {f} (known: {' '.join(FUNCS)})")
    t_all = time.time()
    os.makedirs(WORK, exist_ok=True)

    # 1. synthesis, compared with the recorded netlists
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        fresh = dict(zip(a.funcs, ex.map(synth, a.funcs)))
    diffs, notes = [], set()
    nets = {}
    for f in a.funcs:
        rec = os.path.join(CASES, f"{f}_kit.v")
        if a.record:
            with open(rec, "w") as fh:
                fh.write(fresh[f])
        if not os.path.exists(rec):
            raise SystemExit(f"kit.py: recorded netlist {rec} missing (run with --record)")
        old = open(rec).read()
        if strip_banner(old) != strip_banner(fresh[f]):
            diffs.append(f)
        elif old.split("\n", 1)[0] != fresh[f].split("\n", 1)[0]:
            notes.add(f"yosys banner differs from the recorded one: {fresh[f].split(chr(10), 1)[0]}")
        nets[f] = parse_netlist(old, f)
    for n_ in sorted(notes):
        print("note:", n_)
    if diffs:
        for f in diffs:
            print(f"kit.py: fresh synthesis of {f} differs from {os.path.relpath(os.path.join(CASES, f + '_kit.v'), ROOT)} "
                  f"(new one in {os.path.relpath(os.path.join(WORK, 'synth', f + '_kit.v'), ROOT)}); "
                  "check it and rerun with --record", file=sys.stderr)
        sys.exit(1)
    t_syn = time.time() - t_all

    # 2-3. area, extraction, transistors
    sizes, cdl = lef_sizes(), cdl_cells()
    used = sorted({c for f in a.funcs for _, c, _ in nets[f]} | {FF})
    for c in used:
        if c not in sizes or c not in cdl:
            raise SystemExit(f"kit.py: {c} missing from the kit LEF or CDL")
    t0 = time.time()
    exdir, devices = extract(used, cdl)
    t_ext = time.time() - t0
    for c in used:
        if devices[c] != cdl[c][1]:
            print(f"note: {c}: {devices[c]} extracted devices, {cdl[c][1]} in the kit CDL")

    report = {"bench": dict(BENCH, tools=f"{tool_version(['yosys', '-V'])}; {tool_version(['ngspice', '-v'])}",
                            liberty="sg13g2_stdcell_typ_1p20V_25C.lib (ABC mapping)",
                            seed=SEED)}
    incs = {}
    for f in a.funcs:
        cells = [c for _, c, _ in nets[f]] + [FF]
        area = sum(sizes[c][0] * sizes[c][1] for c in cells)
        sub = os.path.join(WORK, "netlist", f"{f}.sp")
        os.makedirs(os.path.dirname(sub), exist_ok=True)
        with open(sub, "w") as fh:
            fh.write(comp_subckt(f, nets[f], cdl))
        incs[f] = [os.path.join(exdir, f"{c}.spice") for c in sorted(set(cells))] + [sub]
        n = nin(f)
        vec = ("for each ai: others 1; ai 0->1->0" if f.startswith("NAND")
               else "for each ai: others 0, ai 1->0->1; others 1, ai 0->1->0")
        report[f] = {"function": ("y = !(" + " & ".join(f"a{i}" for i in range(1, n + 1)) + ")")
                     if f.startswith("NAND") else "y = " + " ^ ".join(f"a{i}" for i in range(1, n + 1)),
                     "cells": cells, "area_um2": sig3(area),
                     "transistors": sum(devices[c] for c in cells),
                     "logic_vectors": vec}

    # 4-6. simulations
    kinds = ["energy", "logic", "clkq", "leak"]
    jobs = [(f, c, k) for f in a.funcs for c in CORNERS for k in kinds]
    jobs.sort(key=lambda j: (kinds.index(j[2]), -nin(j[0]), j[1] != "slow"))
    t0 = time.time()
    results, errors, cpu = {}, [], 0.0
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as ex:
        futs = [ex.submit(job, f, c, k, incs[f]) for f, c, k in jobs]
        for fu in concurrent.futures.as_completed(futs):
            try:
                f, c, k, res, dt = fu.result()
                results.setdefault((f, c), {}).update(res)
                cpu += dt
            except Exception as e:  # report every failure, not only the first
                errors.append(str(e))
    t_sim = time.time() - t0
    if errors:
        for e in sorted(errors):
            print("kit.py:", e, file=sys.stderr)
        sys.exit(1)
    for f in a.funcs:
        for c in CORNERS:
            r = results[(f, c)]
            r["stage_ps"] = r["clk_q_ps"] + r["logic_ps"]
            order = ["clk_q_ps", "clk_q_rise_ps", "clk_q_fall_ps", "logic_ps", "logic_worst_arc", "stage_ps",
                     "energy_fj", "leakage_nw"]
            report[f][c] = {k: (sig3(r[k]) if isinstance(r[k], float) else r[k]) for k in order}
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        json.dump(report, fh, indent=1)
        fh.write("\n")

    hdr = f"{'func':6} {'cells':>5} {'area':>6} {'tr':>4} | " + " | ".join(
        f"{c + ' clkq':>9} {'logic':>6} {'stage':>6} {'E fJ':>6} {'leak nW':>7}" for c in CORNERS)
    print(hdr)
    print("-" * len(hdr))
    for f in a.funcs:
        R = report[f]
        print(f"{f:6} {len(R['cells']):5d} {R['area_um2']:6g} {R['transistors']:4d} | " + " | ".join(
            f"{R[c]['clk_q_ps']:9g} {R[c]['logic_ps']:6g} {R[c]['stage_ps']:6g} {R[c]['energy_fj']:6g} "
            f"{R[c]['leakage_nw']:7g}" for c in CORNERS))
    print("(area um2 incl. dfrbp_1; tr = transistors incl. dfrbp_1; delays ps)")
    print(f"kit.py: wrote {os.path.relpath(os.path.abspath(a.out), ROOT)}; synthesis {t_syn:.1f} s, extraction "
          f"{t_ext:.1f} s, {len(jobs)} ngspice runs {t_sim:.1f} s ({cpu:.0f} s summed, {a.jobs} jobs), "
          f"total {time.time() - t_all:.1f} s")


if __name__ == "__main__":
    main()
