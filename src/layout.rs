//! Device and row primitives shared by every cell family: the row frame
//! (rails, wells, implants, boundary), contact columns, poly contacts and
//! a diffusion strip of transistors sharing source/drain diffusion.
//! All distances derive from the template and the kit rule table.

use crate::geom::{Cell, Layer, Nm, Pin, PinDir, PinUse, Rect};
use crate::rules::Rules;
use crate::template::Template;

/// Row geometry derived once from template + rules.
pub struct Frame<'a> {
    pub t: &'a Template,
    pub r: &'a Rules,
    pub h: Nm,
    pub rail_half: Nm,
    /// Activ keep-out from the left/right cell edge: half Act.b, so any two
    /// abutting cells keep Act.b.
    pub act_edge: Nm,
    /// Lowest NMOS Activ bottom with a contacted, non-rail terminal.
    pub n_bot: Nm,
    /// Highest NMOS Activ top (NW.d to NWell, pSD.j to pSD).
    pub n_top: Nm,
    /// Lowest PMOS Activ bottom (NW.c, pSD.i, pSD.c).
    pub p_bot: Nm,
    /// Highest PMOS Activ top.
    pub p_top: Nm,
}

impl<'a> Frame<'a> {
    pub fn new(t: &'a Template, r: &'a Rules) -> Frame<'a> {
        let h = t.height;
        let rail_half = t.rail_w / 2;
        // A contacted terminal's Metal1 end cap must clear the rail by M1.b;
        // poly end caps of flipped neighbours must clear by Gat.b.
        let edge_keep = (rail_half + r.nm("M1_b") + r.nm("M1_c1") - r.nm("Cnt_c"))
            .max(r.nm("Gat_c") + r.snap_up(r.nm("Gat_b") / 2));
        let n_top = (t.nwell_y - r.nm("NW_d")).min(t.psd_y - r.nm("pSD_j").max(r.nm("pSD_d")));
        let p_bot = (t.nwell_y + r.nm("NW_c")).max(t.psd_y + r.nm("pSD_i").max(r.nm("pSD_c")));
        Frame {
            t,
            r,
            h,
            rail_half,
            act_edge: r.snap_up(r.nm("Act_b") / 2),
            n_bot: edge_keep,
            n_top,
            p_bot,
            p_top: h - edge_keep,
        }
    }

    /// Cell width rounded up to whole sites.
    pub fn sites_for(&self, right_edge: Nm) -> Nm {
        let s = self.t.site_w;
        (right_edge + s - 1).div_euclid(s) * s
    }

    /// Rails, NWell, pSD and boundary: what every cell of the row carries.
    /// `psd` false leaves pSD out (the TAP cell draws its own).
    pub fn draw_row(&self, c: &mut Cell, psd: bool) {
        let w = c.width;
        let vss = Rect::new(0, -self.rail_half, w, self.rail_half);
        let vdd = Rect::new(0, self.h - self.rail_half, w, self.h + self.rail_half);
        c.add(Layer::Metal1, vss);
        c.add(Layer::Metal1, vdd);
        c.pins.push(Pin { name: "VDD".into(), dir: PinDir::Inout, use_: PinUse::Power, rects: vec![vdd] });
        c.pins.push(Pin { name: "VSS".into(), dir: PinDir::Inout, use_: PinUse::Ground, rects: vec![vss] });
        c.add(Layer::NWell, Rect::new(0, self.t.nwell_y, w, self.h + self.t.nwell_overhang));
        if psd {
            c.add(Layer::PSD, Rect::new(0, self.t.psd_y, w, self.h));
        }
        c.add(Layer::PrBoundary, c.boundary());
    }

    /// Number of contacts in a run of length `len` with Activ/poly enclosure
    /// `enc` at both ends.
    pub fn cont_count(&self, len: Nm, enc: Nm) -> i64 {
        let (a, b) = (self.r.nm("Cnt_a"), self.r.nm("Cnt_b"));
        ((len - 2 * enc + b) / (a + b)).max(1)
    }

    /// A column of Cont centred at x over y0..y1 of Activ, with its Metal1
    /// strap (end caps M1.c1). Returns the strap.
    pub fn cont_column(&self, c: &mut Cell, x: Nm, y0: Nm, y1: Nm) -> Rect {
        let (a, b) = (self.r.nm("Cnt_a"), self.r.nm("Cnt_b"));
        let strap = self.cont_strap(x, y0, y1);
        let cap = self.r.nm("M1_c1");
        let mut y = strap.y0 + cap;
        while y + a <= strap.y1 - cap {
            c.add(Layer::Cont, Rect::new(x - a / 2, y, x - a / 2 + a, y + a));
            y += a + b;
        }
        c.add(Layer::Metal1, strap);
        strap
    }

    /// The Metal1 strap a contact column over y0..y1 of Activ would have.
    pub fn cont_strap(&self, x: Nm, y0: Nm, y1: Nm) -> Rect {
        let (a, b) = (self.r.nm("Cnt_a"), self.r.nm("Cnt_b"));
        let n = self.cont_count(y1 - y0, self.r.nm("Cnt_c"));
        let span = n * a + (n - 1) * b;
        let first = self.r.snap_up((y0 + y1 - span) / 2);
        let cap = self.r.nm("M1_c1");
        Rect::new(x - a / 2, first - cap, x - a / 2 + a, first + span + cap)
    }

    /// A contact array filling `activ` (ties): Cont on the Cnt pitch with
    /// Cnt.c enclosure; returns the Metal1 cover.
    pub fn cont_array(&self, c: &mut Cell, activ: Rect) -> Rect {
        let (a, b, enc) = (self.r.nm("Cnt_a"), self.r.nm("Cnt_b"), self.r.nm("Cnt_c"));
        let nx = self.cont_count(activ.w(), enc);
        let ny = self.cont_count(activ.h(), enc);
        let (sx, sy) = (nx * a + (nx - 1) * b, ny * a + (ny - 1) * b);
        let x0 = self.r.snap_up(activ.cx() - sx / 2);
        let y0 = self.r.snap_up(activ.cy() - sy / 2);
        for i in 0..nx {
            for j in 0..ny {
                let (x, y) = (x0 + i * (a + b), y0 + j * (a + b));
                c.add(Layer::Cont, Rect::new(x, y, x + a, y + a));
            }
        }
        let cover = Rect::new(x0, y0, x0 + sx, y0 + sy).grow(self.r.nm("M1_c1"));
        c.add(Layer::Metal1, cover);
        cover
    }

    /// A poly contact centred at (x, y): Cont, GatPoly pad (Cnt.d) and a
    /// Metal1 pad (M1.c1). Returns (poly pad, metal pad).
    pub fn poly_contact(&self, c: &mut Cell, x: Nm, y: Nm) -> (Rect, Rect) {
        let a = self.r.nm("Cnt_a");
        let cont = Rect::centred(x, y, a, a);
        let pad = cont.grow(self.r.nm("Cnt_d"));
        let m1 = cont.grow(self.r.nm("M1_c1"));
        c.add(Layer::Cont, cont);
        c.add(Layer::GatPoly, pad);
        c.add(Layer::Metal1, m1);
        (pad, m1)
    }

    /// Lowest y of a poly contact centre above NMOS Activ top `n_top` (Cnt.e).
    pub fn pc_above(&self, n_top: Nm) -> Nm {
        n_top + self.r.nm("Cnt_e") + self.r.nm("Cnt_a") / 2
    }

    /// Highest y of a poly contact centre below PMOS Activ bottom `p_bot`.
    pub fn pc_below(&self, p_bot: Nm) -> Nm {
        p_bot - self.r.nm("Cnt_e") - self.r.nm("Cnt_a") / 2
    }

    /// A signal pin: a vertical Metal1 bar on pin track `k` over y0..y1.
    pub fn pin_bar(&self, c: &mut Cell, name: &str, dir: PinDir, k: i64, y0: Nm, y1: Nm) -> Rect {
        let x = self.t.pin_x(k);
        let bar = Rect::new(x - self.t.pin_w / 2, y0, x + self.t.pin_w / 2, y1);
        c.add(Layer::Metal1, bar);
        c.pins.push(Pin { name: name.into(), dir, use_: PinUse::Signal, rects: vec![bar] });
        bar
    }

    /// The pin track whose centre is nearest to x.
    pub fn track_near(&self, x: Nm) -> i64 {
        let s = self.t.site_w;
        x.div_euclid(s)
    }

    /// Lowest/highest y a signal Metal1 shape may reach beside the rails.
    pub fn m1_lo(&self) -> Nm {
        self.rail_half + self.r.nm("M1_b")
    }
    pub fn m1_hi(&self) -> Nm {
        self.h - self.rail_half - self.r.nm("M1_b")
    }
}

impl<'a> Frame<'a> {
    /// Metal1 from a contact strap down to VSS or up to VDD.
    pub fn strap_to_rail(&self, c: &mut Cell, strap: Rect, to_vdd: bool) {
        let r = if to_vdd {
            Rect::new(strap.x0, strap.y0, strap.x1, self.h)
        } else {
            Rect::new(strap.x0, 0, strap.x1, strap.y1)
        };
        c.add(Layer::Metal1, r);
    }

    /// The contact strap of column x (x-extent of a Cont, given y range).
    pub fn col(&self, x: Nm, y0: Nm, y1: Nm) -> Rect {
        let a = self.r.nm("Cnt_a");
        Rect::new(x - a / 2, y0, x - a / 2 + a, y1)
    }
}

/// A diffusion column of an explicitly placed strip: x, net, contacted.
pub struct Col {
    pub x: Nm,
    pub net: String,
    pub contacted: bool,
}

/// A gate of an explicitly placed strip: centre x, length, net.
pub struct Gate {
    pub x: Nm,
    pub l: Nm,
    pub net: String,
}

impl<'a> Frame<'a> {
    /// Contact-to-gate-centre step for a gate of length l.
    pub fn step(&self, l: Nm) -> Nm {
        self.r.nm("Cnt_a") / 2 + self.r.nm("Cnt_f") + l / 2
    }

    /// Series pitch of two gates sharing an uncontacted diffusion: the pin
    /// track pitch, so every series gate sits on a pin track (and its poly
    /// contacts, Gat.b apart, fit side by side).
    pub fn series_pitch(&self, l: Nm) -> Nm {
        self.t.site_w.max(l + self.r.nm("Gat_b"))
    }

    /// A strip with explicit columns and gates (gate k between column k and
    /// k+1). Draws Activ, gate poly with end caps and contact columns on the
    /// contacted columns; it records nothing: the cell's devices (its CDL)
    /// come from the family's netlist, and kit LVS compares the two. The
    /// column and gate nets only name what the drawing joins. Returns each
    /// column's Metal1 strap (None where uncontacted).
    pub fn strip_at(&self, c: &mut Cell, y0: Nm, y1: Nm, cols: &[Col], gates: &[Gate]) -> Vec<Option<Rect>> {
        let enc = self.r.nm("Cnt_c") + self.r.nm("Cnt_a") / 2;
        let x0 = cols[0].x - if cols[0].contacted { enc } else { 0 };
        let xl = cols.last().unwrap();
        let x1 = xl.x + if xl.contacted { enc } else { 0 };
        c.add(Layer::Activ, Rect::new(x0, y0, x1, y1));
        let cap = self.r.nm("Gat_c");
        for g in gates {
            c.add(Layer::GatPoly, Rect::new(g.x - g.l / 2, y0 - cap, g.x - g.l / 2 + g.l, y1 + cap));
        }
        cols.iter().map(|col| col.contacted.then(|| self.cont_column(c, col.x, y0, y1))).collect()
    }

    /// A Via1 at (x, y) with its Metal1 and Metal2 landing pads (end-cap
    /// enclosures V1.c1 / Vn.c1 on every side). Returns the Metal2 pad.
    pub fn via1(&self, c: &mut Cell, x: Nm, y: Nm) -> Rect {
        let v = self.r.nm("V1_a");
        let via = Rect::centred(x, y, v, v);
        c.add(Layer::Via1, via);
        // Metal1 landing: V1.c1 all round, widened to M1.d where alone.
        let m1 = via.grow(self.r.nm("V1_c1"));
        c.add(Layer::Metal1, Rect::centred(x, y, self.via1_m1_w(), m1.h()));
        let m2 = via.grow(self.r.nm("Vn_c1"));
        c.add(Layer::Metal2, m2);
        m2
    }

    /// Width of `via1`'s Metal1 landing: V1.c1 all round, widened to M1.d
    /// (an even number of grid steps, so the pad stays centred on the grid).
    pub fn via1_m1_w(&self) -> Nm {
        let h = self.r.nm("V1_a") + 2 * self.r.nm("V1_c1");
        let g2 = 2 * self.r.grid;
        (((self.r.area_nm2("M1_d") + h - 1) / h + g2 - 1) / g2 * g2).max(h)
    }

    /// A Via1 on a vertical Metal1 strap at (x, y): Metal1 landing V1.c on
    /// the sides and V1.c1 at the ends (the strap carries the area), Metal2
    /// the height of a minimum wire (Vn.c) and its end caps (Vn.c1) drawn
    /// by the wire. Returns the Metal1 landing.
    pub fn strap_via1(&self, c: &mut Cell, x: Nm, y: Nm) -> Rect {
        let v = self.r.nm("V1_a");
        c.add(Layer::Via1, Rect::centred(x, y, v, v));
        let m1 = Rect::centred(x, y, v + 2 * self.r.nm("V1_c"), v + 2 * self.r.nm("V1_c1"));
        c.add(Layer::Metal1, m1);
        m1
    }

    /// A horizontal Metal2 wire at height y through Via1 on straps at xs.
    pub fn m2_line(&self, c: &mut Cell, xs: &[Nm], y: Nm) {
        let v = self.r.nm("V1_a");
        let w2 = self.r.nm("Mn_a").max(v + 2 * self.r.nm("Vn_c"));
        let end = v / 2 + self.r.nm("Vn_c1");
        let (lo, hi) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        c.add(Layer::Metal2, Rect::new(lo - end, y - w2 / 2, hi + end, y + w2 / 2));
        for x in xs {
            self.strap_via1(c, *x, y);
        }
    }

    /// A horizontal Metal2 jumper between two Via1 at height y.
    pub fn m2_jumper(&self, c: &mut Cell, xa: Nm, xb: Nm, y: Nm) {
        let a = self.via1(c, xa, y);
        let b = self.via1(c, xb, y);
        c.add(Layer::Metal2, a.union(&b));
    }
}
