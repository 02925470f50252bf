//! Pieces every N-section TADL gate shares (PreH-Sing-1, PreH-Diff-1): the
//! precharge PMOS and the cross-coupled sense amplifier at the cell's left
//! end, and the delayed sense enable (CLK through an even inverter chain to
//! the sense amplifier's own foot N3) at its right end.
//!
//! Sense amplifier floorplan: the PMOS strip (VDD CLK H HB VDD H HB CLK VDD)
//! over the NMOS strip (H HB S H HB): N2 (H->S, gate HB) of length l2, N1
//! (HB->S, gate H) of length l1. The HB gate is contacted in the N/P gap, the
//! H gate below the NMOS strip; H and HB cross the gap on their columns.

use crate::error::{Error, Result};
use crate::geom::{Cell, Layer, MosKind, Nm, Rect};
use crate::layout::{Col, Frame, Gate};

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
        MosKind::P,
        p0,
        p0 + wp,
        &[col(x0, "VDD", true), col(x1, "H", true), col(x2, "VDD", true), col(x3, "HB", true), col(x4, "VDD", true)],
        &[gate(g0, lmin, "CLK"), gate(g1, lmin, "HB"), gate(g2, lmin, "H"), gate(g3, lmin, "CLK")],
    );
    let (sa0, sa1) = (n_top - wsa, n_top);
    let ns = if with_n {
        f.strip_at(
            c,
            MosKind::N,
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

/// The delayed sense enable, from `x_start` (the right end of the tree's
/// Activ plus Act.b): CLK through `stages` inverters (NMOS wn, PMOS wp) to
/// CLKD, which gates N3 (VSS -> S, width w3). Each inverter: rail [in] out,
/// gate contacted in the gap over its rail column, fed from the previous
/// output's strap. Returns (x of the chain's CLK contact, x of N3's S
/// column, right edge of N3's Activ).
pub struct Chain {
    pub clk_in: Nm,
    pub s_col: Nm,
    pub right_edge: Nm,
}

pub fn delayed_foot(c: &mut Cell, f: &Frame, yg: Nm, x_start: Nm, stages: i64, wnd: Nm, wpd: Nm, w3: Nm) -> Result<Chain> {
    let r = f.r;
    if stages < 2 || stages % 2 != 0 {
        return Err(Error::msg(format!("{}: delay_stages must be even and >= 2", c.name)));
    }
    let lmin = r.nm("Gat_a");
    let (a, half) = (r.nm("Cnt_a"), r.nm("M1_a") / 2);
    let (n_top, p0) = (f.n_top, f.p_bot);
    let enc = r.nm("Cnt_c") + a / 2;
    let mut x_r = x_start;
    let mut prev_out: Option<Rect> = None;
    let mut clk_in = x_r;
    let mut net_in = "CLK".to_string();
    for i in 0..stages {
        let out = if i + 1 == stages { "CLKD".to_string() } else { format!("d{i}") };
        let xg = x_r + f.step(lmin);
        let xd = xg + f.step(lmin);
        let n_s = f.strip_at(c, MosKind::N, n_top - wnd, n_top, &[col(x_r, "VSS", true), col(xd, &out, true)], &[gate(xg, lmin, &net_in)]);
        let p_s = f.strip_at(c, MosKind::P, p0, p0 + wpd, &[col(x_r, "VDD", true), col(xd, &out, true)], &[gate(xg, lmin, &net_in)]);
        f.strap_to_rail(c, n_s[0].unwrap(), false);
        f.strap_to_rail(c, p_s[0].unwrap(), true);
        c.add(Layer::GatPoly, Rect::new(xg - lmin / 2, n_top, xg + lmin / 2, p0));
        let (pad, m1) = f.poly_contact(c, x_r, yg);
        c.add(Layer::GatPoly, Rect::new(pad.x0, pad.y0, xg + lmin / 2, pad.y1));
        if let Some(po) = prev_out {
            c.add(Layer::Metal1, Rect::new(po.x0, yg - half, m1.x1, yg + half));
        } else {
            clk_in = x_r;
        }
        let (ns_o, ps_o) = (n_s[1].unwrap(), p_s[1].unwrap());
        let strap = f.col(xd, ns_o.y0, ps_o.y1);
        c.add(Layer::Metal1, strap);
        prev_out = Some(strap);
        net_in = out;
        x_r = xd + 2 * enc + r.nm("Act_b");
    }
    // N3: VSS [CLKD] S, N only, gate contacted in the gap over its VSS column.
    let (xn3v, xn3g) = (x_r, x_r + f.step(lmin));
    let xn3s = xn3g + f.step(lmin);
    let n3 = f.strip_at(c, MosKind::N, n_top - w3, n_top, &[col(xn3v, "VSS", true), col(xn3s, "S", true)], &[gate(xn3g, lmin, "CLKD")]);
    f.strap_to_rail(c, n3[0].unwrap(), false);
    let (pad, m1) = f.poly_contact(c, xn3v, yg);
    c.add(Layer::GatPoly, Rect::new(pad.x0, pad.y0, xn3g + lmin / 2, pad.y1));
    c.add(Layer::GatPoly, Rect::new(xn3g - lmin / 2, n_top, xn3g + lmin / 2, pad.y1));
    let po = prev_out.unwrap();
    c.add(Layer::Metal1, Rect::new(po.x0, yg - half, m1.x1, yg + half));
    Ok(Chain { clk_in, s_col: xn3s, right_edge: xn3s + enc })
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
    let ts = f.strip_at(c, MosKind::N, t0, t1, &cols, &gates);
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
        c.add(Layer::GatPoly, Rect::new(gx - lmin / 2, pad.y0, gx - lmin / 2 + lmin, t0));
        f.pin_bar(c, &format!("A{}", i + 1), crate::geom::PinDir::Input, k1 + i, f.m1_lo(), m1.y1);
    }
    Ok(SeriesTree { top: ts[0].unwrap(), bottom: xs, foot: xfoot, vss: xv })
}
