//! INV_<n>: static inverter, `fingers` parallel NMOS/PMOS pairs on one
//! strip each (S G D G S ...). Input A on pin track 0 through a poly
//! contact in the N/P gap; drains joined in the gap to output Y on the
//! first pin track right of the last drain.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, MosKind, PinDir, Rect};
use crate::layout::{Frame, Item};

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let fingers = s.int("fingers")?;
    let (wn, wp) = (s.um("wn_um")?, s.um("wp_um")?);
    if wn > f.n_top - f.n_bot || wp > f.p_top - f.p_bot || fingers < 1 {
        return Err(Error::msg(format!("{}: {} does not fit the template height", s.source, s.name)));
    }
    let mut items = vec![Item::Diff("VSS".into())];
    for k in 0..fingers {
        items.push(Item::Gate("A".into()));
        items.push(Item::Diff(if k % 2 == 0 { "Y" } else { "VSS" }.into()));
    }
    let p_items: Vec<Item> = items
        .iter()
        .map(|i| match i {
            Item::Diff(n) if n == "VSS" => Item::Diff("VDD".into()),
            other => other.clone(),
        })
        .collect();

    // Pin A's bar on track 0; the first source strap keeps M1.b from it.
    let a_right = f.t.pin_x(0) + f.t.pin_w / 2;
    let x0 = f.first_cont_x(0).max(a_right + r.nm("M1_b") + r.nm("Cnt_a") / 2);
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);
    let (n0, n1) = (f.n_top - wn, f.n_top);
    let (p0, p1) = (f.p_bot, f.p_bot + wp);
    let ns = f.strip(&mut c, MosKind::N, x0, n0, n1, &items);
    let ps = f.strip(&mut c, MosKind::P, x0, p0, p1, &p_items);
    c.width = f.sites_for(ns.activ.x1.max(ps.activ.x1) + f.act_edge);

    // Sources to the rails, drains straight across the gap.
    for (k, (x, net)) in ns.diffs.iter().enumerate() {
        if net == "VSS" {
            f.strap_to_rail(&mut c, ns.straps[k], false);
            f.strap_to_rail(&mut c, ps.straps[k], true);
        } else {
            c.add(Layer::Metal1, f.col(*x, ns.straps[k].y0, ps.straps[k].y1));
        }
    }
    // Gates joined by a poly bar through the gap, contacted under pin A.
    let yc = (f.pc_above(n1) + f.pc_below(p0)) / 2;
    let (pad, _) = f.poly_contact(&mut c, f.t.pin_x(0), yc);
    let last_gate = ns.gates.last().unwrap().0;
    c.add(Layer::GatPoly, Rect::new(pad.x0, pad.y0, last_gate + r.nm("Gat_a") / 2, pad.y1));
    f.pin_bar(&mut c, "A", PinDir::Input, 0, f.m1_lo(), f.m1_hi());

    // Output: pin track at or right of the last drain, joined in the gap.
    let drains: Vec<i64> = ns.diffs.iter().filter(|d| d.1 == "Y").map(|d| d.0).collect();
    let last = *drains.last().unwrap();
    let k = f.track_near(last);
    if f.t.pin_x(k) + f.t.pin_w / 2 + f.act_edge > c.width {
        c.width = f.sites_for(f.t.pin_x(k) + f.t.pin_w / 2 + f.act_edge);
    }
    let bar = f.pin_bar(&mut c, "Y", PinDir::Output, k, ns.straps[1].y0, ps.straps[1].y1);
    let half = r.nm("M1_a") / 2;
    c.add(Layer::Metal1, Rect::new(drains[0] - r.nm("Cnt_a") / 2, yc - half, bar.x1, yc + half));

    f.draw_row(&mut c, true);
    c.ports = vec!["A".into(), "Y".into(), "VDD".into(), "VSS".into()];
    Ok(c)
}
