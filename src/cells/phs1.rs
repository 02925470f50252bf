//! PreH-Sing-1 NAND-n: single-input TADL with an unbalanced sense amplifier.
//! Topology derived from the TADL paper, section 2 and Table I (its
//! figures are lost): precharge PMOS VDD->H, VDD->HB on CLK low; sense amplifier P2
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
use crate::geom::{Cell, CellClass, Layer, PinDir, PinUse, Rect};
use super::tadl::{delayed_foot, precharge_clk, sense_amp, series_tree};
use crate::layout::Frame;

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let n = s.int("inputs")?;
    let (wt, wsa, wp) = (s.um("tree_w_um")?, s.um("sa_w_um")?, s.um("p_w_um")?);
    let (l1, l2) = (s.um("n1_l_um")?, s.um("n2_l_um")?);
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
    let pad_half = a / 2 + r.nm("Cnt_d");

    // ---- sense amplifier and precharge columns
    let sa = sense_amp(&mut c, f, true, wsa, wp, l1, l2);
    let ([x0, _, x2, x3, x4], yg, ysa, yh, nhb) = (sa.x, sa.yg, sa.ysa, sa.yh, sa.nhb);
    let x1 = sa.x[1];

    // ---- tree strip: HB [A1] .. [An] S [CLK] VSS, series gates on tracks.
    // A1 clears the SA's Activ (Act.b) and the CLK pad over x4 (Gat.b).
    let min_a1 = (x3 + 2 * (r.nm("Cnt_c") + a / 2) + r.nm("Act_b") + f.step(lmin))
        .max(x4 + pad_half + r.nm("Gat_b") + lmin / 2);
    let k1 = (min_a1 - f.t.site_w / 2 + f.t.site_w - 1).div_euclid(f.t.site_w);
    let tree = series_tree(&mut c, f, "HB", "T", k1, n, wt, a / 2 + r.nm("M1_c1"))?;
    let (xfoot, xv, t1) = (tree.foot, tree.vss, n_top);
    // HB: SA column to the tree's HB column at the SA strip's height.
    c.add(Layer::Metal1, Rect::new(x3 - a / 2, ysa - half, tree.top.x1, ysa + half));

    // CLK: precharge gates contacted in the gap over the VDD columns x0 and
    // x4, the foot in the gap over the tree; one Metal2 trunk joins them.
    precharge_clk(&mut c, f, &sa);
    f.poly_contact(&mut c, xfoot, yg);
    c.add(Layer::GatPoly, Rect::new(xfoot - lmin / 2, t1, xfoot + lmin / 2, yg));
    f.via1(&mut c, x4, yg);
    f.via1(&mut c, xfoot, yg);

    // ---- delayed sense enable: CLK through `delay_stages` inverters to
    // CLKD, which gates the sense amplifier's foot N3 (S -> VSS). The tree
    // has its own foot on CLK, so an on tree pulls HB down before the sense
    // amplifier starts.
    let enc = r.nm("Cnt_c") + a / 2;
    let (wnd, wpd) = (s.um("delay_wn_um")?, s.um("delay_wp_um")?);
    let chain = delayed_foot(&mut c, f, yg, xv + 2 * enc + r.nm("Act_b"), s.int("delay_stages")?, wnd, wpd, wt)?;
    let (clk_in, xn3s) = (chain.clk_in, chain.s_col);
    // CLK trunk on Metal2 from the precharge gates to the tree foot and the
    // chain's input; S on Metal2 from the sense amplifier to N3.
    f.m2_jumper(&mut c, x0, clk_in, yg);
    f.m2_jumper(&mut c, x2, xn3s, ysa);
    let right_edge = chain.right_edge;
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
