//! PreH-Diff-1 XOR-n / XNOR-n: differential-input TADL on a shared DCVS
//! tree with a clocked NMOS foot and a balanced sense amplifier.
//! Topology derived from the paper's text (Fig. 2(a) is lost): precharge
//! PMOS VDD->H, VDD->HB on CLK low; balanced sense amplifier P1 = P2
//! (cross-coupled PMOS) and N1 = N2 (cross-coupled NMOS to S); the DCVS
//! tree hangs from H and HB down to its clocked foot N4 (F -> VSS on CLK).
//!
//! Beyond the paper: the sense amplifier's NMOS reach the foot through N3
//! (S -> F), gated by EN = NAND(H, HB), so the amplifier engages only once
//! the tree has pulled one output down. Started with CLK (one foot for
//! both) the balanced amplifier pulls H and HB down together before a deep
//! tree has built a difference (XOR9: the output that stays high fell to
//! 0.3 V, measured); a fixed CLK delay cannot track the tree depth and the
//! history of its inner nodes. Cost: five transistors.

use super::tadl::{ports_hhb, precharge_sa, xor_tree};
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::CellClass;
use crate::layout::Frame;
use crate::netlist::Circuit;

pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let n = s.int("inputs")?;
    if n < 2 {
        return Err(Error::msg(format!("{}: {} needs >= 2 inputs", s.source, s.name)));
    }
    let (wt, wsa, wp, lsa) = (s.um("tree_w_um")?, s.um("sa_w_um")?, s.um("p_w_um")?, s.um("sa_l_um")?);
    let (wen_n, wen_p, w3) = (s.um("en_wn_um")?, s.um("en_wp_um")?, s.um("n3_w_um")?);
    let lmin = f.r.nm("Gat_a");
    let mut c = Circuit::new(&s.name, CellClass::Core);
    ports_hhb(&mut c, n, true, "^");
    precharge_sa(&mut c, wp, lmin, Some((wsa, lsa, lsa)));
    // The detector EN = NAND(H, HB) and N3 (S -> F, gate EN).
    c.nmos("nx", "H", "VSS", wen_n, lmin);
    c.nmos("EN", "HB", "nx", wen_n, lmin);
    c.pmos("VDD", "H", "EN", wen_p, lmin);
    c.pmos("EN", "HB", "VDD", wen_p, lmin);
    c.nmos("F", "EN", "S", w3, lmin);
    xor_tree(&mut c, n, wt, lmin);
    Ok(c)
}
