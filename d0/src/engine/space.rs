//! The routing space: a rectilinear grid of lines (the placement's own
//! coordinates, the pin tracks and a fine background), and on it the
//! elements a route is made of: a wire square at a node, a wire segment
//! between two neighbouring nodes, a poly contact, a Via1 (each in the
//! orientations of its landings) and a pin bar.
//!
//! Each element carries a mask of the nets that may not use it. A shape
//! of net m blocks an element for every other net when any of its
//! rectangles comes closer than the rule (Euclidean, as the kit deck
//! measures), and for net m itself when it would leave a notch (closer
//! than the rule without touching) or a neck (a join thinner than the
//! minimum width). Cuts keep their spacing whatever their nets. The
//! placement's shapes (Activ, gates, contacts, rails) stamp the fixed
//! mask; routed wires stamp a soft one that the negotiation prices.

use super::dr::Dr;
use crate::geom::{Nm, Rect};

/// Layers of the engine's shapes.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum L {
    Activ,
    Poly,
    Cont,
    M1,
    V1,
    M2,
    /// A pin's access keep-outs (never drawn): the Metal1 a Via1 landing
    /// on the bar adds, and its Metal2, which in-cell Metal2 of any net (an
    /// obstruction to the block router) must clear.
    M1Keep,
    M2Keep,
}

pub type Mask = u128;
pub const ALL: Mask = !0;
/// No net (Activ).
pub const NONE: u32 = u32::MAX;

pub fn bit(net: u32) -> Mask {
    if net == NONE { 0 } else { 1u128 << net }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Shape {
    pub layer: L,
    pub r: Rect,
    pub net: u32,
}

pub fn dist2(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx * dx + dy * dy
}

pub fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Sharing an edge segment or area (not a lone corner point).
pub fn touches(a: &Rect, b: &Rect) -> bool {
    let (ox0, ox1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (oy0, oy1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    ox0 <= ox1 && oy0 <= oy1 && (ox0 < ox1 || oy0 < oy1)
}

/// Two touching rectangles of one net keep the minimum width `w` across
/// their union: nested across the join, or their overlap's diagonal at
/// least `w` (the deck's width check is Euclidean).
pub fn clean_join(a: &Rect, b: &Rect, w: Nm) -> bool {
    let nest_x = (a.x0 >= b.x0 && a.x1 <= b.x1) || (b.x0 >= a.x0 && b.x1 <= a.x1);
    let nest_y = (a.y0 >= b.y0 && a.y1 <= b.y1) || (b.y0 >= a.y0 && b.y1 <= a.y1);
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0);
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    nest_x || nest_y || ox * ox + oy * oy >= w * w
}

/// Routing layers (planes of wire elements).
pub const LAYERS: [L; 3] = [L::Poly, L::M1, L::M2];

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    /// Wire square on routing layer l at a node.
    Node(u8),
    /// Wire from (i, j) to (i + 1, j) on layer l.
    SegX(u8),
    /// Wire from (i, j) to (i, j + 1) on layer l.
    SegY(u8),
    /// Poly contact; variant 0: Metal1 landing long in y, 1: long in x.
    PCon(u8),
    /// Via1; variant bit 0: Metal1 landing long in x, bit 1: Metal2 long in x.
    Via(u8),
    /// A pin bar (Metal1, on a pin track).
    Pin,
}

pub const PLANES: usize = 16;

pub fn plane_of(k: Kind) -> usize {
    match k {
        Kind::Node(l) => l as usize,
        Kind::SegX(l) => 3 + l as usize,
        Kind::SegY(l) => 6 + l as usize,
        Kind::PCon(v) => 9 + v as usize,
        Kind::Via(v) => 11 + v as usize,
        Kind::Pin => 15,
    }
}

fn kind_of(p: usize) -> Kind {
    match p {
        0..=2 => Kind::Node(p as u8),
        3..=5 => Kind::SegX((p - 3) as u8),
        6..=8 => Kind::SegY((p - 6) as u8),
        9..=10 => Kind::PCon((p - 9) as u8),
        11..=14 => Kind::Via((p - 11) as u8),
        _ => Kind::Pin,
    }
}

/// Up to three rectangles of an element.
#[derive(Clone, Copy, Default)]
pub struct Rs {
    pub n: usize,
    pub r: [(Option<L>, Rect); 3],
}

impl Rs {
    fn push(&mut self, l: L, r: Rect) {
        self.r[self.n] = (Some(l), r);
        self.n += 1;
    }
    pub fn iter(&self) -> impl Iterator<Item = (L, Rect)> + '_ {
        self.r[..self.n].iter().map(|(l, r)| (l.unwrap(), *r))
    }
}

impl Default for L {
    fn default() -> L {
        L::Activ
    }
}

/// The rectangles of one plane's elements, as offsets from the node.
#[derive(Clone, Copy)]
pub struct Tpl {
    n: usize,
    r: [(L, Nm, Nm, Nm, Nm); 3],
    seg: u8,
}

/// A gate as the placement draws it: poly on its line beside its own
/// Activ extends it (a collinear extension makes no new edge there).
#[derive(Debug, Clone)]
pub struct GateLine {
    pub poly: Rect,
    pub activ: Rect,
    pub net: u32,
}

pub struct Space<'a> {
    pub dr: &'a Dr,
    pub xs: Vec<Nm>,
    pub ys: Vec<Nm>,
    pub nx: usize,
    pub ny: usize,
    pub w: Nm,
    pub h: Nm,
    /// Nets that may not use an element (placement, and the edges).
    pub blk: Vec<Mask>,
    /// Nets whose routed shapes conflict with an element.
    pub soft: Vec<Mask>,
    /// Nets with a shape of the placement the element would pass closer
    /// than the spacing without touching (a notch to fill: priced).
    pub near: Vec<Mask>,
    /// Lines x that are pin tracks.
    pub pin_x: Vec<bool>,
    pub gates: Vec<GateLine>,
    tpl: Vec<Tpl>,
    /// Per plane: largest half extent of its rectangles around the node
    /// (x, y), a segment's reach included.
    ext: [(Nm, Nm); PLANES],
}

impl<'a> Space<'a> {
    pub fn new(dr: &'a Dr, w: Nm, h: Nm, fx: &[Nm], fy: &[Nm], step: Nm, gates: Vec<GateLine>) -> Space<'a> {
        let lines = |len: Nm, f: &[Nm]| {
            let mut v: Vec<Nm> = (0..=len / step).map(|k| k * step).collect();
            v.extend(f.iter().copied().filter(|&x| x >= 0 && x <= len));
            v.push(len);
            v.sort_unstable();
            v.dedup();
            v
        };
        let xs = lines(w, fx);
        let ys = lines(h, fy);
        let (nx, ny) = (xs.len(), ys.len());
        let site = dr.site;
        let pin_x = xs.iter().map(|&x| (x - site / 2).rem_euclid(site) == 0).collect();
        let n = nx * ny * PLANES;
        let mut s = Space { dr, xs, ys, nx, ny, w, h, blk: vec![0; n], soft: vec![0; n], near: vec![0; n], pin_x, gates, tpl: Self::templates(dr), ext: [(0, 0); PLANES] };
        let gx = s.xs.windows(2).map(|w| w[1] - w[0]).max().unwrap_or(0);
        let gy = s.ys.windows(2).map(|w| w[1] - w[0]).max().unwrap_or(0);
        for p in 0..PLANES {
            let (mut ex, mut ey) = (0, 0);
            // Rectangles of this plane at a node in the middle (a pin track
            // for the pin plane).
            let i = if kind_of(p) == Kind::Pin { s.pin_x.iter().position(|&v| v).unwrap_or(nx / 2) } else { nx / 2 };
            let e = p * s.nodes() + (ny / 2) * nx + i;
            let (x, y) = (s.xs[i], s.ys[ny / 2]);
            for (_, r) in s.rects(e).iter() {
                ex = ex.max(x - r.x0).max(r.x1 - x);
                ey = ey.max(y - r.y0).max(r.y1 - y);
            }
            let k = kind_of(p);
            if matches!(k, Kind::SegX(_)) {
                ex += gx;
            }
            if matches!(k, Kind::SegY(_)) {
                ey += gy;
            }
            s.ext[p] = (ex, ey);
        }
        s.stamp_edges();
        s
    }

    pub fn nodes(&self) -> usize {
        self.nx * self.ny
    }
    pub fn id(&self, k: Kind, i: usize, j: usize) -> usize {
        plane_of(k) * self.nodes() + j * self.nx + i
    }
    pub fn decode(&self, e: usize) -> (Kind, usize, usize) {
        let n = self.nodes();
        let p = e / n;
        let r = e % n;
        (kind_of(p), r % self.nx, r / self.nx)
    }
    pub fn elems(&self) -> usize {
        self.nodes() * PLANES
    }

    pub fn wire_half(&self, l: u8) -> Nm {
        match LAYERS[l as usize] {
            L::Poly => self.dr.gat_a / 2,
            L::M1 => self.dr.m1_a / 2,
            _ => self.dr.m2_a / 2,
        }
    }

    /// The rectangles element e draws, and its keep-outs.
    pub fn rects(&self, e: usize) -> Rs {
        let n = self.nodes();
        let r = e % n;
        self.rects_at(e / n, r % self.nx, r / self.nx)
    }

    #[inline]
    pub fn rects_at(&self, p: usize, i: usize, j: usize) -> Rs {
        let t = &self.tpl[p];
        let mut o = Rs::default();
        match t.seg {
            1 if i + 1 >= self.nx => return o,
            2 if j + 1 >= self.ny => return o,
            3 if !self.pin_x[i] => return o,
            _ => {}
        }
        let (x, y) = (self.xs[i], self.ys[j]);
        let (x1, y1) = match t.seg {
            1 => (self.xs[i + 1], y),
            2 => (x, self.ys[j + 1]),
            _ => (x, y),
        };
        for k in 0..t.n {
            let (l, a, b, c, d) = t.r[k];
            o.r[k] = (Some(l), Rect { x0: x - a, y0: y - b, x1: x1 + c, y1: y1 + d });
        }
        o.n = t.n;
        o
    }

    /// The rectangles of each plane around a node at the origin (segments
    /// reaching the next line, seg 1 in x, 2 in y; seg 3: pin tracks only).
    fn templates(dr: &Dr) -> Vec<Tpl> {
        let mut out = Vec::new();
        for p in 0..PLANES {
            let mut t = Tpl { n: 0, r: [(L::Activ, 0, 0, 0, 0); 3], seg: 0 };
            let mut push = |l: L, hx: Nm, hy: Nm| {
                t.r[t.n] = (l, hx, hy, hx, hy);
                t.n += 1;
            };
            let half = |l: u8| match LAYERS[l as usize] {
                L::Poly => dr.gat_a / 2,
                L::M1 => dr.m1_a / 2,
                _ => dr.m2_a / 2,
            };
            match kind_of(p) {
                Kind::Node(l) => push(LAYERS[l as usize], half(l), half(l)),
                Kind::SegX(l) => {
                    push(LAYERS[l as usize], half(l), half(l));
                    t.seg = 1;
                }
                Kind::SegY(l) => {
                    push(LAYERS[l as usize], half(l), half(l));
                    t.seg = 2;
                }
                Kind::PCon(v) => {
                    let c = dr.cnt_a / 2;
                    let (mx, my) = if v == 0 { (c, c + dr.m1_c1) } else { (c + dr.m1_c1, c) };
                    push(L::Cont, c, c);
                    push(L::Poly, c + dr.cnt_d, c + dr.cnt_d);
                    push(L::M1, mx, my);
                }
                Kind::Via(v) => {
                    let c = dr.v1_a / 2;
                    let (m1x, m1y) = if v & 1 == 0 { (c + dr.v1_c, c + dr.v1_c1) } else { (c + dr.v1_c1, c + dr.v1_c) };
                    let (m2x, m2y) = if v & 2 == 0 { (c + dr.m2_c, c + dr.m2_c1) } else { (c + dr.m2_c1, c + dr.m2_c) };
                    push(L::V1, c, c);
                    push(L::M1, m1x, m1y);
                    push(L::M2, m2x, m2y);
                }
                Kind::Pin => {
                    let (hw, hl, v) = (dr.pin_w / 2, dr.pin_len / 2, dr.v1_a / 2);
                    push(L::M1, hw, hl);
                    push(L::M1Keep, (v + dr.v1_c).max(hw), v + dr.v1_c1);
                    push(L::M2Keep, v + dr.m2_c, v + dr.m2_c1);
                    t.seg = 3;
                }
            }
            out.push(t);
        }
        out
    }

    /// The rectangles element e draws (keep-outs left out).
    pub fn drawn(&self, e: usize) -> Vec<(L, Rect)> {
        self.rects(e).iter().filter(|(l, _)| !matches!(l, L::M1Keep | L::M2Keep)).collect()
    }

    /// Spacing between rectangles on layers a and b (None: no rule), and
    /// whether it holds between shapes of one net too.
    fn rule(&self, a: L, ra: &Rect, b: L, rb: &Rect) -> Option<(Nm, bool)> {
        let dr = self.dr;
        use L::*;
        let m1 = |ra: &Rect, rb: &Rect| {
            // M1.e beside a wide line (the rails) along a long run: an
            // element is a short piece of a wire, so any piece not standing
            // upright (a vertical wire closes in on the rail end-on, a run
            // of a few nm) keeps M1.e.
            let wide = |r: &Rect| r.w().min(r.h()) > dr.m1_e_w;
            let upright = |r: &Rect| r.h() > r.w();
            if (wide(rb) && !upright(ra)) || (wide(ra) && !upright(rb)) { dr.m1_e } else { dr.m1_b }
        };
        Some(match (a, b) {
            (Poly, Poly) => (dr.gat_b, false),
            (M1, M1) => (m1(ra, rb), false),
            (M1Keep, M1) | (M1, M1Keep) => (m1(ra, rb), false),
            (M2, M2) => (dr.m2_b, false),
            (M2, M2Keep) | (M2Keep, M2) => (dr.m2_b, true),
            (Cont, Cont) => (dr.cnt_b, true),
            (V1, V1) => (dr.v1_b, true),
            (Poly, Activ) | (Activ, Poly) => (dr.gat_d, true),
            (Cont, Activ) | (Activ, Cont) => (dr.cnt_e, true),
            _ => return None,
        })
    }

    fn width(&self, l: L) -> Nm {
        match l {
            L::Poly => self.dr.gat_a,
            L::M1 | L::M1Keep => self.dr.m1_a,
            _ => self.dr.m2_a,
        }
    }

    /// The mask a shape adds to an element with rectangles `rs`, and
    /// whether the element is a near miss for the shape's own net.
    pub fn block_mask(&self, s: &Shape, rs: &Rs) -> (Mask, bool) {
        let mut m: Mask = 0;
        let mut near = false;
        for (l, r) in rs.iter() {
            let Some((sp, any)) = self.rule(l, &r, s.layer, &s.r) else { continue };
            if dist2(&r, &s.r) >= sp * sp {
                continue;
            }
            if s.layer == L::Activ {
                // Poly on a gate's own line beside its Activ extends that
                // gate: free for the gate's net.
                if l == L::Poly && !overlaps(&r, &s.r) {
                    if let Some(g) = self.gates.iter().find(|g| g.activ == s.r && r.x0 >= g.poly.x0 && r.x1 <= g.poly.x1) {
                        m |= ALL & !bit(g.net);
                        continue;
                    }
                }
                return (ALL, false);
            }
            if matches!(l, L::Cont | L::V1) && l == s.layer {
                if r != s.r {
                    return (ALL, false);
                }
                continue;
            }
            m |= ALL & !bit(s.net);
            // One net: a neck blocks; a near miss does not (a wire closing
            // in on its own net's shape passes through such positions; a
            // slot left at the end is filled, see check::notch_fills).
            let touching = touches(&r, &s.r) || overlaps(&r, &s.r);
            if any || (touching && !clean_join(&r, &s.r, self.width(l))) {
                m |= bit(s.net);
            } else if !touching && l == s.layer {
                // Running beside the shape (not closing in on it end-on).
                let gx = (s.r.x0 - r.x1).max(r.x0 - s.r.x1).max(0);
                let gy = (s.r.y0 - r.y1).max(r.y0 - s.r.y1).max(0);
                let long_x = r.w() > r.h();
                let long_y = r.h() > r.w();
                if (long_x && gy > 0 && gx == 0) || (long_y && gx > 0 && gy == 0) {
                    near = true;
                }
            }
        }
        (m, near)
    }

    /// Planes with a rectangle a shape on `layer` has a rule against.
    fn planes_for(layer: L) -> &'static [usize] {
        match layer {
            L::Activ => &[0, 3, 6, 9, 10],
            L::Poly => &[0, 3, 6, 9, 10],
            L::Cont => &[9, 10],
            L::M1 => &[1, 4, 7, 9, 10, 11, 12, 13, 14, 15],
            L::V1 => &[11, 12, 13, 14],
            L::M2 => &[2, 5, 8, 11, 12, 13, 14, 15],
            L::M1Keep => &[1, 4, 7, 9, 10, 11, 12, 13, 14, 15],
            L::M2Keep => &[2, 5, 8, 11, 12, 13, 14],
        }
    }

    /// Mask changes a shape makes: (element, mask to add, near miss).
    pub fn stamp_list(&self, s: &Shape) -> Vec<(usize, Mask, bool)> {
        let sp = self.dr.m1_e.max(self.dr.m2_b).max(self.dr.v1_b).max(self.dr.cnt_e).max(self.dr.gat_b);
        let mut out = Vec::new();
        for &p in Self::planes_for(s.layer) {
            let (ex, ey) = self.ext[p];
            let span = |v: &[Nm], lo: Nm, hi: Nm| v.partition_point(|&x| x < lo)..v.partition_point(|&x| x <= hi);
            let ri = span(&self.xs, s.r.x0 - sp - ex, s.r.x1 + sp + ex);
            let rj = span(&self.ys, s.r.y0 - sp - ey, s.r.y1 + sp + ey);
            for j in rj {
                for i in ri.clone() {
                    let e = p * self.nodes() + j * self.nx + i;
                    let rs = self.rects_at(p, i, j);
                    if rs.n == 0 {
                        continue;
                    }
                    let (m, near) = self.block_mask(s, &rs);
                    if m != 0 || near {
                        out.push((e, m, near));
                    }
                }
            }
        }
        out
    }

    pub fn stamp_fixed(&mut self, s: &Shape) {
        for (e, m, near) in self.stamp_list(s) {
            self.blk[e] |= m;
            if near {
                self.near[e] |= bit(s.net);
            }
        }
    }

    /// Nothing but the rails may come closer to the left and right cell
    /// edges than half its layer's spacing (abutting cells keep it whole),
    /// nor to the top and bottom edges on the layers the rails do not
    /// cover (flipped rows mirror there).
    fn stamp_edges(&mut self) {
        let dr = self.dr;
        for e in 0..self.elems() {
            for (l, r) in self.rects(e).iter() {
                let keep = match l {
                    L::Poly => dr.half(dr.gat_b),
                    L::M1 | L::M1Keep => dr.half(dr.m1_b),
                    L::M2 | L::M2Keep => dr.half(dr.m2_b),
                    L::Cont => dr.half(dr.cnt_b),
                    L::V1 => dr.half(dr.v1_b),
                    L::Activ => 0,
                };
                let off_x = r.x0 < keep || r.x1 > self.w - keep;
                let off_y = match l {
                    // Metal1 at the top and bottom is on the rails (their rules).
                    L::M1 | L::M1Keep => r.y0 < -dr.m1_a || r.y1 > self.h + dr.m1_a,
                    _ => r.y0 < keep || r.y1 > self.h - keep,
                };
                if off_x || off_y {
                    self.blk[e] = ALL;
                }
            }
        }
    }
}
