//! TIEHI / TIELO: a constant for inputs, with no gate tied to a rail.
//! TIEHI: a diode-connected NMOS (drain = gate = n) holds n low and turns
//! on the PMOS whose drain is Y. TIELO is the mirror: a diode-connected
//! PMOS holds p high and turns on the NMOS driving Y low.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::CellClass;
use crate::layout::Frame;
use crate::netlist::Circuit;

/// The circuit: TIEHI a diode-connected NMOS holding n low under the PMOS
/// that drives Y high; TIELO its mirror.
pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let high = match s.text("polarity")?.as_str() {
        "high" => true,
        "low" => false,
        p => return Err(Error::msg(format!("{}: {} polarity '{p}' is not high or low", s.source, s.name))),
    };
    let (wn, wp) = (s.um("wn_um")?, s.um("wp_um")?);
    let l = f.r.nm("Gat_a");
    let mut c = Circuit::new(&s.name, if high { CellClass::TieHigh } else { CellClass::TieLow });
    c.output("Y");
    if high {
        c.nmos("n", "n", "VSS", wn, l);
        c.pmos("Y", "n", "VDD", wp, l);
    } else {
        c.nmos("Y", "p", "VSS", wn, l);
        c.pmos("p", "p", "VDD", wp, l);
    }
    c.logic = vec![("Y".into(), if high { "1" } else { "0" }.into())];
    Ok(c)
}

