//! SDL_N: the self-timed DCVS N-latch that loads every N-section TADL gate.
//! Topology derived from the paper's text (Fig. 4 is lost): the inputs H and
//! HB are precharged high in the N-section precharge phase, when the latch's
//! input PMOS are off and it holds; an evaluation pulls one input low and the
//! latch takes the value without a clock. Drawn as a cross-coupled NAND pair:
//! Q = NAND(HB, QB), QB = NAND(H, Q), so after evaluation Q = H, QB = HB.
//!
//! Strips: PMOS VDD [HB] Q [QB] VDD [Q] QB [H] VDD over NMOS
//! Q [HB] m1 [QB] VSS [Q] m2 [H] QB, gates shared N to P. Q and QB join
//! their N and P columns in the gap; the QB gate is contacted in the gap over
//! the VSS column, the Q gate below the NMOS strip and reached on Metal2; the
//! inputs are contacted above the PMOS strip.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, MosKind, PinDir, Rect};
use crate::layout::{Col, Frame, Gate};

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let (wn, wp) = (s.um("wn_um")?, s.um("wp_um")?);
    if wn > f.n_top - f.n_bot - 700 || wp > f.p_top - f.p_bot - 600 {
        return Err(Error::msg(format!("{}: {} does not fit the template height", s.source, s.name)));
    }
    let (a, half, l) = (r.nm("Cnt_a"), r.nm("M1_a") / 2, r.nm("Gat_a"));
    let pad_half = a / 2 + r.nm("Cnt_d");
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);
    let (n0, n1, p0, p1) = (f.n_top - wn, f.n_top, f.p_bot, f.p_bot + wp);
    let yg = (f.pc_above(n1) + f.pc_below(p0)) / 2;
    // Column pitch: the QB gate's contact sits in the gap between the Q
    // column's strap (M1.b) and the Q gate (Gat.b), 1.5 pitches apart.
    let m1_pad_half = a / 2 + r.nm("M1_c1");
    let need = (m1_pad_half + a / 2 + r.nm("M1_b")) + (pad_half + l / 2 + r.nm("Gat_b"));
    let st = (2 * f.step(l)).max((2 * need + 2) / 3 + 2 * r.grid).div_euclid(2 * r.grid) * 2 * r.grid;
    let x: Vec<i64> = (0..5).map(|i| f.first_cont_x(0) + i * st).collect();
    let g: Vec<i64> = (0..4).map(|i| (x[i] + x[i + 1]) / 2).collect();
    let col = |i: usize, net: &str, contacted: bool| Col { x: x[i], net: net.into(), contacted };
    let gate = |i: usize, net: &str| Gate { x: g[i], l, net: net.into() };
    let gates = [gate(0, "HB"), gate(1, "QB"), gate(2, "Q"), gate(3, "H")];
    let ps = f.strip_at(
        &mut c,
        MosKind::P,
        p0,
        p1,
        &[col(0, "VDD", true), col(1, "Q", true), col(2, "VDD", true), col(3, "QB", true), col(4, "VDD", true)],
        &gates,
    );
    let ns = f.strip_at(
        &mut c,
        MosKind::N,
        n0,
        n1,
        &[col(0, "Q", true), col(1, "m1", false), col(2, "VSS", true), col(3, "m2", false), col(4, "QB", true)],
        &[gate(0, "HB"), gate(1, "QB"), gate(2, "Q"), gate(3, "H")],
    );
    for k in [0, 2, 4] {
        f.strap_to_rail(&mut c, ps[k].unwrap(), true);
    }
    f.strap_to_rail(&mut c, ns[2].unwrap(), false);
    for gx in &g {
        c.add(Layer::GatPoly, Rect::new(gx - l / 2, n1, gx - l / 2 + l, p0));
    }
    // Q: N column 0 and P column 1 joined in the gap; QB: P column 3 and N
    // column 4.
    let (nq, pq, pqb, nqb) = (ns[0].unwrap(), ps[1].unwrap(), ps[3].unwrap(), ns[4].unwrap());
    c.add(Layer::Metal1, Rect::new(nq.x0, nq.y0, nq.x1, yg + half));
    c.add(Layer::Metal1, Rect::new(nq.x0, yg - half, pq.x1, yg + half));
    c.add(Layer::Metal1, Rect::new(pq.x0, yg - half, pq.x1, pq.y1));
    c.add(Layer::Metal1, Rect::new(nqb.x0, nqb.y0, nqb.x1, yg + half));
    c.add(Layer::Metal1, Rect::new(pqb.x0, yg - half, nqb.x1, yg + half));
    c.add(Layer::Metal1, Rect::new(pqb.x0, yg - half, pqb.x1, pqb.y1));
    // QB gate: contact in the gap over the VSS/VDD column, Metal1 to QB.
    let qb_x = g[2] - l / 2 - r.nm("Gat_b") - pad_half;
    let (pad, m1) = f.poly_contact(&mut c, qb_x, yg);
    c.add(Layer::GatPoly, Rect::new(g[1] - l / 2, pad.y0, pad.x1, pad.y1));
    c.add(Layer::Metal1, Rect::new(m1.x0, yg - half, pqb.x1, yg + half));
    // Q gate: contact below the NMOS strip over the uncontacted m2 column;
    // Metal2 back to Q's column, which runs down to the Q pin.
    // (Gat.b below the neighbouring gates' end caps.)
    let yq = n0 - r.nm("Gat_c") - r.nm("Gat_b") - pad_half;
    let (qpad, _) = f.poly_contact(&mut c, x[3], yq);
    c.add(Layer::GatPoly, Rect::new(g[2] - l / 2, qpad.y0, qpad.x1, qpad.y1));
    c.add(Layer::GatPoly, Rect::new(g[2] - l / 2, qpad.y0, g[2] + l / 2, n0));
    f.m2_jumper(&mut c, x[0], x[3], yq);
    let kq = f.track_near(x[0]);
    let qbar = f.pin_bar(&mut c, "Q", PinDir::Output, kq, f.m1_lo(), nq.y1);
    c.add(Layer::Metal1, Rect::new(qbar.x0.min(nq.x0), nq.y0, qbar.x1.max(nq.x1), nq.y1));
    // QB pin two tracks right of its column, joined over the strap's height.
    let kqb = f.track_near(x[4]) + 1;
    let qbbar = f.pin_bar(&mut c, "QB", PinDir::Output, kqb, f.m1_lo(), nqb.y1);
    c.add(Layer::Metal1, Rect::new(nqb.x0, nqb.y0, qbbar.x1, nqb.y1));
    // Inputs: contacted above the PMOS strip over the Q / QB columns.
    let yin = p1 + r.nm("Gat_c") + r.nm("Gat_b") + pad_half;
    for (gi, xi, name) in [(0usize, x[1], "HB"), (3, x[3], "H")] {
        let (ipad, im1) = f.poly_contact(&mut c, xi, yin);
        c.add(Layer::GatPoly, Rect::new(g[gi].min(ipad.x0), ipad.y0, g[gi].max(ipad.x1), ipad.y1));
        c.add(Layer::GatPoly, Rect::new(g[gi] - l / 2, p1, g[gi] + l / 2, ipad.y1));
        let k = f.track_near(xi);
        let bar = f.pin_bar(&mut c, name, PinDir::Input, k, im1.y0, f.m1_hi());
        // Short pin between the strip and the rail: widen its pad to M1.d.
        let wmin = (r.area_nm2("M1_d") + im1.h() - 1) / im1.h();
        let w = ((wmin + 2 * r.grid - 1) / (2 * r.grid) * 2 * r.grid).max(bar.x1.max(im1.x1) - bar.x0.min(im1.x0));
        let x0 = bar.x0.min(im1.x0);
        c.add(Layer::Metal1, Rect::new(x0, im1.y0, x0 + w, im1.y1));
    }
    c.width = f.sites_for((x[4] + r.nm("Cnt_c") + a / 2).max(qbbar.x1) + f.act_edge);
    f.draw_row(&mut c, true);
    c.ports = ["H", "HB", "Q", "QB", "VDD", "VSS"].map(String::from).to_vec();
    c.seq = Some(crate::geom::Seq::SrLatch { set_n: "HB".into(), reset_n: "H".into(), q: "Q".into(), qn: "QB".into() });
    Ok(c)
}
