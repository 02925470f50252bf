//! Conventional dynamic DCVS gates, for the area and delay record:
//! precharge PMOS on H and HB, cross-coupled PMOS loads (VDD->H gate HB,
//! VDD->HB gate H), a differential NMOS tree and a clocked foot, no sense
//! amplifier. `function = "xor"`: the PreH-Diff-1 cell (cells/phd1.rs)
//! without its amplifier and detector, the same tree and two-finger foot,
//! drawn with the same pieces so the comparison isolates the circuit.
//! `function = "and"`: H = A1*..*An, HB its complement — the series stack
//! A1..An from HB to F over its clocked foot (cells/tadl.rs, as PreH-Sing-1
//! draws it) and, beside it, the parallel devices Ai_N from H to F in one
//! contacted strip H [A1_N] F [A2_N] H ..., their gates contacted alternately
//! below the strip (pins down to the rail keep-out) and above it (pins up),
//! so neighbouring pads never meet. H and F cross on Metal2 in the strip band.
//!
//! The circuit (`netlist`) is written first, from the above and the case's
//! sizes; it is the cell's CDL. The drawing (`draw`) is this file's own
//! placement code, which reads the same sizes and records no device; kit LVS
//! compares the two.

use super::phd1::{first_x, out_pins, route_tracks, xor_inputs, xor_net, xor_tree};
use super::tadl::{col, gate, nand_tree, ports_hhb, precharge_clk, precharge_loads, sense_amp, series_tree};
use super::Spec;
use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, Nm, PinDir, Rect};
use crate::layout::Frame;
use crate::netlist::Circuit;

fn function(s: &Spec) -> Result<&str> {
    match s.params.get("function").and_then(|v| v.as_str()).unwrap_or("xor") {
        f @ ("xor" | "and") => Ok(f),
        other => Err(Error::msg(format!("{}: {} function '{other}' is not xor or and", s.source, s.name))),
    }
}

/// The circuit: ports A1 A1_N .. An An_N CLK H HB; the precharge PMOS and
/// cross-coupled PMOS loads (p_w_um); for "xor" the PreH-Diff-1 tree and
/// two-finger foot, for "and" the series stack HB [A1] t1 .. [An] F [CLK]
/// VSS and the parallel devices H [Ai_N] F (all tree_w_um).
pub fn netlist(s: &Spec, f: &Frame) -> Result<Circuit> {
    let (wt, wp) = (s.um("tree_w_um")?, s.um("p_w_um")?);
    let lmin = f.r.nm("Gat_a");
    let mut c = Circuit::new(&s.name, CellClass::Core);
    if function(s)? == "xor" {
        let n = xor_inputs(s)?;
        ports_hhb(&mut c, n, "^", true);
        precharge_loads(&mut c, wp, lmin);
        xor_net(&mut c, n, wt, lmin);
    } else {
        let n = s.int("inputs")?;
        if n < 2 {
            return Err(Error::msg(format!("{}: {} needs >= 2 inputs", s.source, s.name)));
        }
        ports_hhb(&mut c, n, "*", true);
        precharge_loads(&mut c, wp, lmin);
        nand_tree(&mut c, "HB", "F", n, wt, lmin);
        c.group("parallel");
        for i in 1..=n {
            c.nmos("F", &format!("A{i}_N"), "H", wt, lmin);
        }
    }
    Ok(c)
}

/// The drawing of `netlist`: devices placed by this code from the case's
/// sizes, none recorded.
pub fn draw(s: &Spec, f: &Frame) -> Result<Cell> {
    match function(s)? {
        "xor" => draw_xor(s, f),
        _ => draw_and(s, f),
    }
}

fn draw_xor(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let n = xor_inputs(s)?;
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
    f.draw_row(&mut c, true);
    Ok(c)
}

fn draw_and(s: &Spec, f: &Frame) -> Result<Cell> {
    let r = f.r;
    let n = s.int("inputs")?;
    let (wt, wp, wroute) = (s.um("tree_w_um")?, s.um("p_w_um")?, s.um("route_w_um")?);
    // (At least two inputs is the netlist's check.)
    if wp > f.p_top - f.p_bot {
        return Err(Error::msg(format!("{}: {} PMOS do not fit the template", s.source, s.name)));
    }
    let lmin = r.nm("Gat_a");
    let (a, half) = (r.nm("Cnt_a"), r.nm("M1_a") / 2);
    let (pad_half, enc) = (a / 2 + r.nm("Cnt_d"), r.nm("Cnt_c") + a / 2);
    let mut c = Cell::new(&s.name, CellClass::Core, 0, f.h);
    let sa = sense_amp(&mut c, f, false, wroute, wp, lmin, lmin);
    let ([x0, x1, _, x3, x4], yg, ysa) = (sa.x, sa.yg, sa.ysa);

    // Series stack HB [A1] .. [An] F [CLK] VSS, A1 clear of the PMOS Activ
    // and the CLK pad over x4 (as PreH-Sing-1); HB joined at the band's top.
    let min_a1 = (x4 + 2 * enc + r.nm("Act_b") + f.step(lmin)).max(x4 + pad_half + r.nm("Gat_b") + lmin / 2);
    let k1 = (min_a1 - f.t.site_w / 2 + f.t.site_w - 1).div_euclid(f.t.site_w);
    let tree = series_tree(&mut c, f, "HB", "F", k1, n, wt, a / 2 + r.nm("M1_c1"))?;
    c.add(Layer::Metal1, Rect::new(x3 - a / 2, ysa - half, tree.top.x1, ysa + half));
    f.poly_contact(&mut c, tree.foot, yg);
    c.add(Layer::GatPoly, Rect::new(tree.foot - lmin / 2, f.n_top, tree.foot + lmin / 2, yg));

    // Parallel strip H [A1_N] F [A2_N] H ... at the contacted pitch.
    let p = 2 * f.step(lmin);
    let xp = tree.vss + 2 * enc + r.nm("Act_b");
    let (t0, t1) = (f.n_top - wt, f.n_top);
    let cols: Vec<_> = (0..=n).map(|k| col(xp + k * p, if k % 2 == 0 { "H" } else { "F" }, true)).collect();
    let gates: Vec<_> = (0..n).map(|k| gate(xp + k * p + p / 2, lmin, &format!("A{}_N", k + 1))).collect();
    f.strip_at(&mut c, t0, t1, &cols, &gates);
    // Odd inputs contacted below (row y1, pins down), even ones above (in the
    // gap, pins up); each pad on its gate's axis, Metal1 to its pin track.
    let y_lo = f.pc_below(t0).min(t0 + r.nm("Cnt_c") - r.nm("M1_c1") - r.nm("M1_b") - (a / 2 + r.nm("M1_c1")));
    let y_hi = f.pc_above(t1).max(t1 - r.nm("Cnt_c") + r.nm("M1_c1") + r.nm("M1_b") + (a / 2 + r.nm("M1_c1")));
    for (k, g) in gates.iter().enumerate() {
        let below = k % 2 == 0;
        let y = if below { y_lo } else { y_hi };
        let (pad, m1) = f.poly_contact(&mut c, g.x, y);
        let (py0, py1) = if below { (pad.y0, t0) } else { (t1, pad.y1) };
        c.add(Layer::GatPoly, Rect::new(g.x - lmin / 2, py0, g.x + lmin / 2, py1));
        let (b0, b1) = if below { (f.m1_lo(), m1.y1) } else { (m1.y0, f.m1_hi()) };
        let bar = f.pin_bar(&mut c, &g.net, PinDir::Input, f.track_near(g.x), b0, b1);
        c.add(Layer::Metal1, Rect::new(bar.x0.min(m1.x0), m1.y0, bar.x1.max(m1.x1), m1.y1));
    }
    // H (parallel strip's H columns and the SA's H column) on Metal2 at the
    // band's top; F (parallel F columns and the stack's bottom) below it.
    let on = |net: &str| cols.iter().filter(|cl| cl.net == net).map(|cl| cl.x).collect::<Vec<Nm>>();
    let mut hx = on("H");
    hx.push(x1);
    f.m2_line(&mut c, &hx, ysa);
    let mut fx = on("F");
    fx.push(tree.bottom);
    let yf = ysa - r.nm("Mn_a").max(r.nm("V1_a") + 2 * r.nm("Vn_c")) - r.nm("Mn_b");
    f.m2_line(&mut c, &fx, yf);

    // CLK: precharge gates and the foot on one Metal2 trunk.
    precharge_clk(&mut c, f, &sa);
    f.m2_jumper(&mut c, x0, tree.foot, yg);
    f.via1(&mut c, x4, yg);
    f.pin_bar(&mut c, "CLK", PinDir::Input, 1, f.m1_lo(), yg);
    out_pins(&mut c, f, &sa);
    c.width = f.sites_for(xp + n * p + enc + f.act_edge);
    f.draw_row(&mut c, true);
    Ok(c)
}
