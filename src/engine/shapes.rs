//! The engine's own view of geometry: rectangles on the layers it draws,
//! each owned by a net (or by none: Activ blocks every net), and the rule
//! set the engine needs, taken from the kit's table and the template.

use crate::geom::{Nm, Rect};
use crate::layout::Frame;

/// Layers the engine draws and routes on.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum L {
    Activ,
    Poly,
    Cont,
    M1,
    V1,
    M2,
}

impl L {
    pub fn geom(self) -> crate::geom::Layer {
        use crate::geom::Layer;
        match self {
            L::Activ => Layer::Activ,
            L::Poly => Layer::GatPoly,
            L::Cont => Layer::Cont,
            L::M1 => Layer::Metal1,
            L::V1 => Layer::Via1,
            L::M2 => Layer::Metal2,
        }
    }
}

/// No net: the shape blocks every net (Activ).
pub const NONE: u32 = u32::MAX;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Shape {
    pub layer: L,
    pub r: Rect,
    pub net: u32,
    /// Part of the placement (terminals, Activ, rails): never ripped up.
    pub fixed: bool,
    /// A wide Metal1 line (the rails): M1.e spacing instead of M1.b.
    pub wide: bool,
}

impl Shape {
    pub fn new(layer: L, r: Rect, net: u32, fixed: bool) -> Shape {
        Shape { layer, r, net, fixed, wide: false }
    }
}

/// Squared Euclidean distance between two rectangles (0 if they touch or overlap).
pub fn dist2(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx * dx + dy * dy
}

pub fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// Touching or overlapping (sharing at least an edge segment or area).
pub fn touches(a: &Rect, b: &Rect) -> bool {
    let ox = a.x0.max(b.x0) <= a.x1.min(b.x1);
    let oy = a.y0.max(b.y0) <= a.y1.min(b.y1);
    // A shared edge, not a lone corner point.
    ox && oy && (a.x0.max(b.x0) < a.x1.min(b.x1) || a.y0.max(b.y0) < a.y1.min(b.y1))
}

/// Whether two touching rectangles of one net keep the minimum width `w`
/// across their union: nested across the join, or else the two concave
/// corners where their outlines cross at least `w` apart (the deck's width
/// check is Euclidean: two shapes overlapping by less than a width in both
/// directions leave a diagonal neck).
pub fn clean_join(a: &Rect, b: &Rect, w: Nm) -> bool {
    if !touches(a, b) && !overlaps(a, b) {
        return true;
    }
    let nest_x = (a.x0 >= b.x0 && a.x1 <= b.x1) || (b.x0 >= a.x0 && b.x1 <= a.x1);
    let nest_y = (a.y0 >= b.y0 && a.y1 <= b.y1) || (b.y0 >= a.y0 && b.y1 <= a.y1);
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0);
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    nest_x || nest_y || ox * ox + oy * oy >= w * w
}

/// Whether a neck between two overlapping rectangles of one net is
/// removed by the others: the union of a and b has its two concave corners
/// at the corners of their overlap that lie on both outlines; a third
/// shape holding either strictly inside makes it no corner at all.
pub fn neck_held(a: &Rect, b: &Rect, others: &[Rect]) -> bool {
    let i = Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    let on_edge = |r: &Rect, x: Nm, y: Nm| (x == r.x0 || x == r.x1) && y >= r.y0 && y <= r.y1 || (y == r.y0 || y == r.y1) && x >= r.x0 && x <= r.x1;
    let corners = [(i.x0, i.y0), (i.x1, i.y0), (i.x0, i.y1), (i.x1, i.y1)];
    corners
        .iter()
        .filter(|&&(x, y)| on_edge(a, x, y) && on_edge(b, x, y))
        .any(|&(x, y)| others.iter().any(|c| c != a && c != b && c.x0 < x && x < c.x1 && c.y0 < y && y < c.y1))
}

/// The design rules the engine uses, in nm (areas in nm²), read once from
/// the kit's table and the template.
#[derive(Debug, Clone)]
pub struct Dr {
    /// Router grid step and placement grid: every coordinate the engine
    /// chooses is a multiple of it (twice the kit's 5 nm grid, so centres of
    /// odd-width shapes still land on the kit grid).
    pub g: Nm,
    pub act_b: Nm,
    pub act_c: Nm,
    pub act_area: i64,
    pub cnt_a: Nm,
    pub cnt_b: Nm,
    pub cnt_c: Nm,
    pub cnt_d: Nm,
    pub cnt_e: Nm,
    pub cnt_f: Nm,
    pub gat_a: Nm,
    pub gat_b: Nm,
    pub gat_c: Nm,
    pub gat_d: Nm,
    pub gat_area: i64,
    pub m1_a: Nm,
    pub m1_b: Nm,
    pub m1_c1: Nm,
    pub m1_area: i64,
    pub m1_wide_s: Nm,
    pub m1_wide_w: Nm,
    pub m1_wide_run: Nm,
    pub v1_a: Nm,
    pub v1_b: Nm,
    pub v1_c: Nm,
    pub v1_c1: Nm,
    pub m2_a: Nm,
    pub m2_b: Nm,
    pub vn_c: Nm,
    pub vn_c1: Nm,
    pub m2_area: i64,
    pub pin_w: Nm,
    /// A pin bar: one Via1 landing (V1.a + 2 V1.c1) that meets the Metal1
    /// minimum area at the pin width; the block router lands on it where it
    /// lies, so pins stay short and two can share a track.
    pub pin_len: Nm,
    pub site: Nm,
    pub track: Nm,
}

impl Dr {
    pub fn new(f: &Frame) -> Dr {
        let r = f.r;
        let g = 2 * r.grid;
        let up = |v: Nm| (v + g - 1).div_euclid(g) * g;
        Dr {
            g,
            act_b: r.nm("Act_b"),
            act_c: r.nm("Act_c"),
            act_area: r.area_nm2("Act_d"),
            cnt_a: r.nm("Cnt_a"),
            cnt_b: r.nm("Cnt_b"),
            cnt_c: r.nm("Cnt_c"),
            cnt_d: r.nm("Cnt_d"),
            cnt_e: r.nm("Cnt_e"),
            cnt_f: r.nm("Cnt_f"),
            gat_a: r.nm("Gat_a"),
            gat_b: r.nm("Gat_b"),
            gat_c: r.nm("Gat_c"),
            gat_d: r.nm("Gat_d"),
            gat_area: r.area_nm2("Gat_e"),
            m1_a: r.nm("M1_a"),
            m1_b: r.nm("M1_b"),
            m1_c1: r.nm("M1_c1"),
            m1_area: r.area_nm2("M1_d"),
            m1_wide_s: r.nm("M1_e"),
            m1_wide_w: r.nm("M1_e_w"),
            m1_wide_run: r.nm("M1_e_cr"),
            v1_a: r.nm("V1_a"),
            v1_b: r.nm("V1_b"),
            v1_c: r.nm("V1_c"),
            v1_c1: r.nm("V1_c1"),
            m2_a: r.nm("Mn_a"),
            m2_b: r.nm("Mn_b"),
            vn_c: r.nm("Vn_c"),
            vn_c1: r.nm("Vn_c1"),
            m2_area: r.area_nm2("Mn_d"),
            pin_w: f.t.pin_w,
            pin_len: up((r.nm("V1_a") + 2 * r.nm("V1_c1")).max((r.area_nm2("M1_d") + f.t.pin_w - 1) / f.t.pin_w)),
            site: f.t.site_w,
            track: crate::template::TRACK_NM,
        }
    }

    /// Round up to the engine grid.
    pub fn up(&self, v: Nm) -> Nm {
        (v + self.g - 1).div_euclid(self.g) * self.g
    }

    /// Minimum width of a conducting layer.
    pub fn width(&self, l: L) -> Nm {
        match l {
            L::Poly => self.gat_a,
            L::M1 => self.m1_a,
            L::M2 => self.m2_a,
            L::Activ => 150,
            L::Cont => self.cnt_a,
            L::V1 => self.v1_a,
        }
    }

    /// Spacing rule between two shapes on the same layer (None: no rule).
    pub fn space(&self, l: L) -> Nm {
        match l {
            L::Activ => self.act_b,
            L::Poly => self.gat_b,
            L::Cont => self.cnt_b,
            L::M1 => self.m1_b,
            L::V1 => self.v1_b,
            L::M2 => self.m2_b,
        }
    }

    /// Half of each layer's spacing, rounded up to the kit grid: how far a
    /// shape keeps from the left and right cell edges, so any two abutting
    /// cells keep the full spacing.
    pub fn edge_keep(&self, l: L) -> Nm {
        let k = self.g / 2; // the kit grid
        let half = (self.space(l) + 1) / 2;
        (half + k - 1) / k * k
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangle_distance_is_euclidean() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(dist2(&a, &Rect::new(130, 0, 200, 50)), 900);
        assert_eq!(dist2(&a, &Rect::new(130, 140, 200, 200)), 900 + 1600);
        assert_eq!(dist2(&a, &Rect::new(50, 50, 200, 200)), 0);
        assert!(touches(&a, &Rect::new(100, 0, 200, 100)));
        assert!(!touches(&a, &Rect::new(100, 100, 200, 200)));
    }
}
