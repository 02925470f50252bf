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
"""
import os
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


def worst_ratio(lines):
    """The largest (ratio / required ratio) over every gate pin and layer of
    the verbose report's lines: how close the block comes to a violation."""
    best, where, pin, layer, prev = 0.0, "", "", "", ""
    for line in lines:
        t = line.strip()
        if t.startswith("Pin:"):
            pin = t[4:].strip()
        elif t.startswith("Layer:"):
            layer = t[6:].strip()
        elif t.startswith("Required ratio:") and ":" in prev:
            try:
                req, got = float(t.split()[2]), float(prev.split(":")[1].split()[0])
            except (IndexError, ValueError):
                continue
            if req > 0 and got / req > best:
                best, where = got / req, f"{pin} {layer} {got:.1f} / {req:g}"
        prev = t
    return best, where


def main():
    from openroad import Design, Tech

    env = {k: os.environ.get(k, "") for k in ("TECH_LEF", "CELL_LEF", "DEF", "REPORT")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"antenna.py: set {' '.join(missing)}")
        return 2

    tech = Tech()
    tech.readLef(env["TECH_LEF"])
    tech.readLef(env["CELL_LEF"])
    design = Design(tech)
    design.readDef(env["DEF"])
    block = design.getBlock()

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

    viol = int(design.evalTclString(f"check_antennas -verbose -report_file {env['REPORT']}"))

    ratio, where = worst_ratio(open(env["REPORT"]))
    print(f"antenna: masters in the block {len(masters)}: {m_sig} signal pins, {m_data} with antenna data")
    print(f"antenna: instance signal pins {i_sig} ({i_net} on nets), {i_data} with antenna data "
          f"(gate area {gate_total:.2f} um2, diffusion area {diff_total:.2f} um2)")
    print(f"antenna: check_antennas: {viol} net violation(s) (report {env['REPORT']})")
    print(f"antenna: worst ratio {ratio:.2f} of its limit: {where}")
    bad = 0
    if m_without:
        print(f"antenna: FAIL: signal pins without antenna data: {' '.join(m_without[:10])}")
        bad = 1
    if i_data != i_sig:
        print(f"antenna: FAIL: {i_sig - i_data} instance signal pins without antenna data")
        bad = 1
    if viol != 0:
        print(f"antenna: FAIL: {viol} antenna violation(s)")
        bad = 1
    if not where:
        print(f"antenna: FAIL: no gate pin with a ratio in the verbose report {env['REPORT']} (no worst ratio)")
        bad = 1
    print(f"antenna: pins with antenna data {i_data} = signal pins {i_sig}; violations {viol}; worst {ratio:.2f} of limit at {where}"
          if not bad else "antenna: FAILED")
    return bad


if __name__ == "__main__":
    sys.exit(main())
