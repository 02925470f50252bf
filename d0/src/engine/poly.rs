//! Width and notch checks on the union of one net's rectangles on one
//! layer, as the kit deck sees them (it merges shapes first): the outline
//! of the union, then every pair of parallel outline edges facing each
//! other, measured Euclidean. Edges facing across the inside closer than
//! the minimum width are a neck; across the outside, closer than the
//! spacing, a notch (or two pieces too close).

use crate::geom::{Nm, Rect};

/// An outline edge: horizontal at y = `at` over x in lo..hi (or vertical
/// at x = `at` over y), the inside on the + side when `plus`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Edge {
    pub horiz: bool,
    pub at: Nm,
    pub lo: Nm,
    pub hi: Nm,
    pub plus: bool,
}

/// The outline of a union of rectangles (coordinate compression).
pub fn outline(rects: &[Rect]) -> Vec<Edge> {
    if rects.is_empty() {
        return Vec::new();
    }
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut occ = vec![false; nx * ny];
    for r in rects {
        let i0 = xs.binary_search(&r.x0).unwrap();
        let i1 = xs.binary_search(&r.x1).unwrap();
        let j0 = ys.binary_search(&r.y0).unwrap();
        let j1 = ys.binary_search(&r.y1).unwrap();
        for j in j0..j1 {
            for i in i0..i1 {
                occ[j * nx + i] = true;
            }
        }
    }
    let at = |i: isize, j: isize| -> bool { i >= 0 && j >= 0 && (i as usize) < nx && (j as usize) < ny && occ[j as usize * nx + i as usize] };
    let mut out = Vec::new();
    // Horizontal edges on each y line: between rows j-1 (below) and j.
    for j in 0..=ny {
        let mut cur: Option<Edge> = None;
        for i in 0..nx {
            let (b, a) = (at(i as isize, j as isize - 1), at(i as isize, j as isize));
            let e = if b != a { Some(a) } else { None };
            match (e, cur.as_mut()) {
                (Some(plus), Some(c)) if c.plus == plus && c.hi == xs[i] => c.hi = xs[i + 1],
                (Some(plus), _) => {
                    if let Some(c) = cur.take() {
                        out.push(c);
                    }
                    cur = Some(Edge { horiz: true, at: ys[j], lo: xs[i], hi: xs[i + 1], plus });
                }
                (None, _) => {
                    if let Some(c) = cur.take() {
                        out.push(c);
                    }
                }
            }
        }
        if let Some(c) = cur.take() {
            out.push(c);
        }
    }
    // Vertical edges on each x line: between columns i-1 (left) and i.
    for i in 0..=nx {
        let mut cur: Option<Edge> = None;
        for j in 0..ny {
            let (l, r) = (at(i as isize - 1, j as isize), at(i as isize, j as isize));
            let e = if l != r { Some(r) } else { None };
            match (e, cur.as_mut()) {
                (Some(plus), Some(c)) if c.plus == plus && c.hi == ys[j] => c.hi = ys[j + 1],
                (Some(plus), _) => {
                    if let Some(c) = cur.take() {
                        out.push(c);
                    }
                    cur = Some(Edge { horiz: false, at: xs[i], lo: ys[j], hi: ys[j + 1], plus });
                }
                (None, _) => {
                    if let Some(c) = cur.take() {
                        out.push(c);
                    }
                }
            }
        }
        if let Some(c) = cur.take() {
            out.push(c);
        }
    }
    out
}

/// A breach: two edges and the region between them.
#[derive(Debug, Clone, Copy)]
pub struct Breach {
    pub a: Edge,
    pub b: Edge,
    /// Across the inside (a neck) or the outside (a notch or gap).
    pub inside: bool,
    pub region: Rect,
}

/// Pairs of parallel edges facing each other closer than `w` across the
/// inside or `s` across the outside.
pub fn breaches(edges: &[Edge], w: Nm, s: Nm) -> Vec<Breach> {
    let mut out = Vec::new();
    for (k, a) in edges.iter().enumerate() {
        for b in &edges[k + 1..] {
            if a.horiz != b.horiz || a.at == b.at {
                continue;
            }
            let (lo, hi) = if a.at < b.at { (a, b) } else { (b, a) };
            // lo faces up when its inside is below it (outside above) or
            // its inside is above it (inside above).
            let inside = lo.plus && !hi.plus;
            let outside = !lo.plus && hi.plus;
            if !inside && !outside {
                continue;
            }
            let lim = if inside { w } else { s };
            let d_at = hi.at - lo.at;
            let d_run = (hi.lo - lo.hi).max(lo.lo - hi.hi).max(0);
            if d_at * d_at + d_run * d_run >= lim * lim {
                continue;
            }
            // Edges that share an end meet at a corner: no pair.
            if d_run == 0 && (hi.lo == lo.hi || lo.lo == hi.hi) && d_at == 0 {
                continue;
            }
            let (r0, r1) = if d_run > 0 {
                if hi.lo >= lo.hi { (lo.hi, hi.lo) } else { (hi.hi, lo.lo) }
            } else {
                (lo.lo.max(hi.lo), lo.hi.min(hi.hi))
            };
            let region = if a.horiz { Rect::new(r0, lo.at, r1, hi.at) } else { Rect::new(lo.at, r0, hi.at, r1) };
            out.push(Breach { a: *lo, b: *hi, inside, region });
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn diagonal_overlap_is_a_neck() {
        // Two 130-wide bars overlapping 25 x 10 at a corner.
        let a = Rect::new(0, 0, 100, 130);
        let b = Rect::new(75, 120, 205, 300);
        let e = outline(&[a, b]);
        let br = breaches(&e, 130, 180);
        assert!(br.iter().any(|x| x.inside));
    }

    #[test]
    fn full_width_jog_is_clean() {
        let a = Rect::new(520, 1000, 680, 1960);
        let h = Rect::new(520, 1800, 720, 1960);
        let b = Rect::new(560, 1800, 720, 3000);
        let e = outline(&[a, h, b]);
        assert!(breaches(&e, 160, 180).is_empty());
    }

    #[test]
    fn u_turn_leaves_a_notch() {
        let a = Rect::new(0, 0, 160, 1000);
        let h = Rect::new(0, 840, 420, 1000);
        let b = Rect::new(260, 0, 420, 1000);
        let e = outline(&[a, h, b]);
        let br = breaches(&e, 160, 180);
        assert!(br.iter().any(|x| !x.inside));
    }
}
