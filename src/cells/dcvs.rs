//! Conventional dynamic DCVS gates, for the area and delay record:
//! precharge PMOS on H and HB, cross-coupled PMOS loads (VDD->H gate HB,
//! VDD->HB gate H), a differential NMOS tree and a clocked foot, no sense
//! amplifier. `function = "xor"`: the PreH-Diff-1 cell's tree and
//! two-finger foot without its amplifier and detector, so the comparison
//! isolates the circuit. `function = "and"`: H = A1*..*An, HB its
//! complement: the series stack A1..An from HB to F over its clocked foot
//! and the parallel devices Ai_N from H to F.

use super::tadl::{ports_hhb, precharge_sa, series_tree, xor_tree};
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::CellClass;
use crate::layout::Frame;
use crate::netlist::Circuit;

pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let n = s.int("inputs")?;
    let (wt, wp) = (s.um("tree_w_um")?, s.um("p_w_um")?);
    let lmin = f.r.nm("Gat_a");
    if n < 2 {
        return Err(Error::msg(format!("{}: {} needs >= 2 inputs", s.source, s.name)));
    }
    let mut c = Circuit::new(&s.name, CellClass::Core);
    match s.params.get("function").and_then(|v| v.as_str()).unwrap_or("xor") {
        "xor" => {
            ports_hhb(&mut c, n, true, "^");
            precharge_sa(&mut c, wp, lmin, None);
            xor_tree(&mut c, n, wt, lmin);
        }
        "and" => {
            ports_hhb(&mut c, n, true, "*");
            precharge_sa(&mut c, wp, lmin, None);
            series_tree(&mut c, "HB", "F", n, wt, lmin);
            for i in 1..=n {
                let an = format!("A{i}_N");
                if i % 2 == 1 {
                    c.nmos("F", &an, "H", wt, lmin);
                } else {
                    c.nmos("H", &an, "F", wt, lmin);
                }
            }
        }
        other => return Err(Error::msg(format!("{}: {} function '{other}' is not xor or and", s.source, s.name))),
    }
    Ok(c)
}
