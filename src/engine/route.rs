//! Routing inside the cell on GatPoly, Metal1 and Metal2 (contacts and
//! Via1 change layer), on the engine grid. Each net is grown as a tree: an
//! A* search from everything the net already has to any part it does not
//! yet reach, until it is one piece; a port net then gets its pin, a bar
//! on a pin track found by the same search. Legality is the probe maps
//! (exact rule distances). A net that finds no way looks again through the
//! routed wires of other nets, rips up the ones it crosses and queues them
//! again (rip-up and reroute), within a budget.

use super::probe::{footprint, Maps, Pk};
use super::shapes::{dist2, touches, Dr, Shape, L, NONE};
use crate::geom::{Nm, Rect};
use std::cmp::Reverse;
use std::collections::{BinaryHeap, VecDeque};

/// Routing layers in order, with their wire probes.
const LAYERS: [L; 3] = [L::Poly, L::M1, L::M2];
const WIRE: [Pk; 3] = [Pk::PolyW, Pk::M1W, Pk::M2W];

/// Costs per grid step (horizontal, vertical) on each routing layer, and
/// per bend and layer change. Metal1 is the cheap layer; poly is resistive;
/// Metal2 is left to the block router where the cell can spare it.
const STEP: [(u32, u32); 3] = [(5, 5), (2, 2), (5, 6)];
const BEND: u32 = 10;
const VIA: [u32; 2] = [60, 80];
/// Extra cost of a node closer than the spacing to its own net's shapes
/// without touching them (a gap the finish must fill).
const NEAR: u32 = 6;
/// Extra cost of a node that only routed wires of other nets forbid.
const SOFT: u32 = 60;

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
    pin_cols: Vec<usize>,
    seen: Vec<u32>,
    cost: Vec<u32>,
    parent: Vec<u32>,
    dir: Vec<u8>,
    cur: u32,
    /// Shapes of the net being routed, per routing layer: a new wire or
    /// via landing that touches one must join it cleanly.
    own_now: [Vec<Rect>; 3],
    pub log: Vec<String>,
}

fn layer_index(l: L) -> Option<usize> {
    LAYERS.iter().position(|x| *x == l)
}

/// Shapes of one net connect when they touch on one layer, or a cut
/// overlaps the layers it joins.
fn joined(a: &Shape, b: &Shape) -> bool {
    if !touches(&a.r, &b.r) {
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
    (cut(a.layer, b.layer) || cut(b.layer, a.layer)) && crate::engine::shapes::overlaps(&a.r, &b.r)
}

impl<'a> Router<'a> {
    pub fn new(dr: &'a Dr, w: Nm, h: Nm, nets: usize) -> Router<'a> {
        let maps = Maps::new(dr, w, h);
        let n = maps.grid.n() * LAYERS.len();
        let pin_cols = (0..)
            .map(|k: i64| k * dr.site + dr.site / 2)
            .take_while(|x| *x < w)
            .filter(|x| x % dr.g == 0)
            .map(|x| (x / dr.g) as usize)
            .collect();
        Router {
            dr,
            maps,
            shapes: Vec::new(),
            by_net: vec![Vec::new(); nets],
            pins: vec![None; nets],
            pin_cols,
            seen: vec![0; n],
            cost: vec![0; n],
            parent: vec![0; n],
            dir: vec![0; n],
            cur: 0,
            own_now: [Vec::new(), Vec::new(), Vec::new()],
            log: Vec::new(),
        }
    }

    pub fn add(&mut self, s: Shape) -> usize {
        let k = self.shapes.len();
        self.maps.stamp(&s, 1, true, true);
        if s.net != NONE {
            self.by_net[s.net as usize].push(k);
        }
        self.shapes.push(Some(s));
        k
    }

    fn remove(&mut self, k: usize, net_part: bool) {
        if let Some(s) = self.shapes[k].take() {
            self.maps.stamp(&s, -1, net_part, true);
            self.by_net[s.net as usize].retain(|x| *x != k);
        }
    }

    /// Take a net's own shapes out of (or back into) the different-net counts.
    fn own(&mut self, net: u32, delta: i32) {
        for &k in &self.by_net[net as usize] {
            let s = self.shapes[k].unwrap();
            self.maps.stamp(&s, delta, true, false);
        }
    }

    fn rip(&mut self, net: u32) {
        let routed: Vec<usize> = self.by_net[net as usize].iter().copied().filter(|k| !self.shapes[*k].unwrap().fixed).collect();
        for k in routed {
            self.remove(k, true);
        }
        self.pins[net as usize] = None;
    }

    /// The net's shapes grouped into connected pieces.
    fn groups(&self, net: u32) -> Vec<Vec<usize>> {
        let ks = &self.by_net[net as usize];
        let n = ks.len();
        let mut parent: Vec<usize> = (0..n).collect();
        fn find(p: &mut [usize], mut i: usize) -> usize {
            while p[i] != i {
                p[i] = p[p[i]];
                i = p[i];
            }
            i
        }
        for a in 0..n {
            for b in a + 1..n {
                if joined(&self.shapes[ks[a]].unwrap(), &self.shapes[ks[b]].unwrap()) {
                    let (x, y) = (find(&mut parent, a), find(&mut parent, b));
                    parent[x] = y;
                }
            }
        }
        let mut out: Vec<(usize, Vec<usize>)> = Vec::new();
        for a in 0..n {
            let r = find(&mut parent, a);
            match out.iter_mut().find(|(k, _)| *k == r) {
                Some((_, v)) => v.push(ks[a]),
                None => out.push((r, vec![ks[a]])),
            }
        }
        out.into_iter().map(|(_, v)| v).collect()
    }

    /// Grid nodes (state indices) whose wire square joins one of `shapes`
    /// with its full width along one axis.
    fn nodes_on(&self, shapes: &[usize], soft: bool) -> Vec<usize> {
        let g = &self.maps.grid;
        let mut out = Vec::new();
        for &k in shapes {
            let s = self.shapes[k].unwrap();
            let Some(li) = layer_index(s.layer) else { continue };
            let h = match s.layer {
                L::Poly => self.dr.gat_a / 2,
                L::M1 => self.dr.m1_a / 2,
                _ => self.dr.m2_a / 2,
            };
            let r = s.r;
            let i0 = ((r.x0 - h).max(0) + g.g - 1) / g.g;
            let i1 = (r.x1 + h).min(g.w) / g.g;
            let j0 = ((r.y0 - h).max(0) + g.g - 1) / g.g;
            let j1 = (r.y1 + h).min(g.h) / g.g;
            for j in j0..=j1 {
                for i in i0..=i1 {
                    let (x, y) = (i * g.g, j * g.g);
                    let f = Rect::new(x - h, y - h, x + h, y + h);
                    let ox = f.x1.min(r.x1) - f.x0.max(r.x0);
                    let oy = f.y1.min(r.y1) - f.y0.max(r.y0);
                    if ox <= 0 || oy <= 0 {
                        continue;
                    }
                    let full_x = ox >= (2 * h).min(r.w()) - g.g / 2;
                    let full_y = oy >= (2 * h).min(r.h()) - g.g / 2;
                    if !(full_x || full_y) {
                        continue;
                    }
                    let (iu, ju) = (i as usize, j as usize);
                    if self.maps.legal(WIRE[li], iu, ju, soft) && self.join(li, &f).is_some() {
                        out.push((li * g.ny + ju) * g.nx + iu);
                    }
                }
            }
        }
        out.sort_unstable();
        out.dedup();
        out
    }

    /// How a probe rectangle on routing layer `li` meets the shapes of its
    /// own net: None if it would leave a neck (touching, but neither nested
    /// across the join nor overlapping by a full width both ways: the deck's
    /// Euclidean width check flags two shapes offset by less than a width);
    /// Some(true) if it passes closer than the spacing rule without
    /// touching (a gap to fill later, so it costs extra).
    fn join(&self, li: usize, f: &Rect) -> Option<bool> {
        let wmin = match li {
            0 => self.dr.gat_a,
            1 => self.dr.m1_a,
            _ => self.dr.m2_a,
        };
        let sp = self.dr.space(LAYERS[li]);
        let mut near = false;
        for r in &self.own_now[li] {
            if !crate::engine::shapes::touches(f, r) && !crate::engine::shapes::overlaps(f, r) {
                near |= dist2(f, r) < sp * sp;
                continue;
            }
            let nest_x = (f.x0 >= r.x0 && f.x1 <= r.x1) || (r.x0 >= f.x0 && r.x1 <= f.x1);
            let nest_y = (f.y0 >= r.y0 && f.y1 <= r.y1) || (r.y0 >= f.y0 && r.y1 <= f.y1);
            let ox = f.x1.min(r.x1) - f.x0.max(r.x0);
            let oy = f.y1.min(r.y1) - f.y0.max(r.y0);
            if !(nest_x || nest_y || (ox >= wmin && oy >= wmin)) {
                return None;
            }
        }
        Some(near)
    }

    /// `join` over every conducting rectangle of a probe at (i, j).
    fn join_probe(&self, p: Pk, i: usize, j: usize) -> Option<bool> {
        let g = self.maps.grid.g;
        let mut near = false;
        for (l, r) in footprint(self.dr, p, i as Nm * g, j as Nm * g) {
            if let Some(li) = layer_index(l) {
                near |= self.join(li, &r)?;
            }
        }
        Some(near)
    }

    fn unpack(&self, s: usize) -> (usize, usize, usize) {
        let g = &self.maps.grid;
        let i = s % g.nx;
        let j = (s / g.nx) % g.ny;
        let l = s / (g.nx * g.ny);
        (l, i, j)
    }

    /// A* from `src` to any state in `dst` (a mask over states) or, for a
    /// pin, to any Metal1 node on a pin track where a pin bar fits.
    fn search(&mut self, src: &[usize], dst: &[bool], boxes: &[Rect], pin: bool, soft: bool) -> Option<Vec<usize>> {
        let (nx, ny, gg) = (self.maps.grid.nx, self.maps.grid.ny, self.maps.grid.g);
        self.cur += 1;
        let cur = self.cur;
        let hfun = |i: usize, j: usize| -> u32 {
            let (x, y) = (i as Nm * gg, j as Nm * gg);
            let mut best = Nm::MAX;
            for b in boxes {
                let dx = (b.x0 - x).max(x - b.x1).max(0);
                let dy = (b.y0 - y).max(y - b.y1).max(0);
                best = best.min(dx + dy);
            }
            if boxes.is_empty() {
                0
            } else {
                (best / gg) as u32 * 2
            }
        };
        let mut heap: BinaryHeap<Reverse<(u32, u32, u32)>> = BinaryHeap::new();
        for &s in src {
            self.seen[s] = cur;
            self.cost[s] = 0;
            self.parent[s] = s as u32;
            self.dir[s] = 0;
            let (_, i, j) = self.unpack(s);
            heap.push(Reverse((hfun(i, j), 0, s as u32)));
        }
        let pin_ok = |me: &Self, l: usize, i: usize, j: usize| -> bool {
            l == 1 && me.pin_cols.binary_search(&i).is_ok() && me.maps.legal(Pk::Pin, i, j, soft) && me.join_probe(Pk::Pin, i, j) == Some(false)
        };
        while let Some(Reverse((_, c, s))) = heap.pop() {
            let s = s as usize;
            if self.seen[s] != cur || self.cost[s] != c {
                continue;
            }
            let (l, i, j) = self.unpack(s);
            let done = if pin { pin_ok(self, l, i, j) } else { dst[s] };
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
                let mut step = if nl != l {
                    let via = if nl.min(l) == 0 { Pk::PolyCont } else { Pk::Via1 };
                    if !self.maps.legal(via, i, j, soft) || !self.maps.legal(WIRE[nl], ni, nj, soft) {
                        continue;
                    }
                    let Some(near) = self.join_probe(via, i, j) else { continue };
                    let mut k = VIA[nl.min(l)] + if near { NEAR } else { 0 };
                    if soft && !self.maps.legal(via, i, j, false) {
                        k += SOFT;
                    }
                    k
                } else {
                    if !self.maps.legal(WIRE[nl], ni, nj, soft) {
                        continue;
                    }
                    let Some(near) = self.join_probe(WIRE[nl], ni, nj) else { continue };
                    let base = if nd == 1 { STEP[nl].0 } else { STEP[nl].1 };
                    let bend = if d0 != 0 && d0 != nd { BEND } else { 0 };
                    base + bend + if near { NEAR } else { 0 }
                };
                if soft && !self.maps.legal(WIRE[nl], ni, nj, false) {
                    step += SOFT;
                }
                let ns = (nl * ny + nj) * nx + ni;
                let nc = c + step;
                if self.seen[ns] != cur || nc < self.cost[ns] {
                    self.seen[ns] = cur;
                    self.cost[ns] = nc;
                    self.parent[ns] = s as u32;
                    self.dir[ns] = if nl != l { 0 } else { nd };
                    heap.push(Reverse((nc + hfun(ni, nj), nc, ns as u32)));
                }
            }
        }
        None
    }

    /// The shapes a path draws: a rectangle per straight run, the full
    /// probe at each layer change, and for a pin the bar at its end (its
    /// index among the shapes returned).
    fn path_shapes(&self, path: &[usize], pin: bool) -> (Vec<(L, Rect)>, Option<usize>) {
        let g = self.maps.grid.g;
        let pts: Vec<(usize, Nm, Nm)> = path
            .iter()
            .map(|&s| {
                let (l, i, j) = self.unpack(s);
                (l, i as Nm * g, j as Nm * g)
            })
            .collect();
        let wire = |l: usize, x: Nm, y: Nm| footprint(self.dr, WIRE[l], x, y)[0].1;
        let mut out: Vec<(L, Rect)> = Vec::new();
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
                let via = if l.min(pts[e + 1].0) == 0 { Pk::PolyCont } else { Pk::Via1 };
                out.extend(footprint(self.dr, via, pts[e].1, pts[e].2));
                k = e + 1;
            } else {
                k = e;
            }
        }
        let mut bar = None;
        if pin {
            let (_, x, y) = pts[n - 1];
            bar = Some(out.len());
            out.extend(footprint(self.dr, Pk::Pin, x, y));
        }
        (out, bar)
    }

    /// Routed shapes of other nets a path would break a rule against.
    fn blockers(&self, net: u32, drawn: &[(L, Rect)]) -> Vec<u32> {
        let mut out: Vec<u32> = Vec::new();
        for s in self.shapes.iter().flatten() {
            if s.fixed || s.net == net || out.contains(&s.net) {
                continue;
            }
            for (l, r) in drawn {
                if *l != s.layer {
                    continue;
                }
                let sp = self.dr.space(*l);
                if dist2(r, &s.r) < sp * sp {
                    out.push(s.net);
                    break;
                }
            }
        }
        out
    }

    fn commit(&mut self, net: u32, drawn: &[(L, Rect)], bar: Option<usize>) {
        for (n, (l, r)) in drawn.iter().enumerate() {
            let s = Shape::new(*l, *r, net, false);
            // Different-net counts of the net being routed stay out until
            // it is done; the any-net ones (cuts) go in at once.
            let k = self.shapes.len();
            self.maps.stamp(&s, 1, false, true);
            self.by_net[net as usize].push(k);
            self.shapes.push(Some(s));
            if bar == Some(n) {
                self.pins[net as usize] = Some(k);
            }
        }
    }

    /// Route one net to completion (one piece, and its pin if it needs one).
    /// Err(nets) names routed nets in the way when no legal way exists.
    fn route_net(&mut self, req: &NetReq, allow_rip: bool) -> Result<(), Vec<u32>> {
        let net = req.id;
        self.own(net, -1);
        let res = self.grow(req, allow_rip);
        self.own(net, 1);
        res
    }

    fn refresh_own(&mut self, net: u32) {
        let mut own: [Vec<Rect>; 3] = [Vec::new(), Vec::new(), Vec::new()];
        for &k in &self.by_net[net as usize] {
            let s = self.shapes[k].unwrap();
            if let Some(li) = layer_index(s.layer) {
                own[li].push(s.r);
            }
        }
        self.own_now = own;
    }

    fn grow(&mut self, req: &NetReq, allow_rip: bool) -> Result<(), Vec<u32>> {
        let net = req.id;
        loop {
            self.refresh_own(net);
            let groups = self.groups(net);
            let need_pin = req.pin && self.pins[net as usize].is_none();
            if groups.len() <= 1 && !need_pin {
                return Ok(());
            }
            // Grow from the largest piece.
            let (gi, _) = groups.iter().enumerate().max_by_key(|(_, g)| g.len()).unwrap();
            let tree: Vec<usize> = groups[gi].clone();
            let pin = groups.len() <= 1;
            let mut dst = Vec::new();
            let mut boxes = Vec::new();
            if !pin {
                let others: Vec<usize> = groups.iter().enumerate().filter(|(k, _)| *k != gi).flat_map(|(_, g)| g.clone()).collect();
                for k in &others {
                    boxes.push(self.shapes[*k].unwrap().r);
                }
                dst = vec![false; self.seen.len()];
                for s in self.nodes_on(&others, false) {
                    dst[s] = true;
                }
            } else {
                let g = &self.maps.grid;
                for &c in &self.pin_cols {
                    boxes.push(Rect::new(c as Nm * g.g, 0, c as Nm * g.g, g.h));
                }
            }
            let src = self.nodes_on(&tree, false);
            if let Some(path) = self.search(&src, &dst, &boxes, pin, false) {
                let (drawn, bar) = self.path_shapes(&path, pin);
                self.commit(net, &drawn, bar);
                continue;
            }
            if !allow_rip {
                return Err(Vec::new());
            }
            // Look through other nets' wires, then rip up what is in the way.
            let src = self.nodes_on(&tree, true);
            if !pin {
                let others: Vec<usize> = groups.iter().enumerate().filter(|(k, _)| *k != gi).flat_map(|(_, g)| g.clone()).collect();
                for s in self.nodes_on(&others, true) {
                    dst[s] = true;
                }
            }
            let Some(path) = self.search(&src, &dst, &boxes, pin, true) else {
                return Err(Vec::new());
            };
            let (drawn, _) = self.path_shapes(&path, pin);
            let b = self.blockers(net, &drawn);
            if b.is_empty() {
                // Soft only in the any-net counts of its own net: give up.
                return Err(Vec::new());
            }
            return Err(b);
        }
    }

    /// Route every net; `order` is the first-try order. Returns the nets
    /// left unrouted (empty on success).
    pub fn route_all(&mut self, reqs: &[NetReq], budget: usize) -> Vec<u32> {
        let mut queue: VecDeque<usize> = (0..reqs.len()).collect();
        let mut rips = vec![0usize; self.by_net.len()];
        let mut spent = 0;
        let mut failed: Vec<u32> = Vec::new();
        while let Some(q) = queue.pop_front() {
            let req = &reqs[q];
            match self.route_net(req, spent < budget) {
                Ok(()) => {}
                Err(blockers) if !blockers.is_empty() && spent < budget => {
                    spent += 1;
                    for b in &blockers {
                        rips[*b as usize] += 1;
                        self.rip(*b);
                        if let Some(k) = reqs.iter().position(|r| r.id == *b) {
                            if !queue.contains(&k) {
                                queue.push_back(k);
                            }
                        }
                    }
                    self.log.push(format!("{} ripped up {:?}", req.name, blockers));
                    queue.push_front(q);
                }
                Err(_) => {
                    self.log.push(format!("{} unroutable", req.name));
                    failed.push(req.id);
                }
            }
        }
        failed
    }

    /// Live shapes of a net.
    pub fn net_shapes(&self, net: u32) -> Vec<Shape> {
        self.by_net[net as usize].iter().map(|k| self.shapes[*k].unwrap()).collect()
    }
}
