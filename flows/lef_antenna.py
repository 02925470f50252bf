"""LEF antenna data against the GDS, recomputed independently (KLayout).

For every macro of the LEF, the cell of the same name in the GDS is
extracted flat with KLayout's LayoutToNetlist: GatPoly, source/drain Activ
(Activ NOT GatPoly), Cont, Metal1, Via1 and Metal2, connected as drawn; each
pin's net is found from its Metal1.text label. Per signal pin (USE SIGNAL or
CLOCK) it measures the gate area (GatPoly AND Activ on the pin's net) and the
diffusion area (Activ NOT GatPoly contacted to the pin's net), in um^2, and
compares them with the LEF's ANTENNAGATEAREA and ANTENNADIFFAREA (LAYER
Metal1, the kit's form; a gate area must follow ANTENNAMODEL OXIDE1). Fails
when a value differs by more than 1e-4 um^2, a statement is missing or
extra, or a signal pin reaches neither a gate nor a diffusion. Power and
ground pins carry no antenna data.

The LEF is read whole and its macros and pins set beside the GDS cells and
Metal1 labels both ways (flows/lefgds.py): a GDS cell without a macro, a
labelled GDS pin without a LEF pin, a pin without USE (or a USE other than
SIGNAL, CLOCK, POWER, GROUND), no macro, no cell or no signal pin at all
each fail.

Usage: $PYTHON_EXE lef_antenna.py LIB.lef LIB.gds
  exit 0 all match; 1 a mismatch (each named); 2 a file missing or unreadable
"""
import sys

import klayout.db as kdb

import lefgds

TOL = 1e-4  # um^2; the LEF writes exact nm^2, the kit four decimals


def measure(ly, cell):
    """{label: (gate um^2, diff um^2)} for every Metal1.text label of CELL."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    activ = l2n.make_polygon_layer(ly.layer(1, 0), "activ")
    poly = l2n.make_polygon_layer(ly.layer(5, 0), "poly")
    cont = l2n.make_polygon_layer(ly.layer(6, 0), "cont")
    m1 = l2n.make_polygon_layer(ly.layer(8, 0), "m1")
    m1lbl = l2n.make_text_layer(ly.layer(8, 25), "m1lbl")
    via1 = l2n.make_polygon_layer(ly.layer(19, 0), "via1")
    m2 = l2n.make_polygon_layer(ly.layer(10, 0), "m2")
    gate = activ & poly
    sd = activ - poly
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    for layer in (poly, gate, sd, cont, m1, via1, m2):
        l2n.connect(layer)
    l2n.connect(gate, poly)
    l2n.connect(poly, cont)
    l2n.connect(sd, cont)
    l2n.connect(cont, m1)
    l2n.connect(m1, m1lbl)
    l2n.connect(m1, via1)
    l2n.connect(via1, m2)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    dbu2 = ly.dbu * ly.dbu
    out = {}
    for it in cell.each_shape(ly.layer(8, 25)):
        if not it.is_text():
            continue
        name = it.text.string
        net = l2n.probe_net(m1, kdb.Point(it.text.x, it.text.y)) if circuit else None
        if net is None:
            out[name] = None
            continue
        g = l2n.shapes_of_net(net, gate, True).merged().area() * dbu2
        d = l2n.shapes_of_net(net, sd, True).merged().area() * dbu2
        out[name] = (g, d)
    return out


def main(lef, gds):
    macros, ly, covered = lefgds.load(lef, gds, "lef_antenna")
    bad = checked = with_data = 0
    gate_total = 0.0

    def fail(msg):
        nonlocal bad
        print(msg)
        bad += 1

    for msg in covered:
        fail(msg)
    for name, m in macros.items():
        cell = ly.cell(name)
        if cell is None:
            continue  # named by coverage
        got = measure(ly, cell)
        for pin, p in m["pins"].items():
            has = p["gate"] or p["diff"] or p["model"]
            if p["use"] not in ("SIGNAL", "CLOCK", "POWER", "GROUND", None):
                fail(f"{name}.{pin}: USE {p['use']}, not SIGNAL, CLOCK, POWER or GROUND")
                continue
            if p["use"] not in ("SIGNAL", "CLOCK"):
                if has:
                    fail(f"{name}.{pin}: {p['use']} pin carries antenna data")
                continue
            checked += 1
            if got.get(pin) is None:
                fail(f"{name}.{pin}: no labelled Metal1 net in the GDS")
                continue
            g, d = got[pin]
            if g < TOL and d < TOL:
                fail(f"{name}.{pin}: reaches no gate and no diffusion in the GDS")
            for key, want in (("gate", g), ("diff", d)):
                stmt = "ANTENNAGATEAREA" if key == "gate" else "ANTENNADIFFAREA"
                vals = p[key]
                if want < TOL:
                    if vals:
                        fail(f"{name}.{pin}: {stmt} {vals[0][0]} in the LEF, GDS has none")
                    continue
                if len(vals) != 1:
                    fail(f"{name}.{pin}: {len(vals)} {stmt} statements, GDS {want:.4f} um2")
                    continue
                v, layer = vals[0]
                if layer != "Metal1":
                    fail(f"{name}.{pin}: {stmt} on LAYER {layer}, expected Metal1")
                if abs(v - want) > TOL:
                    fail(f"{name}.{pin}: {stmt} {v} in the LEF, GDS {want:.4f} um2")
            if p["gate"] and (not p["model"] or p["gate_before_model"]):
                fail(f"{name}.{pin}: ANTENNAGATEAREA without a preceding ANTENNAMODEL OXIDE1")
            if p["gate"] or p["diff"]:
                with_data += 1
            gate_total += g
    if checked == 0:
        fail("no signal pin to check")
    print(f"{len(macros)} macros, {checked} signal pins, {with_data} with antenna data "
          f"(total gate area {gate_total:.4f} um2), {bad} mismatch(es)")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
