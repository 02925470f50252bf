//! TIEHI / TIELO: a constant for inputs, with no gate tied to a rail.
//! TIEHI: a diode-connected NMOS (drain = gate = n) holds n low and turns
//! on the PMOS whose drain is Y. TIELO is the mirror: a diode-connected
//! PMOS holds p high and turns on the NMOS driving Y low. The diode's drain
//! meets the shared gate in a poly contact in the N/P gap, on the side away
//! from the output's strap.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, MosKind, PinDir, Rect};
use crate::layout::{Frame, Item};

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let high = match s.text("polarity")?.as_str() {
        "high" => true,
        "low" => false,
        p => return Err(Error::msg(format!("{}: {} polarity '{p}' is not high or low", s.source, s.name))),
    };
    let (wn, wp) = (s.um("wn_um")?, s.um("wp_um")?);
    if wn > f.n_top - f.n_bot || wp > f.p_top - f.p_bot {
        return Err(Error::msg(format!("{}: {} does not fit the template height", s.source, s.name)));
    }
    let g = if high { "n" } else { "p" };
    let (nd, pd) = if high { ("n", "Y") } else { ("Y", "p") };
    let class = if high { CellClass::TieHigh } else { CellClass::TieLow };
    let mut c = Cell::new(&s.name, class, 0, f.h);
    let x0 = f.first_cont_x(0);
    let (n0, n1) = (f.n_top - wn, f.n_top);
    let (p0, p1) = (f.p_bot, f.p_bot + wp);
    let item = |src: &str, d: &str| [Item::Diff(src.into()), Item::Gate(g.into()), Item::Diff(d.into())];
    let ns = f.strip(&mut c, MosKind::N, x0, n0, n1, &item("VSS", nd));
    let ps = f.strip(&mut c, MosKind::P, x0, p0, p1, &item("VDD", pd));
    f.strap_to_rail(&mut c, ns.straps[0], false);
    f.strap_to_rail(&mut c, ps.straps[0], true);

    // One gate through both strips.
    let (gx, l) = (ns.gates[0].0, r.nm("Gat_a"));
    c.add(Layer::GatPoly, Rect::new(gx - l / 2, n1, gx - l / 2 + l, p0));
    // Diode: poly contact over the drain column, hugging the diode's side.
    let xd = ns.diffs[1].0;
    let yc = if high { f.pc_above(n1) } else { f.pc_below(p0) };
    let (pad, _) = f.poly_contact(&mut c, xd, yc);
    let gx = ns.gates[0].0 - r.nm("Gat_a") / 2;
    c.add(Layer::GatPoly, Rect::new(gx, pad.y0, pad.x1, pad.y1));
    let diode = if high { ns.straps[1] } else { ps.straps[1] };
    let a = r.nm("Cnt_a") / 2 + r.nm("M1_c1");
    c.add(Layer::Metal1, diode.union(&Rect::new(xd - r.nm("Cnt_a") / 2, yc - a, xd + r.nm("Cnt_a") / 2, yc + a)));

    // Output strap and pin on the next track right of the drain column.
    let out = if high { ps.straps[1] } else { ns.straps[1] };
    let k = f.track_near(xd);
    let (y0, y1) = if high { (out.y0, f.m1_hi()) } else { (f.m1_lo(), out.y1) };
    let bar = f.pin_bar(&mut c, "Y", PinDir::Output, k, y0, y1);
    c.width = f.sites_for(ns.activ.x1.max(bar.x1) + f.act_edge);
    f.draw_row(&mut c, true);
    c.ports = vec!["Y".into(), "VDD".into(), "VSS".into()];
    c.logic = vec![("Y".into(), if high { "1" } else { "0" }.into())];
    Ok(c)
}
