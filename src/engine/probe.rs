//! Blockage maps for the router. A probe is anything the router may put
//! centred on a grid node: a wire square on a layer, a contact or via with
//! its landings, a pin bar. For each probe and grid node the maps count the
//! shapes that forbid it there: a component of the probe (a rectangle on
//! some layer) would come closer than the rule to a shape on a layer the
//! rule names. Distances are exact Euclidean rectangle distances, as the
//! kit deck measures them, so a legal node is legal geometry.
//!
//! Two kinds of count: rules that hold between shapes of any nets (Cont to
//! Cont, Via1 to Via1, anything to Activ) and rules that hold only between
//! different nets (metal and poly spacing; same-net shapes merge). While a
//! net is routed its own shapes are taken out of the second kind. Shapes of
//! the placement (fixed) and of routed wires are counted apart, so a failed
//! route can look through routed wires to find which nets to rip up.

use super::shapes::{Dr, Shape, L};
use crate::geom::{Nm, Rect};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pk {
    PolyW,
    PolyCont,
    M1W,
    Via1,
    M2W,
    Pin,
}

pub const PROBES: [Pk; 6] = [Pk::PolyW, Pk::PolyCont, Pk::M1W, Pk::Via1, Pk::M2W, Pk::Pin];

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
    match p {
        Pk::PolyW => vec![c(L::Poly, hp, hp, L::Poly, dr.gat_b, false), c(L::Poly, hp, hp, L::Activ, dr.gat_d, true)],
        Pk::PolyCont => vec![
            c(L::Poly, pad, pad, L::Poly, dr.gat_b, false),
            c(L::Poly, pad, pad, L::Activ, dr.gat_d, true),
            c(L::Cont, hc, hc, L::Cont, dr.cnt_b, true),
            c(L::Cont, hc, hc, L::Activ, dr.cnt_e, true),
            c(L::M1, hc, hc + dr.m1_c1, L::M1, dr.m1_b, false),
        ],
        Pk::M1W => vec![c(L::M1, hm, hm, L::M1, dr.m1_b, false)],
        Pk::Via1 => vec![
            c(L::M1, v + dr.v1_c, v + dr.v1_c1, L::M1, dr.m1_b, false),
            c(L::V1, v, v, L::V1, dr.v1_b, true),
            c(L::M2, v + dr.vn_c1, v + dr.vn_c1, L::M2, dr.m2_b, false),
        ],
        Pk::M2W => vec![c(L::M2, dr.m2_a / 2, dr.m2_a / 2, L::M2, dr.m2_b, false)],
        // The pin bar, as wide as a Via1 landing so the block router can
        // land a via anywhere on it without breaking M1.b.
        Pk::Pin => vec![c(L::M1, (dr.pin_w / 2).max(v + dr.v1_c), dr.pin_len / 2, L::M1, dr.m1_b, false)],
    }
}

/// The rectangles a probe draws at (x, y): for vias and contacts, every
/// component; for wires, the wire square.
pub fn footprint(dr: &Dr, p: Pk, x: Nm, y: Nm) -> Vec<(L, Rect)> {
    let mut out: Vec<(L, Rect)> = Vec::new();
    for c in comps(dr, p) {
        let r = Rect::new(x - c.hx, y - c.hy, x + c.hx, y + c.hy);
        if !out.iter().any(|(l, q)| *l == c.layer && *q == r) {
            out.push((c.layer, r));
        }
    }
    if p == Pk::Pin {
        // Drawn at the template's pin width; the probe reserved the landing.
        out[0].1 = Rect::new(x - dr.pin_w / 2, y - dr.pin_len / 2, x + dr.pin_w / 2, y + dr.pin_len / 2);
    }
    out
}

pub struct Grid {
    pub g: Nm,
    pub nx: usize,
    pub ny: usize,
    pub w: Nm,
    pub h: Nm,
}

impl Grid {
    pub fn new(g: Nm, w: Nm, h: Nm) -> Grid {
        Grid { g, nx: (w / g + 1) as usize, ny: (h / g + 1) as usize, w, h }
    }
    pub fn x(&self, i: usize) -> Nm {
        i as Nm * self.g
    }
    pub fn y(&self, j: usize) -> Nm {
        j as Nm * self.g
    }
    pub fn at(&self, i: usize, j: usize) -> usize {
        j * self.nx + i
    }
    pub fn n(&self) -> usize {
        self.nx * self.ny
    }
}

/// Per probe: counts of forbidding shapes, split by rule kind and by fixed
/// / routed owner; the legal centre range (cell-edge keep-outs).
pub struct Maps {
    pub grid: Grid,
    comps: Vec<Vec<Comp>>,
    any_f: Vec<Vec<u16>>,
    any_r: Vec<Vec<u16>>,
    net_f: Vec<Vec<u16>>,
    net_r: Vec<Vec<u16>>,
    /// Allowed centre box per probe: (x0, y0, x1, y1), inclusive.
    bounds: Vec<(Nm, Nm, Nm, Nm)>,
    wide_s: Nm,
}

impl Maps {
    pub fn new(dr: &Dr, w: Nm, h: Nm) -> Maps {
        let grid = Grid::new(dr.g, w, h);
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
        Maps { grid, comps, any_f: z(), any_r: z(), net_f: z(), net_r: z(), bounds, wide_s: dr.m1_wide_s }
    }

    /// Add (delta = 1) or remove (-1) a shape's blockage. `net_part`
    /// selects the different-net rules, `any_part` the any-net ones.
    pub fn stamp(&mut self, s: &Shape, delta: i32, net_part: bool, any_part: bool) {
        for p in 0..PROBES.len() {
            for k in 0..self.comps[p].len() {
                let c = self.comps[p][k];
                if c.target != s.layer || (c.any_net && !any_part) || (!c.any_net && !net_part) {
                    continue;
                }
                let space = if s.wide && c.target == L::M1 { self.wide_s.max(c.space) } else { c.space };
                let map = match (c.any_net, s.fixed) {
                    (true, true) => &mut self.any_f[p],
                    (true, false) => &mut self.any_r[p],
                    (false, true) => &mut self.net_f[p],
                    (false, false) => &mut self.net_r[p],
                };
                raster(&self.grid, map, c.hx, c.hy, &s.r, space, delta);
            }
        }
    }

    pub fn in_bounds(&self, p: Pk, i: usize, j: usize) -> bool {
        let (x, y) = (self.grid.x(i), self.grid.y(j));
        let b = self.bounds[p.idx()];
        x >= b.0 && x <= b.2 && y >= b.1 && y <= b.3
    }

    /// Legal for the net being routed (its own different-net counts taken
    /// out beforehand). `soft`: routed wires of other nets are ignored.
    pub fn legal(&self, p: Pk, i: usize, j: usize, soft: bool) -> bool {
        if !self.in_bounds(p, i, j) {
            return false;
        }
        let k = self.grid.at(i, j);
        let pi = p.idx();
        if self.any_f[pi][k] != 0 || self.net_f[pi][k] != 0 {
            return false;
        }
        soft || (self.any_r[pi][k] == 0 && self.net_r[pi][k] == 0)
    }
}

/// Count every centre at which a probe rectangle of half sizes (hx, hy)
/// comes closer than `space` to `r`.
fn raster(g: &Grid, map: &mut [u16], hx: Nm, hy: Nm, r: &Rect, space: Nm, delta: i32) {
    let rr = Rect::new(r.x0 - hx, r.y0 - hy, r.x1 + hx, r.y1 + hy);
    let s2 = space * space;
    let j0 = ((rr.y0 - space + 1).max(0) + g.g - 1) / g.g;
    let j1 = ((rr.y1 + space - 1).min(g.h)).div_euclid(g.g);
    for j in j0.max(0)..=j1 {
        let cy = j * g.g;
        let dy = (rr.y0 - cy).max(cy - rr.y1).max(0);
        if dy * dy >= s2 {
            continue;
        }
        // Largest dx with dx² + dy² < s².
        let rem = s2 - dy * dy;
        let mut dx = (rem as f64).sqrt() as Nm;
        while dx * dx >= rem {
            dx -= 1;
        }
        while (dx + 1) * (dx + 1) < rem {
            dx += 1;
        }
        let xa = rr.x0 - dx;
        let xb = rr.x1 + dx;
        let i0 = (xa.max(0) + g.g - 1) / g.g;
        let i1 = xb.min(g.w).div_euclid(g.g);
        if i1 < i0 {
            continue;
        }
        let row = j as usize * g.nx;
        for i in i0 as usize..=i1 as usize {
            let v = &mut map[row + i];
            *v = (*v as i32 + delta) as u16;
        }
    }
}
