//! CDL from the generator's intent: each cell's devices are its family's
//! netlist (`cells::netlist`), written from the case before any drawing and
//! never recorded by the drawing code or extracted from the layout.

use crate::geom::{um, Cell};
use std::fmt::Write;

pub fn subckt(c: &Cell) -> String {
    let mut s = String::new();
    writeln!(s, ".SUBCKT {} {}", c.name, c.ports.join(" ")).unwrap();
    for (i, m) in c.devices.iter().enumerate() {
        writeln!(
            s,
            "M{i} {} {} {} {} {} w={}u l={}u ng=1 m=1",
            m.d,
            m.g,
            m.s,
            m.b,
            m.kind.model(),
            um(m.w),
            um(m.l)
        )
        .unwrap();
    }
    writeln!(s, ".ENDS {}", c.name).unwrap();
    s
}

pub fn file(cells: &[&Cell]) -> String {
    let mut s = String::from("* branchsense intent netlist (generated; do not edit)\n");
    for c in cells {
        s.push('\n');
        s.push_str(&subckt(c));
    }
    s
}
