//! Pieces every N-section TADL gate shares (PreH-Sing-1, PreH-Diff-1).
//! Topologies derived from the TADL paper's text, section 2 and Table I
//! (its figures are lost).
//!
//! Netlist pieces (`precharge_sa`, `precharge_loads`, `delay_chain`,
//! `nand_tree`, `ports_hhb`) for every TADL, DCVS and domino
//! family, written before and apart from any drawing: the precharge PMOS and the
//! cross-coupled sense amplifier, the delayed sense enable (CLK through an
//! even inverter chain), the series NMOS tree with its clocked foot. Each
//! piece names its devices' group, which a case's floorplan places.
//!
//! Drawing pieces for the families whose own drawing code places their
//! devices (PreH-Diff-1, DCVS, domino; the engine draws the rest): the
//! precharge PMOS and the sense amplifier at the cell's left end, and the
//! series tree. They record no device: the cell's devices are its
//! netlist's, and kit LVS compares the drawing with that netlist.
//!
//! Sense amplifier floorplan: the PMOS strip (VDD CLK H HB VDD H HB CLK VDD)
//! over the NMOS strip (H HB S H HB): N2 (H->S, gate HB) of length l2, N1
//! (HB->S, gate H) of length l1. The HB gate is contacted in the N/P gap, the
//! H gate below the NMOS strip; H and HB cross the gap on their columns.

use crate::error::{Error, Result};
use crate::geom::{Cell, Layer, Nm, Rect, Seq};
use crate::layout::{Col, Frame, Gate};
use crate::netlist::Circuit;

/// Precharge PMOS VDD->H and VDD->HB on CLK (low: precharge) and the
/// cross-coupled PMOS P2 (VDD->H, gate HB) and P1 (VDD->HB, gate H), all of
/// width wp; the amplifier's NMOS N2 (H->S, gate HB, length l2) and N1
/// (HB->S, gate H, length l1) of width wsa. One group ("sa"), so the
/// engine pairs P2/N2 and P1/N1 on shared gate lines.
pub fn precharge_sa(c: &mut Circuit, wp: Nm, lmin: Nm, wsa: Nm, l1: Nm, l2: Nm) {
    precharge_loads(c, wp, lmin);
    c.nmos("S", "HB", "H", wsa, l2);
    c.nmos("HB", "H", "S", wsa, l1);
}

/// The PMOS half of `precharge_sa` alone (group "sa"): precharge VDD->H and
/// VDD->HB on CLK, cross-coupled P2 (VDD->H, gate HB) and P1 (VDD->HB, gate
/// H), all of width wp — a conventional DCVS gate's precharge and loads.
pub fn precharge_loads(c: &mut Circuit, wp: Nm, lmin: Nm) {
    c.group("sa");
    c.pmos("H", "CLK", "VDD", wp, lmin);
    c.pmos("VDD", "HB", "H", wp, lmin);
    c.pmos("HB", "H", "VDD", wp, lmin);
    c.pmos("VDD", "CLK", "HB", wp, lmin);
}

/// CLK through `stages` inverters (NMOS wn, PMOS wp) to CLKD: d0, d1, ..
/// (group "delay").
pub fn delay_chain(c: &mut Circuit, stages: i64, wn: Nm, wp: Nm, lmin: Nm) {
    c.group("delay");
    let mut input = "CLK".to_string();
    for i in 0..stages {
        let out = if i + 1 == stages { "CLKD".to_string() } else { format!("d{i}") };
        c.nmos(&out, &input, "VSS", wn, lmin);
        c.pmos(&out, &input, "VDD", wp, lmin);
        input = out;
    }
}

/// The series tree `top` [A1] t1 [A2] .. [An] `bottom` over its clocked foot
/// `bottom` [CLK] VSS, all of width w (group "tree").
pub fn nand_tree(c: &mut Circuit, top: &str, bottom: &str, n: i64, w: Nm, lmin: Nm) {
    c.group("tree");
    series_chain(c, top, bottom, "t", n, w, lmin);
}

/// The tree as `chains` parallel series chains of width w / chains, each
/// with its own inner nodes and clocked foot (chain k: inner nodes t1_k..,
/// bottom `bottom`_k, group "tree" for the first, "tree<k>" for the
/// others), so a floorplan can put them in different rows. One chain is
/// `nand_tree`. The on resistance is the same; the inputs' nodes are not
/// shared between chains.
pub fn nand_tree_chains(c: &mut Circuit, top: &str, bottom: &str, n: i64, w: Nm, lmin: Nm, chains: i64) {
    if chains <= 1 {
        return nand_tree(c, top, bottom, n, w, lmin);
    }
    for k in 1..=chains {
        c.group(&if k == 1 { "tree".to_string() } else { format!("tree{k}") });
        series_chain(c, top, &format!("{bottom}_{k}"), &format!("t_{k}_"), n, w / chains, lmin);
    }
}

/// `top` [A1] <inner>1 [A2] .. [An] `bottom` [CLK] VSS.
fn series_chain(c: &mut Circuit, top: &str, bottom: &str, inner: &str, n: i64, w: Nm, lmin: Nm) {
    let mut up = top.to_string();
    for i in 1..=n {
        let down = if i == n { bottom.to_string() } else { format!("{inner}{i}") };
        c.nmos(&down, &format!("A{i}"), &up, w, lmin);
        up = down;
    }
    c.nmos("VSS", "CLK", bottom, w, lmin);
}

/// Ports, logic and clocking of an N-section gate with outputs H / HB:
/// inputs A1..An (with `complements`, A1 A1_N .. An An_N, as a
/// differential-input gate takes them), CLK, H, HB; H is the function (`op`
/// joins the true inputs), HB its complement; precharged high on CLK low.
pub fn ports_hhb(c: &mut Circuit, n: i64, op: &str, complements: bool) {
    for i in 1..=n {
        c.input(&format!("A{i}"));
        if complements {
            c.input(&format!("A{i}_N"));
        }
    }
    c.clock("CLK");
    c.output("H");
    c.output("HB");
    let x: Vec<String> = (1..=n).map(|i| format!("A{i}")).collect();
    c.logic = vec![("H".into(), x.join(op)), ("HB".into(), format!("!({})", x.join(op)))];
    c.seq = Some(Seq::PrechargeHigh { clock: "CLK".into() });
}

pub fn col(x: Nm, net: &str, contacted: bool) -> Col {
    Col { x, net: net.into(), contacted }
}
pub fn gate(x: Nm, l: Nm, net: &str) -> Gate {
    Gate { x, l, net: net.into() }
}

/// Where the sense amplifier put things, for the rest of the cell.
pub struct SenseAmp {
    /// Column centres: VDD, H, VDD(S below), HB, VDD.
    pub x: [Nm; 5],
    /// Gate centres: CLK, HB (P2/N2), H (P1/N1), CLK.
    pub g: [Nm; 4],
    /// Poly-contact row in the N/P gap.
    pub yg: Nm,
    /// Middle of the sense amplifier's NMOS strip (S leaves here).
    pub ysa: Nm,
    /// Row of the H gate contact below the NMOS strip.
    pub yh: Nm,
    /// Metal1 strap of the HB column in the NMOS strip.
    pub nhb: Rect,
    /// Metal1 strap of the H and HB columns in the PMOS strip.
    pub ph: Rect,
    pub phb: Rect,
}

/// Precharge PMOS and sense amplifier, from the first pin track on. With
/// `with_n` false only the PMOS are drawn (a conventional DCVS gate's
/// precharge and cross-coupled loads), in the same places, the H and HB
/// routes and gate contacts where the amplifier would have them.
pub fn sense_amp(c: &mut Cell, f: &Frame, with_n: bool, wsa: Nm, wp: Nm, l1: Nm, l2: Nm) -> SenseAmp {
    let r = f.r;
    let lmin = r.nm("Gat_a");
    let (a, half) = (r.nm("Cnt_a"), r.nm("M1_a") / 2);
    let n_top = f.n_top;
    let p0 = f.p_bot;
    let yg = (f.pc_above(n_top) + f.pc_below(p0)) / 2;
    let x0 = f.t.pin_x(1);
    let x1 = x0 + 2 * f.step(lmin);
    // x2 also leaves room for the HB gate contact between the H column
    // and the H gate (a short N2 would bring them within M1.b).
    let pad_half = a / 2 + r.nm("Cnt_d");
    let m1_pad_half = a / 2 + r.nm("M1_c1");
    let hb_room = a / 2 + r.nm("M1_b") + m1_pad_half + pad_half + r.nm("Gat_b") + l1.max(lmin) / 2 - f.step(l1);
    let x2 = x1 + (2 * f.step(l2)).max(r.snap_up(hb_room));
    let x3 = x2 + 2 * f.step(l1);
    let x4 = x3 + 2 * f.step(lmin);
    let (g0, g1, g2, g3) = ((x0 + x1) / 2, (x1 + x2) / 2, (x2 + x3) / 2, (x3 + x4) / 2);
    let ps = f.strip_at(
        c,
        p0,
        p0 + wp,
        &[col(x0, "VDD", true), col(x1, "H", true), col(x2, "VDD", true), col(x3, "HB", true), col(x4, "VDD", true)],
        &[gate(g0, lmin, "CLK"), gate(g1, lmin, "HB"), gate(g2, lmin, "H"), gate(g3, lmin, "CLK")],
    );
    let (sa0, sa1) = (n_top - wsa, n_top);
    let ns = if with_n {
        f.strip_at(
            c,
            sa0,
            sa1,
            &[col(x1, "H", true), col(x2, "S", true), col(x3, "HB", true)],
            &[gate(g1, l2, "HB"), gate(g2, l1, "H")],
        )
    } else {
        // Metal1 where the H and HB straps would be; the H gate runs down
        // through the empty strip to its contact.
        c.add(Layer::GatPoly, Rect::new(g2 - l1 / 2, sa0, g2 - l1 / 2 + l1, sa1));
        vec![Some(f.cont_strap(x1, sa0, sa1)), None, Some(f.cont_strap(x3, sa0, sa1))]
    };
    for k in [0, 2, 4] {
        f.strap_to_rail(c, ps[k].unwrap(), true);
    }
    // H and HB cross the gap on their columns.
    let (ph, phb) = (ps[1].unwrap(), ps[3].unwrap());
    let (nh, nhb) = (ns[0].unwrap(), ns[2].unwrap());
    c.add(Layer::Metal1, f.col(x1, nh.y0, ph.y1));
    c.add(Layer::Metal1, f.col(x3, nhb.y0, phb.y1));
    // The gates run N to P at the P length; the N end caps keep theirs.
    let gp = |x: i64, l: i64| Rect::new(x - l / 2, sa1, x - l / 2 + l, p0);
    c.add(Layer::GatPoly, gp(g1, lmin));
    c.add(Layer::GatPoly, gp(g2, lmin));

    // HB gate: poly contact in the gap, left of x2 by what keeps Gat.b to
    // the H gate; Metal1 to the HB column.
    let hb_x = (g2 - l1.max(lmin) / 2 - r.nm("Gat_b") - pad_half).min(x2);
    let (hb_pad, hb_m1) = f.poly_contact(c, hb_x, yg);
    c.add(Layer::GatPoly, Rect::new(g1 - lmin / 2, hb_pad.y0, hb_pad.x1, hb_pad.y1));
    c.add(Layer::Metal1, Rect::new(hb_m1.x0, yg - half, x3 + a / 2, yg + half));

    // H gate: poly contact below the NMOS strip, under the S column (which
    // needs no Metal1 below), Gat.b clear of the HB gate's end cap; Metal1
    // from the H column.
    let cap = r.nm("Gat_c");
    let yh = sa0 - cap - r.nm("Gat_b") - pad_half;
    let (h_pad, h_m1) = f.poly_contact(c, x2, yh);
    c.add(Layer::GatPoly, Rect::new(g2 - l1 / 2, h_pad.y0, g2 - l1 / 2 + l1, sa0));
    c.add(Layer::GatPoly, Rect::new(h_pad.x0, h_pad.y0, g2, h_pad.y1));
    c.add(Layer::Metal1, Rect::new(x1 - a / 2, yh - half, x1 + a / 2, nh.y1));
    c.add(Layer::Metal1, Rect::new(x1 - a / 2, yh - half, h_m1.x1, yh + half));
    SenseAmp { x: [x0, x1, x2, x3, x4], g: [g0, g1, g2, g3], yg, ysa: (sa0 + sa1) / 2, yh, nhb, ph, phb }
}

/// CLK to the precharge gates: poly contacts in the gap over the VDD
/// columns x0 and x4.
pub fn precharge_clk(c: &mut Cell, f: &Frame, sa: &SenseAmp) {
    let r = f.r;
    let lmin = r.nm("Gat_a");
    let pad_half = r.nm("Cnt_a") / 2 + r.nm("Cnt_d");
    let ([x0, _, _, _, x4], [g0, _, _, g3], yg, p0) = (sa.x, sa.g, sa.yg, f.p_bot);
    let (g0_pad, _) = f.poly_contact(c, x0, yg);
    c.add(Layer::GatPoly, Rect::new(x0 - pad_half, g0_pad.y0, g0 + lmin / 2, g0_pad.y1));
    c.add(Layer::GatPoly, Rect::new(g0 - lmin / 2, g0_pad.y0, g0 + lmin / 2, p0));
    let (g3_pad, _) = f.poly_contact(c, x4, yg);
    c.add(Layer::GatPoly, Rect::new(g3 - lmin / 2, g3_pad.y0, x4 + pad_half, g3_pad.y1));
    c.add(Layer::GatPoly, Rect::new(g3 - lmin / 2, g3_pad.y0, g3 + lmin / 2, p0));
}

/// Where a series tree put its columns.
pub struct SeriesTree {
    /// Metal1 strap of the top column (the net the tree pulls down).
    pub top: Rect,
    /// The bottom column (above the foot).
    pub bottom: Nm,
    /// The foot's gate (CLK) and its VSS column.
    pub foot: Nm,
    pub vss: Nm,
}

/// A series NMOS tree `top` [A1] .. [An] `bottom` [CLK] VSS of width `wt` at the
/// top of the NMOS region: the inputs' gates on pin tracks k1 .. k1+n-1
/// (series pitch, uncontacted between them), its own clocked foot, the VSS
/// column strapped to the rail. The inputs are contacted below the tree,
/// on pin bars down to the rail keep-out; their Metal1 pads (half height
/// `m1_pad_half`) keep M1.b below the lowest possible end of the top
/// column's strap (first Cont at Cnt.c, less its end cap).
pub fn series_tree(c: &mut Cell, f: &Frame, top: &str, bottom: &str, k1: Nm, n: i64, wt: Nm, m1_pad_half: Nm) -> Result<SeriesTree> {
    let r = f.r;
    let lmin = r.nm("Gat_a");
    let a1 = f.t.pin_x(k1);
    let sp = f.series_pitch(lmin);
    let mut cols = vec![col(a1 - f.step(lmin), top, true)];
    let mut gates = Vec::new();
    for i in 0..n {
        let gx = a1 + i * sp;
        gates.push(gate(gx, lmin, &format!("A{}", i + 1)));
        if i + 1 < n {
            cols.push(col(gx + sp / 2, &format!("t{}", i + 1), false));
        }
    }
    let an = a1 + (n - 1) * sp;
    let xs = an + f.step(lmin);
    let xfoot = xs + f.step(lmin);
    let xv = xfoot + f.step(lmin);
    cols.push(col(xs, bottom, true));
    gates.push(gate(xfoot, lmin, "CLK"));
    cols.push(col(xv, "VSS", true));
    let (t0, t1) = (f.n_top - wt, f.n_top);
    let ts = f.strip_at(c, t0, t1, &cols, &gates);
    let last = ts.len() - 1;
    f.strap_to_rail(c, ts[last].unwrap(), false);
    let strap_bottom = t0 + r.nm("Cnt_c") - r.nm("M1_c1");
    let ya = f.pc_below(t0).min(strap_bottom - r.nm("M1_b") - m1_pad_half);
    for i in 0..n {
        let gx = a1 + i * sp;
        let (pad, m1) = f.poly_contact(c, gx, ya);
        // A wide stack on a low row pushes the input contacts into the VSS
        // rail's Metal1 keep-out: joined to the rail, DRC-clean and shorted.
        if m1.y0 < f.m1_lo() {
            return Err(Error::msg(format!(
                "{}: the input contacts under its {} um series stack reach the VSS rail at this row height",
                c.name,
                crate::geom::um(wt)
            )));
        }
        // The pin bar from the rail keep-out up to the pad, with the pad's
        // Metal1, must hold M1.d: a low row leaves too short a bar.
        let x = f.t.pin_x(k1 + i);
        let bar = Rect::new(x - f.t.pin_w / 2, f.m1_lo(), x + f.t.pin_w / 2, m1.y1);
        let area = |r: &Rect| r.w().max(0) * r.h().max(0);
        let both = Rect::new(bar.x0.max(m1.x0), bar.y0.max(m1.y0), bar.x1.min(m1.x1), bar.y1.min(m1.y1));
        if area(&bar) + area(&m1) - area(&both) < r.area_nm2("M1_d") {
            return Err(Error::msg(format!(
                "{}: the input pins under its {} um series stack are below the Metal1 minimum area (M1.d) at this row height",
                c.name,
                crate::geom::um(wt)
            )));
        }
        c.add(Layer::GatPoly, Rect::new(gx - lmin / 2, pad.y0, gx - lmin / 2 + lmin, t0));
        f.pin_bar(c, &format!("A{}", i + 1), crate::geom::PinDir::Input, k1 + i, f.m1_lo(), m1.y1);
    }
    Ok(SeriesTree { top: ts[0].unwrap(), bottom: xs, foot: xfoot, vss: xv })
}
