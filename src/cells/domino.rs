//! Conventional footed domino NAND-n (AND at the output), for comparison with
//! the PreH-Sing-1 NANDs: precharge PMOS VDD->X on CLK (low = precharge), the
//! series NMOS tree A1..An from X to a clocked NMOS foot (CLK) to VSS, a
//! static inverter X->Y, and a weak (long-channel) half keeper PMOS VDD->X
//! gated by Y. Y = AND(A) after evaluation, Y = 0 in precharge.

use super::tadl::series_tree;
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{CellClass, Seq};
use crate::layout::Frame;
use crate::netlist::Circuit;

pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let n = s.int("inputs")?;
    let (wt, wp, wn) = (s.um("tree_w_um")?, s.um("p_w_um")?, s.um("inv_wn_um")?);
    let lk = s.um("keeper_l_um")?;
    let lmin = f.r.nm("Gat_a");
    if n < 2 || lk < lmin {
        return Err(Error::msg(format!("{}: {} needs >= 2 inputs and a keeper at least the minimum length", s.source, s.name)));
    }
    let mut c = Circuit::new(&s.name, CellClass::Core);
    for i in 1..=n {
        c.input(&format!("A{i}"));
    }
    c.clock("CLK");
    c.output("Y");
    c.pmos("VDD", "X", "Y", wp, lmin);
    c.pmos("X", "Y", "VDD", wp, lk);
    c.pmos("VDD", "CLK", "X", wp, lmin);
    c.nmos("VSS", "X", "Y", wn, lmin);
    series_tree(&mut c, "X", "T", n, wt, lmin);
    let all: Vec<String> = (1..=n).map(|i| format!("A{i}")).collect();
    c.logic = vec![("Y".into(), all.join("*"))];
    c.seq = Some(Seq::Domino { clock: "CLK".into() });
    Ok(c)
}
