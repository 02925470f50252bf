//! FILL: rails, NWell and pSD only, `sites` wide, to close gaps in a row.

use super::Spec;
use crate::error::Result;
use crate::geom::{Cell, CellClass};
use crate::layout::Frame;

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let sites = s.int("sites")?;
    let mut c = Cell::new(&s.name, CellClass::Spacer, sites * f.t.site_w, f.h);
    f.draw_row(&mut c, true);
    c.ports = vec!["VDD".into(), "VSS".into()];
    Ok(c)
}
