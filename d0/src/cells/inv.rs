//! INV_<n>: static inverter, and the inverter chain BUF/CLKBUF build on.
//! A stage is `fingers` parallel NMOS/PMOS pairs; the engine draws them.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{CellClass, MosKind, Nm};
use crate::layout::Frame;
use crate::netlist::Circuit;

/// The circuit: `fingers` parallel NMOS/PMOS pairs from A to Y.
pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let fingers = s.int("fingers")?;
    let (wn, wp) = (s.um("wn_um")?, s.um("wp_um")?);
    chain_netlist(s, f, &[(fingers, wn, wp)], "Y")
}

/// A chain of inverter stages from pin A to pin `out`, (fingers, Wn, Wp)
/// each; the inner nodes are n1, n2, ...
pub fn chain_netlist(s: &Spec, f: &Frame, stages: &[(i64, Nm, Nm)], out: &str) -> Result<Circuit> {
    let l = f.r.nm("Gat_a");
    let mut c = Circuit::new(&s.name, CellClass::Core);
    c.input("A");
    c.output(out);
    for (i, &(fingers, wn, wp)) in stages.iter().enumerate() {
        if fingers < 1 {
            return Err(Error::msg(format!("{}: {} needs at least one finger per stage", s.source, s.name)));
        }
        let gate = if i == 0 { "A".to_string() } else { format!("n{i}") };
        let drain = if i + 1 == stages.len() { out.to_string() } else { format!("n{}", i + 1) };
        c.fingers(MosKind::N, &drain, &gate, "VSS", wn, l, fingers);
        c.fingers(MosKind::P, &drain, &gate, "VDD", wp, l, fingers);
    }
    let inverted = stages.len() % 2 == 1;
    c.logic = vec![(out.into(), if inverted { "!A" } else { "A" }.into())];
    Ok(c)
}

