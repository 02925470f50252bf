"""OpenROAD antenna check of the routed block, on real pin data.

  openroad -python -no_init -no_splash -exit antenna.py   (arguments by environment)
    TECH_LEF, CELL_LEF, DEF: the kit tech LEF, our LEF, the routed DEF
    REPORT: check_antennas report file

Reads the tech LEF, our LEF and the routed DEF, runs check_antennas (the
kit tech LEF's ANTENNACUMAREARATIO / ANTENNADIFF... rules against the pins'
ANTENNAGATEAREA / ANTENNADIFFAREA), and counts the instance pins of signal
use (SIGNAL, CLOCK) and those whose LEF pin carries antenna data (a gate
area under ANTENNAMODEL OXIDE1, or a diffusion area). Without pin data
check_antennas finds no gate and reports 0 whatever the routing, so the
two counts must be equal, and the violations 0. Exit 1 otherwise.

The verbose report is then read back: every line must be one of its kinds
(Net:, Pin:, Layer:, a ratio with its number, a required ratio with its
number and kind; '#' lines are skipped: a planted copy's header), or
the check fails naming the line; the worst ratio
(ratio / required ratio over every pin and layer) is printed, and a pin
marked VIOLATED, or any ratio above its required ratio, fails the check
naming the pin(s).

  python3 antenna.py --report REPORT   (no OpenROAD: that reading alone on
      a report already written; exit 1 on a violation or an unread line)
"""
import os
import re
import sys

SIGNAL = ("SIGNAL", "CLOCK")


def largest_area(pairs):
    """(largest area, its layer) of a pin's [(area, layer)]; the first of
    equals; (0.0, None) if there are none."""
    return max(pairs, key=lambda p: p[0], default=(0.0, None))


def areas(mterm):
    gate = mterm.getDefaultAntennaModel().getGateArea() if mterm.hasDefaultAntennaModel() else []
    diff = mterm.getDiffArea()
    return largest_area(gate)[0], largest_area(diff)[0]


NUM = r"(\d+(?:\.\d+)?)"  # a ratio as the report writes it (nan, inf or a sign is not one)
RATIO = re.compile(rf"(Partial|Cumulative) area ratio:\s*{NUM}")
REQUIRED = re.compile(rf"Required ratio:\s*{NUM} \(([A-Za-z ]+)\)( \(VIOLATED\))?")


def read_report(lines):
    """[(pin, layer, ratio, required, violated)] of check_antennas -verbose
    report lines, one per required ratio (the ratio line before it); '#'
    lines skipped. A line that is none of the report's kinds, a number that
    is not one, or a
    required ratio with no ratio, pin or layer before it raises ValueError
    naming the line: a report not read whole gives no verdict."""
    out, pin, layer, got = [], "", "", None
    for n, line in enumerate(lines, 1):
        t = line.strip()
        try:
            if not t or t.startswith("#"):
                continue
            if t.startswith("Net:") and t[4:].strip():
                pin, layer, got = "", "", None
            elif t.startswith("Pin:") and t[4:].strip():
                pin, layer, got = t[4:].strip(), "", None
            elif t.startswith("Layer:") and t[6:].strip():
                layer, got = t[6:].strip(), None
            elif RATIO.fullmatch(t):
                got = float(RATIO.fullmatch(t).group(2))
            elif REQUIRED.fullmatch(t) and got is not None and pin and layer:
                m = REQUIRED.fullmatch(t)
                out.append((pin, layer, got, float(m.group(1)), bool(m.group(3))))
                got = None
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"line {n} not read: {t!r}") from None
    return out


def worst_ratio(lines):
    """The largest (ratio / required ratio) over every gate pin and layer of
    the verbose report's lines: how close the block comes to a violation."""
    best, where = 0.0, ""
    for pin, layer, got, req, _ in read_report(lines):
        if req > 0 and got / req > best:
            best, where = got / req, f"{pin} {layer} {got:.1f} / {req:g}"
    return best, where


def violated(lines):
    """The pins of the report marked VIOLATED or with a ratio above its
    (non-zero) required ratio, each once, in report order, with the first
    such layer: [(pin, "layer ratio / required")]."""
    out = {}
    for pin, layer, got, req, mark in read_report(lines):
        if (mark or (req > 0 and got > req)) and pin not in out:
            out[pin] = f"{layer} {got:.2f} / {req:g}"
    return list(out.items())


def judge_report(path):
    """(lines to print, bad, worst ratio, where) of the report's reading:
    the worst ratio, the pins past their limit; bad 1 on either, on a report
    not there or not read whole, or on no ratio at all."""
    try:
        lines = open(path).readlines()
        ratio, where = worst_ratio(lines)
        bad_pins = violated(lines)
    except (OSError, ValueError) as e:
        return [f"antenna: FAIL: the verbose report {path} not read: {e}"], 1, 0.0, ""
    out = [f"antenna: worst ratio {ratio:.2f} of its limit: {where}"]
    bad = 0
    if bad_pins:
        out.append(f"antenna: FAIL: {len(bad_pins)} pin(s) past their limit in {path}: "
                   + "; ".join(f"{p} {w}" for p, w in bad_pins[:10]))
        bad = 1
    if not where:
        out.append(f"antenna: FAIL: no gate pin with a ratio in the verbose report {path} (no worst ratio)")
        bad = 1
    return out, bad, ratio, where


def main():
    from openroad import Design, Tech

    env = {k: os.environ.get(k, "") for k in ("TECH_LEF", "CELL_LEF", "DEF", "REPORT")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"antenna.py: set {' '.join(missing)}")
        return 2

    for k in ("TECH_LEF", "CELL_LEF", "DEF"):
        if not os.path.isfile(env[k]):
            print(f"antenna: FAIL: {k}={env[k]}: no such file")
            return 1
    tech = Tech()
    design = None
    try:
        for k in ("TECH_LEF", "CELL_LEF", "DEF"):
            if k == "DEF":
                design = Design(tech)
                design.readDef(env[k])
            else:
                tech.readLef(env[k])
    except RuntimeError as e:
        print(f"antenna: FAIL: {k}={env[k]} not read: {e}")
        return 1
    block = design.getBlock()
    if block is None:
        print(f"antenna: FAIL: DEF={env['DEF']}: no block read")
        return 1

    masters = {i.getMaster().getName(): i.getMaster() for i in block.getInsts()}
    m_sig = m_data = 0
    m_without = []
    for name, m in sorted(masters.items()):
        for mt in m.getMTerms():
            if mt.getSigType() not in SIGNAL:
                continue
            m_sig += 1
            g, d = areas(mt)
            if g > 0 or d > 0:
                m_data += 1
            else:
                m_without.append(f"{name}/{mt.getName()}")

    i_sig = i_data = i_net = 0
    gate_total = diff_total = 0.0
    for inst in block.getInsts():
        for it in inst.getITerms():
            mt = it.getMTerm()
            if mt.getSigType() not in SIGNAL:
                continue
            i_sig += 1
            if it.getNet() is not None:
                i_net += 1
            g, d = areas(mt)
            gate_total += g
            diff_total += d
            if g > 0 or d > 0:
                i_data += 1

    if os.path.exists(env["REPORT"]):
        os.remove(env["REPORT"])  # the report read below is this run's, never an older one
    viol = int(design.evalTclString(f"check_antennas -verbose -report_file {env['REPORT']}"))

    print(f"antenna: masters in the block {len(masters)}: {m_sig} signal pins, {m_data} with antenna data")
    print(f"antenna: instance signal pins {i_sig} ({i_net} on nets), {i_data} with antenna data "
          f"(gate area {gate_total:.2f} um2, diffusion area {diff_total:.2f} um2)")
    print(f"antenna: check_antennas: {viol} net violation(s) (report {env['REPORT']})")
    lines, bad, ratio, where = judge_report(env["REPORT"])
    print("\n".join(lines))
    if m_without:
        print(f"antenna: FAIL: signal pins without antenna data: {' '.join(m_without[:10])}")
        bad = 1
    if i_data != i_sig:
        print(f"antenna: FAIL: {i_sig - i_data} instance signal pins without antenna data")
        bad = 1
    if viol != 0:
        print(f"antenna: FAIL: {viol} antenna violation(s)")
        bad = 1
    print(f"antenna: pins with antenna data {i_data} = signal pins {i_sig}; violations {viol}; worst {ratio:.2f} of limit at {where}"
          if not bad else "antenna: FAILED")
    return bad


def report_only(args):
    if len(args) != 1:
        print("usage: python3 antenna.py --report REPORT", file=sys.stderr)
        return 2
    lines, bad, ratio, where = judge_report(args[0])
    print("\n".join(lines))
    print(f"antenna: report {args[0]}: worst {ratio:.2f} of limit at {where}" if not bad else "antenna: FAILED")
    return bad


if __name__ == "__main__":
    sys.exit(report_only(sys.argv[2:]) if sys.argv[1:2] == ["--report"] else main())
