//! Routing inside the cell on GatPoly, Metal1 and Metal2 (contacts and
//! Via1 change layer) over the engine's grid, by negotiated congestion
//! (PathFinder): every net is grown as a tree by A* from what it already
//! has to a part it does not yet reach, then to a pin bar if it is a port.
//! The placement is a hard block; wires of other nets only cost, more each
//! round they are still shared, plus a history cost where they have been
//! shared before, until no two nets break a rule against each other.

use super::probe::{footprint, Grid, Maps, Pk};
use super::finish::{covered, gap_region, inner_corner};
use super::place::Site;
use super::shapes::{clean_join, dist2, neck_held, overlaps, touches, Dr, Shape, L, NONE};
use crate::geom::{Nm, Rect};
use std::cmp::Reverse;
use std::collections::BinaryHeap;

/// Routing layers in order, with their wire probes.
const LAYERS: [L; 3] = [L::Poly, L::M1, L::M2];
const WIRE: [Pk; 3] = [Pk::PolyW, Pk::M1W, Pk::M2W];
/// Layer changes: the probes that go between layer l and l + 1.
const VIAS: [[Pk; 2]; 2] = [[Pk::PolyContV, Pk::PolyContH], [Pk::Via1V, Pk::Via1H]];

/// Cost per nm of wire on each layer (Metal1 is the cheap layer; poly is
/// resistive; Metal2 is left to the block router where the cell can spare
/// it), per bend and per layer change.
const PER_NM: [u32; 3] = [3, 1, 3];
const BEND: u32 = 60;
const VIA_COST: [u32; 2] = [150, 400];
/// Cost per node and other net in the way, first round; it grows by half
/// each round.
const PRES0: u32 = 40;
/// The congestion factor stops growing here (costs stay far from overflow).
const PRES_MAX: u32 = 1 << 16;
/// History cost added to a node each round it is shared.
const HIST: u32 = 60;
/// Rounds of negotiation before a floorplan is given up.
pub const ROUNDS: usize = 20;
/// Weight of the distance estimate in A* (above 1: fewer states expanded
/// for paths a little longer than the shortest).
const HWEIGHT: u32 = 2;
/// States one search may expand before it gives up.
const LIMIT: usize = 400_000;

pub struct NetReq {
    pub id: u32,
    pub name: String,
    pub pin: bool,
}

pub struct Router<'a> {
    pub dr: &'a Dr,
    pub maps: Maps,
    pub shapes: Vec<Option<Shape>>,
    by_net: Vec<Vec<usize>>,
    /// Index of each net's pin bar (into shapes), once placed.
    pub pins: Vec<Option<usize>>,
    /// Probes each net's routed shapes put on nodes: (probe, state).
    used: Vec<Vec<(Pk, usize)>>,
    pin_cols: Vec<usize>,
    hist: Vec<u32>,
    pres: u32,
    seen: Vec<u32>,
    cost: Vec<u32>,
    parent: Vec<u32>,
    dir: Vec<u8>,
    /// How a state was entered from another layer (index into VIAS[..]).
    viak: Vec<u8>,

    cur: u32,
    /// Shapes of the net being routed, per layer (Poly, M1, M2, Cont, V1):
    /// a new wire or via that touches one must join it cleanly, and a new
    /// cut keeps the cut spacing to the net's own cuts.
    own_now: [Vec<Rect>; 5],
    /// Conducting and cut rectangles of each probe: (own layer, half sizes).
    fp: Vec<Vec<(usize, Nm, Nm)>>,
    mark: Vec<u32>,
    /// Target states on a contact site not yet contacted: reaching one
    /// places a contact there.
    mark_site: Vec<u32>,
    /// Source states on such a site (the path starts with a contact).
    src_site: Vec<u32>,
    tgen: u32,
    /// Contact sites of the placement, per net.
    pub sites: Vec<Site>,
    net_sites: Vec<Vec<usize>>,
    pub log: Vec<String>,
    /// The last search stopped at its budget, not for want of a way.
    limited: bool,
    /// Searches run and states expanded (for the trace).
    pub stats: (usize, usize),
}

fn own_index(l: L) -> Option<usize> {
    match l {
        L::Poly => Some(0),
        L::M1 => Some(1),
        L::M2 => Some(2),
        L::Cont => Some(3),
        L::V1 => Some(4),
        L::Activ => None,
    }
}

/// Shapes of one net connect when they touch on one layer, or a cut
/// overlaps the layers it joins.
fn joined(a: &Shape, b: &Shape) -> bool {
    if !touches(&a.r, &b.r) && !overlaps(&a.r, &b.r) {
        return false;
    }
    if a.layer == b.layer {
        return a.layer != L::Cont && a.layer != L::V1;
    }
    let cut = |c: L, m: L| match c {
        L::Cont => matches!(m, L::Poly | L::M1),
        L::V1 => matches!(m, L::M1 | L::M2),
        _ => false,
    };
    (cut(a.layer, b.layer) || cut(b.layer, a.layer)) && overlaps(&a.r, &b.r)
}

impl<'a> Router<'a> {
    pub fn new(dr: &'a Dr, grid: Grid, nets: usize) -> Router<'a> {
        let pin_cols: Vec<usize> = (0..)
            .map(|k: i64| k * dr.site + dr.site / 2)
            .take_while(|x| *x < grid.w)
            .filter_map(|x| grid.xi(x))
            .collect();
        let maps = Maps::new(dr, grid);
        let n = maps.grid.n() * LAYERS.len();
        Router {
            dr,
            maps,
            shapes: Vec::new(),
            by_net: vec![Vec::new(); nets],
            pins: vec![None; nets],
            used: vec![Vec::new(); nets],
            pin_cols,
            hist: vec![0; n],
            pres: PRES0,
            seen: vec![0; n],
            cost: vec![0; n],
            parent: vec![0; n],
            dir: vec![0; n],
            viak: vec![0; n],
            cur: 0,
            own_now: Default::default(),
            fp: super::probe::PROBES
                .iter()
                .map(|p| {
                    footprint(dr, *p, 0, 0)
                        .into_iter()
                        .filter_map(|(l, r)| own_index(l).map(|li| (li, r.x1, r.y1)))
                        .collect()
                })
                .collect(),
            mark: vec![0; n],
            mark_site: vec![0; n],
            src_site: vec![0; n],
            tgen: 0,
            sites: Vec::new(),
            net_sites: vec![Vec::new(); nets],
            log: Vec::new(),
            limited: false,
            stats: (0, 0),
        }
    }

    /// A shape of the placement (terminals, Activ, rails).
    pub fn add(&mut self, s: Shape) -> usize {
        let k = self.shapes.len();
        self.maps.stamp(&s, 1, true, true);
        if s.net != NONE {
            self.by_net[s.net as usize].push(k);
        }
        self.shapes.push(Some(s));
        k
    }

    /// A contact site of the placement.
    pub fn add_site(&mut self, site: Site) {
        self.net_sites[site.net as usize].push(self.sites.len());
        self.sites.push(site);
    }

    /// Is a contact (cut rectangle) on a site?
    fn on_site(site: &Site, r: &Rect) -> bool {
        r.cx() == site.x && r.cy() >= site.y0 && r.cy() <= site.y1
    }

    /// States where a contact may go on a site: Metal1 nodes on its column
    /// inside its range, the contact legal and joining the net cleanly.
    fn site_nodes(&self, site: &Site) -> Vec<usize> {
        let g = &self.maps.grid;
        let Some(i) = g.xi(site.x) else { return Vec::new() };
        Grid::span(&g.ys, site.y0, site.y1)
            .filter(|&j| self.maps.legal(Pk::DiffCont, i, j) && self.maps.legal(Pk::M1W, i, j) && self.join_probe(Pk::DiffCont, i, j, None, &[]))
            .map(|j| self.state(1, i, j))
            .collect()
    }

    /// Take a net's own fixed shapes out of (or back into) the
    /// different-net counts.
    fn own(&mut self, net: u32, delta: i32) {
        for &k in &self.by_net[net as usize] {
            let s = self.shapes[k].unwrap();
            if s.fixed {
                self.maps.stamp(&s, delta, true, false);
            }
        }
    }

    /// Put a net's routed shapes into (1) or out of (-1) the congestion maps.
    fn stamp_routed(&mut self, net: u32, delta: i32) {
        for &k in &self.by_net[net as usize] {
            let s = self.shapes[k].unwrap();
            if !s.fixed {
                self.maps.stamp(&s, delta, true, true);
            }
        }
    }

    /// Remove a net's routed shapes (they are out of the maps already).
    fn clear(&mut self, net: u32) {
        let routed: Vec<usize> = self.by_net[net as usize].iter().copied().filter(|k| !self.shapes[*k].unwrap().fixed).collect();
        for k in routed {
            self.shapes[k] = None;
        }
        self.by_net[net as usize].retain(|k| self.shapes[*k].is_some());
        self.pins[net as usize] = None;
        self.used[net as usize].clear();
    }

    /// The net's pieces: its shapes grouped by connection (contacts on one
    /// site join through the diffusion), and each site without a contact.
    /// A piece is (shape indices, site indices).
    fn groups(&self, net: u32) -> Vec<(Vec<usize>, Vec<usize>)> {
        let ks = &self.by_net[net as usize];
        let ss = &self.net_sites[net as usize];
        let n = ks.len();
        let mut parent: Vec<usize> = (0..n + ss.len()).collect();
        fn find(p: &mut [usize], mut i: usize) -> usize {
            while p[i] != i {
                p[i] = p[p[i]];
                i = p[i];
            }
            i
        }
        for a in 0..n {
            let sa = self.shapes[ks[a]].unwrap();
            for b in a + 1..n {
                if joined(&sa, &self.shapes[ks[b]].unwrap()) {
                    let (x, y) = (find(&mut parent, a), find(&mut parent, b));
                    parent[x] = y;
                }
            }
            if sa.layer == L::Cont {
                for (k, &si) in ss.iter().enumerate() {
                    if Self::on_site(&self.sites[si], &sa.r) {
                        let (x, y) = (find(&mut parent, a), find(&mut parent, n + k));
                        parent[x] = y;
                    }
                }
            }
        }
        let mut out: Vec<(usize, (Vec<usize>, Vec<usize>))> = Vec::new();
        for a in 0..n + ss.len() {
            let r = find(&mut parent, a);
            let pos = match out.iter().position(|(k, _)| *k == r) {
                Some(p) => p,
                None => {
                    out.push((r, (Vec::new(), Vec::new())));
                    out.len() - 1
                }
            };
            if a < n {
                out[pos].1 .0.push(ks[a]);
            } else {
                out[pos].1 .1.push(ss[a - n]);
            }
        }
        out.into_iter().map(|(_, v)| v).collect()
    }

    fn state(&self, l: usize, i: usize, j: usize) -> usize {
        (l * self.maps.grid.ny() + j) * self.maps.grid.nx() + i
    }

    fn unpack(&self, s: usize) -> (usize, usize, usize) {
        let (nx, ny) = (self.maps.grid.nx(), self.maps.grid.ny());
        (s / (nx * ny), s % nx, (s / nx) % ny)
    }

    fn xy(&self, i: usize, j: usize) -> (Nm, Nm) {
        (self.maps.grid.xs[i], self.maps.grid.ys[j])
    }

    /// States whose wire square joins one of `shapes` with its full width
    /// along one axis.
    fn nodes_on(&self, shapes: &[usize]) -> Vec<usize> {
        let mut out = Vec::new();
        for &k in shapes {
            let s = self.shapes[k].unwrap();
            let Some(li) = LAYERS.iter().position(|x| *x == s.layer) else { continue };
            let h = self.dr.width(s.layer) / 2;
            let r = s.r;
            let g = &self.maps.grid;
            for j in Grid::span(&g.ys, r.y0 - h + 1, r.y1 + h - 1) {
                for i in Grid::span(&g.xs, r.x0 - h + 1, r.x1 + h - 1) {
                    let (x, y) = (g.xs[i], g.ys[j]);
                    let f = Rect::new(x - h, y - h, x + h, y + h);
                    let ox = f.x1.min(r.x1) - f.x0.max(r.x0);
                    let oy = f.y1.min(r.y1) - f.y0.max(r.y0);
                    if ox <= 0 || oy <= 0 {
                        continue;
                    }
                    if !(ox >= (2 * h).min(r.w()) || oy >= (2 * h).min(r.h())) {
                        continue;
                    }
                    if self.maps.legal(WIRE[li], i, j) && self.join(li, &f, Some(&r), &[]) {
                        out.push(self.state(li, i, j));
                    }
                }
            }
        }
        out.sort_unstable();
        out.dedup();
        out
    }

    /// Whether a probe rectangle on own-layer `li` may join the net's own
    /// shapes: no neck (touching, but neither nested across the join nor
    /// with its concave corners a width apart), no own shape passed corner
    /// to corner closer than the spacing, no cut closer than the cut
    /// spacing to an own cut. A gap to an own shape alongside is allowed:
    /// `finish` fills it, and the filler lies between two shapes of the net
    /// that every other net already keeps clear of. Shapes that `via`
    /// touches (the square the path comes from) bridge their own gaps.
    fn join(&self, li: usize, f: &Rect, via: Option<&Rect>, path: &[(usize, Rect)]) -> bool {
        let layer = [L::Poly, L::M1, L::M2, L::Cont, L::V1][li];
        let sp = self.dr.space(layer);
        let reach = f.grow(sp);
        // The net's shapes that could touch f or come within the spacing
        // (most probes have none: no allocation then).
        let mut buf = [Rect { x0: 0, y0: 0, x1: 0, y1: 0 }; 32];
        let mut n = 0;
        let mut spill: Vec<Rect> = Vec::new();
        for r in self.own_now[li].iter().chain(path.iter().filter(|(l, _)| *l == li).map(|(_, r)| r)).chain(via.filter(|_| li < 3)) {
            if overlaps(&reach, r) {
                if n < buf.len() {
                    buf[n] = *r;
                    n += 1;
                } else {
                    spill.push(*r);
                }
            }
        }
        if n == 0 {
            return true;
        }
        let near: &[Rect] = if spill.is_empty() {
            &buf[..n]
        } else {
            spill.extend_from_slice(&buf[..n]);
            &spill
        };
        if li >= 3 {
            return !near.iter().any(|r| r != f && dist2(f, r) < sp * sp);
        }
        let wmin = self.dr.width(layer);
        for r in near {
            if touches(f, r) || overlaps(f, r) {
                if clean_join(f, r, wmin) {
                    continue;
                }
                // A neck is fine where a third shape removes one of its
                // concave corners.
                if !neck_held(f, r, near) {
                    return false;
                }
                continue;
            }
            if dist2(f, r) >= sp * sp {
                continue;
            }
            // Closer than the spacing without touching: fine where shapes
            // of the net already fill the gap, or where the two face each
            // other over at least a wire's width: `finish` fills that gap
            // with a clean rectangle that lies between two shapes of the net
            // every other net keeps clear of. Corner to corner, or facing
            // over less, a filler would leave a neck.
            let g = gap_region(f, r);
            if via.map(|v| v.x0 <= g.x0 && v.y0 <= g.y0 && v.x1 >= g.x1 && v.y1 >= g.y1).unwrap_or(false) {
                continue; // the square the path comes from fills the gap
            }
            let mut with_f = near.to_vec();
            with_f.push(*f);
            if covered(&g, &with_f) || inner_corner(f, r, &with_f) {
                continue;
            }
            let ox = f.x1.min(r.x1) - f.x0.max(r.x0);
            let oy = f.y1.min(r.y1) - f.y0.max(r.y0);
            if ox.max(oy) < wmin {
                return false;
            }
            // The filler must not itself pass another shape of the net
            // corner to corner.
            let bad = with_f.iter().any(|c| {
                !touches(&g, c) && !overlaps(&g, c) && dist2(&g, c) < sp * sp && {
                    let (cx, cy) = (g.x1.min(c.x1) - g.x0.max(c.x0), g.y1.min(c.y1) - g.y0.max(c.y0));
                    cx.max(cy) < wmin
                }
            });
            if bad {
                return false;
            }
        }
        true
    }

    /// `join` over every rectangle of a probe at (i, j); `from` is the
    /// wire square the path reaches it by (same layer), if any.
    fn join_probe(&self, p: Pk, i: usize, j: usize, from: Option<(usize, Rect)>, path: &[(usize, Rect)]) -> bool {
        let (x, y) = self.xy(i, j);
        for &(li, hx, hy) in &self.fp[p.idx()] {
            if self.own_now[li].is_empty() && !path.iter().any(|(l, _)| *l == li) {
                continue;
            }
            let via = from.as_ref().filter(|(l, _)| *l == li).map(|(_, r)| r);
            if !self.join(li, &Rect { x0: x - hx, y0: y - hy, x1: x + hx, y1: y + hy }, via, path) {
                return false;
            }
        }
        true
    }

    /// The shapes of the path that reaches state `s` in the current search
    /// (wire squares, and the landings and cuts of its layer changes),
    /// back as far as they could still come near a next step: a path must
    /// keep the same rules against itself as against the net's other parts.
    fn path_back(&self, s: usize, out: &mut Vec<(usize, Rect)>) {
        out.clear();
        let mut k = s;
        let mut reach: Nm = 0;
        let far = 2 * (self.dr.m2_a + self.dr.m2_b + self.dr.v1_a);
        // Collinear squares of one layer merge into their run, as drawn.
        let mut run: Option<(usize, Rect, u8)> = None;
        let flush = |run: &mut Option<(usize, Rect, u8)>, out: &mut Vec<(usize, Rect)>| {
            if let Some((l, r, _)) = run.take() {
                out.push((l, r));
            }
        };
        for _ in 0..64 {
            let p = self.parent[k] as usize;
            let (kl, ki, kj) = self.unpack(k);
            if k != s {
                let sq = self.square(kl, ki, kj);
                let (kx, ky) = self.xy(ki, kj);
                run = match run.take() {
                    Some((l, r, axis)) if l == kl => {
                        // axis 1: a run along x (same y), 2: along y.
                        let along = if r.cy() == ky && (axis == 0 || axis == 1) {
                            1
                        } else if r.cx() == kx && (axis == 0 || axis == 2) {
                            2
                        } else {
                            0
                        };
                        if along != 0 {
                            Some((l, r.union(&sq), along))
                        } else {
                            out.push((l, r));
                            Some((kl, sq, 0))
                        }
                    }
                    other => {
                        if let Some((l, r, _)) = other {
                            out.push((l, r));
                        }
                        Some((kl, sq, 0))
                    }
                };
            }
            if p == k || reach > far {
                flush(&mut run, out);
                return;
            }
            let (pl, pi, pj) = self.unpack(p);
            if pl != kl {
                let lo = pl.min(kl);
                let (x, y) = self.xy(ki, kj);
                for &(li, hx, hy) in &self.fp[VIAS[lo][self.viak[k] as usize].idx()] {
                    out.push((li, Rect { x0: x - hx, y0: y - hy, x1: x + hx, y1: y + hy }));
                }
            }
            let ((kx, ky), (px, py)) = (self.xy(ki, kj), self.xy(pi, pj));
            reach += (kx - px).abs() + (ky - py).abs();
            k = p;
        }
        flush(&mut run, out);
    }

    fn square(&self, l: usize, i: usize, j: usize) -> Rect {
        let (x, y) = self.xy(i, j);
        let h = self.dr.width(LAYERS[l]) / 2;
        Rect::new(x - h, y - h, x + h, y + h)
    }

    /// Extra cost of putting probe p at (i, j): other nets' wires there,
    /// priced by this round's factor, and the node's history.
    fn congestion(&self, p: Pk, l: usize, i: usize, j: usize) -> u32 {
        (self.maps.occupancy(p, i, j) * self.pres).min(1 << 20) + self.hist[self.state(l, i, j)]
    }

    fn pin_ok(&self, l: usize, i: usize, j: usize, path: &[(usize, Rect)]) -> bool {
        l == 1 && self.pin_cols.binary_search(&i).is_ok() && self.maps.legal(Pk::Pin, i, j) && self.join_probe(Pk::Pin, i, j, Some((1, self.square(1, i, j))), path)
    }

    /// A* from `src` to any marked state or, for a pin, to any Metal1 node
    /// on a pin track where a pin bar fits.
    fn search(&mut self, src: &[usize], boxes: &[Rect], pin: bool) -> Option<Vec<usize>> {
        self.cur += 1;
        let cur = self.cur;
        let (nx, ny) = (self.maps.grid.nx(), self.maps.grid.ny());
        let hfun = |me: &Self, i: usize, j: usize| -> u32 {
            let (x, y) = me.xy(i, j);
            let mut best = Nm::MAX;
            for b in boxes {
                let dx = (b.x0 - x).max(x - b.x1).max(0);
                let dy = (b.y0 - y).max(y - b.y1).max(0);
                best = best.min(dx + dy);
            }
            if boxes.is_empty() {
                0
            } else {
                (best as u32).saturating_mul(HWEIGHT)
            }
        };
        let mut heap: BinaryHeap<Reverse<(u32, u32, u32)>> = BinaryHeap::new();
        for &s in src {
            self.seen[s] = cur;
            self.cost[s] = 0;
            self.parent[s] = s as u32;
            self.dir[s] = 0;
            let (_, i, j) = self.unpack(s);
            heap.push(Reverse((hfun(self, i, j), 0, s as u32)));
        }
        self.stats.0 += 1;
        let mut budget = LIMIT;
        let mut trail: Vec<(usize, Rect)> = Vec::new();
        while let Some(Reverse((_, c, s))) = heap.pop() {
            let s = s as usize;
            if budget == 0 {
                self.limited = true;
                return None;
            }
            budget -= 1;
            self.stats.1 += 1;
            if self.seen[s] != cur || self.cost[s] != c {
                continue;
            }
            let (l, i, j) = self.unpack(s);
            self.path_back(s, &mut trail);
            let done = if pin {
                self.pin_ok(l, i, j, &trail)
            } else {
                self.mark[s] == self.tgen || (self.mark_site[s] == self.tgen && self.join_probe(Pk::DiffCont, i, j, None, &trail))
            };
            if done {
                let mut path = vec![s];
                let mut k = s;
                while self.parent[k] as usize != k {
                    k = self.parent[k] as usize;
                    path.push(k);
                }
                path.reverse();
                return Some(path);
            }
            let d0 = self.dir[s];
            let sq = self.square(l, i, j);
            let (x, y) = self.xy(i, j);
            let mut next: [(usize, usize, usize, u8); 6] = [(usize::MAX, 0, 0, 0); 6];
            let mut m = 0;
            if i > 0 {
                next[m] = (l, i - 1, j, 1);
                m += 1;
            }
            if i + 1 < nx {
                next[m] = (l, i + 1, j, 1);
                m += 1;
            }
            if j > 0 {
                next[m] = (l, i, j - 1, 2);
                m += 1;
            }
            if j + 1 < ny {
                next[m] = (l, i, j + 1, 2);
                m += 1;
            }
            if l > 0 {
                next[m] = (l - 1, i, j, 0);
                m += 1;
            }
            if l + 1 < LAYERS.len() {
                next[m] = (l + 1, i, j, 0);
                m += 1;
            }
            for &(nl, ni, nj, nd) in &next[..m] {
                let mut vk = 0u8;
                let step = if nl != l {
                    if !self.maps.legal(WIRE[nl], ni, nj) || !self.join_probe(WIRE[nl], ni, nj, None, &trail) {
                        continue;
                    }
                    let lo = nl.min(l);
                    let mut best: Option<u32> = None;
                    for (k, &v) in VIAS[lo].iter().enumerate() {
                        if !self.maps.legal(v, i, j) || !self.join_probe(v, i, j, Some((l, sq)), &trail) {
                            continue;
                        }
                        let c = VIA_COST[lo] + self.congestion(v, lo, i, j);
                        if best.map(|b| c < b).unwrap_or(true) {
                            best = Some(c);
                            vk = k as u8;
                        }
                    }
                    let Some(b) = best else { continue };
                    b + self.congestion(WIRE[nl], nl, ni, nj)
                } else {
                    if !self.maps.legal(WIRE[nl], ni, nj) {
                        continue;
                    }
                    if !self.join_probe(WIRE[nl], ni, nj, Some((l, sq)), &trail) {
                        continue;
                    }
                    let bend = d0 != 0 && d0 != nd;
                    let (nxp, nyp) = self.xy(ni, nj);
                    let len = ((nxp - x).abs() + (nyp - y).abs()) as u32;
                    len * PER_NM[nl] + if bend { BEND } else { 0 } + self.congestion(WIRE[nl], nl, ni, nj)
                };
                let ns = self.state(nl, ni, nj);
                let nc = c.saturating_add(step);
                // A contact site reached by this step, its contact joining
                // the path that comes here: done (the site's only place may
                // be settled already by a path that cannot take a contact).
                if !pin && nl == 1 && self.mark_site[ns] == self.tgen && self.mark[ns] != self.tgen {
                    let mut t2 = trail.clone();
                    t2.push((l, sq));
                    let on_path = {
                        let mut k = s;
                        loop {
                            if k == ns {
                                break true;
                            }
                            let p = self.parent[k] as usize;
                            if p == k {
                                break false;
                            }
                            k = p;
                        }
                    };
                    if !on_path && self.join_probe(Pk::DiffCont, ni, nj, None, &t2) {
                        self.seen[ns] = cur;
                        self.cost[ns] = nc;
                        self.parent[ns] = s as u32;
                        self.dir[ns] = if nl != l { 0 } else { nd };
                        self.viak[ns] = vk;
                        let mut path = vec![ns];
                        let mut k = ns;
                        while self.parent[k] as usize != k {
                            k = self.parent[k] as usize;
                            path.push(k);
                        }
                        path.reverse();
                        return Some(path);
                    }
                }
                if self.seen[ns] != cur || nc < self.cost[ns] {
                    self.seen[ns] = cur;
                    self.cost[ns] = nc;
                    self.parent[ns] = s as u32;
                    self.dir[ns] = if nl != l { 0 } else { nd };
                    self.viak[ns] = vk;

                    heap.push(Reverse((nc.saturating_add(hfun(self, ni, nj)), nc, ns as u32)));
                }
            }
        }
        if std::env::var("BS_DEBUG").is_ok() {
            let mut by_layer = [0usize; 3];
            let mut ex: Vec<(usize, Nm, Nm)> = Vec::new();
            for st in 0..self.seen.len() {
                if self.seen[st] == cur {
                    let (l, i, j) = self.unpack(st);
                    by_layer[l] += 1;
                    let (x, y) = self.xy(i, j);
                    ex.push((l, x, y));
                }
            }
            eprintln!("      search failed: {} expansions left, reached per layer {:?}", budget, by_layer);
            if std::env::var("BS_MAP").is_ok() {
                for l in 0..3 {
                    eprintln!("        layer {l} (rows top to bottom, every 2nd line):");
                    let g = &self.maps.grid;
                    for j in (0..g.ny()).rev().step_by(2) {
                        let row: String = (0..g.nx())
                            .step_by(1)
                            .map(|i| {
                                let st = self.state(l, i, j);
                                if self.mark[st] == self.tgen { 'T' } else if self.seen[st] == cur { '#' } else if self.maps.legal(WIRE[l], i, j) { '.' } else { 'x' }
                            })
                            .collect();
                        eprintln!("        {:5} {row}", g.ys[j]);
                    }
                }
            }
            for (li, v) in self.own_now.iter().enumerate() {
                for r in v {
                    eprintln!("        own l{li} {:?}", r);
                }
            }
            for st in 0..self.mark_site.len() {
                if self.mark_site[st] == self.tgen {
                    let (l, i, j) = self.unpack(st);
                    let mut tr = Vec::new();
                    if self.seen[st] == cur {
                        self.path_back(st, &mut tr);
                    }
                    eprintln!("        site target l{l} {:?} seen {} diffcont {} wire {}", self.xy(i, j), self.seen[st] == cur, self.join_probe(Pk::DiffCont, i, j, None, &tr), self.maps.legal(Pk::M1W, i, j));
                    let (x, y) = self.xy(i, j);
                    for &(li, hx, hy) in &self.fp[Pk::DiffCont.idx()] {
                        let f = Rect { x0: x - hx, y0: y - hy, x1: x + hx, y1: y + hy };
                        let ok = self.join(li, &f, None, &tr);
                        if !ok {
                            let near: Vec<&Rect> = self.own_now[li].iter().chain(tr.iter().filter(|(l, _)| *l == li).map(|(_, r)| r)).filter(|r| overlaps(&f.grow(300), r)).collect();
                            eprintln!("          comp l{li} {:?} fails; near {:?}", f, near);
                        }
                    }
                }
            }
            let mut shown = 0;
            for st in 0..self.mark.len() {
                if self.mark[st] != self.tgen || pin || shown > 6 {
                    continue;
                }
                shown += 1;
                let (l, i, j) = self.unpack(st);
                let (x, y) = self.xy(i, j);
                let up = if l + 1 < 3 { self.seen[self.state(l + 1, i, j)] == cur } else { false };
                let dn = if l > 0 { self.seen[self.state(l - 1, i, j)] == cur } else { false };
                let vias: Vec<String> = [Pk::PolyContV, Pk::PolyContH, Pk::Via1V, Pk::Via1H]
                    .iter()
                    .map(|v| format!("{:?}:{}{}", v, self.maps.legal(*v, i, j) as u8, self.join_probe(*v, i, j, None, &[]) as u8))
                    .collect();
                eprintln!("        target l{l} ({x},{y}) wire {} seen up {up} down {dn} {}", self.maps.legal(WIRE[l], i, j), vias.join(" "));
                if l == 1 {
                    let m2: Vec<String> = [(i.wrapping_sub(1), j), (i + 1, j), (i, j.wrapping_sub(1)), (i, j + 1), (i, j)]
                        .iter()
                        .filter(|(a, b)| *a < self.maps.grid.nx() && *b < self.maps.grid.ny())
                        .map(|&(a, b)| format!("({},{}) legal {} seen {}", self.maps.grid.xs[a], self.maps.grid.ys[b], self.maps.legal(Pk::M2W, a, b), self.seen[self.state(2, a, b)] == cur))
                        .collect();
                    eprintln!("          m2: {}", m2.join("; "));
                    // Walk down the column to the first seen M2 node and say
                    // why its upward step is refused.
                    let mut jj = j;
                    while jj > 0 && self.seen[self.state(2, i, jj)] != cur {
                        jj -= 1;
                    }
                    let s0 = self.state(2, i, jj);
                    let mut trail = Vec::new();
                    self.path_back(s0, &mut trail);
                    let sq = self.square(2, i, jj);
                    let ok = self.join_probe(Pk::M2W, i, jj + 1, Some((2, sq)), &trail);
                    eprintln!("          from ({},{}) up: legal {} join {} trail {:?}", self.maps.grid.xs[i], self.maps.grid.ys[jj], self.maps.legal(Pk::M2W, i, jj + 1), ok, trail.iter().filter(|(l, _)| *l == 2).take(6).collect::<Vec<_>>());
                }
            }
            for l in 0..3 {
                let pts: Vec<&(usize, Nm, Nm)> = ex.iter().filter(|e| e.0 == l).collect();
                if let (Some(a), Some(b)) = (pts.iter().map(|e| e.1).min(), pts.iter().map(|e| e.1).max()) {
                    let (c, d) = (pts.iter().map(|e| e.2).min().unwrap(), pts.iter().map(|e| e.2).max().unwrap());
                    eprintln!("        layer {l}: x {a}..{b} y {c}..{d}");
                }
            }
        }
        None
    }

    /// The shapes a path draws, with the probe and state behind each node
    /// it covers: a rectangle per straight run, the via at each layer
    /// change, and for a pin the bar at its end (its index among the shapes).
    fn path_shapes(&self, path: &[usize], pin: bool) -> (Vec<(L, Rect)>, Vec<(Pk, usize)>, Option<usize>) {
        let pts: Vec<(usize, Nm, Nm)> = path
            .iter()
            .map(|&s| {
                let (l, i, j) = self.unpack(s);
                let (x, y) = self.xy(i, j);
                (l, x, y)
            })
            .collect();
        let wire = |l: usize, x: Nm, y: Nm| footprint(self.dr, WIRE[l], x, y)[0].1;
        let mut out: Vec<(L, Rect)> = Vec::new();
        let mut used: Vec<(Pk, usize)> = path.iter().map(|&s| (WIRE[self.unpack(s).0], s)).collect();
        let n = pts.len();
        let mut k = 0;
        loop {
            let l = pts[k].0;
            let mut e = k;
            while e + 1 < n && pts[e + 1].0 == l {
                let ok = if e == k {
                    true
                } else if pts[e].2 == pts[k].2 {
                    pts[e + 1].2 == pts[k].2
                } else {
                    pts[e + 1].1 == pts[k].1
                };
                if !ok {
                    break;
                }
                e += 1;
            }
            out.push((LAYERS[l], wire(l, pts[k].1, pts[k].2).union(&wire(l, pts[e].1, pts[e].2))));
            if e + 1 >= n {
                break;
            }
            if pts[e + 1].0 != l {
                let lo = l.min(pts[e + 1].0);
                let v = VIAS[lo][self.viak[path[e + 1]] as usize];
                out.extend(footprint(self.dr, v, pts[e].1, pts[e].2));
                used.push((v, path[e]));
                k = e + 1;
            } else {
                k = e;
            }
        }
        for end in if n > 1 { vec![0, n - 1] } else { vec![0] } {
            let st = path[end];
            let site_end = if end == 0 { self.src_site[st] == self.tgen } else { self.mark_site[st] == self.tgen && self.mark[st] != self.tgen };
            if site_end && !(end == n - 1 && pin) {
                let (_, x, y) = pts[end];
                out.extend(footprint(self.dr, Pk::DiffCont, x, y));
                used.push((Pk::DiffCont, st));
            }
        }
        let mut bar = None;
        if pin {
            let (_, x, y) = pts[n - 1];
            bar = Some(out.len());
            out.extend(footprint(self.dr, Pk::Pin, x, y));
            used.push((Pk::Pin, path[n - 1]));
        }
        (out, used, bar)
    }

    fn commit(&mut self, net: u32, drawn: &[(L, Rect)], used: Vec<(Pk, usize)>, bar: Option<usize>) {
        for (n, (l, r)) in drawn.iter().enumerate() {
            let k = self.shapes.len();
            self.by_net[net as usize].push(k);
            self.shapes.push(Some(Shape::new(*l, *r, net, false)));
            if bar == Some(n) {
                self.pins[net as usize] = Some(k);
            }
        }
        self.used[net as usize].extend(used);
    }

    fn refresh_own(&mut self, net: u32) {
        let mut own: [Vec<Rect>; 5] = Default::default();
        for &k in &self.by_net[net as usize] {
            let s = self.shapes[k].unwrap();
            if let Some(li) = own_index(s.layer) {
                own[li].push(s.r);
            }
        }
        self.own_now = own;
    }

    /// Route one net to completion (one piece, and its pin if it needs one)
    /// over the placement; other nets' wires only cost. False when no way
    /// exists at all.
    fn route_net(&mut self, req: &NetReq) -> bool {
        let net = req.id;
        self.own(net, -1);
        let ok = self.grow(req);
        self.own(net, 1);
        self.stamp_routed(net, 1);
        ok
    }

    fn grow(&mut self, req: &NetReq) -> bool {
        let net = req.id;
        let mut last = usize::MAX;
        loop {
            self.refresh_own(net);
            let groups = self.groups(net);
            let need_pin = req.pin && self.pins[net as usize].is_none();
            if groups.len() <= 1 && !need_pin {
                return true;
            }
            if groups.len() >= last && groups.len() > 1 {
                // A path that joined nothing: the search and `joined`
                // disagree; give the floorplan up rather than loop.
                self.log.push(format!("{}: a path joined no piece", req.name));
                return false;
            }
            last = groups.len();
            // Grow from the largest piece (shapes first).
            let (gi, _) = groups.iter().enumerate().max_by_key(|(_, g)| (g.0.len(), g.1.len())).unwrap();
            let pin = groups.len() <= 1;
            let mut boxes = Vec::new();
            self.tgen += 1;
            if !pin {
                for (k, (shapes, sites)) in groups.iter().enumerate() {
                    if k == gi {
                        continue;
                    }
                    for &sh in shapes {
                        boxes.push(self.shapes[sh].unwrap().r);
                    }
                    for s in self.nodes_on(shapes) {
                        self.mark[s] = self.tgen;
                    }
                    if shapes.is_empty() {
                        for &si in sites {
                            let st = self.sites[si];
                            boxes.push(Rect::new(st.x, st.y0, st.x, st.y1));
                            let nodes = self.site_nodes(&st);
                            if std::env::var("BS_DEBUG").is_ok() {
                                self.log.push(format!("{}: site {:?} has {} contact places", req.name, st, nodes.len()));
                            }
                            for s in nodes {
                                self.mark_site[s] = self.tgen;
                            }
                        }
                    }
                }
            } else {
                let g = &self.maps.grid;
                for &c in &self.pin_cols {
                    boxes.push(Rect::new(g.xs[c], 0, g.xs[c], g.h));
                }
            }
            let (tree, tsites) = &groups[gi];
            let mut src = self.nodes_on(tree);
            if tree.is_empty() {
                for &si in tsites {
                    let st = self.sites[si];
                    for s in self.site_nodes(&st) {
                        self.src_site[s] = self.tgen;
                        src.push(s);
                    }
                }
            }
            match self.search(&src, &boxes, pin) {
                Some(path) => {
                    let (drawn, used, bar) = self.path_shapes(&path, pin);
                    self.commit(net, &drawn, used, bar);
                }
                None => {
                    self.log.push(format!("{}: no way ({} pieces, {} sources, pin {pin})", req.name, groups.len(), src.len()));
                    return false;
                }
            }
        }
    }

    /// Nets whose routed shapes share a node with another net's wires, and
    /// the shared states (history grows there).
    fn conflicts(&mut self, nets: &[u32]) -> (Vec<u32>, Vec<usize>) {
        let mut bad = Vec::new();
        let mut states = Vec::new();
        for &n in nets {
            self.stamp_routed(n, -1);
            let mut hit = false;
            for &(p, s) in &self.used[n as usize] {
                let (_, i, j) = self.unpack(s);
                if self.maps.occupancy(p, i, j) > 0 {
                    hit = true;
                    states.push(s);
                    if std::env::var("BS_DEBUG").is_ok() {
                        let (l, _, _) = self.unpack(s);
                        self.log.push(format!("conflict: net {n} {p:?} l{l} at {:?}", self.xy(i, j)));
                    }
                }
            }
            self.stamp_routed(n, 1);
            if hit {
                bad.push(n);
            }
        }
        (bad, states)
    }

    /// Route every net, then negotiate: nets still sharing space with
    /// others are ripped up and routed again with dearer congestion, until
    /// none do. Returns the nets left in conflict or without a way.
    pub fn route_all(&mut self, reqs: &[NetReq], rounds: usize) -> Vec<u32> {
        let ids: Vec<u32> = reqs.iter().map(|r| r.id).collect();
        // Nets whose search ran out of budget in the congestion: tried
        // again next round (a net with no way at all ends the floorplan).
        let mut open: Vec<u32> = Vec::new();
        for r in reqs {
            self.limited = false;
            if !self.route_net(r) {
                if !self.limited {
                    return vec![r.id];
                }
                open.push(r.id);
            }
        }
        let (mut best, mut best_round) = (usize::MAX, 0);
        for round in 0..rounds {
            let (mut bad, states) = self.conflicts(&ids);
            for n in open.drain(..) {
                if !bad.contains(&n) {
                    bad.push(n);
                }
            }
            if bad.is_empty() {
                return Vec::new();
            }
            self.log.push(format!("round {round}: {} nets in conflict", bad.len()));
            // A floorplan this congested after a few rounds does not settle:
            // give it up early (the next one may).
            if bad.len() < best {
                best = bad.len();
                best_round = round;
            }
            if round >= 6 && (2 * bad.len() > ids.len() || round >= best_round + 5) {
                return bad;
            }
            for s in states {
                self.hist[s] = (self.hist[s] + HIST).min(PRES_MAX);
            }
            self.pres = (self.pres + self.pres / 2).min(PRES_MAX);
            for r in reqs.iter().filter(|r| bad.contains(&r.id)) {
                self.stamp_routed(r.id, -1);
                self.clear(r.id);
                self.limited = false;
                if !self.route_net(r) {
                    if !self.limited {
                        return vec![r.id];
                    }
                    open.push(r.id);
                }
            }
        }
        let mut left = self.conflicts(&ids).0;
        left.extend(open);
        left
    }

    /// Live shapes of a net.
    pub fn net_shapes(&self, net: u32) -> Vec<Shape> {
        self.by_net[net as usize].iter().map(|k| self.shapes[*k].unwrap()).collect()
    }
}
