//! BUF_<n> and CLKBUF: two inverter stages, A -> X. The case file gives each
//! stage's fingers and widths; CLKBUF is sized for equal rise and fall.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::PinUse;
use crate::layout::Frame;
use crate::netlist::Circuit;

fn stages(s: &Spec) -> Result<Vec<(i64, crate::geom::Nm, crate::geom::Nm)>> {
    let list = |k: &str| -> Result<Vec<f64>> {
        s.params
            .get(k)
            .and_then(|v| v.as_array())
            .map(|a| a.iter().filter_map(|x| x.as_float().or(x.as_integer().map(|i| i as f64))).collect())
            .ok_or_else(|| Error::msg(format!("{}: cell {} lacks list parameter {k}", s.source, s.name)))
    };
    let (fg, wn, wp) = (list("fingers")?, list("wn_um")?, list("wp_um")?);
    if fg.len() != 2 || wn.len() != 2 || wp.len() != 2 {
        return Err(Error::msg(format!("{}: {} needs two stages in fingers, wn_um, wp_um", s.source, s.name)));
    }
    Ok((0..2).map(|i| (fg[i] as i64, crate::geom::to_nm(wn[i]), crate::geom::to_nm(wp[i]))).collect())
}

/// The circuit: two inverter stages A -> n1 -> X.
pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let mut c = super::inv::chain_netlist(s, f, &stages(s)?, "X")?;
    if s.params.get("clock").and_then(|v| v.as_bool()).unwrap_or(false) {
        for p in c.ports.iter_mut().filter(|p| p.name == "A") {
            p.use_ = PinUse::Clock;
        }
    }
    Ok(c)
}

