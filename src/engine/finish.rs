//! After routing: close gaps narrower than the spacing rule between
//! shapes of one net (the kit deck measures space within a net too), grow
//! pieces below the minimum area, and check the result against the rules
//! the engine is responsible for. The kit's deck is the final word; this
//! check stops a wrong cell before it is written.

use super::place::Site;
use super::shapes::{clean_join, dist2, neck_held, overlaps, touches, Dr, Shape, L, NONE};
use crate::geom::{Nm, Rect};

/// Rule distance between two shapes on one layer, or None when they may
/// come as close as they like (same net on a conducting layer).
fn needed(dr: &Dr, a: &Shape, b: &Shape) -> Option<Nm> {
    if a.layer != b.layer {
        return None;
    }
    let cut = matches!(a.layer, L::Cont | L::V1);
    if !cut && a.net == b.net && a.net != NONE {
        return None;
    }
    if a.layer == L::Activ {
        // Activ is checked as placed (strips of one net list are joined).
        return None;
    }
    let mut s = dr.space(a.layer);
    if a.layer == L::M1 && (a.wide || b.wide) && parallel_run(&a.r, &b.r) > dr.m1_wide_run {
        s = s.max(dr.m1_wide_s);
    }
    Some(s)
}

/// Length over which two rectangles face each other (M1.e counts it).
fn parallel_run(a: &Rect, b: &Rect) -> Nm {
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0);
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    if ox > 0 && oy <= 0 {
        ox
    } else if oy > 0 && ox <= 0 {
        oy
    } else {
        0
    }
}

/// Cross-layer rules the router keeps: routed poly off Activ (Gat.d), poly
/// contacts off Activ (Cnt.e).
fn cross(dr: &Dr, a: &Shape, b: &Shape) -> Option<Nm> {
    if b.layer != L::Activ || a.fixed {
        return None;
    }
    // A contact on Activ is a diffusion contact (its place is its site;
    // the router keeps poly contacts off Activ).
    if a.layer == L::Cont && (overlaps(&a.r, &b.r) || touches(&a.r, &b.r)) {
        return None;
    }
    match a.layer {
        L::Poly => Some(dr.gat_d),
        L::Cont => Some(dr.cnt_e),
        _ => None,
    }
}

/// The engine's own check: spacing between nets and within cut layers,
/// routed poly and contacts against Activ, and the cell-edge keep-outs.
pub fn check(dr: &Dr, shapes: &[Shape], w: Nm, h: Nm) -> Vec<String> {
    let mut errs = Vec::new();
    for (i, a) in shapes.iter().enumerate() {
        if a.layer != L::Activ && a.layer != L::M1 {
            let k = dr.edge_keep(a.layer);
            if a.r.x0 < k || a.r.x1 > w - k || a.r.y0 < k || a.r.y1 > h - k {
                errs.push(format!("{:?} {:?} of net {} within {} of the cell edge", a.layer, a.r, a.net, k));
            }
        } else if a.layer == L::M1 && !a.wide {
            let k = dr.edge_keep(L::M1);
            if a.r.x0 < k || a.r.x1 > w - k {
                errs.push(format!("M1 {:?} of net {} within {} of the cell edge", a.r, a.net, k));
            }
        }
        for b in &shapes[i + 1..] {
            if let Some(s) = needed(dr, a, b) {
                let same_cut = a.r == b.r;
                if !same_cut && dist2(&a.r, &b.r) < s * s {
                    errs.push(format!("{:?} nets {}/{}: {:?} and {:?} closer than {}", a.layer, a.net, b.net, a.r, b.r, s));
                }
            }
            for (p, q) in [(a, b), (b, a)] {
                if let Some(s) = cross(dr, p, q) {
                    if dist2(&p.r, &q.r) < s * s {
                        errs.push(format!("{:?} of net {} {:?} closer than {} to Activ {:?}", p.layer, p.net, p.r, s, q.r));
                    }
                }
            }
        }
    }
    for (i, a) in shapes.iter().enumerate() {
        if !matches!(a.layer, L::Poly | L::M1 | L::M2) || a.wide {
            continue;
        }
        for b in &shapes[i + 1..] {
            if b.layer == a.layer && b.net == a.net && !b.wide && !clean_join(&a.r, &b.r, dr.width(a.layer)) && !bridged(dr, shapes, a, b) {
                errs.push(format!("{:?} neck of net {} between {:?} and {:?}", a.layer, a.net, a.r, b.r));
            }
        }
    }
    for (i, j) in notches(dr, shapes) {
        errs.push(format!("{:?} notch of net {} between {:?} and {:?}", shapes[i].layer, shapes[i].net, shapes[i].r, shapes[j].r));
    }
    errs
}

/// Two shapes of one net that meet with a neck are fine when a third
/// shape of the net removes one of the neck's concave corners.
fn bridged(_dr: &Dr, shapes: &[Shape], a: &Shape, b: &Shape) -> bool {
    let others: Vec<Rect> = shapes.iter().filter(|c| c.layer == a.layer && c.net == a.net).map(|c| c.r).collect();
    neck_held(&a.r, &b.r, &others)
}

/// Is `r` on `layer` of net `net` legal against every other shape?
fn fits(dr: &Dr, shapes: &[Shape], layer: L, net: u32, r: &Rect, w: Nm, h: Nm) -> bool {
    let probe = Shape::new(layer, *r, net, false);
    let k = dr.edge_keep(layer);
    if r.x0 < k || r.x1 > w - k {
        return false;
    }
    if layer != L::M1 && (r.y0 < k || r.y1 > h - k) {
        return false;
    }
    let sp = dr.space(layer);
    for s in shapes {
        if s.layer == layer && s.net == net && !clean_join(r, &s.r, dr.width(layer)) {
            return false;
        }
        // No new corner-to-corner gap to a shape of the same net.
        if s.layer == layer && s.net == net && !touches(r, &s.r) && !overlaps(r, &s.r) && dist2(r, &s.r) < sp * sp {
            let ox = r.x1.min(s.r.x1) - r.x0.max(s.r.x0);
            let oy = r.y1.min(s.r.y1) - r.y0.max(s.r.y0);
            if ox <= 0 && oy <= 0 {
                return false;
            }
        }
        if let Some(sp) = needed(dr, &probe, s) {
            if dist2(r, &s.r) < sp * sp {
                return false;
            }
        }
        if layer == L::Poly && s.layer == L::Activ && dist2(r, &s.r) < dr.gat_d * dr.gat_d {
            return false;
        }
    }
    true
}

/// The region between two rectangles that face each other across a gap
/// (within their common x or y range, or the box between facing corners).
pub fn gap_region(a: &Rect, b: &Rect) -> Rect {
    let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if ox1 > ox0 {
        Rect::new(ox0, oy1.min(oy0), ox1, oy0.max(oy1))
    } else if oy1 > oy0 {
        Rect::new(ox1.min(ox0), oy0, ox0.max(ox1), oy1)
    } else {
        Rect::new(ox1.min(ox0), oy1.min(oy0), ox0.max(ox1), oy0.max(oy1))
    }
}

/// Two shapes of one net passing corner to corner (no overlap in x or y)
/// are no notch when metal of the net holds one of the other two corners
/// of the box between them: the two then sit on the arms of one inner
/// corner of the outline, whose edges meet there (the deck's space check
/// flags facing edges of an outline, not the two arms of a corner).
pub fn inner_corner(a: &Rect, b: &Rect, same: &[Rect]) -> bool {
    let (l, r) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
    if l.x1 > r.x0 {
        return false;
    }
    // Other corners of the box between the facing corners, each with the
    // point just outside the box beyond it.
    let (x0, x1) = (l.x1, r.x0);
    let pts = if l.y1 <= r.y0 {
        // l below-left of r: box corners (x0, r.y0) and (x1, l.y1).
        [(x0 - 1, r.y0 + 1), (x1 + 1, l.y1 - 1)]
    } else if r.y1 <= l.y0 {
        // l above-left of r: box corners (x0, r.y1) and (x1, l.y0).
        [(x0 - 1, r.y1 - 1), (x1 + 1, l.y0 + 1)]
    } else {
        return false;
    };
    pts.iter().any(|&(x, y)| same.iter().any(|m| m.x0 < x && x < m.x1 && m.y0 < y && y < m.y1))
}

/// Is every point of `g` inside one of `rs`? A gap of no width (two
/// corners meeting) counts as its 1 nm neighbourhood.
pub fn covered(g: &Rect, rs: &[Rect]) -> bool {
    let g = Rect::new(g.x0, g.y0, g.x1.max(g.x0 + 1), g.y1.max(g.y0 + 1));
    let g = if g.w() == 1 || g.h() == 1 { g.grow(1) } else { g };
    let clipped: Vec<Rect> = rs
        .iter()
        .filter(|r| overlaps(r, &g))
        .map(|r| Rect::new(r.x0.max(g.x0), r.y0.max(g.y0), r.x1.min(g.x1), r.y1.min(g.y1)))
        .collect();
    union_area(&clipped) == g.w() * g.h()
}

/// Same-net pairs on conducting layers whose gap the kit deck would see as
/// a space or notch violation: closer than the rule with the gap not
/// filled by other shapes of the net, or meeting at a lone corner.
fn notches(dr: &Dr, shapes: &[Shape]) -> Vec<(usize, usize)> {
    // Shapes grouped by (layer, net): only those can notch each other.
    let mut groups: std::collections::BTreeMap<(L, u32), Vec<usize>> = std::collections::BTreeMap::new();
    for (i, s) in shapes.iter().enumerate() {
        if s.net != NONE && matches!(s.layer, L::Poly | L::M1 | L::M2) {
            groups.entry((s.layer, s.net)).or_default().push(i);
        }
    }
    let mut out = Vec::new();
    for ((layer, _), idx) in groups {
        let sp = dr.space(layer);
        let same: Vec<Rect> = idx.iter().map(|&k| shapes[k].r).collect();
        for (x, &i) in idx.iter().enumerate() {
            for &j in &idx[x + 1..] {
                let (a, b) = (&shapes[i].r, &shapes[j].r);
                let d2 = dist2(a, b);
                let corner = d2 == 0 && !overlaps(a, b) && !touches(a, b);
                if !(corner || (d2 > 0 && d2 < sp * sp)) {
                    continue;
                }
                if !covered(&gap_region(a, b), &same) && !inner_corner(a, b, &same) {
                    out.push((i, j));
                }
            }
        }
    }
    out
}

/// Close every gap narrower than the spacing rule between two shapes of one
/// net on a conducting layer (and corner-only contacts), with a filler at
/// least a minimum width across. Err names a gap that cannot be closed.
pub fn fill_gaps(dr: &Dr, shapes: &mut Vec<Shape>, w: Nm, h: Nm) -> Result<(), String> {
    for _round in 0..8 {
        let todo = notches(dr, shapes);
        if std::env::var("BRANCHSENSE_TRACE").is_ok() {
            eprintln!("    fill round {_round}: {} gaps over {} shapes", todo.len(), shapes.len());
        }
        if todo.is_empty() {
            return Ok(());
        }
        for (i, j) in todo {
            let (a, b) = (shapes[i], shapes[j]);
            let same: Vec<Rect> = shapes.iter().filter(|x| x.layer == a.layer && x.net == a.net).map(|x| x.r).collect();
            if covered(&gap_region(&a.r, &b.r), &same) {
                continue; // closed by an earlier filler
            }
            let wmin = match a.layer {
                L::Poly => dr.gat_a,
                L::M1 => dr.m1_a,
                _ => dr.m2_a,
            };
            let Some(f) = fillers(&a.r, &b.r, wmin).into_iter().find(|f| fits(dr, shapes, a.layer, a.net, f, w, h)) else {
                return Err(format!("{:?} gap of net {} between {:?} and {:?} cannot be closed", a.layer, a.net, a.r, b.r));
            };
            shapes.push(Shape::new(a.layer, f, a.net, false));
        }
    }
    let left = notches(dr, shapes);
    let (i, j) = left[0];
    Err(format!("gap filling did not settle: {:?} gap of net {} between {:?} and {:?}", shapes[i].layer, shapes[i].net, shapes[i].r, shapes[j].r))
}

/// Rectangles that would join a and b across their gap, at least `wmin`
/// across, best first: the gap itself (widened), one shape stretched along
/// its axis to the other, the square over two facing corners.
fn fillers(a: &Rect, b: &Rect, wmin: Nm) -> Vec<Rect> {
    let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    let widen = |lo: Nm, hi: Nm, min_lo: Nm, max_hi: Nm| -> (Nm, Nm) {
        if hi - lo >= wmin {
            return (lo, hi);
        }
        // Even in kit-grid steps, so both halves stay on the grid.
        let need = (wmin - (hi - lo) + 9) / 10 * 10;
        let mut l = lo - need / 2;
        let mut h = hi + (need - need / 2);
        if l < min_lo {
            h += min_lo - l;
            l = min_lo;
        }
        if h > max_hi {
            l -= h - max_hi;
            h = max_hi;
        }
        (l, h)
    };
    let u = a.union(b);
    let mut out = Vec::new();
    if ox1 > ox0 {
        let (x0, x1) = widen(ox0, ox1, u.x0, u.x1);
        out.push(Rect::new(x0, oy1.min(oy0), x1, oy0.max(oy1)));
    } else if oy1 > oy0 {
        let (y0, y1) = widen(oy0, oy1, u.y0, u.y1);
        out.push(Rect::new(ox1.min(ox0), y0, ox0.max(ox1), y1));
    }
    // One shape stretched along an axis until it spans the other's range.
    for (p, q) in [(a, b), (b, a)] {
        out.push(Rect::new(p.x0, p.y0.min(q.y0), p.x1, p.y1.max(q.y1)));
        out.push(Rect::new(p.x0.min(q.x0), p.y0, p.x1.max(q.x1), p.y1));
    }
    if ox1 <= ox0 && oy1 <= oy0 {
        let (l, r) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
        let (cy0, cy1) = if l.y1 <= r.y0 { (l.y1 - wmin, r.y0 + wmin) } else { (r.y1 - wmin, l.y0 + wmin) };
        out.push(Rect::new(l.x1 - wmin, cy0, r.x0 + wmin, cy1));
    }
    out
}

/// Area of a union of rectangles (exact, by coordinate compression).
pub fn union_area(rs: &[Rect]) -> i64 {
    let mut xs: Vec<Nm> = rs.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();
    let mut total = 0;
    for k in 0..xs.len().saturating_sub(1) {
        let (xa, xb) = (xs[k], xs[k + 1]);
        let mut iv: Vec<(Nm, Nm)> = rs.iter().filter(|r| r.x0 <= xa && r.x1 >= xb).map(|r| (r.y0, r.y1)).collect();
        iv.sort_unstable();
        let mut len = 0;
        let mut cur: Option<(Nm, Nm)> = None;
        for (a, b) in iv {
            match cur {
                Some((c0, c1)) if a <= c1 => cur = Some((c0, c1.max(b))),
                Some((c0, c1)) => {
                    len += c1 - c0;
                    cur = Some((a, b));
                    let _ = c0;
                }
                None => cur = Some((a, b)),
            }
        }
        if let Some((c0, c1)) = cur {
            len += c1 - c0;
        }
        total += len * (xb - xa);
    }
    total
}

/// Grow every piece of Metal1, Metal2 and poly below its minimum area,
/// lengthening its longest rectangle where the rules allow.
pub fn min_area(dr: &Dr, shapes: &mut Vec<Shape>, w: Nm, h: Nm) -> Result<(), String> {
    for layer in [L::Poly, L::M1, L::M2] {
        let min = match layer {
            L::Poly => dr.gat_area,
            L::M1 => dr.m1_area,
            _ => dr.m2_area,
        };
        loop {
            // Pieces: touching shapes of one net.
            let idx: Vec<usize> = (0..shapes.len()).filter(|&i| shapes[i].layer == layer && !shapes[i].wide).collect();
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
                    if sa.net == sb.net && touches(&sa.r, &sb.r) {
                        let (x, y) = (find(&mut parent, a), find(&mut parent, b));
                        parent[x] = y;
                    }
                }
            }
            let mut small: Option<Vec<usize>> = None;
            let mut roots: Vec<usize> = (0..idx.len()).map(|a| find(&mut parent, a)).collect();
            roots.sort_unstable();
            roots.dedup();
            for r in roots {
                let members: Vec<usize> = (0..idx.len()).filter(|&a| find(&mut parent, a) == r).map(|a| idx[a]).collect();
                let rs: Vec<Rect> = members.iter().map(|&k| shapes[k].r).collect();
                if union_area(&rs) < min {
                    small = Some(members);
                    break;
                }
            }
            let Some(members) = small else { break };
            let rs: Vec<Rect> = members.iter().map(|&k| shapes[k].r).collect();
            let area = union_area(&rs);
            let net = shapes[members[0]].net;
            // Try each member, longest first, each direction; keep the
            // first growth that fits and brings the piece to the minimum.
            let mut order = members.clone();
            order.sort_by_key(|&k| -(shapes[k].r.w().max(shapes[k].r.h())));
            let mut done = false;
            'grow: for &k in &order {
                let r = shapes[k].r;
                for vertical in [r.h() >= r.w(), r.h() < r.w()] {
                    let across = if vertical { r.w() } else { r.h() };
                    for step in 1..=4 {
                        let need = dr.up(((min - area) + across - 1) / across * step);
                        for (lo, hi) in [(need, 0), (0, need), (dr.up(need / 2), dr.up(need - need / 2))] {
                            let g = if vertical { Rect::new(r.x0, r.y0 - lo, r.x1, r.y1 + hi) } else { Rect::new(r.x0 - lo, r.y0, r.x1 + hi, r.y1) };
                            let others: Vec<Shape> = shapes.iter().enumerate().filter(|(i, _)| *i != k).map(|(_, s)| *s).collect();
                            let mut rs2: Vec<Rect> = members.iter().filter(|&&m| m != k).map(|&m| shapes[m].r).collect();
                            rs2.push(g);
                            if union_area(&rs2) >= min && fits(dr, &others, layer, net, &g, w, h) {
                                shapes[k].r = g;
                                done = true;
                                break 'grow;
                            }
                        }
                    }
                }
            }
            if !done {
                return Err(format!("{layer:?} piece of net {net} at {:?} below the minimum area and cannot grow", rs[0]));
            }
        }
    }
    Ok(())
}

/// More contacts on every contacted column: from the contacts the router
/// placed, outward along the column on the contact pitch while the Metal1
/// strap that joins them keeps its spacing to every other net (a column's
/// resistance falls with its contacts; where routing needs the room, the
/// column keeps the ones it has).
pub fn grow_straps(dr: &Dr, shapes: &mut Vec<Shape>, sites: &[Site], w: Nm, h: Nm) {
    let (a, pitch) = (dr.cnt_a, dr.cnt_a + dr.cnt_b);
    for site in sites {
        let on = |s: &Shape| s.layer == L::Cont && s.net == site.net && s.r.cx() == site.x && s.r.cy() >= site.y0 && s.r.cy() <= site.y1;
        let ys: Vec<Nm> = shapes.iter().filter(|s| on(s)).map(|s| s.r.cy()).collect();
        let (Some(&lo), Some(&hi)) = (ys.iter().min(), ys.iter().max()) else { continue };
        for dir in [-1i64, 1] {
            let mut y = if dir < 0 { lo } else { hi };
            loop {
                let ny = y + dir * pitch;
                if ny < site.y0 || ny > site.y1 {
                    break;
                }
                let cut = Rect::new(site.x - a / 2, ny - a / 2, site.x - a / 2 + a, ny - a / 2 + a);
                let strap = Rect::new(site.x - a / 2, y.min(ny) - a / 2 - dr.m1_c1, site.x - a / 2 + a, y.max(ny) + a / 2 + dr.m1_c1);
                if !fits(dr, shapes, L::Cont, site.net, &cut, w, h) || !fits(dr, shapes, L::M1, site.net, &strap, w, h) {
                    break;
                }
                shapes.push(Shape::new(L::Cont, cut, site.net, false));
                shapes.push(Shape::new(L::M1, strap, site.net, false));
                y = ny;
            }
        }
    }
}
