//! Routing inside the cell on poly, Metal1 and Metal2 by negotiated
//! congestion (PathFinder): each net is grown as a tree by A* from what it
//! already reaches to the nearest part it does not, a port net also to a
//! pin bar. The placement is a hard block; other nets' wires only cost,
//! more each round they still conflict, plus a history cost where they
//! have conflicted before, until no two nets break a rule between them.

use super::check::{notch_fills, violations};
use super::space::{bit, GateLine, Kind, Mask, Shape, Space, L, LAYERS, NONE};
use std::cmp::Reverse;
use std::collections::BinaryHeap;

/// What a net must join: groups of states (nodes on a routing layer that
/// lie on a piece of the placement of that net), and a pin if it is a port.
pub struct NetReq {
    pub id: u32,
    pub name: String,
    pub groups: Vec<Vec<usize>>,
    pub pin: bool,
}

/// Cost per nm of wire (Metal1 is the cheap layer; poly is resistive;
/// Metal2 is left to the block router where the cell can spare it), per
/// layer change, per bend.
const PER_NM: [u64; 3] = [4, 1, 3];
const PCON_COST: u64 = 500;
const VIA_COST: u64 = 900;
const PIN_COST: u64 = 200;
const HIST: u64 = 100;
/// Passing a shape of the net's own closer than the spacing without
/// touching leaves a notch to fill.
const NEAR: u64 = 150;
pub const ROUNDS: usize = 40;
/// Rounds without progress before a floorplan is given up.
const STALL: usize = 10;

pub struct Router<'a, 'b> {
    pub sp: &'b mut Space<'a>,
    hist: Vec<u32>,
    pres: u64,
    /// Elements each net's route uses, its notch fills, and the soft marks
    /// it made.
    pub used: Vec<Vec<usize>>,
    pub fills: Vec<Vec<Shape>>,
    /// The placement's shapes, by net (for the fills of a net's route).
    fixed_by_net: Vec<Vec<Shape>>,
    fixed_all: Vec<Shape>,
    marks: Vec<Vec<usize>>,
    /// Blocks the current net's own route puts on itself (notches, necks,
    /// cut spacing), by element.
    own: Vec<u32>,
    own_gen: u32,
    // A* scratch.
    cost: Vec<u64>,
    seen: Vec<u32>,
    generation: u32,
    parent: Vec<u32>,
    via: Vec<u32>,
    /// Distance moved on the layer since the last layer change.
    hop: Vec<u32>,
    target: Vec<u32>,
    tgen: u32,
    /// Least distance between two layer changes of one path.
    min_hop: u32,
    pub trace: bool,
    pub log: Vec<String>,
    /// The last failed state, for a debugging picture (BRANCHSENSE_DUMP).
    pub dump: Option<(String, Vec<Shape>)>,
}

const NO: u32 = u32::MAX;

impl<'a, 'b> Router<'a, 'b> {
    pub fn new(sp: &'b mut Space<'a>, nets: usize) -> Router<'a, 'b> {
        let ne = sp.elems();
        let ns = sp.nodes() * 3;
        let min_hop = (sp.dr.v1_a + sp.dr.v1_b).max(sp.dr.cnt_a + sp.dr.cnt_b) as u32;
        Router {
            sp,
            hist: vec![0; ne],
            pres: 1,
            used: vec![Vec::new(); nets],
            fills: vec![Vec::new(); nets],
            fixed_by_net: vec![Vec::new(); nets],
            fixed_all: Vec::new(),
            marks: vec![Vec::new(); nets],
            own: vec![0; ne],
            own_gen: 1,
            cost: vec![0; ns],
            seen: vec![0; ns],
            generation: 0,
            parent: vec![NO; ns],
            via: vec![NO; ns],
            hop: vec![0; ns],
            target: vec![0; ns],
            tgen: 0,
            min_hop,
            trace: false,
            log: Vec::new(),
            dump: None,
        }
    }

    fn free(&self, e: usize, net: u32) -> bool {
        self.sp.blk[e] & bit(net) == 0 && self.own[e] != self.own_gen
    }

    fn price(&self, e: usize, net: u32, base: u64) -> u64 {
        let others = (self.sp.soft[e] & !bit(net)).count_ones() as u64;
        let near = if self.sp.near[e] & bit(net) != 0 { NEAR } else { 0 };
        (base + near) * (1 + self.pres * others / 2) + HIST * self.hist[e] as u64
    }

    /// State (layer l, node) -> its Node element id (the same numbering).
    fn st(&self, l: usize, i: usize, j: usize) -> usize {
        l * self.sp.nodes() + j * self.sp.nx + i
    }

    /// One A* search from `src` to any state marked target. Returns the
    /// path as elements (nodes, segments, vias, maybe a pin) and the state
    /// reached.
    fn search(&mut self, net: u32, src: &[usize], pin_target: bool, tbox: (i64, i64, i64, i64)) -> Option<(Vec<usize>, usize)> {
        let n = self.sp.nodes();
        let (nx, ny) = (self.sp.nx, self.sp.ny);
        self.generation += 1;
        let g = self.generation;
        let mut heap: BinaryHeap<Reverse<(u64, u64, u32)>> = BinaryHeap::new();
        let h = |s: &Space, st: usize| -> u64 {
            let node = st % n;
            let (x, y) = (s.xs[node % nx], s.ys[node / nx]);
            let dx = (tbox.0 - x).max(x - tbox.2).max(0);
            let dy = (tbox.1 - y).max(y - tbox.3).max(0);
            (dx + dy) as u64
        };
        for &s in src {
            if self.seen[s] == g && self.cost[s] == 0 {
                continue;
            }
            self.seen[s] = g;
            self.cost[s] = 0;
            self.parent[s] = NO;
            self.via[s] = NO;
            self.hop[s] = u32::MAX;
            heap.push(Reverse((h(self.sp, s), 0, s as u32)));
        }
        let pin_plane = super::space::plane_of(Kind::Pin);
        // The best pin found so far: (total cost, state, pin element).
        let mut best_pin: Option<(u64, usize, usize)> = None;
        while let Some(Reverse((f, c, s))) = heap.pop() {
            let s = s as usize;
            if best_pin.is_some_and(|b| f >= b.0) {
                break;
            }
            if self.seen[s] != g || c > self.cost[s] {
                continue;
            }
            let node = s % n;
            let l = s / n;
            let (i, j) = (node % nx, node / nx);
            // Reached?
            if self.target[s] == self.tgen {
                return Some((self.path(s), s));
            }
            if pin_target && l == 1 && self.sp.pin_x[i] {
                let pe = pin_plane * n + node;
                if self.free(pe, net) {
                    let total = c + self.price(pe, net, PIN_COST);
                    if best_pin.is_none_or(|b| total < b.0) {
                        best_pin = Some((total, s, pe));
                    }
                }
            }
            let hop_here = self.hop[s];
            let mut relax = |this: &mut Self, to: usize, via_e: usize, step: u64, hop: u32| {
                let nc = c + step;
                if this.seen[to] != g || nc < this.cost[to] {
                    this.seen[to] = g;
                    this.cost[to] = nc;
                    this.parent[to] = s as u32;
                    this.via[to] = via_e as u32;
                    this.hop[to] = hop;
                    heap.push(Reverse((nc + h(this.sp, to), nc, to as u32)));
                }
            };
            // Along the layer.
            let lk = l as u8;
            let moves: [(bool, usize, usize, usize); 4] = [
                (i + 1 < nx, i + 1, j, self.sp.id(Kind::SegX(lk), i, j)),
                (i > 0, i.wrapping_sub(1), j, if i > 0 { self.sp.id(Kind::SegX(lk), i - 1, j) } else { 0 }),
                (j + 1 < ny, i, j + 1, self.sp.id(Kind::SegY(lk), i, j)),
                (j > 0, i, j.wrapping_sub(1), if j > 0 { self.sp.id(Kind::SegY(lk), i, j - 1) } else { 0 }),
            ];
            for (ok, ti, tj, seg) in moves {
                if !ok {
                    continue;
                }
                let to = self.st(l, ti, tj);
                if !self.free(seg, net) || !self.free(to, net) {
                    continue;
                }
                let len = ((self.sp.xs[ti] - self.sp.xs[i]).abs() + (self.sp.ys[tj] - self.sp.ys[j]).abs()) as u64;
                let step = self.price(seg, net, PER_NM[l] * len) + self.price(to, net, 1);
                relax(self, to, seg, step, hop_here.saturating_add(len as u32));
            }
            // Layer changes.
            let changes: &[(usize, Kind, u64)] = match l {
                0 => &[(1, Kind::PCon(0), PCON_COST), (1, Kind::PCon(1), PCON_COST)],
                1 => &[(0, Kind::PCon(0), PCON_COST), (0, Kind::PCon(1), PCON_COST), (2, Kind::Via(0), VIA_COST), (2, Kind::Via(1), VIA_COST), (2, Kind::Via(2), VIA_COST), (2, Kind::Via(3), VIA_COST)],
                _ => &[(1, Kind::Via(0), VIA_COST), (1, Kind::Via(1), VIA_COST), (1, Kind::Via(2), VIA_COST), (1, Kind::Via(3), VIA_COST)],
            };
            // A layer change only once the last one is a cut pitch behind
            // (a path never puts two of its own cuts too close).
            if hop_here < self.min_hop {
                continue;
            }
            for &(tl, k, base) in changes {
                let ve = self.sp.id(k, i, j);
                let to = self.st(tl, i, j);
                if !self.free(ve, net) || !self.free(to, net) {
                    continue;
                }
                let step = self.price(ve, net, base) + self.price(to, net, 1);
                relax(self, to, ve, step, 0);
            }
        }
        best_pin.map(|(_, s, pe)| {
            let mut p = self.path(s);
            p.push(pe);
            (p, s)
        })
    }

    /// Elements of the path ending at state s.
    fn path(&self, mut s: usize) -> Vec<usize> {
        let mut out = vec![s];
        while self.parent[s] != NO {
            out.push(self.via[s] as usize);
            s = self.parent[s] as usize;
            out.push(s);
        }
        out
    }

    /// Via elements of a path whose cut comes closer than the cut spacing
    /// to another cut of the path or of the net's route so far.
    fn self_cut_clash(&self, path: &[usize], used: &[usize]) -> Vec<usize> {
        let dr = self.sp.dr;
        let cuts = |e: usize| -> Vec<(L, crate::geom::Rect)> { self.sp.rects(e).iter().filter(|(l, _)| matches!(l, L::Cont | L::V1)).collect() };
        let mut bad = Vec::new();
        for (k, &a) in path.iter().enumerate() {
            for (la, ra) in cuts(a) {
                let sp = if la == L::Cont { dr.cnt_b } else { dr.v1_b };
                for &b in path[k + 1..].iter().chain(used.iter()) {
                    for (lb, rb) in cuts(b) {
                        if lb == la && ra != rb && super::space::dist2(&ra, &rb) < sp * sp {
                            bad.push(a);
                        }
                    }
                }
            }
        }
        bad
    }

    /// The shapes of a set of elements, runs joined.
    fn shapes_of(&self, els: &[usize], net: u32) -> Vec<Shape> {
        let mut v = Vec::new();
        for &e in els {
            for (l, r) in self.sp.rects(e).iter() {
                v.push(Shape { layer: l, r, net });
            }
        }
        super::merge_runs(v)
    }

    /// Mark the blocks a path's shapes put on the current net itself.
    fn own_stamp(&mut self, path: &[usize], net: u32) {
        for s in self.shapes_of(path, net) {
            for (x, m, _) in self.sp.stamp_list(&s) {
                if m & bit(net) != 0 {
                    self.own[x] = self.own_gen;
                }
            }
        }
    }

    fn rip_up(&mut self, net: u32) {
        let b = !bit(net);
        for &e in &self.marks[net as usize] {
            self.sp.soft[e] &= b;
        }
        self.marks[net as usize].clear();
        self.used[net as usize].clear();
        self.fills[net as usize].clear();
    }

    /// The placement's shapes, once.
    pub fn set_fixed(&mut self, fixed: &[Shape]) {
        self.fixed_all = fixed.to_vec();
        for s in fixed {
            if s.net != NONE && (s.net as usize) < self.fixed_by_net.len() {
                self.fixed_by_net[s.net as usize].push(*s);
            }
        }
    }

    /// Elements of `path` at a neck or notch of the net's metal (its
    /// placement shapes, its route so far and the path).
    fn path_breaches(&self, net: u32, used: &[usize], path: &[usize]) -> Vec<usize> {
        let dr = self.sp.dr;
        let metal = |els: &[usize]| -> Vec<Shape> {
            let mut v: Vec<Shape> = self.fixed_by_net[net as usize].clone();
            v.extend(self.shapes_of(els, net).into_iter().filter(|s| !matches!(s.layer, L::M1Keep | L::M2Keep | L::Cont | L::V1)));
            v
        };
        let mut all: Vec<usize> = used.to_vec();
        all.extend_from_slice(path);
        let (before, after) = (metal(used), metal(&all));
        let mut out = Vec::new();
        for layer in LAYERS {
            let rects = |v: &[Shape]| -> Vec<crate::geom::Rect> { v.iter().filter(|s| s.layer == layer).map(|s| s.r).collect() };
            let (rb, ra) = (rects(&before), rects(&after));
            if ra.is_empty() {
                continue;
            }
            let (w, sp) = match layer {
                L::Poly => (dr.gat_a, dr.gat_b),
                L::M1 => (dr.m1_a, dr.m1_b),
                _ => (dr.m2_a, dr.m2_b),
            };
            // Only breaches the path brings: a pre-existing one is not its doing.
            let old: Vec<crate::geom::Rect> = super::poly::breaches(&super::poly::outline(&rb), w, sp).into_iter().map(|b| b.region).collect();
            for b in super::poly::breaches(&super::poly::outline(&ra), w, sp) {
                if old.contains(&b.region) {
                    continue;
                }
                let g = b.region.grow(sp);
                for &e in path {
                    if self.sp.rects(e).iter().any(|(l, r)| l == layer && super::space::overlaps(&r, &g)) && !out.contains(&e) {
                        out.push(e);
                    }
                }
            }
        }
        // Terminal states (the path's ends on the placement) stay usable.
        if let (Some(&first), Some(&last)) = (path.first(), path.last()) {
            out.retain(|&e| e != first && e != last);
        }
        out
    }

    /// Notch fills of net's route with its placement shapes; false when a
    /// fill would break a rule against the placement.
    fn net_fills(&mut self, net: u32) -> bool {
        let mut mine: Vec<Shape> = self.fixed_by_net[net as usize].clone();
        mine.extend(self.shapes_of(&self.used[net as usize].clone(), net).into_iter().filter(|s| !matches!(s.layer, L::M1Keep | L::M2Keep)));
        let fills = notch_fills(self.sp.dr, &mine);
        let dr = self.sp.dr;
        let ok = fills.iter().all(|f| super::finish::legal(dr, &self.fixed_all, &self.sp.gates, f, None, self.sp.w, self.sp.h));
        self.fills[net as usize] = fills;
        ok
    }

    fn commit_soft(&mut self, net: u32) {
        let mut marks = Vec::new();
        let used = self.used[net as usize].clone();
        let mut shapes = self.shapes_of(&used, net);
        shapes.extend(self.fills[net as usize].iter().copied());
        for s in shapes {
            for (x, m, _) in self.sp.stamp_list(&s) {
                // Other nets' conflicts with this net's wires.
                if m & !bit(net) != 0 && self.sp.soft[x] & bit(net) == 0 {
                    self.sp.soft[x] |= bit(net);
                    marks.push(x);
                }
            }
        }
        self.marks[net as usize] = marks;
    }

    /// Route one net as a tree. False when some part cannot be reached.
    fn route_net(&mut self, req: &NetReq) -> bool {
        let net = req.id;
        self.own_gen += 1;
        let mut used: Vec<usize> = Vec::new();
        let mut tree: Vec<usize> = Vec::new();
        let mut left: Vec<usize> = (0..req.groups.len()).collect();
        let mut pin_done = !req.pin;
        if left.is_empty() {
            return pin_done;
        }
        // Start from the largest group (a rail, or the widest piece).
        let first = *left.iter().max_by_key(|&&g| (req.groups[g].len(), Reverse(g))).unwrap();
        left.retain(|&g| g != first);
        tree.extend(req.groups[first].iter().copied().filter(|&s| self.free(s, net)));
        if tree.is_empty() && self.trace {
            let sizes: Vec<String> = req.groups.iter().map(|g| format!("{}/{}", g.iter().filter(|&&s| self.free(s, net)).count(), g.len())).collect();
            self.log.push(format!("net {} ({}): no free start; groups free/all {}", net, req.name, sizes.join(" ")));
        }
        while !left.is_empty() || !pin_done {
            self.tgen += 1;
            let mut bx = (i64::MAX, i64::MAX, i64::MIN, i64::MIN);
            for &g in &left {
                for &s in &req.groups[g] {
                    self.target[s] = self.tgen;
                    let node = s % self.sp.nodes();
                    let (x, y) = (self.sp.xs[node % self.sp.nx], self.sp.ys[node / self.sp.nx]);
                    bx = (bx.0.min(x), bx.1.min(y), bx.2.max(x), bx.3.max(y));
                }
            }
            let pin_now = !pin_done && left.is_empty();
            if pin_now {
                bx = (0, 0, self.sp.w, self.sp.h);
            }
            if tree.is_empty() {
                return false;
            }
            // A path may not put two of its own cuts closer than their rule
            // (a via down right after a via up): such a via is kept off and
            // the search repeated.
            let mut found = None;
            // The last path found: taken if the retries close every way (its
            // breach then shows in the cell check and is negotiated).
            let mut fallback: Option<(Vec<usize>, usize)> = None;
            for _try in 0..16 {
                let r = self.search(net, &tree, pin_now, bx);
                if self.trace {
                    self.log.push(format!("net {net}: try {_try}: {}", r.as_ref().map(|(p, _)| format!("path of {}", p.len())).unwrap_or("none".into())));
                }
                let Some((path, end)) = r else {
                    found = fallback.take();
                    break;
                };
                fallback = Some((path.clone(), end));
                let mut bad = self.self_cut_clash(&path, &used);
                if bad.is_empty() {
                    // A path that leaves a neck or a notch in its net's metal
                    // is searched again without its elements there.
                    let near = self.path_breaches(net, &used, &path);
                    if near.is_empty() || _try >= 12 {
                        found = Some((path, end));
                        break;
                    }
                    for e in near {
                        self.own[e] = self.own_gen;
                    }
                    continue;
                }
                let _ = &mut bad;
                if self.trace {
                    for &e in &bad {
                        let (k, i, j) = self.sp.decode(e);
                        self.log.push(format!("net {net}: own cut clash {k:?} at ({}, {})", self.sp.xs[i], self.sp.ys[j]));
                    }
                }
                // Every variant of a clashing cut at that node.
                for e in bad {
                    let (k, i, j) = self.sp.decode(e);
                    let vs: &[Kind] = match k {
                        Kind::PCon(_) => &[Kind::PCon(0), Kind::PCon(1)],
                        _ => &[Kind::Via(0), Kind::Via(1), Kind::Via(2), Kind::Via(3)],
                    };
                    for &v in vs {
                        let x = self.sp.id(v, i, j);
                        self.own[x] = self.own_gen;
                    }
                }
            }
            let Some((path, end)) = found else {
                if self.trace {
                    let free_t: usize = left.iter().map(|&g| req.groups[g].iter().filter(|&&s| self.free(s, net)).count()).sum();
                    let all_t: usize = left.iter().map(|&g| req.groups[g].len()).sum();
                    let free_s = tree.iter().filter(|&&s| self.free(s, net)).count();
                    self.log.push(format!("net {} ({}): no path to {} (targets {free_t} free of {all_t}, sources {free_s} free of {})", net, req.name, if pin_now { "a pin".to_string() } else { format!("{} group(s)", left.len()) }, tree.len()));
                }
                return false;
            };
            if self.trace {
                for &e in &path {
                    if self.sp.blk[e] & bit(net) != 0 {
                        let (k, i, j) = self.sp.decode(e);
                        self.log.push(format!("net {net}: path uses blocked {k:?} at ({}, {})", self.sp.xs[i], self.sp.ys[j]));
                    }
                }
            }
            self.own_stamp(&path, net);
            // Path states join the tree.
            for &e in &path {
                if e < 3 * self.sp.nodes() {
                    tree.push(e);
                }
            }
            used.extend(path.iter().copied());
            if pin_now {
                pin_done = true;
            } else {
                let g = *left.iter().find(|&&g| req.groups[g].contains(&end)).unwrap();
                left.retain(|&x| x != g);
                tree.extend(req.groups[g].iter().copied());
            }
        }
        used.sort_unstable();
        used.dedup();
        self.used[net as usize] = used;
        true
    }

    /// Route a net and fill its notches; a route whose fills would break a
    /// rule against the placement is priced around them and done again.
    fn route_filled(&mut self, req: &NetReq) -> bool {
        for _ in 0..4 {
            if !self.route_net(req) {
                return false;
            }
            if self.net_fills(req.id) {
                return true;
            }
            let fs = self.fills[req.id as usize].clone();
            for f in fs {
                let g = f.r.grow(200);
                for &x in &self.used[req.id as usize] {
                    if self.sp.rects(x).iter().any(|(_, r)| super::space::overlaps(&r, &g)) {
                        self.hist[x] += 4;
                    }
                }
            }
        }
        true
    }

    /// Every shape of the placement and the routes as they stand, with the
    /// (net, element) each routed one comes from; then the notch fills.
    fn geometry(&self, reqs: &[NetReq], fixed: &[Shape]) -> (Vec<Shape>, Vec<Option<(u32, usize)>>) {
        let mut shapes: Vec<Shape> = fixed.to_vec();
        let mut origin: Vec<Option<(u32, usize)>> = vec![None; fixed.len()];
        for r in reqs {
            for &e in &self.used[r.id as usize] {
                for (l, rr) in self.sp.rects(e).iter() {
                    shapes.push(Shape { layer: l, r: rr, net: r.id });
                    origin.push(Some((r.id, e)));
                }
            }
            for f in &self.fills[r.id as usize] {
                shapes.push(*f);
                origin.push(Some((r.id, usize::MAX)));
            }
        }
        // Fills between two nets' shapes joined only by the sum of both
        // (rare): one more pass over the whole.
        let more = notch_fills(self.sp.dr, &shapes);
        for f in more {
            shapes.push(f);
            origin.push(Some((f.net, usize::MAX)));
        }
        (shapes, origin)
    }

    /// Negotiate until no conflicts remain and the engine's own check of
    /// the whole cell (notch fills included) is clean. Ok: the fills.
    pub fn run(&mut self, reqs: &[NetReq], fixed: &[Shape], gates: &[GateLine]) -> Result<Vec<Shape>, String> {
        let mut todo: Vec<usize> = (0..reqs.len()).collect();
        let mut last_err = String::new();
        // Given up when the conflicts have not shrunk for a while.
        let mut best = (usize::MAX, 0usize);
        for round in 0..ROUNDS {
            let mut failed = Vec::new();
            for &k in &todo {
                let r = &reqs[k];
                self.rip_up(r.id);
                if self.route_filled(r) {
                    self.commit_soft(r.id);
                } else {
                    failed.push(r.name.clone());
                }
            }
            // Conflicts: elements a net uses that another net's wires block.
            let mut bad: Vec<usize> = Vec::new();
            let mut hot = 0;
            for (k, r) in reqs.iter().enumerate() {
                let mut clash = false;
                for &e in &self.used[r.id as usize] {
                    if self.sp.soft[e] & !bit(r.id) != 0 {
                        clash = true;
                        self.hist[e] += 1;
                        hot += 1;
                        if self.trace && round > 2 && hot < 4 {
                            let (k, i, j) = self.sp.decode(e);
                            self.log.push(format!("  clash: net {} uses {k:?} at ({}, {}) soft {:b}", r.name, self.sp.xs[i], self.sp.ys[j], self.sp.soft[e]));
                        }
                    }
                }
                if clash || failed.contains(&r.name) {
                    bad.push(k);
                }
            }
            // The whole cell by the engine's own rules.
            let mut geo_bad = 0;
            if bad.is_empty() {
                let (shapes, origin) = self.geometry(reqs, fixed);
                let v = violations(self.sp.dr, &shapes, gates);
                for x in &v {
                    let routed = |k: usize| origin[k].is_some();
                    if let Some((a, b)) = x.shapes {
                        if !routed(a) && !routed(b) {
                            return Err(format!("placement breaks a rule: {:?} {:?} / {:?} {:?}", shapes[a].layer, shapes[a].r, shapes[b].layer, shapes[b].r));
                        }
                    }
                    geo_bad += 1;
                    // The routed elements of the nets involved, around the spot.
                    let f = x.region.grow(200);
                    let mut hit = false;
                    for net in [x.nets.0, x.nets.1] {
                        if net == NONE {
                            continue;
                        }
                        let Some(q) = reqs.iter().position(|r| r.id == net) else { continue };
                        for &e in &self.used[net as usize] {
                            if self.sp.rects(e).iter().any(|(_, r)| super::space::overlaps(&r, &f)) {
                                self.hist[e] += 2;
                                hit = true;
                            }
                        }
                        if !bad.contains(&q) {
                            bad.push(q);
                        }
                    }
                    if !hit && x.shapes.is_none() {
                        return Err(format!("placement breaks a rule within net {} on {:?} at {:?}", x.nets.0, x.layer, x.region));
                    }
                }
                if v.is_empty() {
                    let fills: Vec<Shape> = shapes.iter().zip(&origin).filter(|(_, o)| matches!(o, Some((_, usize::MAX)))).map(|(s, _)| *s).collect();
                    if self.trace {
                        self.log.push(format!("round {round}: clean, {} notch fills", fills.len()));
                    }
                    return Ok(fills);
                }
                if self.trace {
                    for x in v.iter().take(6) {
                        self.log.push(format!("  rule: {:?} at {:?} nets {:?}{}", x.layer, x.region, x.nets, match x.shapes { Some((a, b)) => format!(" {:?}/{:?}", shapes[a].r, shapes[b].r), None => " (merged)".into() }));
                    }
                }
            }
            if self.trace {
                self.log.push(format!("round {round}: {} nets in conflict ({hot} elements, {geo_bad} by rule), {} unrouted {:?}", bad.len(), failed.len(), failed));
            }
            let _ = NONE;
            last_err = if failed.is_empty() {
                format!("{} nets still in conflict ({})", bad.len(), bad.iter().map(|&k| reqs[k].name.as_str()).collect::<Vec<_>>().join(" "))
            } else {
                format!("unrouted {}", failed.join(" "))
            };
            self.pres = (self.pres * 3 / 2 + 1).min(1 << 12);
            let score = hot + geo_bad + 1000 * bad.len();
            if score < best.0 {
                best = (score, round);
            } else if round - best.1 >= STALL {
                break;
            }
            // Re-route the nets in conflict, and the ones they clash with.
            let mut next: Vec<usize> = bad.clone();
            for &k in &bad {
                let mut m: Mask = 0;
                for &e in &self.used[reqs[k].id as usize] {
                    m |= self.sp.soft[e];
                }
                for (q, r) in reqs.iter().enumerate() {
                    if m & bit(r.id) != 0 && !next.contains(&q) {
                        next.push(q);
                    }
                }
            }
            next.sort_unstable();
            todo = next;
        }
        if let Ok(path) = std::env::var("BRANCHSENSE_DUMP") {
            let (shapes, _) = self.geometry(reqs, fixed);
            self.dump = Some((path, shapes));
        }
        Err(last_err)
    }
}

/// Shapes a route draws: every element's drawn rectangles.
pub fn drawn(sp: &Space, used: &[usize], net: u32) -> Vec<Shape> {
    let mut out = Vec::new();
    for &e in used {
        for (l, r) in sp.drawn(e) {
            out.push(Shape { layer: l, r, net });
        }
    }
    let _ = LAYERS;
    let _ = L::M1;
    out
}
