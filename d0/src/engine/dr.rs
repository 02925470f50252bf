//! The rule values the engine draws by, read once from the kit's table
//! (`Rules`, the JSON the DRC deck reads) and the template. Field names
//! follow the kit's rule names (`m1_b` is M1.b). No number is typed here.

use crate::geom::Nm;
use crate::layout::Frame;

#[derive(Debug, Clone)]
pub struct Dr {
    /// Manufacturing grid.
    pub grid: Nm,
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
    /// M1.e: spacing to a line wider than `m1_e_w` over a parallel run
    /// longer than `m1_e_run`.
    pub m1_e: Nm,
    pub m1_e_w: Nm,
    pub m1_e_run: Nm,
    pub v1_a: Nm,
    pub v1_b: Nm,
    pub v1_c: Nm,
    pub v1_c1: Nm,
    pub m2_a: Nm,
    pub m2_b: Nm,
    pub m2_c: Nm,
    pub m2_c1: Nm,
    pub m2_area: i64,
    pub site: Nm,
    pub pin_w: Nm,
    /// A pin bar: long enough for the Metal1 minimum area at the pin width
    /// and for one Via1 landing with its end caps.
    pub pin_len: Nm,
    /// Row height (the cell height), and half the rail width.
    pub h: Nm,
    pub rail_half: Nm,
}

impl Dr {
    pub fn new(f: &Frame) -> Dr {
        let r = f.r;
        let g = r.grid;
        let up = |v: Nm| (v + g - 1).div_euclid(g) * g;
        let pin_w = f.t.pin_w;
        let m1_area = r.area_nm2("M1_d");
        Dr {
            grid: g,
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
            m1_area,
            m1_e: r.nm("M1_e"),
            m1_e_w: r.nm("M1_e_w"),
            m1_e_run: r.nm("M1_e_cr"),
            v1_a: r.nm("V1_a"),
            v1_b: r.nm("V1_b"),
            v1_c: r.nm("V1_c"),
            v1_c1: r.nm("V1_c1"),
            m2_a: r.nm("Mn_a"),
            m2_b: r.nm("Mn_b"),
            m2_c: r.nm("Vn_c"),
            m2_c1: r.nm("Vn_c1"),
            m2_area: r.area_nm2("Mn_d"),
            site: f.t.site_w,
            pin_w,
            pin_len: up((r.nm("V1_a") + 2 * r.nm("V1_c1")).max((m1_area + pin_w - 1) / pin_w)),
            h: f.h,
            rail_half: f.rail_half,
        }
    }

    /// Round up to the manufacturing grid.
    pub fn up(&self, v: Nm) -> Nm {
        (v + self.grid - 1).div_euclid(self.grid) * self.grid
    }

    /// Contact centre to gate centre for a gate of length `l` (Cnt.f).
    pub fn cont_to_gate(&self, l: Nm) -> Nm {
        self.up(self.cnt_a / 2 + self.cnt_f + l / 2)
    }

    /// Contact centre to the Activ edge beyond it (Cnt.c).
    pub fn cont_to_edge(&self) -> Nm {
        self.cnt_a / 2 + self.cnt_c
    }

    /// Half of a spacing rule rounded up to the grid: what a shape keeps
    /// from the left and right cell edges so abutting cells keep it whole.
    pub fn half(&self, space: Nm) -> Nm {
        self.up((space + 1) / 2)
    }
}
