//! Placement: the netlist's transistors as diffusion strips in rows.
//!
//! Units are the devices (one per finger). Units of one kind are chained
//! into strips along Euler trails of the diffusion graph (nets are nodes,
//! units edges), so devices that share a net share a diffusion column and a
//! strip breaks only where the netlist forces it. A column is contacted
//! when its net reaches anything beyond the two units it joins; otherwise
//! the two gates sit on the uncontacted (series) pitch.
//!
//! Rows: P (PMOS, on the NWell side of the N/P gap), N1 (NMOS, against the
//! gap) and N2 (NMOS, along the VSS rail, under N1 where both fit). A plan
//! gives each strip a row, an order and a vertical shift; compaction puts
//! every column and gate at the least x the rules allow (a longest path over
//! difference constraints), aligning gates of one net in P and N1 so one
//! poly line serves both.

use super::shapes::{Dr, Shape, L, NONE};
use crate::geom::{MosKind, Nm, Rect};
use crate::layout::Frame;

#[derive(Debug, Clone)]
pub struct Unit {
    pub kind: MosKind,
    pub g: u32,
    pub s: u32,
    pub d: u32,
    pub w: Nm,
    pub l: Nm,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Row {
    P,
    N1,
    N2,
}

/// A strip: units left to right, each flipped or not (not flipped: source
/// on the left).
#[derive(Debug, Clone)]
pub struct Strip {
    pub units: Vec<(usize, bool)>,
    pub row: Row,
    /// Away from the row's reference edge (N1: down from the gap; N2: up
    /// from the rail; P: up from the gap).
    pub shift: Nm,
}

impl Strip {
    /// Nets of the columns, n0 .. nk.
    pub fn nets(&self, units: &[Unit]) -> Vec<u32> {
        let mut v = Vec::new();
        for (k, &(u, f)) in self.units.iter().enumerate() {
            let (a, b) = if f { (units[u].d, units[u].s) } else { (units[u].s, units[u].d) };
            if k == 0 {
                v.push(a);
            }
            v.push(b);
        }
        v
    }
    pub fn reversed(&self) -> Strip {
        Strip { units: self.units.iter().rev().map(|&(u, f)| (u, !f)).collect(), row: self.row, shift: self.shift }
    }
}

/// A candidate floorplan: strips in sequence (the order within each row,
/// and across N1/N2 where two strips cannot stack), and whether P and N1
/// gates of one net are aligned.
#[derive(Debug, Clone)]
pub struct Plan {
    pub strips: Vec<Strip>,
    pub align: bool,
    /// Whether N1 and N2 gates of one net are aligned (one poly line
    /// through the channel between the rows).
    pub align_n: bool,
    /// Extra space (nm) added after each strip, for routing.
    pub slack: Vec<Nm>,
    /// Least distance between two gates across an uncontacted column: the
    /// rule minimum, room for poly contacts on alternate sides, or on one
    /// side (see `Pitch`).
    pub pitch: Nm,
}

/// Placed column of a strip.
#[derive(Debug, Clone)]
pub struct PCol {
    pub x: Nm,
    pub net: u32,
    pub contacted: bool,
    pub y0: Nm,
    pub y1: Nm,
}

#[derive(Debug, Clone)]
pub struct PGate {
    pub x: Nm,
    pub l: Nm,
    pub net: u32,
    pub y0: Nm,
    pub y1: Nm,
}

#[derive(Debug, Clone)]
pub struct PStrip {
    pub kind: MosKind,
    pub row: Row,
    pub cols: Vec<PCol>,
    pub gates: Vec<PGate>,
}

pub struct Placed {
    pub strips: Vec<PStrip>,
    /// Right edge of the rightmost Activ plus the edge keep-out.
    pub right: Nm,
}

/// How many terminals each net has: (diffusion ends, gates, is port/rail).
pub struct Fanout {
    pub diff: Vec<u32>,
    pub gate: Vec<u32>,
    pub external: Vec<bool>,
    /// The supply rails.
    pub rail: Vec<bool>,
}

impl Fanout {
    pub fn new(units: &[Unit], nets: usize, external: Vec<bool>) -> Fanout {
        let mut diff = vec![0; nets];
        let mut gate = vec![0; nets];
        for u in units {
            diff[u.s as usize] += 1;
            diff[u.d as usize] += 1;
            gate[u.g as usize] += 1;
        }
        Fanout { diff, gate, external, rail: vec![false; nets] }
    }
    /// A column shared by exactly the two units that own all of its net's
    /// terminals needs no contact.
    pub fn internal(&self, net: u32) -> bool {
        let n = net as usize;
        !self.external[n] && self.gate[n] == 0 && self.diff[n] == 2
    }
}

/// Deterministic xorshift, seeded from the cell name: the same source
/// builds the same cell.
#[derive(Clone)]
pub struct Rng(pub u64);
impl Rng {
    pub fn from_name(s: &str) -> Rng {
        let mut h: u64 = 0xcbf29ce484222325;
        for b in s.bytes() {
            h ^= b as u64;
            h = h.wrapping_mul(0x100000001b3);
        }
        Rng(h | 1)
    }
    pub fn next(&mut self) -> u64 {
        let mut x = self.0;
        x ^= x << 13;
        x ^= x >> 7;
        x ^= x << 17;
        self.0 = x;
        x
    }
    pub fn below(&mut self, n: usize) -> usize {
        if n == 0 {
            0
        } else {
            (self.next() % n as u64) as usize
        }
    }
    pub fn shuffle<T>(&mut self, v: &mut [T]) {
        for i in (1..v.len()).rev() {
            let j = self.below(i + 1);
            v.swap(i, j);
        }
    }
}

/// Euler trails covering `set` (units of one kind): per connected piece of
/// the diffusion graph, the odd nets are paired by virtual edges, an Euler
/// circuit is walked (Hierholzer) and cut at the virtual edges. `rng`
/// varies the pairing and the walk; `rng = None` walks in netlist order.
pub fn trails(set: &[usize], units: &[Unit], rng: &mut Option<Rng>) -> Vec<Vec<(usize, bool)>> {
    // Edges: real units, then virtual pairings (unit index usize::MAX).
    let mut nodes: Vec<u32> = set.iter().flat_map(|&u| [units[u].s, units[u].d]).collect();
    nodes.sort_unstable();
    nodes.dedup();
    let id = |n: u32| nodes.binary_search(&n).unwrap();
    let mut edges: Vec<(usize, usize, usize)> = set.iter().map(|&u| (id(units[u].s), id(units[u].d), u)).collect();
    // Connected pieces.
    let nn = nodes.len();
    let mut comp: Vec<usize> = (0..nn).collect();
    fn find(p: &mut [usize], mut i: usize) -> usize {
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for &(a, b, _) in &edges {
        let (x, y) = (find(&mut comp, a), find(&mut comp, b));
        comp[x] = y;
    }
    let mut deg = vec![0usize; nn];
    for &(a, b, _) in &edges {
        deg[a] += 1;
        deg[b] += 1;
    }
    let mut out = Vec::new();
    let mut roots: Vec<usize> = (0..nn).map(|i| find(&mut comp, i)).collect();
    roots.sort_unstable();
    roots.dedup();
    for root in roots {
        let members: Vec<usize> = (0..nn).filter(|&i| find(&mut comp, i) == root).collect();
        let mut odd: Vec<usize> = members.iter().copied().filter(|&i| deg[i] % 2 == 1).collect();
        if let Some(r) = rng.as_mut() {
            r.shuffle(&mut odd);
        }
        let mut es: Vec<(usize, usize, usize)> = edges.iter().copied().filter(|(a, _, _)| find(&mut comp, *a) == root).collect();
        for pair in odd.chunks(2) {
            es.push((pair[0], pair[1], usize::MAX));
        }
        // Adjacency: (edge index) per node.
        let mut adj: Vec<Vec<usize>> = vec![Vec::new(); nn];
        for (k, &(a, b, _)) in es.iter().enumerate() {
            adj[a].push(k);
            if b != a {
                adj[b].push(k);
            }
        }
        if let Some(r) = rng.as_mut() {
            for a in adj.iter_mut() {
                r.shuffle(a);
            }
        } else {
            for a in adj.iter_mut() {
                a.reverse();
            }
        }
        let start = match rng.as_mut() {
            Some(r) if odd.is_empty() => members[r.below(members.len())],
            _ => odd.first().copied().unwrap_or(members[0]),
        };
        // Hierholzer: circuit as a list of (edge, from node).
        let mut used = vec![false; es.len()];
        let mut stack: Vec<(usize, Option<usize>)> = vec![(start, None)];
        let mut circuit: Vec<(usize, usize)> = Vec::new(); // (edge, node reached)
        while let Some(&(v, e)) = stack.last() {
            let mut advanced = false;
            while let Some(k) = adj[v].pop() {
                if used[k] {
                    continue;
                }
                used[k] = true;
                let (a, b, _) = es[k];
                let u = if a == v { b } else { a };
                stack.push((u, Some(k)));
                advanced = true;
                break;
            }
            if !advanced {
                stack.pop();
                if let Some(k) = e {
                    circuit.push((k, v));
                }
            }
        }
        circuit.reverse();
        // Walk: each edge traversed towards `node reached`; cut at virtual edges.
        let mut cur: Vec<(usize, bool)> = Vec::new();
        let mut pieces: Vec<Vec<(usize, bool)>> = Vec::new();
        for &(k, to) in &circuit {
            let (_, _, u) = es[k];
            if u == usize::MAX {
                if !cur.is_empty() {
                    pieces.push(std::mem::take(&mut cur));
                }
                continue;
            }
            // Not flipped: source on the left, so the walk reaches the drain.
            let flipped = id(units[u].d) != to;
            cur.push((u, flipped));
        }
        if !cur.is_empty() {
            pieces.push(cur);
        }
        // A circuit cut at virtual edges starts mid-trail: join the last
        // piece onto the first when the walk wrapped round.
        if pieces.len() > 1 && circuit.first().map(|(k, _)| es[*k].2 != usize::MAX).unwrap_or(false)
            && circuit.last().map(|(k, _)| es[*k].2 != usize::MAX).unwrap_or(false)
        {
            let last = pieces.pop().unwrap();
            let mut first = last;
            first.extend(pieces.remove(0));
            pieces.insert(0, first);
        }
        out.extend(pieces);
    }
    let _ = &mut edges;
    out
}

/// Vertical geometry of the rows, from the template frame and the rules.
pub struct Rows {
    pub p_bot: Nm,
    pub p_top: Nm,
    pub n_top: Nm,
    pub n_bot: Nm,
    /// Least gap between stacked N1 and N2 strips: two end caps and the
    /// poly spacing between them.
    pub chan: Nm,
    /// Top of the VSS rail (and its mirror below the VDD rail).
    pub rail_m1: Nm,
}

impl Rows {
    pub fn new(f: &Frame, dr: &Dr) -> Rows {
        let up = |v: Nm| dr.up(v);
        let dn = |v: Nm| v.div_euclid(dr.g) * dr.g;
        Rows {
            p_bot: up(f.p_bot),
            p_top: dn(f.p_top),
            n_top: dn(f.n_top),
            n_bot: up(f.n_bot),
            chan: up(2 * dr.gat_c + dr.gat_b),
            rail_m1: f.t.rail_w / 2,
        }
    }
    /// Activ y-range of a unit of width w in a strip.
    pub fn y(&self, s: &Strip, w: Nm) -> (Nm, Nm) {
        match s.row {
            Row::P => (self.p_bot + s.shift, self.p_bot + s.shift + w),
            Row::N1 => (self.n_top - s.shift - w, self.n_top - s.shift),
            Row::N2 => (self.n_bot + s.shift, self.n_bot + s.shift + w),
        }
    }
    pub fn span(&self, s: &Strip, units: &[Unit]) -> (Nm, Nm) {
        let mut lo = Nm::MAX;
        let mut hi = Nm::MIN;
        for &(u, _) in &s.units {
            let (a, b) = self.y(s, units[u].w);
            lo = lo.min(a);
            hi = hi.max(b);
        }
        (lo, hi)
    }
}

/// Compaction: x of every contacted column and gate, as a longest path
/// over difference constraints. Returns None when the alignments asked for
/// cannot all hold.
pub fn compact(plan: &Plan, units: &[Unit], fan: &Fanout, dr: &Dr, rows: &Rows, left: Nm) -> Option<Placed> {
    // Variables: per strip, per element (cols and gates interleaved:
    // col0 g1 col1 g2 ... colk); uncontacted columns are not variables but
    // sit midway between their gates.
    struct El {
        strip: usize,
        kind: u8, // 0 col, 1 gate
        idx: usize,
    }
    let mut vars: Vec<El> = Vec::new();
    let mut first: Vec<usize> = Vec::new(); // var index of each strip's first col
    let mut last: Vec<usize> = Vec::new();
    let mut contacted: Vec<Vec<bool>> = Vec::new();
    let mut cons: Vec<(usize, usize, Nm)> = Vec::new(); // x_b >= x_a + d
    let enc = dr.cnt_a / 2 + dr.cnt_c;
    for (si, s) in plan.strips.iter().enumerate() {
        let nets = s.nets(units);
        let k = s.units.len();
        // A column is contacted at the ends, where the unit widths change,
        // and wherever its net goes beyond the two units.
        let c: Vec<bool> = (0..=k)
            .map(|i| {
                i == 0
                    || i == k
                    || units[s.units[i - 1].0].w != units[s.units[i].0].w
                    || !fan.internal(nets[i])
            })
            .collect();
        let mut prev: Option<(usize, u8, Nm)> = None; // (var, kind, gate length)
        for i in 0..=k {
            if c[i] {
                let v = vars.len();
                vars.push(El { strip: si, kind: 0, idx: i });
                if let Some((pv, pk, pl)) = prev {
                    debug_assert_eq!(pk, 1);
                    let _ = pk;
                    cons.push((pv, v, dr.up(pl / 2 + dr.cnt_f + dr.cnt_a / 2)));
                }
                if i == 0 {
                    first.push(v);
                }
                if i == k {
                    last.push(v);
                }
                prev = Some((v, 0, 0));
            }
            if i < k {
                let l = units[s.units[i].0].l;
                let v = vars.len();
                vars.push(El { strip: si, kind: 1, idx: i });
                let (pv, pk, pl) = prev.unwrap();
                let d = if pk == 0 { dr.up(dr.cnt_a / 2 + dr.cnt_f + l / 2) } else { dr.up(pl / 2 + dr.gat_b + l / 2).max(plan.pitch) };
                cons.push((pv, v, d));
                prev = Some((v, 1, l));
            }
        }
        contacted.push(c);
    }
    let n = vars.len();
    let src = n; // the cell's left edge at 0
    let gap = dr.up(2 * enc + dr.act_b);
    for (si, _) in plan.strips.iter().enumerate() {
        cons.push((src, first[si], dr.up(left + enc)));
    }
    // Order within rows, and across rows where strips cannot stack.
    let spans: Vec<(Nm, Nm)> = plan.strips.iter().map(|s| rows.span(s, units)).collect();
    for a in 0..plan.strips.len() {
        for b in a + 1..plan.strips.len() {
            let (sa, sb) = (&plan.strips[a], &plan.strips[b]);
            let stack_ok = sa.row != sb.row && {
                let (lo_a, hi_a) = spans[a];
                let (lo_b, hi_b) = spans[b];
                lo_a >= hi_b + rows.chan || lo_b >= hi_a + rows.chan
            };
            let same_kind_row = sa.row == sb.row;
            if same_kind_row || !stack_ok {
                let extra = plan.slack.get(a).copied().unwrap_or(0);
                cons.push((last[a], first[b], gap + extra));
            }
        }
    }
    // Alignment of P and N1 gates of one net: a longest common subsequence
    // of the two rows' gate nets, in row order.
    // Gates of one net aligned across rows, so one poly line serves both
    // (P over N1; N1 over N2 where the rows stack): a longest common
    // subsequence of the two rows' gate nets, in row order.
    let row_gates = |row: Row| -> Vec<(usize, u32)> {
        let mut v = Vec::new();
        for (k, e) in vars.iter().enumerate() {
            let s = &plan.strips[e.strip];
            if e.kind == 1 && s.row == row {
                v.push((k, units[s.units[e.idx].0].g));
            }
        }
        v
    };
    let mut pairs: Vec<(Row, Row)> = Vec::new();
    if plan.align {
        pairs.push((Row::P, Row::N1));
    }
    if plan.align_n {
        pairs.push((Row::N1, Row::N2));
    }
    for (ra, rb) in pairs {
        let (pg, ng) = (row_gates(ra), row_gates(rb));
        let (m, q) = (pg.len(), ng.len());
        let mut t = vec![vec![0u32; q + 1]; m + 1];
        for i in (0..m).rev() {
            for j in (0..q).rev() {
                t[i][j] = if pg[i].1 == ng[j].1 { t[i + 1][j + 1] + 1 } else { t[i + 1][j].max(t[i][j + 1]) };
            }
        }
        let (mut i, mut j) = (0, 0);
        while i < m && j < q {
            if pg[i].1 == ng[j].1 {
                cons.push((pg[i].0, ng[j].0, 0));
                cons.push((ng[j].0, pg[i].0, 0));
                i += 1;
                j += 1;
            } else if t[i + 1][j] >= t[i][j + 1] {
                i += 1;
            } else {
                j += 1;
            }
        }
    }
    // Longest path (Bellman-Ford; a change after n rounds is a positive cycle).
    let mut x = vec![Nm::MIN; n + 1];
    x[src] = 0;
    let mut changed = true;
    let mut rounds = 0;
    while changed {
        changed = false;
        rounds += 1;
        if rounds > n + 2 {
            return None;
        }
        for &(a, b, d) in &cons {
            if x[a] != Nm::MIN && x[a] + d > x[b] {
                x[b] = x[a] + d;
                changed = true;
            }
        }
    }
    // Geometry of each strip.
    let mut strips = Vec::new();
    let mut right = 0;
    let mut vi = 0;
    for (si, s) in plan.strips.iter().enumerate() {
        let nets = s.nets(units);
        let k = s.units.len();
        let c = &contacted[si];
        let mut gx = Vec::new();
        let mut cx: Vec<Option<Nm>> = Vec::new();
        for i in 0..=k {
            if c[i] {
                cx.push(Some(x[vi]));
                vi += 1;
            } else {
                cx.push(None);
            }
            if i < k {
                gx.push(x[vi]);
                vi += 1;
            }
        }
        let mut cols = Vec::new();
        for i in 0..=k {
            let xc = cx[i].unwrap_or_else(|| (gx[i - 1] + gx[i]) / 2);
            // A column's contacts lie where both neighbours' Activ is.
            let mut lo = Nm::MIN;
            let mut hi = Nm::MAX;
            for u in [i.checked_sub(1), (i < k).then_some(i)].into_iter().flatten() {
                let (a, b) = rows.y(s, units[s.units[u].0].w);
                lo = lo.max(a);
                hi = hi.min(b);
            }
            cols.push(PCol { x: xc, net: nets[i], contacted: c[i], y0: lo, y1: hi });
        }
        let gates: Vec<PGate> = (0..k)
            .map(|i| {
                let u = &units[s.units[i].0];
                let (a, b) = rows.y(s, u.w);
                PGate { x: gx[i], l: u.l, net: u.g, y0: a, y1: b }
            })
            .collect();
        right = right.max(cols.last().unwrap().x + enc);
        strips.push(PStrip { kind: units[s.units[0].0].kind, row: s.row, cols, gates });
    }
    Some(Placed { strips, right })
}

/// Where a contacted column may take its contacts: x, and the range of
/// contact centres inside the Activ both its neighbours share (Cnt.c).
#[derive(Debug, Clone, Copy)]
pub struct Site {
    pub net: u32,
    pub x: Nm,
    pub y0: Nm,
    pub y1: Nm,
}

impl Placed {
    /// Contact sites of every contacted column.
    pub fn sites(&self, dr: &Dr) -> Vec<Site> {
        let e = dr.cnt_c + dr.cnt_a / 2;
        self.strips
            .iter()
            .flat_map(|s| s.cols.iter().filter(|c| c.contacted))
            .map(|c| Site { net: c.net, x: c.x, y0: dr.up(c.y0 + e), y1: (c.y1 - e).div_euclid(dr.g) * dr.g })
            .collect()
    }

    /// Activ and gate poly: the fixed shapes the router starts from (the
    /// columns' contacts are the router's to place, see `sites`).
    pub fn shapes(&self, dr: &Dr, units_w: &dyn Fn(usize, usize) -> (Nm, Nm)) -> Vec<Shape> {
        let _ = units_w;
        let enc = dr.cnt_a / 2 + dr.cnt_c;
        let mut out = Vec::new();
        for s in &self.strips {
            let k = s.gates.len();
            for i in 0..k {
                let g = &s.gates[i];
                let (a, b) = (&s.cols[i], &s.cols[i + 1]);
                // Where the next unit is narrower, this one's Activ runs on
                // past the shared column until it keeps Act.c beyond its gate.
                let past = |col: &PCol, other: Option<&PGate>| -> Nm {
                    match other {
                        Some(o) if (o.y0, o.y1) != (g.y0, g.y1) && o.y0 >= g.y0 && o.y1 <= g.y1 => {
                            (dr.act_c - ((col.x - g.x).abs() - g.l / 2)).max(0)
                        }
                        _ => 0,
                    }
                };
                let x0 = if i == 0 { a.x - enc } else { a.x - past(a, s.gates.get(i.wrapping_sub(1))) };
                let x1 = if i + 1 == k { b.x + enc } else { b.x + past(b, s.gates.get(i + 1)) };
                out.push(Shape::new(L::Activ, Rect::new(x0, g.y0, x1, g.y1), NONE, true));
                out.push(Shape::new(
                    L::Poly,
                    Rect::new(g.x - g.l / 2, g.y0 - dr.gat_c, g.x - g.l / 2 + g.l, g.y1 + dr.gat_c),
                    g.net,
                    true,
                ));
            }
        }
        out
    }
}
