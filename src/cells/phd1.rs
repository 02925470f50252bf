//! PreH-Diff-1 XOR-n / XNOR-n: differential-input TADL on a shared DCVS
//! tree with a clocked NMOS foot and a balanced sense amplifier.
//! Topology derived from the text of the TADL paper, section 2 (its
//! Fig. 2(a) is lost): precharge
//! PMOS VDD->H, VDD->HB on CLK low; balanced sense amplifier P1 = P2
//! (cross-coupled PMOS) and N1 = N2 (cross-coupled NMOS to S); the DCVS
//! tree hangs from H and HB down to its clocked foot N4 (F -> VSS on CLK).
//!
//! Beyond the TADL paper: the sense amplifier's NMOS reach the foot through N3
//! (S -> F), gated by EN = NAND(H, HB), so the amplifier engages only once
//! the tree has pulled one output down. Started with CLK (one foot for
//! both) the balanced amplifier pulls H and HB down together before a deep
//! tree has built a difference (XOR9: the output that stays high fell to
//! 0.3 V, measured); a fixed CLK delay cannot track the tree depth and the
//! history of its inner nodes. Cost: five transistors.
//!
//! Tree: node u(i,b) is pulled down when A(i+1) ^ .. ^ An == b; H = u(0,0),
//! HB = u(0,1), so H = A1 ^ .. ^ An (XOR) and HB its complement (XNOR).
//! Level i joins u(i-1,b) to u(i,b) through Ai_N and to u(i,1-b) through Ai;
//! the last level joins u(n-1,0) to F through An_N and u(n-1,1) through An.
//!
//! The circuit (`netlist`) is written first, from the above and the case's
//! sizes; it is the cell's CDL. The drawing (`draw`) is this file's own
//! placement code, which reads the same sizes and records no device; kit LVS
//! compares the two.
//!
//! Floorplan, left to right: the sense amplifier (cells/tadl.rs); the
//! detector (NAND2 and N3); one contacted strip per pair of levels i, i+1:
//! the four devices of a level form a ring, level i's drawn from its lower
//! node u(i,0) [Ai] u(i-1,1) [Ai_N] u(i,1) [Ai] u(i-1,0) [Ai_N] u(i,0) and
//! level i+1's from the same node, so the two share that column; in each
//! ring the first and third gates are bridged in poly below the strip, the
//! second and fourth above it; the bottom strip u(n-1,0) [An_N] F [CLK] VSS
//! [CLK] F [An] u(n-1,1) (a two-finger foot). Inputs are contacted below the
//! strips, on pin bars down to the rail keep-out. Tree nodes are joined on
//! horizontal Metal2 tracks above the CLK trunk (straps run up in Metal1 to
//! their Via1); S and F cross the cell on Metal2 at the sense amplifier's
//! height, H and HB reach the detector on Metal2 below it.

use super::tadl::{col, gate, ports_hhb, precharge_clk, precharge_sa, sense_amp, SenseAmp};
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, MosKind, Nm, PinDir, Rect};
use crate::layout::{Col, Frame, Gate};
use crate::netlist::Circuit;

/// Tree node u(i,b): H, HB on top, F below the last level.
fn node(i: i64, b: i64, n: i64) -> String {
    match (i, b) {
        (0, 0) => "H".into(),
        (0, _) => "HB".into(),
        _ if i == n => "F".into(),
        _ => format!("u{i}_{b}"),
    }
}

/// The odd input count a differential XOR tree takes (levels in pairs).
pub(super) fn xor_inputs(s: &Spec) -> Result<i64> {
    let n = s.int("inputs")?;
    if n < 3 || n % 2 == 0 {
        return Err(Error::msg(format!("{}: {} needs an odd number of inputs >= 3 (levels in pairs)", s.source, s.name)));
    }
    Ok(n)
}

/// The circuit: ports A1 A1_N .. An An_N CLK H HB; the precharge PMOS and
/// the balanced sense amplifier (P1 = P2 of p_w_um; N1 = N2 of sa_w_um x
/// sa_l_um); the sense enable EN = NAND(H, HB) (PMOS en_wp_um, NMOS
/// en_wn_um in series VSS [H] nx [HB] EN) and N3 (S [EN] F, n3_w_um); the
/// XOR tree and its two-finger clocked foot (tree_w_um).
pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let n = xor_inputs(s)?;
    let (wt, wsa, wp, lsa) = (s.um("tree_w_um")?, s.um("sa_w_um")?, s.um("p_w_um")?, s.um("sa_l_um")?);
    let (wnn, wnp, w3) = (s.um("en_wn_um")?, s.um("en_wp_um")?, s.um("n3_w_um")?);
    let lmin = f.r.nm("Gat_a");
    let mut c = Circuit::new(&s.name, CellClass::Core);
    ports_hhb(&mut c, n, "^", true);
    precharge_sa(&mut c, wp, lmin, wsa, lsa, lsa);
    c.group("enable");
    c.pmos("EN", "H", "VDD", wnp, lmin);
    c.pmos("EN", "HB", "VDD", wnp, lmin);
    c.nmos("nx", "H", "VSS", wnn, lmin);
    c.nmos("EN", "HB", "nx", wnn, lmin);
    c.nmos("S", "EN", "F", w3, lmin);
    xor_net(&mut c, n, wt, lmin);
    Ok(c)
}

/// The differential XOR tree of n levels (width w): level i < n joins
/// u(i-1,b) to u(i,b) through Ai_N and to u(i,1-b) through Ai; level n
/// joins u(n-1,0) to F through An_N and u(n-1,1) to F through An; the
/// clocked foot F [CLK] VSS is two fingers of width w (group "tree").
pub(super) fn xor_net(c: &mut Circuit, n: i64, w: Nm, lmin: Nm) {
    c.group("tree");
    for i in 1..=n {
        let (a, an) = (format!("A{i}"), format!("A{i}_N"));
        for b in 0..2 {
            let up = node(i - 1, b, n);
            if i < n {
                c.nmos(&node(i, b, n), &an, &up, w, lmin);
                c.nmos(&node(i, 1 - b, n), &a, &up, w, lmin);
            } else {
                c.nmos("F", if b == 0 { &an } else { &a }, &up, w, lmin);
            }
        }
    }
    c.fingers(MosKind::N, "F", "CLK", "VSS", w, lmin, 2);
}

/// The drawing of `netlist` (see the module comment): devices placed by this
/// code from the case's sizes, none recorded.
pub fn draw(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let n = xor_inputs(s)?;
    let (wt, wsa, wp, lsa) = (s.um("tree_w_um")?, s.um("sa_w_um")?, s.um("p_w_um")?, s.um("sa_l_um")?);
    let enc = r.nm("Cnt_c") + r.nm("Cnt_a") / 2;
    if wp > f.p_top - f.p_bot {
        return Err(Error::msg(format!("{}: {} PMOS do not fit the template", s.source, s.name)));
    }
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);

    // ---- balanced sense amplifier (N1 = N2) and precharge
    let sa = sense_amp(&mut c, f, true, wsa, wp, lsa, lsa);
    let ([x0, x1, x2, x3, x4], yg) = (sa.x, sa.yg);

    let det = detector(&mut c, f, s, &sa, first_x(f, &sa))?;
    let tree = xor_tree(&mut c, f, n, wt, det.f_col + 2 * enc + r.nm("Act_b"), yg)?;
    let (mut taps, mut f_cols) = (tree.taps, tree.f_cols);

    // ---- CLK: precharge gates and the foot on one Metal2 trunk.
    precharge_clk(&mut c, f, &sa);
    f.m2_jumper(&mut c, x0, tree.foot_x, yg);
    f.via1(&mut c, x4, yg);
    f.pin_bar(&mut c, "CLK", PinDir::Input, 1, f.m1_lo(), yg);
    // S (sense amplifier to N3) and F (N3 to the foot's columns) on Metal2
    // at the sense amplifier's height, over the detector and the tree.
    let ys = sa.ysa;
    f.m2_line(&mut c, &[x2, det.s_col], ys);
    // The S strap is short: its landing widened to M1.d, as Frame::via1 does.
    c.add(Layer::Metal1, Rect::centred(x2, ys, f.via1_m1_w(), r.nm("V1_a") + 2 * r.nm("V1_c1")));
    f_cols.push(det.f_col);
    f.m2_line(&mut c, &f_cols, ys);

    // ---- tree nodes on Metal2 tracks above the CLK trunk
    taps.push(("H".into(), x1, sa.ph));
    taps.push(("HB".into(), x3, sa.phb));
    route_tracks(&mut c, f, yg, &taps)?;

    c.width = f.sites_for(tree.right_edge + f.act_edge);
    f.draw_row(&mut c, true);
    Ok(c)
}

/// Where the tree put what the rest of the cell joins.
pub(super) struct XorTree {
    /// (net, x, strap) of every tree column to join on Metal2 tracks.
    pub taps: Vec<(String, Nm, Rect)>,
    /// The foot node's columns.
    pub f_cols: Vec<Nm>,
    /// The foot's CLK contact (in the gap, over its VSS column).
    pub foot_x: Nm,
    /// Right edge of the last strip's Activ.
    pub right_edge: Nm,
}

/// x of the first column right of the sense amplifier (or its PMOS): Act.b
/// past x4's PMOS, Gat.b past the CLK pad over x4, and M1.b between a strap
/// run up to its track and x4's Via1 landing and VDD strap.
pub(super) fn first_x(f: &Frame, sa: &SenseAmp) -> Nm {
    let r = f.r;
    let (a, lmin) = (r.nm("Cnt_a"), r.nm("Gat_a"));
    let (pad_half, enc) = (a / 2 + r.nm("Cnt_d"), r.nm("Cnt_c") + a / 2);
    let x4 = sa.x[4];
    let m1_clear = (f.via1_m1_w() / 2 + a / 2).max(a / 2 + r.nm("V1_a") / 2 + r.nm("V1_c")) + r.nm("M1_b");
    (x4 + 2 * enc + r.nm("Act_b"))
        .max(x4 + pad_half + r.nm("Gat_b") + lmin / 2 - f.step(lmin))
        .max(r.snap_up(x4 + m1_clear))
}

/// The DCVS XOR tree from column x `x_first` on: one contacted strip per
/// pair of levels and the bottom strip with the two-finger foot (see the
/// module comment), inputs contacted below on their pin bars.
pub(super) fn xor_tree(c: &mut Cell, f: &Frame, n: i64, wt: Nm, x_first: Nm, yg: Nm) -> Result<XorTree> {
    let r = f.r;
    let lmin = r.nm("Gat_a");
    let a = r.nm("Cnt_a");
    let pad_half = a / 2 + r.nm("Cnt_d");
    let enc = r.nm("Cnt_c") + a / 2;
    let (gat_b, gat_c) = (r.nm("Gat_b"), r.nm("Gat_c"));
    let (t0, t1) = (f.n_top - wt, f.n_top);
    // Two rows of input contacts below the tree: Ai_N (on its bridge) over Ai.
    let y1 = t0 - gat_c - gat_b - pad_half;
    let y2 = y1 - 2 * pad_half - gat_b;
    // (The odd input count >= 3 is the netlist's check, xor_inputs.)
    if y2 - pad_half < f.m1_lo() + r.nm("M1_b") {
        return Err(Error::msg(format!("{}: needs a tree that fits the template", c.name)));
    }
    // Contacted pitch: every column is a node.
    let p = 2 * f.step(lmin);
    let mut xl = x_first;
    let mut taps: Vec<(String, Nm, Rect)> = Vec::new(); // (net, x, strap) to join on Metal2
    let mut f_cols: Vec<Nm> = Vec::new();
    let gl = |x: Nm, y0: Nm, y1: Nm| Rect::new(x - lmin / 2, y0, x - lmin / 2 + lmin, y1);
    // Levels 1..n-1 in pairs (n is odd): one strip holds the ring of level
    // i drawn from its lower node u(i,0) — u(i,0) [Ai] u(i-1,1) [Ai_N] u(i,1)
    // [Ai] u(i-1,0) [Ai_N] u(i,0) — and the ring of level i+1 drawn from the
    // same node: u(i,0) [Ai+1_N] u(i+1,0) [Ai+1] u(i,1) [Ai+1_N] u(i+1,1)
    // [Ai+1] u(i,0); they share the u(i,0) column between them.
    let mut i = 1;
    while i < n {
        let j = i + 1;
        let nets = [
            node(i, 0, n), node(i - 1, 1, n), node(i, 1, n), node(i - 1, 0, n), node(i, 0, n),
            node(j, 0, n), node(i, 1, n), node(j, 1, n), node(i, 0, n),
        ];
        let (ai, ain, aj, ajn) = (format!("A{i}"), format!("A{i}_N"), format!("A{j}"), format!("A{j}_N"));
        let g = [&ai, &ain, &ai, &ain, &ajn, &aj, &ajn, &aj];
        let xs: Vec<Nm> = (0..9).map(|k| xl + k * p).collect();
        let gx: Vec<Nm> = (0..8).map(|k| xl + k * p + p / 2).collect();
        let cols: Vec<Col> = nets.iter().zip(&xs).map(|(m, x)| col(*x, m, true)).collect();
        let gates: Vec<Gate> = g.iter().zip(&gx).map(|(m, x)| gate(*x, lmin, m)).collect();
        let straps = f.strip_at(c, t0, t1, &cols, &gates);
        for (k, cl) in cols.iter().enumerate() {
            taps.push((cl.net.clone(), cl.x, straps[k].unwrap()));
        }
        // Each ring's four gates: the first and third (one input) bridged
        // below the strip and contacted on row y1 on the middle gate's axis
        // (Gat.b to the bridged gates either side); the second and fourth
        // (the other input) bridged above it and contacted on the fourth's
        // extension on row y2. Metal1 jogs to the pin tracks.
        for (q, (first, second)) in [(&ai, &ain), (&ajn, &aj)].into_iter().enumerate() {
            let gq = &gx[4 * q..4 * q + 4];
            let (_, m1n) = f.poly_contact(c, gq[1], y1);
            c.add(Layer::GatPoly, Rect::new(gq[0] - lmin / 2, y1 - lmin / 2, gq[2] + lmin / 2, y1 + lmin / 2));
            c.add(Layer::GatPoly, gl(gq[0], y1, t0));
            c.add(Layer::GatPoly, gl(gq[2], y1, t0));
            input_pin(c, f, first, f.track_near(gq[1]), m1n);
            let (_, m1p) = f.poly_contact(c, gq[3], y2);
            c.add(Layer::GatPoly, gl(gq[3], y2, t0));
            input_pin(c, f, second, f.track_near(gq[3]), m1p);
            let yb = t1 + gat_c + gat_b;
            c.add(Layer::GatPoly, Rect::new(gq[1] - lmin / 2, yb, gq[3] + lmin / 2, yb + lmin));
            c.add(Layer::GatPoly, gl(gq[1], t1, yb + lmin));
            c.add(Layer::GatPoly, gl(gq[3], t1, yb + lmin));
        }
        xl = xs[8] + 2 * enc + r.nm("Act_b");
        i += 2;
    }

    // The last level and the two-finger foot: u(n-1,0) [An_N] F [CLK] VSS
    // [CLK] F [An] u(n-1,1); An_N and An contacted on row y1 (no bridge
    // runs below), the CLK fingers in the gap over the VSS column.
    let (an, ann) = (format!("A{n}"), format!("A{n}_N"));
    let xs: Vec<Nm> = (0..5).map(|k| xl + k * p).collect();
    let gx: Vec<Nm> = (0..4).map(|k| xl + k * p + p / 2).collect();
    let nets = [node(n - 1, 0, n), "F".into(), "VSS".into(), "F".into(), node(n - 1, 1, n)];
    let cols: Vec<Col> = nets.iter().zip(&xs).map(|(m, x)| col(*x, m, true)).collect();
    let gates: Vec<Gate> = [&ann, "CLK", "CLK", &an].iter().zip(&gx).map(|(g, x)| gate(*x, lmin, g)).collect();
    let straps = f.strip_at(c, t0, t1, &cols, &gates);
    for (k, cl) in cols.iter().enumerate() {
        match cl.net.as_str() {
            "VSS" => f.strap_to_rail(c, straps[k].unwrap(), false),
            "F" => f_cols.push(cl.x),
            _ => taps.push((cl.net.clone(), cl.x, straps[k].unwrap())),
        }
    }
    for (gxk, name) in [(gx[0], &ann), (gx[3], &an)] {
        let (_, m1) = f.poly_contact(c, gxk, y1);
        c.add(Layer::GatPoly, gl(gxk, y1, t0));
        input_pin(c, f, name, f.track_near(gxk), m1);
    }
    let (pad, _) = f.poly_contact(c, xs[2], yg);
    c.add(Layer::GatPoly, Rect::new(gx[1] - lmin / 2, pad.y0, gx[2] + lmin / 2, pad.y1));
    c.add(Layer::GatPoly, gl(gx[1], t1, pad.y1));
    c.add(Layer::GatPoly, gl(gx[2], t1, pad.y1));
    let foot_x = xs[2];
    xl = xs[4] + 2 * enc + r.nm("Act_b");
    Ok(XorTree { taps, f_cols, foot_x, right_edge: xl - r.nm("Act_b") - enc })
}

/// An input pin bar on track k from the rail keep-out up to a poly
/// contact's Metal1 pad, joined to the pad across its height.
fn input_pin(c: &mut Cell, f: &Frame, name: &str, k: i64, pad: Rect) {
    let bar = f.pin_bar(c, name, PinDir::Input, k, f.m1_lo(), pad.y1);
    c.add(Layer::Metal1, Rect::new(bar.x0.min(pad.x0), pad.y0, bar.x1.max(pad.x1), pad.y1));
}

/// Join the columns of each net on a horizontal Metal2 track above the CLK
/// trunk (left-edge track assignment): a Via1 on every column, its Metal1
/// strap run up to it. Via1 enclosures: V1.c on the sides and V1.c1 at the
/// ends in Metal1 (vertical), Vn.c / Vn.c1 likewise in Metal2 (horizontal).
pub(super) fn route_tracks(c: &mut Cell, f: &Frame, yg: Nm, taps: &[(String, Nm, Rect)]) -> Result<()> {
    let r = f.r;
    let v = r.nm("V1_a");
    let w2 = r.nm("Mn_a").max(v + 2 * r.nm("Vn_c"));
    let end2 = v / 2 + r.nm("Vn_c1");
    let pitch = w2 + r.nm("Mn_b");
    // Above the trunk's Via1 pads (Vn.c1 all round, see Frame::via1).
    let y_first = yg + end2 + r.nm("Mn_b") + w2 / 2;
    let y_top = f.m1_hi() - v / 2 - r.nm("V1_c1");
    let mut nets: Vec<(String, Nm, Nm)> = Vec::new();
    for (net, x, _) in taps {
        match nets.iter_mut().find(|(m, _, _)| m == net) {
            Some(e) => {
                e.1 = e.1.min(*x);
                e.2 = e.2.max(*x);
            }
            None => nets.push((net.clone(), *x, *x)),
        }
    }
    nets.retain(|(_, lo, hi)| hi > lo);
    nets.sort_by_key(|(m, lo, _)| (*lo, m.clone()));
    let mut ends: Vec<Nm> = Vec::new(); // right end of the last wire on each track
    for (net, lo, hi) in &nets {
        let (x0, x1) = (lo - end2, hi + end2);
        let k = match ends.iter().position(|e| x0 - e >= r.nm("Mn_b")) {
            Some(k) => k,
            None => {
                ends.push(Nm::MIN);
                ends.len() - 1
            }
        };
        ends[k] = x1;
        let y = y_first + k as Nm * pitch;
        if y > y_top {
            return Err(Error::msg(format!("{}: net {net} needs Metal2 track {} above the template height", c.name, k + 1)));
        }
        let xs: Vec<Nm> = taps.iter().filter(|(m, _, _)| m == net).map(|(_, x, _)| *x).collect();
        f.m2_line(c, &xs, y);
        for (_, x, strap) in taps.iter().filter(|(m, _, _)| m == net) {
            let pad = Rect::centred(*x, y, r.nm("V1_a"), v + 2 * r.nm("V1_c1"));
            c.add(Layer::Metal1, Rect::new(strap.x0, strap.y0.min(pad.y0), strap.x1, strap.y1.max(pad.y1)));
        }
    }
    Ok(())
}

/// Output pins below the sense amplifier: H on the track of its column
/// (joined to the H route), HB one track right of its column (clear of the
/// H gate contact), joined across the HB strap. Returns both bars.
pub(super) fn out_pins(c: &mut Cell, f: &Frame, sa: &SenseAmp) -> (Rect, Rect) {
    let half = f.r.nm("M1_a") / 2;
    let (x1, x3) = (sa.x[1], sa.x[3]);
    let hbar = f.pin_bar(c, "H", PinDir::Output, f.track_near(x1), f.m1_lo(), sa.yh + half);
    let hbbar = f.pin_bar(c, "HB", PinDir::Output, f.track_near(x3) + 1, f.m1_lo(), sa.nhb.y1);
    c.add(Layer::Metal1, Rect::new(sa.nhb.x0, sa.nhb.y0, hbbar.x1, sa.nhb.y1));
    (hbar, hbbar)
}

/// Where the detector put the columns S and F cross to.
struct Detector {
    s_col: Nm,
    f_col: Nm,
}

/// The sense enable from `x0` on: EN = NAND(H, HB) (PMOS EN [H] VDD [HB] EN
/// over NMOS VSS [H] nx [HB] EN, gates shared) and N3 (S [EN] F). EN joins
/// its columns and N3's gate contact in the gap. The NAND's gates are
/// contacted below its NMOS, on Metal2 lines from the H and HB output pins,
/// which this draws too.
fn detector(c: &mut Cell, f: &Frame, s: &Spec, sa: &SenseAmp, x0: Nm) -> Result<Detector> {
    let r = f.r;
    let (wnn, wnp, w3) = (s.um("en_wn_um")?, s.um("en_wp_um")?, s.um("n3_w_um")?);
    let lmin = r.nm("Gat_a");
    let (a, half) = (r.nm("Cnt_a"), r.nm("M1_a") / 2);
    let enc = r.nm("Cnt_c") + a / 2;
    let (n_top, p0, yg) = (f.n_top, f.p_bot, sa.yg);
    let p = 2 * f.step(lmin);
    let x: Vec<Nm> = (0..3).map(|k| x0 + k * p).collect();
    let (ga, gb) = (x[0] + p / 2, x[1] + p / 2);
    let nb0 = n_top - wnn;
    let ns = f.strip_at(c, nb0, n_top, &[col(x[0], "VSS", true), col(x[1], "nx", false), col(x[2], "EN", true)], &[gate(ga, lmin, "H"), gate(gb, lmin, "HB")]);
    let ps = f.strip_at(c, p0, p0 + wnp, &[col(x[0], "EN", true), col(x[1], "VDD", true), col(x[2], "EN", true)], &[gate(ga, lmin, "H"), gate(gb, lmin, "HB")]);
    f.strap_to_rail(c, ns[0].unwrap(), false);
    f.strap_to_rail(c, ps[1].unwrap(), true);
    for g in [ga, gb] {
        c.add(Layer::GatPoly, Rect::new(g - lmin / 2, n_top, g + lmin / 2, p0));
    }
    // EN: N and P on x2 joined through the gap; P x0 down to the gap row yg,
    // which runs on to N3's gate contact.
    c.add(Layer::Metal1, f.col(x[2], ns[2].unwrap().y0, ps[2].unwrap().y1));
    c.add(Layer::Metal1, Rect::new(x[0] - a / 2, yg - half, x[0] + a / 2, ps[0].unwrap().y1));
    // N3: S [EN] F, its gate contacted in the gap.
    let d0 = x[2] + 2 * enc + r.nm("Act_b");
    let gn = d0 + f.step(lmin);
    let d1 = gn + f.step(lmin);
    f.strip_at(c, n_top - w3, n_top, &[col(d0, "S", true), col(d1, "F", true)], &[gate(gn, lmin, "EN")]);
    let (pad, m1) = f.poly_contact(c, gn, yg);
    c.add(Layer::GatPoly, Rect::new(gn - lmin / 2, n_top, gn + lmin / 2, pad.y1));
    c.add(Layer::Metal1, Rect::new(x[0] - a / 2, yg - half, m1.x1, yg + half));

    // NAND gates: HB contacted under the EN column (its Via1 landing M1.b
    // below the strap), H under nx, Gat.b below HB's poly; the Metal2 lines
    // keep Mn.b between their Via1 pads.
    let (v, vc1) = (r.nm("V1_a"), r.nm("V1_c1"));
    let pad_half = a / 2 + r.nm("Cnt_d");
    let w2 = r.nm("Mn_a").max(v + 2 * r.nm("Vn_c"));
    let yb = f.pc_below(nb0).min(ns[2].unwrap().y0 - r.nm("M1_b") - (v / 2 + vc1)).min(sa.ysa - w2 - r.nm("Mn_b"));
    let ya = yb - (lmin / 2 + r.nm("Gat_b") + pad_half).max(v + 2 * r.nm("Vn_c1") + r.nm("Mn_b"));
    for (g, xc, y) in [(gb, x[2], yb), (ga, x[1], ya)] {
        let (pad, _) = f.poly_contact(c, xc, y);
        // Alone on its Via1: widened to M1.d as Frame::via1 does.
        c.add(Layer::Metal1, Rect::centred(xc, y, f.via1_m1_w(), v + 2 * vc1));
        // Gate down to the pad, joined across the pad's height (no notch).
        c.add(Layer::GatPoly, Rect::new(g - lmin / 2, pad.y0, g + lmin / 2, nb0));
        c.add(Layer::GatPoly, Rect::new(g - lmin / 2, pad.y0, pad.x1, pad.y1));
    }
    let (hbar, hbbar) = out_pins(c, f, sa);
    if ya - v / 2 - vc1 < f.m1_lo() {
        return Err(Error::msg(format!("{}: {} detector gate contacts fall below the rail keep-out", s.source, s.name)));
    }
    f.m2_line(c, &[hbar.cx(), x[1]], ya);
    f.m2_line(c, &[hbbar.cx(), x[2]], yb);
    // The Via1 landings are a little wider than the pin bars: run them up
    // the bars to the H route / HB strap, so no notch is left.
    let land = r.nm("V1_a") / 2 + r.nm("V1_c");
    c.add(Layer::Metal1, Rect::new(hbar.cx() - land, ya - v / 2 - vc1, hbar.cx() + land, hbar.y1));
    c.add(Layer::Metal1, Rect::new(hbbar.cx() - land, yb - v / 2 - vc1, hbbar.cx() + land, hbbar.y1));
    Ok(Detector { s_col: d0, f_col: d1 })
}
