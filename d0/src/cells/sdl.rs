//! The self-timed DCVS latches (SDL) that load the TADL gates. Topology
//! derived from the TADL paper's text, section 2 (its Fig. 4 is lost).
//!
//! SDL_N (`polarity = "n"`, the default) loads every N-section gate: the
//! inputs H and HB are precharged high in the N-section precharge phase, when
//! the latch's input PMOS are off and it holds; an evaluation pulls one input
//! low and the latch takes the value without a clock. Drawn as a
//! cross-coupled NAND pair: Q = NAND(HB, QB), QB = NAND(H, Q), so after
//! evaluation Q = H, QB = HB.
//!
//! SDL_P (`polarity = "p"`) is its dual for the P-section: the inputs L and
//! LB are precharged low (CLK high), its input NMOS are off and it holds; an
//! evaluation raises one input. A cross-coupled NOR pair: QB = NOR(L, Q),
//! Q = NOR(LB, QB), so after evaluation Q = L, QB = LB.

use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{CellClass, Seq};
use crate::layout::Frame;
use crate::netlist::Circuit;

/// The circuit: SDL_N a cross-coupled NAND pair on H/HB, SDL_P the NOR
/// pair on L/LB.
pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let p_latch = match s.params.get("polarity") {
        None => false,
        Some(v) => match v.as_str() {
            Some("n") => false,
            Some("p") => true,
            _ => return Err(Error::msg(format!("{}: {} polarity must be \"n\" or \"p\"", s.source, s.name))),
        },
    };
    let (wn, wp) = (s.um("wn_um")?, s.um("wp_um")?);
    let l = f.r.nm("Gat_a");
    let mut c = Circuit::new(&s.name, CellClass::Core);
    if p_latch {
        for p in ["L", "LB"] {
            c.input(p);
        }
        // Q = NOR(LB, QB): PMOS series VDD [QB] m1 [LB] Q, NMOS parallel.
        c.pmos("m1", "LB", "Q", wp, l);
        c.pmos("VDD", "QB", "m1", wp, l);
        c.pmos("m2", "Q", "VDD", wp, l);
        c.pmos("QB", "L", "m2", wp, l);
        c.nmos("Q", "LB", "VSS", wn, l);
        c.nmos("VSS", "QB", "Q", wn, l);
        c.nmos("QB", "Q", "VSS", wn, l);
        c.nmos("VSS", "L", "QB", wn, l);
        c.seq = Some(Seq::SrLatchHigh { set: "L".into(), reset: "LB".into(), q: "Q".into(), qn: "QB".into() });
    } else {
        for p in ["H", "HB"] {
            c.input(p);
        }
        // Q = NAND(HB, QB): PMOS parallel, NMOS series Q [HB] m1 [QB] VSS.
        c.pmos("Q", "HB", "VDD", wp, l);
        c.pmos("VDD", "QB", "Q", wp, l);
        c.pmos("QB", "Q", "VDD", wp, l);
        c.pmos("VDD", "H", "QB", wp, l);
        c.nmos("m1", "HB", "Q", wn, l);
        c.nmos("VSS", "QB", "m1", wn, l);
        c.nmos("m2", "Q", "VSS", wn, l);
        c.nmos("QB", "H", "m2", wn, l);
        c.seq = Some(Seq::SrLatch { set_n: "HB".into(), reset_n: "H".into(), q: "Q".into(), qn: "QB".into() });
    }
    c.output("Q");
    c.output("QB");
    Ok(c)
}

