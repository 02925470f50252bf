//! Conventional dynamic DCVS XOR-n / XNOR-n, for the area and delay record:
//! the PreH-Diff-1 cell (cells/phd1.rs) without a sense amplifier —
//! precharge PMOS on H and HB, cross-coupled PMOS loads (VDD->H gate HB,
//! VDD->HB gate H), the same DCVS tree and clocked two-finger foot, drawn
//! with the same generator pieces so the comparison isolates the circuit.

use super::phd1::{finish, first_x, out_pins, route_tracks, xor_tree};
use super::tadl::{precharge_clk, sense_amp};
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, PinDir};
use crate::layout::Frame;

pub fn build(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let n = s.int("inputs")?;
    let (wt, wp) = (s.um("tree_w_um")?, s.um("p_w_um")?);
    // Where PreH-Diff-1 has its NMOS pair: here only the H/HB routes and the
    // H gate contact, placed as there.
    let wroute = s.um("route_w_um")?;
    if wp > f.p_top - f.p_bot {
        return Err(Error::msg(format!("{}: {} PMOS do not fit the template", s.source, s.name)));
    }
    let lmin = r.nm("Gat_a");
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);
    let sa = sense_amp(&mut c, f, false, wroute, wp, lmin, lmin);
    let ([x0, x1, _, x3, x4], yg) = (sa.x, sa.yg);
    let tree = xor_tree(&mut c, f, n, wt, first_x(f, &sa), yg)?;

    // CLK: precharge gates and the foot on one Metal2 trunk; the foot's two
    // F columns joined on Metal2 at the strip's height.
    precharge_clk(&mut c, f, &sa);
    f.m2_jumper(&mut c, x0, tree.foot_x, yg);
    f.via1(&mut c, x4, yg);
    f.pin_bar(&mut c, "CLK", PinDir::Input, 1, f.m1_lo(), yg);
    f.m2_line(&mut c, &tree.f_cols, sa.ysa);

    let mut taps = tree.taps;
    taps.push(("H".into(), x1, sa.ph));
    taps.push(("HB".into(), x3, sa.phb));
    route_tracks(&mut c, f, yg, &taps)?;
    out_pins(&mut c, f, &sa);
    c.width = f.sites_for(tree.right_edge + f.act_edge);
    finish(&mut c, f, n);
    Ok(c)
}
