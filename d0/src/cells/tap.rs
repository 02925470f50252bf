//! TAP: the well tie the tapless cells rely on. An N+ tie in the NWell under
//! VDD and a P+ tie (pSD) in the substrate over VSS, both contacted to their
//! rail. The N+ tie sits in a hole of the row's pSD band; the substrate
//! tie's own pSD stops pSD.b/2 above the bottom edge.

use super::Spec;
use crate::error::Result;
use crate::geom::{Cell, CellClass, Layer, Rect};
use crate::layout::Frame;

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let sites = s.int("sites")?;
    let tie_h = s.um("tie_h_um")?;
    let w = sites * f.t.site_w;
    let mut c = Cell::new(&s.name, CellClass::WellTap, w, f.h);
    f.draw_row(&mut c, false);

    // Substrate tie: pSD keeps pSD.d from a neighbour's N+ Activ at the
    // left/right edge; Activ sits pSD.c1 inside the pSD, Act.b/2 off the
    // bottom edge.
    // Its pSD stops pSD.b/2 short of the bottom edge, so a TAP in the flipped
    // row below, at any x offset, is either merged or pSD.b apart.
    let psd_x = r.nm("pSD_d");
    let psd_y = r.snap_up(r.nm("pSD_b") / 2);
    let c1 = r.nm("pSD_c1");
    let act = Rect::new(psd_x + c1, psd_y + c1, w - psd_x - c1, psd_y + c1 + tie_h);
    c.add(Layer::Activ, act);
    c.add(Layer::PSD, Rect::new(psd_x, psd_y, w - psd_x, act.y1 + c1));
    let m = f.cont_array(&mut c, act);
    c.add(Layer::Metal1, Rect::new(m.x0, 0, m.x1, m.y1));

    // NWell tie: N+ Activ in a hole of the row's pSD band. The band stays
    // whole (pSD.a) on all four sides of the hole, so every neighbour — a
    // flipped row above at any x offset included — meets an unbroken pSD
    // edge, and the tie keeps NW.e inside the NWell where a row ends here.
    let d1 = r.nm("pSD_d1");
    let tie_x = r.nm("NW_e").max(r.nm("pSD_a") + d1);
    let top = f.h - r.nm("pSD_a") - d1;
    let act = Rect::new(tie_x, top - tie_h, w - tie_x, top);
    let hole = act.grow(d1);
    for band in [
        Rect::new(0, f.t.psd_y, hole.x0, f.h),
        Rect::new(hole.x1, f.t.psd_y, w, f.h),
        Rect::new(hole.x0, hole.y1, hole.x1, f.h),
        Rect::new(hole.x0, f.t.psd_y, hole.x1, hole.y0),
    ] {
        c.add(Layer::PSD, band);
    }
    c.add(Layer::Activ, act);
    let m = f.cont_array(&mut c, act);
    c.add(Layer::Metal1, Rect::new(m.x0, m.y0, m.x1, f.h));

    c.ports = vec!["VDD".into(), "VSS".into()];
    Ok(c)
}
