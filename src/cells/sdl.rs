//! The self-timed DCVS latches (SDL) that load the TADL gates. Topology
//! derived from the paper's text (Fig. 4 is lost).
//!
//! SDL_N (`polarity = "n"`, the default) loads every N-section gate: the
//! inputs H and HB are precharged high in the N-section precharge phase, when
//! the latch's input PMOS are off and it holds; an evaluation pulls one input
//! low and the latch takes the value without a clock. Drawn as a
//! cross-coupled NAND pair: Q = NAND(HB, QB), QB = NAND(H, Q), so after
//! evaluation Q = H, QB = HB.
//!
//! SDL_P (`polarity = "p"`) is its dual for the P-section: the inputs L and
//! LB are precharged low (CLK high), its input NMOS are off and it holds; an
//! evaluation raises one input. A cross-coupled NOR pair: QB = NOR(L, Q),
//! Q = NOR(LB, QB), so after evaluation Q = L, QB = LB.
//!
//! Both are one drawing, mirrored about the gap between the strips: the
//! series pair's strip (NMOS for N, PMOS for P) and the parallel pair's strip
//! (PMOS for N, NMOS for P) keep their columns, with the gates
//! [inB] QB Q [in] shared N to P.
//!
//! SDL_N strips: PMOS VDD [HB] Q [QB] VDD [Q] QB [H] VDD over NMOS
//! Q [HB] m1 [QB] VSS [Q] m2 [H] QB. Q and QB join their N and P columns in
//! the gap; the QB gate is contacted in the gap over the VSS column, the Q
//! gate below the NMOS strip and reached on Metal2; the inputs are contacted
//! above the PMOS strip.
//!
//! SDL_P strips: PMOS Q [LB] m1 [QB] VDD [Q] m2 [L] QB over NMOS
//! VSS [LB] Q [QB] VSS [Q] QB [L] VSS. The Q gate is contacted above the
//! PMOS strip, the inputs below the NMOS strip.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, MosKind, PinDir, Rect, Seq};
use crate::layout::{Col, Frame, Gate};

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let p_latch = match s.params.get("polarity") {
        None => false,
        Some(v) => match v.as_str() {
            Some("n") => false,
            Some("p") => true,
            _ => return Err(Error::msg(format!("{}: {} polarity must be \"n\" or \"p\"", s.source, s.name))),
        },
    };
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
    // The series strip's outer edge and the outward sign (-1: down, N latch),
    // the parallel strip's outer edge; the rail-side limit of each side's
    // signal Metal1.
    let (sd, ser_out, par_out) = if p_latch { (1, p1, n0) } else { (-1, n0, p1) };
    let (ser_lim, par_lim) = if p_latch { (f.m1_hi(), f.m1_lo()) } else { (f.m1_lo(), f.m1_hi()) };
    // Outer and inner (gap-side) ends of a strap on the series / parallel side.
    let s_out = |q: Rect| if p_latch { q.y1 } else { q.y0 };
    let s_in = |q: Rect| if p_latch { q.y0 } else { q.y1 };
    let p_out = |q: Rect| if p_latch { q.y0 } else { q.y1 };
    let (inp, inp_b, ser_rail, par_rail) = if p_latch { ("L", "LB", "VDD", "VSS") } else { ("H", "HB", "VSS", "VDD") };
    // Column pitch: the QB gate's contact sits in the gap between the Q
    // column's strap (M1.b) and the Q gate (Gat.b), 1.5 pitches apart.
    let m1_pad_half = a / 2 + r.nm("M1_c1");
    let need = (m1_pad_half + a / 2 + r.nm("M1_b")) + (pad_half + l / 2 + r.nm("Gat_b"));
    let st = (2 * f.step(l)).max((2 * need + 2) / 3 + 2 * r.grid).div_euclid(2 * r.grid) * 2 * r.grid;
    let x: Vec<i64> = (0..5).map(|i| f.first_cont_x(0) + i * st).collect();
    let g: Vec<i64> = (0..4).map(|i| (x[i] + x[i + 1]) / 2).collect();
    let col = |i: usize, net: &str, contacted: bool| Col { x: x[i], net: net.into(), contacted };
    let gate = |i: usize, net: &str| Gate { x: g[i], l, net: net.into() };
    let gates = [gate(0, inp_b), gate(1, "QB"), gate(2, "Q"), gate(3, inp)];
    // Parallel pair: every column contacted, rail Q rail QB rail. Series
    // pair: Q [inB] m1 [QB] rail [Q] m2 [in] QB.
    let par_cols = [col(0, par_rail, true), col(1, "Q", true), col(2, par_rail, true), col(3, "QB", true), col(4, par_rail, true)];
    let ser_cols = [col(0, "Q", true), col(1, "m1", false), col(2, ser_rail, true), col(3, "m2", false), col(4, "QB", true)];
    let (pcols, ncols) = if p_latch { (&ser_cols, &par_cols) } else { (&par_cols, &ser_cols) };
    let ps = f.strip_at(&mut c, MosKind::P, p0, p1, pcols, &gates);
    let ns = f.strip_at(&mut c, MosKind::N, n0, n1, ncols, &[gate(0, inp_b), gate(1, "QB"), gate(2, "Q"), gate(3, inp)]);
    let (ss, pp) = if p_latch { (&ps, &ns) } else { (&ns, &ps) };
    for k in [0, 2, 4] {
        f.strap_to_rail(&mut c, pp[k].unwrap(), !p_latch);
    }
    f.strap_to_rail(&mut c, ss[2].unwrap(), p_latch);
    for gx in &g {
        c.add(Layer::GatPoly, Rect::new(gx - l / 2, n1, gx - l / 2 + l, p0));
    }
    // Q: series column 0 and parallel column 1 joined in the gap; QB:
    // parallel column 3 and series column 4.
    let (sq, pq, pqb, sqb) = (ss[0].unwrap(), pp[1].unwrap(), pp[3].unwrap(), ss[4].unwrap());
    c.add(Layer::Metal1, Rect::new(sq.x0, s_out(sq), sq.x1, yg - sd * half));
    c.add(Layer::Metal1, Rect::new(sq.x0, yg - half, pq.x1, yg + half));
    c.add(Layer::Metal1, Rect::new(pq.x0, yg - half, pq.x1, p_out(pq)));
    c.add(Layer::Metal1, Rect::new(sqb.x0, s_out(sqb), sqb.x1, yg - sd * half));
    c.add(Layer::Metal1, Rect::new(pqb.x0, yg - half, sqb.x1, yg + half));
    c.add(Layer::Metal1, Rect::new(pqb.x0, yg - half, pqb.x1, p_out(pqb)));
    // QB gate: contact in the gap over the rail column, Metal1 to QB.
    let qb_x = g[2] - l / 2 - r.nm("Gat_b") - pad_half;
    let (pad, m1) = f.poly_contact(&mut c, qb_x, yg);
    c.add(Layer::GatPoly, Rect::new(g[1] - l / 2, pad.y0, pad.x1, pad.y1));
    c.add(Layer::Metal1, Rect::new(m1.x0, yg - half, pqb.x1, yg + half));
    // Q gate: contact beyond the series strip over the uncontacted m2
    // column; Metal2 back to Q's column, which runs out to the Q pin.
    // (Gat.b beyond the neighbouring gates' end caps.)
    let yq = ser_out + sd * (r.nm("Gat_c") + r.nm("Gat_b") + pad_half);
    let (qpad, _) = f.poly_contact(&mut c, x[3], yq);
    c.add(Layer::GatPoly, Rect::new(g[2] - l / 2, qpad.y0, qpad.x1, qpad.y1));
    c.add(Layer::GatPoly, Rect::new(g[2] - l / 2, s_out(qpad), g[2] + l / 2, ser_out));
    f.m2_jumper(&mut c, x[0], x[3], yq);
    let kq = f.track_near(x[0]);
    let qbar = f.pin_bar(&mut c, "Q", PinDir::Output, kq, ser_lim, s_in(sq));
    c.add(Layer::Metal1, Rect::new(qbar.x0.min(sq.x0), sq.y0, qbar.x1.max(sq.x1), sq.y1));
    // QB pin two tracks right of its column, joined over the strap's height.
    let kqb = f.track_near(x[4]) + 1;
    let qbbar = f.pin_bar(&mut c, "QB", PinDir::Output, kqb, ser_lim, s_in(sqb));
    c.add(Layer::Metal1, Rect::new(sqb.x0, sqb.y0, qbbar.x1, sqb.y1));
    // Inputs: contacted beyond the parallel strip over the Q / QB columns.
    let yin = par_out - sd * (r.nm("Gat_c") + r.nm("Gat_b") + pad_half);
    for (gi, xi, name) in [(0usize, x[1], inp_b), (3, x[3], inp)] {
        let (ipad, im1) = f.poly_contact(&mut c, xi, yin);
        c.add(Layer::GatPoly, Rect::new(g[gi].min(ipad.x0), ipad.y0, g[gi].max(ipad.x1), ipad.y1));
        c.add(Layer::GatPoly, Rect::new(g[gi] - l / 2, par_out, g[gi] + l / 2, if p_latch { ipad.y0 } else { ipad.y1 }));
        let k = f.track_near(xi);
        let bar = f.pin_bar(&mut c, name, PinDir::Input, k, if p_latch { im1.y1 } else { im1.y0 }, par_lim);
        // Short pin between the strip and the rail: widen its pad to M1.d.
        let wmin = (r.area_nm2("M1_d") + im1.h() - 1) / im1.h();
        let w = ((wmin + 2 * r.grid - 1) / (2 * r.grid) * 2 * r.grid).max(bar.x1.max(im1.x1) - bar.x0.min(im1.x0));
        let x0 = bar.x0.min(im1.x0);
        c.add(Layer::Metal1, Rect::new(x0, im1.y0, x0 + w, im1.y1));
    }
    c.width = f.sites_for((x[4] + r.nm("Cnt_c") + a / 2).max(qbbar.x1) + f.act_edge);
    f.draw_row(&mut c, true);
    c.ports = [inp, inp_b, "Q", "QB", "VDD", "VSS"].map(String::from).to_vec();
    c.seq = Some(if p_latch {
        Seq::SrLatchHigh { set: inp.into(), reset: inp_b.into(), q: "Q".into(), qn: "QB".into() }
    } else {
        Seq::SrLatch { set_n: inp_b.into(), reset_n: inp.into(), q: "Q".into(), qn: "QB".into() }
    });
    Ok(c)
}
