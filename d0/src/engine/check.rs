//! The engine's own check of its shapes, by the rules it draws with: a
//! route is taken only when this finds nothing, so the kit deck sees no
//! cell the engine already knows to be wrong. Also the notch fill: two
//! pieces of one net closer than the spacing rule leave a slot the deck
//! calls a notch; the slot is filled with metal of that net.

use super::dr::Dr;
use super::finish::rule;
use super::space::{dist2, overlaps, GateLine, Shape, L, NONE};
use crate::geom::{Nm, Rect};

fn conductor(l: L) -> bool {
    matches!(l, L::Poly | L::M1 | L::M2)
}

fn width(dr: &Dr, l: L) -> Nm {
    match l {
        L::Poly => dr.gat_a,
        L::M1 => dr.m1_a,
        _ => dr.m2_a,
    }
}

/// Sorted by x0 with the largest width seen so far: neighbours of a shape
/// are found by scanning from the first whose x0 could reach.
/// Wide shapes (the rails) are always neighbours.
struct Index {
    order: Vec<usize>,
    wide: Vec<usize>,
    max_w: Nm,
}

const WIDE: Nm = 3000;

impl Index {
    fn new(shapes: &[Shape]) -> Index {
        let mut order: Vec<usize> = (0..shapes.len()).filter(|&k| shapes[k].r.w() <= WIDE).collect();
        order.sort_by_key(|&k| shapes[k].r.x0);
        let wide = (0..shapes.len()).filter(|&k| shapes[k].r.w() > WIDE).collect();
        let max_w = order.iter().map(|&k| shapes[k].r.w()).max().unwrap_or(0);
        Index { order, wide, max_w }
    }
    /// Shapes whose x range comes within `m` of [x0, x1].
    fn near<'a>(&'a self, shapes: &'a [Shape], x0: Nm, x1: Nm, m: Nm) -> impl Iterator<Item = usize> + 'a {
        let lo = x0 - m - self.max_w;
        let start = self.order.partition_point(|&k| shapes[k].r.x0 < lo);
        self.order[start..]
            .iter()
            .copied()
            .take_while(move |&k| shapes[k].r.x0 <= x1 + m)
            .filter(move |&k| shapes[k].r.x1 >= x0 - m)
            .chain(self.wide.iter().copied())
    }
}

/// The slot between two shapes of one net closer than the rule, as the
/// rectangle that fills it: across their common span where their
/// projections overlap, else the box between their facing corners.

/// Notch fills: every gap between pieces of one net on one layer closer
/// than the spacing (a notch in the merged shape) filled with metal of
/// that net, at least the minimum width across and reaching that width
/// into both sides, until no gap is left or three passes are done.
pub fn notch_fills(dr: &Dr, shapes: &[Shape]) -> Vec<Shape> {
    let mut fills: Vec<Shape> = Vec::new();
    for _pass in 0..3 {
        let mut all: Vec<Shape> = shapes.to_vec();
        all.extend(fills.iter().copied());
        let mut added = 0;
        for ((layer, net), rects) in by_net(&all) {
            let w = width(dr, layer);
            let sp = spacing(dr, layer);
            for b in super::poly::breaches(&super::poly::outline(&rects), w, sp) {
                if b.inside {
                    continue;
                }
                let f = fill_of(&b, w);
                let s = Shape { layer, r: snap(f, dr.grid), net };
                if !fills.contains(&s) {
                    fills.push(s);
                    added += 1;
                }
            }
        }
        if added == 0 {
            break;
        }
    }
    fills
}

fn spacing(dr: &Dr, l: L) -> Nm {
    match l {
        L::Poly => dr.gat_b,
        L::M1 => dr.m1_b,
        _ => dr.m2_b,
    }
}

/// Conductor rectangles grouped by (layer, net).
fn by_net(shapes: &[Shape]) -> Vec<((L, u32), Vec<Rect>)> {
    let mut m: std::collections::BTreeMap<(L, u32), Vec<Rect>> = Default::default();
    for s in shapes {
        if conductor(s.layer) && s.net != NONE {
            m.entry((s.layer, s.net)).or_default().push(s.r);
        }
    }
    m.into_iter().collect()
}

/// The fill of an outside breach: the region between the two edges, at
/// least `w` across, reaching `w` past each edge into its shape.
fn fill_of(b: &super::poly::Breach, w: Nm) -> Rect {
    let r = b.region;
    // In the edges' frame: `run` along them, `at` across.
    let (run0, run1, at0, at1) = if b.a.horiz { (r.x0, r.x1, r.y0, r.y1) } else { (r.y0, r.y1, r.x0, r.x1) };
    let (mut run0, mut run1) = (run0, run1);
    if run1 - run0 < w {
        let c = (run0 + run1) / 2;
        run0 = c - w / 2;
        run1 = run0 + w;
    }
    let (at0, at1) = (at0 - w, at1 + w);
    if b.a.horiz { Rect::new(run0, at0, run1, at1) } else { Rect::new(at0, run0, at1, run1) }
}

fn snap(r: Rect, g: Nm) -> Rect {
    let dn = |v: Nm| v.div_euclid(g) * g;
    let up = |v: Nm| (v + g - 1).div_euclid(g) * g;
    Rect::new(dn(r.x0), dn(r.y0), up(r.x1), up(r.y1))
}

/// A broken rule: the region where, and the two shapes (None where the
/// breach is in the merged shape of one net).
#[derive(Debug, Clone)]
pub struct Viol {
    pub region: Rect,
    pub layer: L,
    pub nets: (u32, u32),
    pub shapes: Option<(usize, usize)>,
}

/// Every rule the shapes break by the engine's rules: different nets
/// closer than their spacing, cuts of any nets closer than theirs, poly
/// beside or over Activ where it is no gate, a poly contact's cut near
/// Activ; and within one net's merged shape on a layer, a neck (narrower
/// than the minimum width) or a notch (closer than the spacing).
pub fn violations(dr: &Dr, shapes: &[Shape], gates: &[GateLine]) -> Vec<Viol> {
    let idx = Index::new(shapes);
    let reach = dr.m1_e.max(dr.m2_b).max(dr.gat_b).max(dr.v1_b).max(dr.cnt_e);
    let mut out = Vec::new();
    for (a, s) in shapes.iter().enumerate() {
        for b in idx.near(shapes, s.r.x0, s.r.x1, reach) {
            if b <= a {
                continue;
            }
            let o = &shapes[b];
            if pair_bad(dr, s, o, gates) || pair_bad(dr, o, s, gates) {
                out.push(Viol { region: s.r.union(&o.r), layer: s.layer, nets: (s.net, o.net), shapes: Some((a, b)) });
            }
        }
    }
    for ((layer, net), rects) in by_net(shapes) {
        for b in super::poly::breaches(&super::poly::outline(&rects), width(dr, layer), spacing(dr, layer)) {
            out.push(Viol { region: b.region, layer, nets: (net, net), shapes: None });
        }
    }
    out
}

pub fn pair_bad(dr: &Dr, s: &Shape, o: &Shape, gates: &[GateLine]) -> bool {
    match (s.layer, o.layer) {
        (L::Poly, L::Activ) => {
            if s.net == NONE {
                return false;
            }
            // A gate's own poly (drawn by the placement) and its collinear
            // extensions are no field poly.
            let own = gates.iter().any(|g| g.activ == o.r && s.r.x0 >= g.poly.x0 && s.r.x1 <= g.poly.x1 && g.net == s.net);
            !own && (overlaps(&s.r, &o.r) || dist2(&s.r, &o.r) < dr.gat_d * dr.gat_d)
        }
        (L::Cont, L::Activ) => {
            // A poly contact's cut: outside Activ by Cnt.e. (Diffusion
            // contacts lie inside Activ by Cnt.c.)
            !overlaps(&s.r, &o.r) && dist2(&s.r, &o.r) < dr.cnt_e * dr.cnt_e
        }
        _ => {
            let Some((sp, any)) = rule(dr, s, o) else { return false };
            let d2 = dist2(&s.r, &o.r);
            if any {
                // Cuts (and in-cell Metal2 against a pin's access): the
                // same cut twice is one cut.
                return s.r != o.r && d2 < sp * sp;
            }
            s.net != o.net && d2 < sp * sp
        }
    }
}


