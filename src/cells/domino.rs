//! Conventional footed domino NAND-n (AND at the output), for comparison with
//! the PreH-Sing-1 NANDs: precharge PMOS VDD->X on CLK (low = precharge), the
//! series NMOS tree A1..An from X to a clocked NMOS foot (CLK) to VSS, a
//! static inverter X->Y, and a weak (long-channel) half keeper PMOS VDD->X
//! gated by Y. Y = AND(A) after evaluation, Y = 0 in precharge.
//!
//! Floorplan, left to right: one PMOS strip (Y [X] VDD [Y keeper] X [CLK]
//! VDD) over the inverter's NMOS strip (Y [X] VSS) and, right of it, the tree
//! strip (X [A1] .. [An] T [CLK] VSS) whose X column lies under the PMOS X
//! column (one vertical Metal1 strap joins them). The tree gates sit on pin
//! tracks, contacted below the tree (as in PreH-Sing-1). The inverter's gate
//! is contacted in the N/P gap and fed from the X strap on Metal1; the
//! keeper and precharge gates are contacted above the PMOS strip, and Metal2
//! carries Y from the inverter to the keeper and CLK from the precharge gate
//! over the cell to the foot (contacted in the gap) and the CLK pin at the
//! right end. Y's pin is left of the inverter.
//!
//! The circuit (`netlist`) is written first, from the above and the case's
//! sizes; it is the cell's CDL. The drawing (`draw`) is this file's own
//! placement code, which reads the same sizes and records no device; kit LVS
//! compares the two.

use super::tadl::{col, gate, nand_tree, series_tree};
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, PinDir, Rect, Seq};
use crate::layout::Frame;
use crate::netlist::Circuit;

/// The circuit: ports A1 .. An CLK Y; precharge PMOS VDD->X on CLK and the
/// half keeper VDD->X gated by Y (p_w_um; the keeper keeper_l_um long); the
/// output inverter X->Y (PMOS p_w_um, NMOS inv_wn_um); the series tree X
/// [A1] t1 .. [An] T [CLK] VSS (tree_w_um).
pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let n = s.int("inputs")?;
    let (wt, wp, wn, lk) = (s.um("tree_w_um")?, s.um("p_w_um")?, s.um("inv_wn_um")?, s.um("keeper_l_um")?);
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
    let all: Vec<String> = (1..=n).map(|i| format!("A{i}")).collect();
    c.logic = vec![("Y".into(), all.join("*"))];
    c.seq = Some(Seq::Domino { clock: "CLK".into() });
    c.group("precharge");
    c.pmos("X", "CLK", "VDD", wp, lmin);
    c.pmos("X", "Y", "VDD", wp, lk);
    c.group("inv");
    c.pmos("Y", "X", "VDD", wp, lmin);
    c.nmos("Y", "X", "VSS", wn, lmin);
    nand_tree(&mut c, "X", "T", n, wt, lmin);
    Ok(c)
}

/// The drawing of `netlist`: devices placed by this code from the case's
/// sizes, none recorded.
pub fn draw(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let n = s.int("inputs")?;
    let (wt, wp, wn) = (s.um("tree_w_um")?, s.um("p_w_um")?, s.um("inv_wn_um")?);
    let lk = s.um("keeper_l_um")?;
    let lmin = r.nm("Gat_a");
    // (At least two inputs and a keeper no shorter than the minimum are the
    // netlist's checks.)
    if wt > f.n_top - f.n_bot - 600 || wn > wt || wp > f.p_top - f.p_bot {
        return Err(Error::msg(format!("{}: {} sizes do not fit the template", s.source, s.name)));
    }
    let (a, half) = (r.nm("Cnt_a"), r.nm("M1_a") / 2);
    let pad_half = a / 2 + r.nm("Cnt_d");
    let m1_pad_half = a / 2 + r.nm("M1_c1");
    // Half width of a poly contact's Metal1 with a Via1 landing on it.
    let vhalf = m1_pad_half.max(f.via1_m1_w() / 2);
    let v2half = r.nm("V1_a") / 2 + r.nm("Vn_c1");
    let enc = r.nm("Cnt_c") + a / 2;
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);
    let (n_top, p0) = (f.n_top, f.p_bot);
    let yg = (f.pc_above(n_top) + f.pc_below(p0)) / 2;

    // ---- x positions, relative to x1 (the X column), then placed so A1
    // (one step right of x1) sits on the first pin track that leaves the
    // inverter's Activ clear of the cell edge.
    let sk = f.step(lk);
    // x0 = x1 - 2 sk. The inverter input pad (in the gap) keeps Gat.b from
    // the keeper gate's end cap and M1.b from the Y strap at xi0.
    let g0_left_from_x0 = sk - lk / 2;
    let px_from_x0 = g0_left_from_x0 - r.nm("Gat_b") - pad_half;
    let d0 = r.snap_up((2 * f.step(lmin)).max(-px_from_x0 + m1_pad_half + r.nm("M1_b") + a / 2));
    let a1_min = f.act_edge + enc + d0 + 2 * sk + f.step(lmin);
    let k1 = (a1_min - f.t.site_w / 2 + f.t.site_w - 1).div_euclid(f.t.site_w);
    let a1 = f.t.pin_x(k1);
    let x1 = a1 - f.step(lmin);
    let x0 = x1 - 2 * sk;
    let xi0 = x0 - d0;
    let gi = x0 - f.step(lmin);
    let g0 = x0 + sk;
    let g1 = x1 + f.step(lmin);
    let px = x0 + px_from_x0;

    // Pads above the PMOS strip: keeper (Y) at kx, precharge (CLK) at cx.
    let kx = r.snap_up(g0.max(x0 + a / 2 + r.nm("M1_b") + vhalf));
    let cx = r.snap_up(
        (kx + 2 * v2half + r.nm("Mn_b"))
            .max(kx + 2 * vhalf + r.nm("M1_b"))
            .max(kx + 2 * pad_half + r.nm("Gat_b"))
            .max(g0 + lk / 2 + r.nm("Gat_b") + pad_half),
    );
    let x2 = (g1 + f.step(lmin)).max(cx + vhalf + r.nm("M1_b") + a / 2);

    // ---- PMOS strip: Y [X] VDD [Y] X [CLK] VDD; inverter NMOS Y [X] VSS.
    let ps = f.strip_at(
        &mut c,
        p0,
        p0 + wp,
        &[col(xi0, "Y", true), col(x0, "VDD", true), col(x1, "X", true), col(x2, "VDD", true)],
        &[gate(gi, lmin, "X"), gate(g0, lk, "Y"), gate(g1, lmin, "CLK")],
    );
    let ns = f.strip_at(&mut c, n_top - wn, n_top, &[col(xi0, "Y", true), col(x0, "VSS", true)], &[gate(gi, lmin, "X")]);
    let (py, pv0, px1, pv2) = (ps[0].unwrap(), ps[1].unwrap(), ps[2].unwrap(), ps[3].unwrap());
    let (ny, nv) = (ns[0].unwrap(), ns[1].unwrap());
    f.strap_to_rail(&mut c, pv0, true);
    f.strap_to_rail(&mut c, pv2, true);
    f.strap_to_rail(&mut c, nv, false);
    // Inverter gate from N to P.
    c.add(Layer::GatPoly, Rect::new(gi - lmin / 2, n_top, gi + lmin / 2, p0));

    // Pad row above the PMOS strip: M1.b above every strap, Cnt.e above Activ.
    let strap_top = ps.iter().flatten().map(|s| s.y1).max().unwrap();
    let yk = r.snap_up(f.pc_above(p0 + wp).max(strap_top + r.nm("M1_b") + vhalf));
    if yk + vhalf > f.m1_hi() {
        return Err(Error::msg(format!("{}: {}: PMOS width leaves no room for the gate contacts above it", s.source, s.name)));
    }
    let ptop = p0 + wp;
    // Keeper gate (length lk) up to its pad.
    let (kpad, _) = f.poly_contact(&mut c, kx, yk);
    c.add(Layer::GatPoly, Rect::new(g0 - lk / 2, ptop, g0 - lk / 2 + lk, kpad.y1));
    c.add(Layer::GatPoly, Rect::new((g0 - lk / 2).min(kpad.x0), kpad.y0, kpad.x1.max(g0 - lk / 2 + lk), kpad.y1));
    // Precharge gate up to its pad.
    let (cpad, _) = f.poly_contact(&mut c, cx, yk);
    c.add(Layer::GatPoly, Rect::new(g1 - lmin / 2, ptop, g1 + lmin / 2, cpad.y1));
    c.add(Layer::GatPoly, Rect::new((g1 - lmin / 2).min(cpad.x0), cpad.y0, cpad.x1.max(g1 + lmin / 2), cpad.y1));

    // Y: inverter drains joined over the gap and up to the pad row; Metal2
    // jumper to the keeper's pad.
    c.add(Layer::Metal1, f.col(xi0, ny.y0, yk));
    f.m2_jumper(&mut c, xi0, kx, yk);
    // Y pin on the last track at or left of the Y column, merged with it.
    let ky = (xi0 - f.t.site_w / 2).div_euclid(f.t.site_w).max(0);
    let ybar = f.pin_bar(&mut c, "Y", PinDir::Output, ky, f.m1_lo(), py.y1);
    c.add(Layer::Metal1, Rect::new(ybar.x0, ny.y0, xi0 + a / 2, py.y1));

    // Inverter input: pad in the gap left of the keeper gate, fed on Metal1
    // from the X strap.
    let (ipad, im1) = f.poly_contact(&mut c, px, yg);
    c.add(Layer::GatPoly, Rect::new((gi - lmin / 2).min(ipad.x0), ipad.y0, ipad.x1.max(gi + lmin / 2), ipad.y1));
    c.add(Layer::Metal1, Rect::new(im1.x0, yg - half, x1 + a / 2, yg + half));

    // ---- tree strip: X [A1] .. [An] T [CLK] VSS, series gates on tracks,
    // inputs below the tree (as PreH-Sing-1).
    let tree = series_tree(&mut c, f, "X", "T", k1, n, wt, m1_pad_half)?;
    let (xfoot, xv, t1) = (tree.foot, tree.vss, n_top);
    // X: tree column up to the PMOS X column.
    c.add(Layer::Metal1, f.col(x1, tree.top.y0, px1.y1));

    // ---- CLK: foot contacted in the gap; Metal2 from the precharge pad
    // along the pad row and down to the foot; pin right of the VSS column.
    f.poly_contact(&mut c, xfoot, yg);
    c.add(Layer::GatPoly, Rect::new(xfoot - lmin / 2, t1, xfoot + lmin / 2, yg));
    f.via1(&mut c, cx, yk);
    f.via1(&mut c, xfoot, yg);
    c.add(Layer::Metal2, Rect::new(cx - v2half, yk - v2half, xfoot + v2half, yk + v2half));
    c.add(Layer::Metal2, Rect::new(xfoot - v2half, yg - v2half, xfoot + v2half, yk + v2half));
    let kc_min = xv + a / 2 + r.nm("M1_b") + f.t.pin_w / 2;
    let kc = (kc_min - f.t.site_w / 2 + f.t.site_w - 1).div_euclid(f.t.site_w);
    let cbar = f.pin_bar(&mut c, "CLK", PinDir::Input, kc, f.m1_lo(), yg + half);
    c.add(Layer::Metal1, Rect::new(xfoot, yg - half, cbar.x1, yg + half));

    let right = (xv + enc).max(x2 + enc).max(cbar.x1);
    c.width = f.sites_for(right + f.act_edge);
    f.draw_row(&mut c, true);
    Ok(c)
}
