//! INV_<n>: static inverter, and the inverter chain BUF/CLKBUF build on.
//! A stage is `fingers` parallel NMOS/PMOS pairs on one strip each; the strip
//! always ends in a drain on the right (it starts with a drain when the
//! finger count is even), sources strap to the rails, drains cross the N/P
//! gap and join there. A stage's input is a poly contact in the gap: pin A's
//! bar on track 0 for the first stage, the previous stage's drains after it.
//! The last stage's output is a pin bar on the first track at or right of
//! its last drain.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, MosKind, Nm, PinDir, Rect};
use crate::layout::{Frame, Item};

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let fingers = s.int("fingers")?;
    let (wn, wp) = (s.um("wn_um")?, s.um("wp_um")?);
    chain(s, f, &[(fingers, wn, wp)], "Y")
}

/// One stage's diffusion items for the NMOS (`rail` = VSS) or PMOS strip.
fn stage_items(fingers: i64, gate: &str, out: &str, rail: &str) -> Vec<Item> {
    let mut items = Vec::new();
    // Odd fingers: S G D ... D; even: D G S ... D — a drain ends the strip.
    let mut on_drain = fingers % 2 == 0;
    items.push(Item::Diff(if on_drain { out } else { rail }.into()));
    for _ in 0..fingers {
        on_drain = !on_drain;
        items.push(Item::Gate(gate.into()));
        items.push(Item::Diff(if on_drain { out } else { rail }.into()));
    }
    items
}

/// A chain of inverter stages from pin A to pin `out`: (fingers, Wn, Wp) each.
pub fn chain(s: &Spec, f: &Frame, stages: &[(i64, Nm, Nm)], out: &str) -> Result<Cell> {
    let r = f.r;
    let a = r.nm("Cnt_a");
    for &(fingers, wn, wp) in stages {
        if wn > f.n_top - f.n_bot || wp > f.p_top - f.p_bot || fingers < 1 {
            return Err(Error::msg(format!("{}: {} does not fit the template height", s.source, s.name)));
        }
    }
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);
    // Gap row: poly bars and drain joins run at the middle of the N/P gap.
    let n1 = f.n_top;
    let p0 = f.p_bot;
    let yc = (f.pc_above(n1) + f.pc_below(p0)) / 2;
    let half = r.nm("M1_a") / 2;

    // First input: pin A on track 0.
    let (mut in_pad, mut in_m1) = f.poly_contact(&mut c, f.t.pin_x(0), yc);
    f.pin_bar(&mut c, "A", PinDir::Input, 0, f.m1_lo(), f.m1_hi());
    let mut left_activ: Option<Rect> = None;
    let mut right = 0;
    for (i, &(fingers, wn, wp)) in stages.iter().enumerate() {
        let gate = if i == 0 { "A".to_string() } else { format!("n{i}") };
        let drain = if i + 1 == stages.len() { out.to_string() } else { format!("n{}", i + 1) };
        // First column: M1.b from the input pad's Metal1, Act.b from the
        // previous stage's Activ, Act_b/2 from the cell edge.
        let mut x0 = f.first_cont_x(0).max(in_m1.x1 + r.nm("M1_b") + a / 2);
        if let Some(prev) = left_activ {
            x0 = x0.max(f.first_cont_x(prev.x1 + r.nm("Act_b")));
        }
        let ns = f.strip(&mut c, MosKind::N, x0, n1 - wn, n1, &stage_items(fingers, &gate, &drain, "VSS"));
        let ps = f.strip(&mut c, MosKind::P, x0, p0, p0 + wp, &stage_items(fingers, &gate, &drain, "VDD"));
        // Gates joined to the input pad by a poly bar along the gap.
        let last_gate = ns.gates.last().unwrap().0;
        c.add(Layer::GatPoly, Rect::new(in_pad.x0, in_pad.y0, last_gate + r.nm("Gat_a") / 2, in_pad.y1));
        let mut drains = Vec::new();
        for (k, (x, net)) in ns.diffs.iter().enumerate() {
            if net == &drain {
                c.add(Layer::Metal1, f.col(*x, ns.straps[k].y0, ps.straps[k].y1));
                drains.push(*x);
            } else {
                f.strap_to_rail(&mut c, ns.straps[k], false);
                f.strap_to_rail(&mut c, ps.straps[k], true);
            }
        }
        let last = *drains.last().unwrap();
        let join_from = drains[0] - a / 2;
        if i + 1 == stages.len() {
            // Output pin on the first track at or right of the last drain,
            // merged with the drain column over its whole height.
            let k = (last - f.t.site_w / 2 + f.t.site_w - 1).div_euclid(f.t.site_w);
            let (y0, y1) = (ns.straps.last().unwrap().y0, ps.straps.last().unwrap().y1);
            let bar = f.pin_bar(&mut c, out, PinDir::Output, k, y0, y1);
            c.add(Layer::Metal1, Rect::new(last - a / 2, y0, bar.x1, y1));
            c.add(Layer::Metal1, Rect::new(join_from, yc - half, bar.x1, yc + half));
            right = ns.activ.x1.max(bar.x1);
        } else {
            // Next stage's input pad: Gat.b clear of this stage's last gate.
            let x = last_gate + r.nm("Gat_a") / 2 + r.nm("Gat_b") + (a / 2 + r.nm("Cnt_d"));
            let x = x.max(last);
            let (pad, m1) = f.poly_contact(&mut c, x, yc);
            c.add(Layer::Metal1, Rect::new(join_from, yc - half, m1.x1, yc + half));
            in_pad = pad;
            in_m1 = m1;
            left_activ = Some(ns.activ.union(&ps.activ));
        }
    }
    c.width = f.sites_for(right + f.act_edge);
    f.draw_row(&mut c, true);
    c.ports = vec!["A".into(), out.into(), "VDD".into(), "VSS".into()];
    let inverted = stages.len() % 2 == 1;
    c.logic = vec![(out.into(), if inverted { "!A" } else { "A" }.into())];
    Ok(c)
}
