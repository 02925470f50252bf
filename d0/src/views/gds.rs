//! GDS through gds21: one struct per cell, Metal1.pin shapes and
//! Metal1.text labels for every pin (the kit LVS reads 8/25 texts), and
//! top cells placing instances for the check layouts.

use crate::error::{Error, Result};
use crate::geom::{Cell, Layer, Nm, Rect};
use crate::tech::Kit;
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use std::path::Path;

/// Orientation of a placed instance (DEF names).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orient {
    N,
    FS,
    FN,
    S,
}

/// A placed instance: (x, y) is the lower-left corner of its placed box.
pub struct Inst {
    pub cell: String,
    pub x: Nm,
    pub y: Nm,
    pub w: Nm,
    pub h: Nm,
    pub orient: Orient,
}

fn pt(x: Nm, y: Nm) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(kit: &Kit, l: Layer, r: &Rect) -> GdsElement {
    let (layer, datatype) = kit.gds(l);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![pt(r.x0, r.y0), pt(r.x1, r.y0), pt(r.x1, r.y1), pt(r.x0, r.y1), pt(r.x0, r.y0)],
        ..Default::default()
    })
}

pub fn cell_struct(kit: &Kit, c: &Cell) -> GdsStruct {
    let mut s = GdsStruct::new(&c.name);
    for (l, r) in &c.shapes {
        s.elems.push(boundary(kit, *l, r));
    }
    let (tl, tt) = kit.gds(Layer::Metal1Text);
    for p in &c.pins {
        for r in &p.rects {
            s.elems.push(boundary(kit, Layer::Metal1Pin, r));
        }
        let r = p.rects[0];
        // Rails: label inside the cell, over the rail's inner half.
        let (x, y) = (r.cx(), r.cy().clamp(0, c.height));
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: p.name.clone(),
            layer: tl,
            texttype: tt,
            xy: pt(x, y),
            ..Default::default()
        }));
    }
    s
}

pub fn top_struct(name: &str, insts: &[Inst]) -> GdsStruct {
    let mut s = GdsStruct::new(name);
    for i in insts {
        // GDS reflects about x first, then rotates; move the origin so the
        // placed box keeps its lower-left corner at (x, y).
        let (strans, ox, oy) = match i.orient {
            Orient::N => (None, 0, 0),
            Orient::FS => (Some(GdsStrans { reflected: true, ..Default::default() }), 0, i.h),
            Orient::FN => (Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }), i.w, 0),
            Orient::S => (Some(GdsStrans { angle: Some(180.0), ..Default::default() }), i.w, i.h),
        };
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: i.cell.clone(),
            xy: pt(i.x + ox, i.y + oy),
            strans,
            ..Default::default()
        }));
    }
    s
}

/// A fixed timestamp, so the same source writes the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let t = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: t.clone(), accessed: t }
}

pub fn write(path: &Path, name: &str, mut structs: Vec<GdsStruct>) -> Result<()> {
    let mut lib = GdsLibrary::new(name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    for s in structs.iter_mut() {
        s.dates = fixed_dates();
    }
    lib.structs = structs;
    lib.save(path).map_err(|e| Error::msg(format!("writing {}: {e:?}", path.display())))
}
