//! The routing grid and its blockage maps. The grid is not uniform: its
//! lines are the placement's own coordinates (gate and contact columns,
//! pin tracks, contact rows beside each strip) plus a background of lines
//! closer than the narrowest wire, so the squares of consecutive nodes
//! always overlap and a path is a solid wire.
//!
//! A probe is anything the router may put centred on a node: a wire square
//! on a layer, a poly contact or a via (two orientations of their Metal1 /
//! Metal2 landings), a pin bar. For each probe and node the maps count the
//! shapes that forbid it there: a component of the probe (a rectangle on
//! some layer) would come closer than the rule to a shape on a layer the
//! rule names. Distances are exact Euclidean rectangle distances, as the
//! kit deck measures them, so a free node is legal geometry.
//!
//! Two kinds of count: rules that hold between shapes of any nets (Cont to
//! Cont, Via1 to Via1, anything to Activ) and rules that hold only between
//! different nets (metal and poly spacing; same-net shapes merge); and two
//! owners: the placement (fixed: a hard block) and routed wires of other
//! nets (congestion the negotiation prices).

use super::shapes::{Dr, Shape, L};
use crate::geom::{Nm, Rect};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pk {
    PolyW,
    /// Poly contact, its Metal1 pad long in y.
    PolyContV,
    /// Poly contact, its Metal1 pad long in x.
    PolyContH,
    M1W,
    /// Via1, landings long in y.
    Via1V,
    /// Via1, landings long in x.
    Via1H,
    M2W,
    Pin,
    /// A contact on a diffusion column (its site), Metal1 pad long in y.
    DiffCont,
}

pub const PROBES: [Pk; 9] = [Pk::PolyW, Pk::PolyContV, Pk::PolyContH, Pk::M1W, Pk::Via1V, Pk::Via1H, Pk::M2W, Pk::Pin, Pk::DiffCont];

impl Pk {
    pub fn idx(self) -> usize {
        self as usize
    }
}

/// One rectangle of a probe (half sizes around the node) and the rule it
/// must keep against shapes on `target`.
#[derive(Debug, Clone, Copy)]
pub struct Comp {
    pub layer: L,
    pub hx: Nm,
    pub hy: Nm,
    pub target: L,
    pub space: Nm,
    /// The rule holds between shapes of one net too (cuts, Activ).
    pub any_net: bool,
}

pub fn comps(dr: &Dr, p: Pk) -> Vec<Comp> {
    let c = |layer, hx, hy, target, space, any_net| Comp { layer, hx, hy, target, space, any_net };
    let hp = dr.gat_a / 2;
    let pad = dr.cnt_a / 2 + dr.cnt_d;
    let hc = dr.cnt_a / 2;
    let hm = dr.m1_a / 2;
    let v = dr.v1_a / 2;
    let poly_cont = |mx: Nm, my: Nm| {
        vec![
            c(L::Poly, pad, pad, L::Poly, dr.gat_b, false),
            c(L::Poly, pad, pad, L::Activ, dr.gat_d, true),
            c(L::Cont, hc, hc, L::Cont, dr.cnt_b, true),
            c(L::Cont, hc, hc, L::Activ, dr.cnt_e, true),
            c(L::M1, mx, my, L::M1, dr.m1_b, false),
        ]
    };
    let via = |m1x: Nm, m1y: Nm, m2x: Nm, m2y: Nm| {
        vec![
            c(L::M1, m1x, m1y, L::M1, dr.m1_b, false),
            c(L::V1, v, v, L::V1, dr.v1_b, true),
            c(L::M2, m2x, m2y, L::M2, dr.m2_b, false),
        ]
    };
    match p {
        Pk::PolyW => vec![c(L::Poly, hp, hp, L::Poly, dr.gat_b, false), c(L::Poly, hp, hp, L::Activ, dr.gat_d, true)],
        Pk::PolyContV => poly_cont(hc, hc + dr.m1_c1),
        Pk::PolyContH => poly_cont(hc + dr.m1_c1, hc),
        Pk::M1W => vec![c(L::M1, hm, hm, L::M1, dr.m1_b, false)],
        Pk::Via1V => via(v + dr.v1_c, v + dr.v1_c1, v + dr.vn_c, v + dr.vn_c1),
        Pk::Via1H => via(v + dr.v1_c1, v + dr.v1_c, v + dr.vn_c1, v + dr.vn_c),
        Pk::M2W => vec![c(L::M2, dr.m2_a / 2, dr.m2_a / 2, L::M2, dr.m2_b, false)],
        // The pin bar, as wide as a Via1 landing so the block router can
        // land a via anywhere on it without breaking M1.b.
        Pk::Pin => vec![c(L::M1, (dr.pin_w / 2).max(v + dr.v1_c), dr.pin_len / 2, L::M1, dr.m1_b, false)],
        // On Activ by its site (Cnt.c, Cnt.f hold by the column's place).
        Pk::DiffCont => vec![c(L::Cont, hc, hc, L::Cont, dr.cnt_b, true), c(L::M1, hc, hc + dr.m1_c1, L::M1, dr.m1_b, false)],
    }
}

/// The rectangles a probe draws at (x, y).
pub fn footprint(dr: &Dr, p: Pk, x: Nm, y: Nm) -> Vec<(L, Rect)> {
    let mut out: Vec<(L, Rect)> = Vec::new();
    for c in comps(dr, p) {
        let r = Rect::new(x - c.hx, y - c.hy, x + c.hx, y + c.hy);
        if !out.iter().any(|(l, q)| *l == c.layer && *q == r) {
            out.push((c.layer, r));
        }
    }
    out
}

/// A rectilinear grid of sorted x and y lines over the cell.
pub struct Grid {
    pub xs: Vec<Nm>,
    pub ys: Vec<Nm>,
    pub w: Nm,
    pub h: Nm,
}

impl Grid {
    /// Background lines every `step` plus the given feature lines, inside
    /// 0..=w and 0..=h.
    pub fn new(step: Nm, w: Nm, h: Nm, fx: &[Nm], fy: &[Nm]) -> Grid {
        let lines = |len: Nm, f: &[Nm]| {
            let mut v: Vec<Nm> = (0..=len / step).map(|k| k * step).collect();
            v.extend(f.iter().copied().filter(|&x| x >= 0 && x <= len));
            v.sort_unstable();
            v.dedup();
            v
        };
        Grid { xs: lines(w, fx), ys: lines(h, fy), w, h }
    }
    pub fn nx(&self) -> usize {
        self.xs.len()
    }
    pub fn ny(&self) -> usize {
        self.ys.len()
    }
    pub fn n(&self) -> usize {
        self.xs.len() * self.ys.len()
    }
    pub fn at(&self, i: usize, j: usize) -> usize {
        j * self.xs.len() + i
    }
    /// Index range of lines inside lo..=hi (empty when lo > hi).
    pub fn span(v: &[Nm], lo: Nm, hi: Nm) -> std::ops::Range<usize> {
        let a = v.partition_point(|&x| x < lo);
        let b = v.partition_point(|&x| x <= hi);
        a..b.max(a)
    }
    pub fn xi(&self, x: Nm) -> Option<usize> {
        self.xs.binary_search(&x).ok()
    }
}

/// Per probe: counts of forbidding shapes, split by rule kind and by fixed
/// / routed owner; the legal centre range (cell-edge keep-outs).
pub struct Maps {
    pub grid: Grid,
    comps: Vec<Vec<Comp>>,
    any_f: Vec<Vec<u16>>,
    net_f: Vec<Vec<u16>>,
    /// Routed shapes of other nets (both rule kinds): congestion.
    routed: Vec<Vec<u16>>,
    /// Allowed centre box per probe: (x0, y0, x1, y1), inclusive.
    bounds: Vec<(Nm, Nm, Nm, Nm)>,
    wide_s: Nm,
}

impl Maps {
    pub fn new(dr: &Dr, grid: Grid) -> Maps {
        let (w, h) = (grid.w, grid.h);
        let n = grid.n();
        let comps: Vec<Vec<Comp>> = PROBES.iter().map(|p| comps(dr, *p)).collect();
        let bounds = comps
            .iter()
            .map(|cs| {
                let mut b = (0, 0, w, h);
                for c in cs {
                    let k = dr.edge_keep(c.layer);
                    b.0 = b.0.max(k + c.hx);
                    b.2 = b.2.min(w - k - c.hx);
                    // Metal1 meets the rails by their own spacing; other
                    // layers keep half their spacing from the top and bottom
                    // edges, where flipped rows abut.
                    if c.layer != L::M1 {
                        b.1 = b.1.max(k + c.hy);
                        b.3 = b.3.min(h - k - c.hy);
                    }
                }
                b
            })
            .collect();
        let z = || vec![vec![0u16; n]; PROBES.len()];
        Maps { grid, comps, any_f: z(), net_f: z(), routed: z(), bounds, wide_s: dr.m1_wide_s }
    }

    /// Add (delta = 1) or remove (-1) a shape's blockage. `net_part`
    /// selects the different-net rules, `any_part` the any-net ones. A
    /// routed (not fixed) shape counts as congestion under both.
    pub fn stamp(&mut self, s: &Shape, delta: i32, net_part: bool, any_part: bool) {
        for p in 0..PROBES.len() {
            for k in 0..self.comps[p].len() {
                let c = self.comps[p][k];
                if c.target != s.layer || (c.any_net && !any_part) || (!c.any_net && !net_part) {
                    continue;
                }
                // A rail is wide: a wire could run along it past M1.e's
                // parallel run, so wire squares keep M1.e; pads, landings
                // and pin bars meet it over their own width, and M1.b holds.
                let space = if s.wide && c.target == L::M1 && PROBES[p] == Pk::M1W { self.wide_s.max(c.space) } else { c.space };
                let map = match (c.any_net, s.fixed) {
                    (true, true) => &mut self.any_f[p],
                    (false, true) => &mut self.net_f[p],
                    (_, false) => &mut self.routed[p],
                };
                raster(&self.grid, map, c.hx, c.hy, &s.r, space, delta);
            }
        }
    }

    pub fn in_bounds(&self, p: Pk, i: usize, j: usize) -> bool {
        let (x, y) = (self.grid.xs[i], self.grid.ys[j]);
        let b = self.bounds[p.idx()];
        x >= b.0 && x <= b.2 && y >= b.1 && y <= b.3
    }

    /// Free of the placement (the net being routed has its own fixed
    /// shapes taken out of the different-net counts beforehand).
    pub fn legal(&self, p: Pk, i: usize, j: usize) -> bool {
        if !self.in_bounds(p, i, j) {
            return false;
        }
        let k = self.grid.at(i, j);
        self.any_f[p.idx()][k] == 0 && self.net_f[p.idx()][k] == 0
    }

    /// Routed shapes of other nets that forbid probe p here.
    pub fn occupancy(&self, p: Pk, i: usize, j: usize) -> u32 {
        self.routed[p.idx()][self.grid.at(i, j)] as u32
    }
}

/// Count every node at which a probe rectangle of half sizes (hx, hy)
/// comes closer than `space` to `r`.
fn raster(g: &Grid, map: &mut [u16], hx: Nm, hy: Nm, r: &Rect, space: Nm, delta: i32) {
    let rr = Rect::new(r.x0 - hx, r.y0 - hy, r.x1 + hx, r.y1 + hy);
    let s2 = space * space;
    let nx = g.nx();
    for j in Grid::span(&g.ys, rr.y0 - space + 1, rr.y1 + space - 1) {
        let cy = g.ys[j];
        let dy = (rr.y0 - cy).max(cy - rr.y1).max(0);
        if dy * dy >= s2 {
            continue;
        }
        // Largest dx with dx² + dy² < s².
        let rem = s2 - dy * dy;
        let mut dx = (rem as f64).sqrt() as Nm;
        while dx > 0 && dx * dx >= rem {
            dx -= 1;
        }
        while (dx + 1) * (dx + 1) < rem {
            dx += 1;
        }
        let row = j * nx;
        for i in Grid::span(&g.xs, rr.x0 - dx, rr.x1 + dx) {
            let v = &mut map[row + i];
            *v = (*v as i32 + delta) as u16;
        }
    }
}
