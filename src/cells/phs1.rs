//! PreH-Sing-1 NAND-n: single-input TADL with an unbalanced sense amplifier.
//! Topology derived from the paper's text and Table I (its figures are
//! lost): precharge PMOS VDD->H, VDD->HB on CLK low; sense amplifier P2
//! (VDD->H, gate HB), P1 (VDD->HB, gate H) with P1 = P2, N2 (H->S, gate HB)
//! and N1 (HB->S, gate H) with N1 weaker than N2 (here: same width, longer
//! channel); the NMOS tree (series A1..An) from HB to S, in parallel with N1;
//! one clocked foot S->VSS. Tree off: N2 wins, H = 0, HB = 1; tree on: N1 and
//! the tree win, H = 1, HB = 0. H = AND(A), HB = NAND(A).
//!
//! Floorplan, left to right: the PMOS strip (VDD CLK H HB VDD H HB CLK VDD)
//! over the sense amplifier's NMOS strip (H HB S H HB), then the tree strip
//! (HB A1 .. An S CLK VSS) with its gates on pin tracks and their poly
//! contacts below it. The HB gate is contacted in the N/P gap, the H gate
//! below the NMOS strip; S and CLK cross the cell on Metal2.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, MosKind, PinDir, PinUse, Rect};
use crate::layout::{Col, Frame, Gate};

fn col(x: i64, net: &str, contacted: bool) -> Col {
    Col { x, net: net.into(), contacted }
}
fn gate(x: i64, l: i64, net: &str) -> Gate {
    Gate { x, l, net: net.into() }
}

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let n = s.int("inputs")?;
    let (wt, wsa, wp) = (s.um("tree_w_um")?, s.um("sa_w_um")?, s.um("p_w_um")?);
    let (l1, l2) = (s.um("n1_l_um")?, s.um("n2_l_um")?);
    let (s_int, s_um) = (|k: &str| s.int(k), |k: &str| s.um(k));
    let (s_stages, s_wnd, s_wpd) = ("delay_stages", "delay_wn_um", "delay_wp_um");
    let lmin = r.nm("Gat_a");
    if n < 2 || wt > f.n_top - f.n_bot - 600 || wp > f.p_top - f.p_bot || l1 <= l2 {
        return Err(Error::msg(format!(
            "{}: {} needs >= 2 inputs, N1 longer than N2, and sizes that fit the template",
            s.source, s.name
        )));
    }
    let (a, half) = (r.nm("Cnt_a"), r.nm("M1_a") / 2);
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);
    let n_top = f.n_top;
    let p0 = f.p_bot;
    let yg = (f.pc_above(n_top) + f.pc_below(p0)) / 2;

    // ---- sense amplifier and precharge columns
    let x0 = f.t.pin_x(1);
    let x1 = x0 + 2 * f.step(lmin);
    let x2 = x1 + 2 * f.step(l2);
    let x3 = x2 + 2 * f.step(l1);
    let x4 = x3 + 2 * f.step(lmin);
    let (g0, g1, g2, g3) = ((x0 + x1) / 2, (x1 + x2) / 2, (x2 + x3) / 2, (x3 + x4) / 2);
    let ps = f.strip_at(
        &mut c,
        MosKind::P,
        p0,
        p0 + wp,
        &[col(x0, "VDD", true), col(x1, "H", true), col(x2, "VDD", true), col(x3, "HB", true), col(x4, "VDD", true)],
        &[gate(g0, lmin, "CLK"), gate(g1, lmin, "HB"), gate(g2, lmin, "H"), gate(g3, lmin, "CLK")],
    );
    let (sa0, sa1) = (n_top - wsa, n_top);
    let ns = f.strip_at(
        &mut c,
        MosKind::N,
        sa0,
        sa1,
        &[col(x1, "H", true), col(x2, "S", true), col(x3, "HB", true)],
        &[gate(g1, l2, "HB"), gate(g2, l1, "H")],
    );
    for k in [0, 2, 4] {
        f.strap_to_rail(&mut c, ps[k].unwrap(), true);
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
    let pad_half = a / 2 + r.nm("Cnt_d");
    let hb_x = (g2 - l1.max(lmin) / 2 - r.nm("Gat_b") - pad_half).min(x2);
    let (hb_pad, hb_m1) = f.poly_contact(&mut c, hb_x, yg);
    c.add(Layer::GatPoly, Rect::new(g1 - lmin / 2, hb_pad.y0, hb_pad.x1, hb_pad.y1));
    c.add(Layer::Metal1, Rect::new(hb_m1.x0, yg - half, x3 + a / 2, yg + half));

    // H gate: poly contact below the NMOS strip, under the S column (which
    // needs no Metal1 below), Gat.b clear of the HB gate's end cap; Metal1
    // from the H column.
    let cap = r.nm("Gat_c");
    let yh = sa0 - cap - r.nm("Gat_b") - pad_half;
    let (h_pad, h_m1) = f.poly_contact(&mut c, x2, yh);
    c.add(Layer::GatPoly, Rect::new(g2 - l1 / 2, h_pad.y0, g2 - l1 / 2 + l1, sa0));
    c.add(Layer::GatPoly, Rect::new(h_pad.x0, h_pad.y0, g2, h_pad.y1));
    c.add(Layer::Metal1, Rect::new(x1 - a / 2, yh - half, x1 + a / 2, nh.y1));
    c.add(Layer::Metal1, Rect::new(x1 - a / 2, yh - half, h_m1.x1, yh + half));

    // ---- tree strip: HB [A1] .. [An] S [CLK] VSS, series gates on tracks.
    let sp = f.series_pitch(lmin);
    // A1 clears the SA's Activ (Act.b) and the CLK pad over x4 (Gat.b).
    let min_a1 = (x3 + 2 * (r.nm("Cnt_c") + a / 2) + r.nm("Act_b") + f.step(lmin))
        .max(x4 + pad_half + r.nm("Gat_b") + lmin / 2);
    let k1 = (min_a1 - f.t.site_w / 2 + f.t.site_w - 1).div_euclid(f.t.site_w);
    let a1 = f.t.pin_x(k1);
    let mut cols = vec![col(a1 - f.step(lmin), "HB", true)];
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
    cols.push(col(xs, "T", true));
    gates.push(gate(xfoot, lmin, "CLK"));
    cols.push(col(xv, "VSS", true));
    let (t0, t1) = (n_top - wt, n_top);
    let ts = f.strip_at(&mut c, MosKind::N, t0, t1, &cols, &gates);
    let last = ts.len() - 1;
    f.strap_to_rail(&mut c, ts[last].unwrap(), false);
    let thb = ts[0].unwrap();
    // HB: SA column to the tree's HB column at the SA strip's height.
    let ysa = (sa0 + sa1) / 2;
    c.add(Layer::Metal1, Rect::new(x3 - a / 2, ysa - half, thb.x1, ysa + half));
    // Inputs: poly contacts below the tree, pin bars down to the rail keep-out.
    // Their Metal1 pads keep M1.b below the lowest possible end of the HB
    // column's strap over the tree (first Cont at Cnt.c, less its end cap).
    let strap_bottom = t0 + r.nm("Cnt_c") - r.nm("M1_c1");
    let ya = f.pc_below(t0).min(strap_bottom - r.nm("M1_b") - (a / 2 + r.nm("M1_c1")));
    for i in 0..n {
        let gx = a1 + i * sp;
        let (pad, m1) = f.poly_contact(&mut c, gx, ya);
        c.add(Layer::GatPoly, Rect::new(gx - lmin / 2, pad.y0, gx - lmin / 2 + lmin, t0));
        f.pin_bar(&mut c, &format!("A{}", i + 1), PinDir::Input, k1 + i, f.m1_lo(), m1.y1);
    }

    // CLK: precharge gates contacted in the gap over the VDD columns x0 and
    // x4, the foot in the gap over the tree; one Metal2 trunk joins them.
    let (g0_pad, _) = f.poly_contact(&mut c, x0, yg);
    c.add(Layer::GatPoly, Rect::new(x0 - pad_half, g0_pad.y0, g0 + lmin / 2, g0_pad.y1));
    c.add(Layer::GatPoly, Rect::new(g0 - lmin / 2, g0_pad.y0, g0 + lmin / 2, p0));
    let (g3_pad, _) = f.poly_contact(&mut c, x4, yg);
    c.add(Layer::GatPoly, Rect::new(g3 - lmin / 2, g3_pad.y0, x4 + pad_half, g3_pad.y1));
    c.add(Layer::GatPoly, Rect::new(g3 - lmin / 2, g3_pad.y0, g3 + lmin / 2, p0));
    f.poly_contact(&mut c, xfoot, yg);
    c.add(Layer::GatPoly, Rect::new(xfoot - lmin / 2, t1, xfoot + lmin / 2, yg));
    f.via1(&mut c, x4, yg);
    f.via1(&mut c, xfoot, yg);

    // ---- delayed sense enable: CLK through `delay_stages` inverters to
    // CLKD, which gates the sense amplifier's foot N3 (S -> VSS). The tree
    // has its own foot on CLK, so an on tree pulls HB down before the sense
    // amplifier starts. Each inverter: rail [in] out, gate contacted in the
    // gap over its rail column, fed from the previous output's strap.
    let stages = s_int(s_stages)?;
    if stages < 2 || stages % 2 != 0 {
        return Err(Error::msg(format!("{}: {} delay_stages must be even and >= 2", s.source, s.name)));
    }
    let (wnd, wpd) = (s_um(s_wnd)?, s_um(s_wpd)?);
    let enc = r.nm("Cnt_c") + a / 2;
    let mut x_r = xv + 2 * enc + r.nm("Act_b");
    let mut prev_out: Option<Rect> = None;
    let mut clk_in = x_r;
    let mut net_in = "CLK".to_string();
    for i in 0..stages {
        let out = if i + 1 == stages { "CLKD".to_string() } else { format!("d{i}") };
        let xg = x_r + f.step(lmin);
        let xd = xg + f.step(lmin);
        let n_s = f.strip_at(&mut c, MosKind::N, n_top - wnd, n_top, &[col(x_r, "VSS", true), col(xd, &out, true)], &[gate(xg, lmin, &net_in)]);
        let p_s = f.strip_at(&mut c, MosKind::P, p0, p0 + wpd, &[col(x_r, "VDD", true), col(xd, &out, true)], &[gate(xg, lmin, &net_in)]);
        f.strap_to_rail(&mut c, n_s[0].unwrap(), false);
        f.strap_to_rail(&mut c, p_s[0].unwrap(), true);
        c.add(Layer::GatPoly, Rect::new(xg - lmin / 2, n_top, xg + lmin / 2, p0));
        let (pad, m1) = f.poly_contact(&mut c, x_r, yg);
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
    let n3 = f.strip_at(&mut c, MosKind::N, n_top - wt, n_top, &[col(xn3v, "VSS", true), col(xn3s, "S", true)], &[gate(xn3g, lmin, "CLKD")]);
    f.strap_to_rail(&mut c, n3[0].unwrap(), false);
    let (pad, m1) = f.poly_contact(&mut c, xn3v, yg);
    c.add(Layer::GatPoly, Rect::new(pad.x0, pad.y0, xn3g + lmin / 2, pad.y1));
    c.add(Layer::GatPoly, Rect::new(xn3g - lmin / 2, n_top, xn3g + lmin / 2, pad.y1));
    let po = prev_out.unwrap();
    c.add(Layer::Metal1, Rect::new(po.x0, yg - half, m1.x1, yg + half));
    // CLK trunk on Metal2 from the precharge gates to the tree foot and the
    // chain's input; S on Metal2 from the sense amplifier to N3.
    f.m2_jumper(&mut c, x0, clk_in, yg);
    f.m2_jumper(&mut c, x2, xn3s, ysa);
    let right_edge = xn3s + enc;
    f.pin_bar(&mut c, "CLK", PinDir::Input, 1, f.m1_lo(), yg);

    // Output pins below the sense amplifier: H on the track nearest its
    // column (joined to the H route), HB on the track nearest the HB column.
    let kh = f.track_near(x1);
    f.pin_bar(&mut c, "H", PinDir::Output, kh, f.m1_lo(), yh + half);
    let khb = f.track_near(x3);
    f.pin_bar(&mut c, "HB", PinDir::Output, khb, f.m1_lo(), nhb.y1);

    c.width = f.sites_for(right_edge + f.act_edge);
    f.draw_row(&mut c, true);
    let mut ports: Vec<String> = (1..=n).map(|i| format!("A{i}")).collect();
    ports.extend(["CLK", "H", "HB", "VDD", "VSS"].map(String::from));
    c.ports = ports;
    let all: Vec<String> = (1..=n).map(|i| format!("A{i}")).collect();
    c.logic = vec![("H".into(), all.join("*")), ("HB".into(), format!("!({})", all.join("*")))];
    c.seq = Some(crate::geom::Seq::PrechargeHigh { clock: "CLK".into() });
    for p in c.pins.iter_mut().filter(|p| p.name == "CLK") {
        p.use_ = PinUse::Clock;
    }
    Ok(c)
}
