//! PreH-Sing-1 NAND-n: single-input TADL with an unbalanced sense amplifier.
//! Topology derived from the TADL paper, section 2 and Table I (its figures
//! are lost): precharge PMOS VDD->H, VDD->HB on CLK low; sense amplifier P2
//! (VDD->H, gate HB), P1 (VDD->HB, gate H) with P1 = P2, N2 (H->S, gate HB)
//! and N1 (HB->S, gate H) with N1 weaker than N2 (here: same width, longer
//! channel); the NMOS tree (series A1..An) from HB to S's side, in parallel
//! with N1. Tree off: N2 wins, H = 0, HB = 1; tree on: N1 and the tree win,
//! H = 1, HB = 0. H = AND(A), HB = NAND(A).
//!
//! Beyond the paper (see tests/cases/phs1.toml): the tree has its own
//! clocked foot (HB .. T [CLK] VSS), and the amplifier's foot N3 (S -> VSS)
//! takes CLK delayed through `delay_stages` inverters (CLKD), so an on tree
//! pulls HB down before the amplifier starts.
//!
//! The circuit only: the layout engine draws it, placed by the case's
//! floorplan (groups "sa", "tree", "n3", "delay"; with `tree_chains` = k the
//! tree is k parallel chains of width tree_w / k, groups "tree", "tree2", ..).

use super::tadl::{delay_chain, nand_tree_chains, ports_hhb, precharge_sa};
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::CellClass;
use crate::layout::Frame;
use crate::netlist::Circuit;

pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let n = s.int("inputs")?;
    let (wt, wsa, wp) = (s.um("tree_w_um")?, s.um("sa_w_um")?, s.um("p_w_um")?);
    let (l1, l2) = (s.um("n1_l_um")?, s.um("n2_l_um")?);
    let stages = s.int("delay_stages")?;
    // The tree as parallel chains of equal part widths (optional, default 1).
    let chains = s.params.get("tree_chains").map(|_| s.int("tree_chains")).transpose()?.unwrap_or(1);
    if n < 2 || l1 <= l2 || stages < 2 || stages % 2 != 0 || chains < 1 || wt % (chains * f.r.grid) != 0 {
        return Err(Error::msg(format!(
            "{}: {} needs >= 2 inputs, N1 longer than N2, an even delay_stages >= 2 and tree_chains >= 1 that splits tree_w_um on the grid",
            s.source, s.name
        )));
    }
    let lmin = f.r.nm("Gat_a");
    let mut c = Circuit::new(&s.name, CellClass::Core);
    ports_hhb(&mut c, n, "*", false);
    precharge_sa(&mut c, wp, lmin, wsa, l1, l2);
    nand_tree_chains(&mut c, "HB", "T", n, wt, lmin, chains);
    delay_chain(&mut c, stages, s.um("delay_wn_um")?, s.um("delay_wp_um")?, lmin);
    c.group("n3");
    c.nmos("S", "CLKD", "VSS", wt, lmin);
    Ok(c)
}
