//! Input pins drawn before routing. An input that reaches a single poly
//! piece (a gate, or aligned gates joined by poly) needs only a poly
//! contact beside it and a pin bar: that is a small packing problem along
//! each strip (series gates stand closer than two contacts, so their
//! contacts alternate above and below the strip), which a direct search
//! over a few positions solves far better than negotiated routing.
//! Candidates are tried nearest first: side, distance from the Activ,
//! sideways shift of the contact (a poly jog), the pin track and the pin's
//! place along it; the first whose shapes keep every rule against what is
//! drawn so far is taken.

use super::check::pair_bad;
use super::dr::Dr;
use super::space::{GateLine, Shape, L};
use crate::geom::{Nm, Rect};

pub struct Input {
    pub net: u32,
    /// The poly piece's rectangles (gates with their end caps, bridges).
    pub poly: Vec<Rect>,
    /// Activ bands of the gates it crosses: (y0, y1).
    pub bands: Vec<(Nm, Nm)>,
    /// The gate line's x.
    pub x: Nm,
    /// Preferred side first: +1 above, -1 below.
    pub prefer: i64,
}

pub struct Done {
    pub net: u32,
    pub shapes: Vec<Shape>,
    pub pin: Rect,
}

/// Whether `new` shapes keep every rule against `all` and the cell edges.
fn fits(dr: &Dr, all: &[Shape], gates: &[GateLine], new: &[Shape], w: Nm, h: Nm) -> bool {
    for s in new {
        let keep = match s.layer {
            L::Poly => dr.half(dr.gat_b),
            L::M1 | L::M1Keep => dr.half(dr.m1_b),
            L::M2Keep => dr.half(dr.m2_b),
            L::Cont => dr.half(dr.cnt_b),
            _ => 0,
        };
        if s.r.x0 < keep || s.r.x1 > w - keep {
            return false;
        }
        if matches!(s.layer, L::Poly | L::Cont | L::M2Keep) && (s.r.y0 < keep || s.r.y1 > h - keep) {
            return false;
        }
        for o in all {
            if o.net == s.net && o.layer == s.layer && s.layer != L::Cont {
                continue;
            }
            if pair_bad(dr, s, o, gates) || pair_bad(dr, o, s, gates) {
                return false;
            }
        }
    }
    true
}

/// Contacts and pins for `inputs`, in order; each drawn against `fixed`
/// and the ones before it. An input with no legal place is left to the
/// router.
pub fn place(dr: &Dr, fixed: &[Shape], gates: &[GateLine], inputs: &[Input], w: Nm, h: Nm) -> Vec<Done> {
    // Each input on its preferred side only (series gates alternate), or
    // free to take the other side: whichever places more.
    let strict = place_with(dr, fixed, gates, inputs, w, h, true);
    if strict.len() == inputs.len() {
        return strict;
    }
    let free = place_with(dr, fixed, gates, inputs, w, h, false);
    if std::env::var("BRANCHSENSE_PREWIRE").is_ok() {
        eprintln!("prewire: strict {:?} free {:?}", strict.iter().map(|d| d.net).collect::<Vec<_>>(), free.iter().map(|d| d.net).collect::<Vec<_>>());
    }
    if free.len() > strict.len() { free } else { strict }
}

#[allow(clippy::too_many_arguments)]
fn place_with(dr: &Dr, fixed: &[Shape], gates: &[GateLine], inputs: &[Input], w: Nm, h: Nm, strict: bool) -> Vec<Done> {
    let mut all: Vec<Shape> = fixed.to_vec();
    let mut out = Vec::new();
    let c = dr.cnt_a / 2;
    let pad = c + dr.cnt_d;
    let hp = dr.gat_a / 2;
    let hm = dr.m1_a / 2;
    let g = 2 * dr.grid;
    for inp in inputs {
        let top = inp.poly.iter().map(|r| r.y1).max().unwrap();
        let bot = inp.poly.iter().map(|r| r.y0).min().unwrap();
        let act_top = inp.bands.iter().map(|b| b.1).max().unwrap();
        let act_bot = inp.bands.iter().map(|b| b.0).min().unwrap();
        // Least distance of a contact centre from the Activ it leaves.
        let base = dr.cnt_e + c;
        let mut found: Option<Done> = None;
        let sides: &[i64] = if strict { &[inp.prefer][..] } else { &[inp.prefer, -inp.prefer][..] };
        'search: for &side in sides {
            for step in 0..100 {
                let d = base + step * g;
                let yc = if side > 0 { act_top + d } else { act_bot - d };
                for k in 0..=8 {
                    for sgn in [1, -1] {
                        if k == 0 && sgn < 0 {
                            continue;
                        }
                        let xc = inp.x + sgn * k * g;
                        let mut sh: Vec<Shape> = Vec::new();
                        let net = inp.net;
                        // Poly from the piece's end to the contact, on the gate line.
                        if side > 0 && yc + pad > top {
                            sh.push(Shape { layer: L::Poly, r: Rect::new(inp.x - hp, top - hp, inp.x + hp, yc.max(top)), net });
                        }
                        if side < 0 && yc - pad < bot {
                            sh.push(Shape { layer: L::Poly, r: Rect::new(inp.x - hp, yc.min(bot), inp.x + hp, bot + hp), net });
                        }
                        // A sideways jog at the contact's height.
                        if xc != inp.x {
                            sh.push(Shape { layer: L::Poly, r: Rect::new(inp.x.min(xc) - hp, yc - pad, inp.x.max(xc) + hp, yc + pad), net });
                        }
                        sh.push(Shape { layer: L::Poly, r: Rect::new(xc - pad, yc - pad, xc + pad, yc + pad), net });
                        sh.push(Shape { layer: L::Cont, r: Rect::new(xc - c, yc - c, xc + c, yc + c), net });
                        if !fits(dr, &all, gates, &sh, w, h) {
                            if std::env::var("BRANCHSENSE_PREWIRE").is_ok() && k == 0 && strict {
                                for x in &sh {
                                    for o in &all {
                                        if !(o.net == x.net && o.layer == x.layer && x.layer != L::Cont) && (pair_bad(dr, x, o, gates) || pair_bad(dr, o, x, gates)) {
                                            eprintln!("prewire net {} side {side} d {d}: {:?} {:?} vs {:?} {:?} net {}", inp.net, x.layer, x.r, o.layer, o.r, o.net);
                                        }
                                    }
                                }
                            }
                            continue;
                        }
                        // The pin: a bar on a nearby track, joined to the pad.
                        let k0 = (xc - dr.site / 2).div_euclid(dr.site);
                        let mut tracks: Vec<i64> = (k0 - 1..=k0 + 2).collect();
                        tracks.sort_by_key(|&t| (t * dr.site + dr.site / 2 - xc).abs());
                        for t in tracks {
                            let xp = t * dr.site + dr.site / 2;
                            for dy in [0, 1, -1, 2, -2, 3, -3] {
                                let yp = yc + dy * 3 * g;
                                let hl = dr.pin_len / 2;
                                let bar = Rect::new(xp - dr.pin_w / 2, yp - hl, xp + dr.pin_w / 2, yp + hl);
                                let mut p = sh.clone();
                                // Metal1: the contact's landing (end caps along x)
                                // and the link to the bar.
                                let (x0, x1) = (xc.min(xp), xc.max(xp));
                                p.push(Shape { layer: L::M1, r: Rect::new(x0 - c - dr.m1_c1, yc - hm, x1 + c + dr.m1_c1, yc + hm), net });
                                p.push(Shape { layer: L::M1, r: bar, net });
                                let v = dr.v1_a / 2;
                                p.push(Shape { layer: L::M1Keep, r: Rect::new(xp - (v + dr.v1_c).max(dr.pin_w / 2), yp - v - dr.v1_c1, xp + (v + dr.v1_c).max(dr.pin_w / 2), yp + v + dr.v1_c1), net });
                                p.push(Shape { layer: L::M2Keep, r: Rect::new(xp - v - dr.m2_c, yp - v - dr.m2_c1, xp + v + dr.m2_c, yp + v + dr.m2_c1), net });
                                // The bar must meet the link (no notch between them).
                                if bar.y0 > yc + hm || bar.y1 < yc - hm {
                                    continue;
                                }
                                if fits(dr, &all, gates, &p, w, h) {
                                    found = Some(Done { net, shapes: p, pin: bar });
                                    break 'search;
                                }
                                if std::env::var("BRANCHSENSE_PREWIRE").is_ok() && strict && k == 0 && dy == 0 {
                                    for x in &p {
                                        let keep = matches!(x.layer, L::M1 | L::M1Keep) && (x.r.x0 < dr.half(dr.m1_b) || x.r.x1 > w - dr.half(dr.m1_b));
                                        if keep {
                                            eprintln!("prewire pin net {} d {d} t {t}: {:?} {:?} off the cell edge", inp.net, x.layer, x.r);
                                        }
                                        for o in &all {
                                            if !(o.net == x.net && o.layer == x.layer && x.layer != L::Cont) && (pair_bad(dr, x, o, gates) || pair_bad(dr, o, x, gates)) {
                                                eprintln!("prewire pin net {} d {d} t {t}: {:?} {:?} vs {:?} {:?} net {}", inp.net, x.layer, x.r, o.layer, o.r, o.net);
                                            }
                                        }
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
        if let Some(d) = found {
            all.extend(d.shapes.iter().copied());
            out.push(d);
        }
    }
    out
}
