//! Finishing a routed cell: every piece of Metal1, Metal2 and poly grown
//! to its minimum area where the rules allow, checked shape against shape
//! by the same rules the router keeps.

use super::dr::Dr;
use super::space::{clean_join, dist2, overlaps, touches, GateLine, Shape, L, NONE};
use crate::geom::{Nm, Rect};

/// Spacing between two drawn shapes (None: no rule), and whether it holds
/// within one net too.
pub fn rule(dr: &Dr, a: &Shape, b: &Shape) -> Option<(Nm, bool)> {
    use L::*;
    let wide = |r: &Rect| r.w().min(r.h()) > dr.m1_e_w;
    // M1.e: beside a wide line over a parallel run longer than M1.e's run.
    let run = {
        let ox = a.r.x1.min(b.r.x1) - a.r.x0.max(b.r.x0);
        let oy = a.r.y1.min(b.r.y1) - a.r.y0.max(b.r.y0);
        ox.max(oy).max(0)
    };
    Some(match (a.layer, b.layer) {
        (Poly, Poly) => (dr.gat_b, false),
        (M1, M1) => (if (wide(&a.r) || wide(&b.r)) && run > dr.m1_e_run { dr.m1_e } else { dr.m1_b }, false),
        (M2, M2) => (dr.m2_b, false),
        (M1Keep, M1) | (M1, M1Keep) => (dr.m1_b, false),
        (M2Keep, M2) | (M2, M2Keep) => (dr.m2_b, true),
        (Cont, Cont) => (dr.cnt_b, true),
        (V1, V1) => (dr.v1_b, true),
        _ => return None,
    })
}

/// Whether shape `s` may be added to `shapes` (index `skip` left out).
pub fn legal(dr: &Dr, shapes: &[Shape], gates: &[GateLine], s: &Shape, skip: Option<usize>, w: Nm, h: Nm) -> bool {
    let keep = match s.layer {
        L::Poly => dr.half(dr.gat_b),
        L::M1 => dr.half(dr.m1_b),
        _ => dr.half(dr.m2_b),
    };
    if s.r.x0 < keep || s.r.x1 > w - keep {
        return false;
    }
    if s.layer != L::M1 && (s.r.y0 < keep || s.r.y1 > h - keep) {
        return false;
    }
    let width = match s.layer {
        L::Poly => dr.gat_a,
        L::M1 => dr.m1_a,
        _ => dr.m2_a,
    };
    for (k, o) in shapes.iter().enumerate() {
        if Some(k) == skip {
            continue;
        }
        if o.layer == L::Activ && s.layer == L::Poly {
            if overlaps(&s.r, &o.r) {
                return false;
            }
            let collinear = gates.iter().any(|g| g.activ == o.r && s.r.x0 >= g.poly.x0 && s.r.x1 <= g.poly.x1 && g.net == s.net);
            if !collinear && dist2(&s.r, &o.r) < dr.gat_d * dr.gat_d {
                return false;
            }
            continue;
        }
        let Some((sp, _)) = rule(dr, s, o) else { continue };
        let d2 = dist2(&s.r, &o.r);
        if d2 >= sp * sp {
            continue;
        }
        if o.net != s.net || o.net == NONE {
            return false;
        }
        if touches(&s.r, &o.r) || overlaps(&s.r, &o.r) {
            if !clean_join(&s.r, &o.r, width) {
                return false;
            }
        } else {
            return false;
        }
    }
    true
}

/// Area of a union of rectangles (coordinate compression).
pub fn union_area(rs: &[Rect]) -> i64 {
    let mut xs: Vec<Nm> = rs.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut a = 0;
    for w in xs.windows(2) {
        let (x0, x1) = (w[0], w[1]);
        let mut ys: Vec<(Nm, Nm)> = rs.iter().filter(|r| r.x0 <= x0 && r.x1 >= x1).map(|r| (r.y0, r.y1)).collect();
        ys.sort_unstable();
        let mut cov = 0;
        let mut cur: Option<(Nm, Nm)> = None;
        for (y0, y1) in ys {
            match cur {
                Some((a0, a1)) if y0 <= a1 => cur = Some((a0, a1.max(y1))),
                Some((a0, a1)) => {
                    cov += a1 - a0;
                    cur = Some((y0, y1));
                    let _ = a0;
                }
                None => cur = Some((y0, y1)),
            }
        }
        if let Some((a0, a1)) = cur {
            cov += a1 - a0;
        }
        a += cov * (x1 - x0);
    }
    a
}

/// Connected pieces of one layer (same net, touching or overlapping).
fn pieces(shapes: &[Shape], layer: L) -> Vec<Vec<usize>> {
    let idx: Vec<usize> = (0..shapes.len()).filter(|&i| shapes[i].layer == layer).collect();
    let mut parent: Vec<usize> = (0..idx.len()).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for a in 0..idx.len() {
        for b in a + 1..idx.len() {
            let (sa, sb) = (&shapes[idx[a]], &shapes[idx[b]]);
            if sa.net == sb.net && (touches(&sa.r, &sb.r) || overlaps(&sa.r, &sb.r)) {
                let (x, y) = (find(&mut parent, a), find(&mut parent, b));
                parent[x] = y;
            }
        }
    }
    let mut groups: std::collections::BTreeMap<usize, Vec<usize>> = Default::default();
    for a in 0..idx.len() {
        let r = find(&mut parent, a);
        groups.entry(r).or_default().push(idx[a]);
    }
    groups.into_values().collect()
}

/// Grow every Metal1, Metal2 and poly piece below its layer's minimum
/// area: lengthen one of its rectangles, the least growth that is legal.
pub fn min_area(dr: &Dr, shapes: &mut Vec<Shape>, gates: &[GateLine], w: Nm, h: Nm) -> Result<(), String> {
    for (layer, min) in [(L::Poly, dr.gat_area), (L::M1, dr.m1_area), (L::M2, dr.m2_area)] {
        for piece in pieces(shapes, layer) {
            let rs: Vec<Rect> = piece.iter().map(|&k| shapes[k].r).collect();
            let area = union_area(&rs);
            if area >= min {
                continue;
            }
            let mut done = false;
            let g = dr.grid;
            'grow: for step in 1..=200 {
                let d = step * g;
                for &k in &piece {
                    let r = shapes[k].r;
                    let cands = [
                        Rect::new(r.x0, r.y0 - d, r.x1, r.y1),
                        Rect::new(r.x0, r.y0, r.x1, r.y1 + d),
                        Rect::new(r.x0 - d, r.y0, r.x1, r.y1),
                        Rect::new(r.x0, r.y0, r.x1 + d, r.y1),
                    ];
                    for c in cands {
                        let mut rs2 = rs.clone();
                        rs2.push(c);
                        if union_area(&rs2) < min {
                            continue;
                        }
                        let s = Shape { layer, r: c, net: shapes[k].net };
                        if legal(dr, shapes, gates, &s, Some(k), w, h) {
                            shapes[k].r = c;
                            done = true;
                            break 'grow;
                        }
                    }
                }
            }
            if !done {
                let r = shapes[piece[0]].r;
                return Err(format!("{layer:?} piece at ({}, {}) of {} nm2 cannot grow to {min}", r.x0, r.y0, area));
            }
        }
    }
    Ok(())
}
