//! Placement: strips (pieces) in rows, ordered and oriented, compacted.
//!
//! Rows, bottom to top: N2 along the VSS rail, N1 under the NWell edge,
//! P under the VDD rail. Each row's devices hug their reference edge (N2
//! its bottom, N1 and P their top), so rail columns drop straight into the
//! rails and the channels between the rows stay free for poly contacts and
//! Metal1. A one-row cell uses N2 and P only.
//!
//! Pieces are the chained strips cut at their rail columns (a rail column
//! needs no wire, so a cut there is free); two pieces that stand next to
//! each other in a row with the same net at their facing ends share that
//! column again. A CMOS pair (P and N chained to the same gate order) and
//! twin N pieces (the same gate order in N1 and N2) keep their gates on
//! one x, so one poly line serves both.
//!
//! Compaction is a longest path over difference constraints: every piece
//! at the least x the rules allow after its left neighbour, aligned gates
//! equal. Arrangements are improved by local moves (swap, move to the
//! other N row, flip) while the cell gets narrower or, at equal width,
//! the estimated wire length shorter.

use super::chain::{ends, follow, trails, Strip, Unit};
use super::dr::Dr;
use crate::geom::{MosKind, Nm, Rect};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Row {
    N2,
    N1,
    P,
}

/// Vertical room of the rows (Activ limits), from the row frame.
#[derive(Debug, Clone)]
pub struct Bands {
    pub n_bot: Nm,
    pub n_top: Nm,
    pub p_bot: Nm,
    pub p_top: Nm,
    /// Least gap between N2 and N1 Activ: one row of poly contacts (Cnt.e
    /// on both sides of a Cont).
    pub chan: Nm,
}

/// A diffusion column as placed.
#[derive(Debug, Clone)]
pub struct PCol {
    pub x: Nm,
    pub net: u32,
    pub contacted: bool,
    /// Contact range in y (Cnt.c inside the Activ of both neighbours).
    pub y0: Nm,
    pub y1: Nm,
}

#[derive(Debug, Clone)]
pub struct PGate {
    pub x: Nm,
    pub l: Nm,
    pub net: u32,
    /// The device's Activ band.
    pub y0: Nm,
    pub y1: Nm,
    pub unit: usize,
}

#[derive(Debug, Clone)]
pub struct PStrip {
    pub kind: MosKind,
    pub row: Row,
    pub cols: Vec<PCol>,
    pub gates: Vec<PGate>,
    pub activ: Vec<Rect>,
}

/// Poly joining two aligned gates across a channel.
#[derive(Debug, Clone)]
pub struct Bridge {
    pub r: Rect,
    pub net: u32,
}

#[derive(Debug, Clone)]
pub struct Placed {
    pub strips: Vec<PStrip>,
    /// The Activ of all strips as maximal rectangles (touching pieces of
    /// one band joined).
    pub activ: Vec<Rect>,
    pub bridges: Vec<Bridge>,
    /// Right end of the rightmost Activ plus the edge keep-out.
    pub right: Nm,
    /// Estimated wire length (for ordering candidates).
    pub wire: Nm,
    pub rows_used: usize,
}

/// What each net needs: its diffusion terminal count, gate count, whether
/// it leaves the cell (port) or is a rail.
pub struct Fanout {
    pub diff: Vec<u32>,
    pub gate: Vec<u32>,
    pub port: Vec<bool>,
    pub rail: Vec<bool>,
}

impl Fanout {
    pub fn new(units: &[Unit], nets: usize, port: Vec<bool>, rail: Vec<bool>) -> Fanout {
        let mut diff = vec![0; nets];
        let mut gate = vec![0; nets];
        for u in units {
            diff[u.s as usize] += 1;
            diff[u.d as usize] += 1;
            gate[u.g as usize] += 1;
        }
        Fanout { diff, gate, port, rail }
    }
    /// A net joining exactly two units' diffusion and nothing else: the
    /// column between them needs no contact when they are neighbours.
    pub fn internal(&self, net: u32) -> bool {
        let n = net as usize;
        !self.port[n] && !self.rail[n] && self.gate[n] == 0 && self.diff[n] == 2
    }
}

/// A placement unit: a strip with its place in the arrangement.
#[derive(Debug, Clone)]
struct Piece {
    strip: Strip,
    row: Row,
    flipped: bool,
    /// Order within its row (pieces keep their index: alignments name them).
    pos: usize,
}

impl Piece {
    fn oriented(&self) -> Strip {
        if self.flipped { self.strip.reversed() } else { self.strip.clone() }
    }
}

/// Aligned gates: gate `ga` of piece `a` (in its own, unflipped order) on
/// the x of gate `gb` of piece `b`.
#[derive(Debug, Clone, Copy)]
struct Align {
    a: usize,
    ga: usize,
    b: usize,
    gb: usize,
}

/// Geometry of a strip relative to its first column at x = 0.
struct Shape {
    cols: Vec<(Nm, u32, bool)>,
    gates: Vec<(Nm, usize)>,
    /// Activ beyond the first / last column.
    e0: Nm,
    e1: Nm,
}

fn strip_shape(s: &Strip, units: &[Unit], fan: &Fanout, dr: &Dr) -> Shape {
    let nets = s.nets(units);
    let n = s.units.len();
    let mut cols = Vec::with_capacity(n + 1);
    let mut gates = Vec::with_capacity(n);
    let mut x = 0;
    for k in 0..=n {
        let net = nets[k];
        let inner = k > 0 && k < n;
        let contacted = !(inner && fan.internal(net));
        if k > 0 {
            let (ul, _) = s.units[k - 1];
            // gate k-1 sits between columns k-1 and k
            let _ = ul;
        }
        cols.push((x, net, contacted));
        if k < n {
            let u = &units[s.units[k].0];
            // Left column to this gate.
            let lc = cols[k].2;
            let left = if lc {
                dr.cont_to_gate(u.l)
            } else {
                let p = &units[s.units[k - 1].0];
                // Uncontacted: half of the gate-to-gate spacing (Gat.b, or
                // Act.c where the width steps) measured from the column.
                series_gap(p, u, dr) / 2 + u.l / 2
            };
            let gx = x + left;
            gates.push((gx, s.units[k].0));
            // This gate to the next column.
            let next_contacted = !(k + 1 < n && fan.internal(nets[k + 1]));
            let right = if next_contacted {
                dr.cont_to_gate(u.l)
            } else {
                let q = &units[s.units[k + 1].0];
                u.l / 2 + series_gap(u, q, dr) - series_gap(u, q, dr) / 2
            };
            x = gx + right;
        }
    }
    let e = dr.cont_to_edge();
    Shape { cols, gates, e0: e, e1: e }
}

/// Gate edge to gate edge across an uncontacted column.
fn series_gap(a: &Unit, b: &Unit, dr: &Dr) -> Nm {
    let g = if a.w != b.w { dr.gat_b.max(dr.act_c) } else { dr.gat_b };
    dr.up(g)
}

/// Build the placement units: chained strips cut at their rail columns.
/// NMOS first; PMOS follow the NMOS pieces' gate order where they can.
pub fn pieces(units: &[Unit], fan: &Fanout, cut: bool) -> (Vec<Strip>, Vec<(usize, usize, usize)>) {
    let cut_at_rails = |s: &Strip, units: &[Unit], fan: &Fanout| if cut { cut_at_rails(s, units, fan) } else { vec![s.clone()] };
    let idx = |k: MosKind| -> Vec<usize> { (0..units.len()).filter(|&u| units[u].kind == k).collect() };
    let n_units = idx(MosKind::N);
    let p_units = idx(MosKind::P);
    let mut out: Vec<Strip> = Vec::new();
    for s in trails(units, &n_units) {
        out.extend(cut_at_rails(&s, units, fan));
    }
    let n_count = out.len();
    // CMOS pairs: a P strip whose gates follow an N piece's gate order.
    let mut left = p_units.clone();
    let mut pairs: Vec<(usize, usize, usize)> = Vec::new();
    for k in 0..n_count {
        let target = out[k].gates(units);
        for start in 0..target.len() {
            if let Some(s) = follow(units, &left, &target[start..]) {
                if s.units.len() >= 1 {
                    left.retain(|u| !s.units.iter().any(|&(x, _)| x == *u));
                    // Cut the P strip at its rail columns too: each cut part
                    // keeps its alignment.
                    let mut off = 0;
                    for part in cut_at_rails(&s, units, fan) {
                        let len = part.units.len();
                        out.push(part);
                        pairs.push((out.len() - 1, k, start + off));
                        off += len;
                    }
                    break;
                }
            }
        }
    }
    for s in trails(units, &left) {
        out.extend(cut_at_rails(&s, units, fan));
    }
    (out, pairs)
}

/// Cut a strip at every inner column on a rail net.
fn cut_at_rails(s: &Strip, units: &[Unit], fan: &Fanout) -> Vec<Strip> {
    let nets = s.nets(units);
    let mut out = Vec::new();
    let mut cur = Strip { kind: s.kind, units: Vec::new() };
    for (k, &u) in s.units.iter().enumerate() {
        if k > 0 && fan.rail[nets[k] as usize] {
            out.push(std::mem::replace(&mut cur, Strip { kind: s.kind, units: Vec::new() }));
        }
        cur.units.push(u);
    }
    out.push(cur);
    out
}

pub struct Placer<'a> {
    pub units: &'a [Unit],
    pub fan: &'a Fanout,
    pub dr: &'a Dr,
    pub bands: Bands,
    /// The edge keep-out of Activ (half Act.b).
    pub edge: Nm,
}

struct Solved {
    /// Per piece (in its oriented order): column and gate centres.
    cols: Vec<Vec<Nm>>,
    gates: Vec<Vec<Nm>>,
    right: Nm,
    aligned: Vec<bool>,
}

impl<'a> Placer<'a> {
    /// Placements that follow a floorplan: rows top to bottom ("P", "N",
    /// or "N1" and "N2"), each with its netlist groups left to right. Each
    /// group's devices of the row's kind are chained in their own strips
    /// (a group with devices in P and an N row is chained as CMOS pairs);
    /// pieces keep the floorplan's order, only flipping (and swapping
    /// within a group) to shorten the wiring. A single N row is tried on
    /// the rail, lifted by a row of gate contacts, and under the NWell.
    pub fn planned(&self, rows: &[(String, Vec<u32>)], keep: usize) -> crate::error::Result<Vec<Placed>> {
        let row_of = |r: &str| -> crate::error::Result<Option<Row>> {
            Ok(match r {
                "P" => Some(Row::P),
                "N" => None,
                "N1" => Some(Row::N1),
                "N2" => Some(Row::N2),
                o => return Err(crate::error::Error::msg(format!("floorplan row '{o}' is not P, N, N1 or N2"))),
            })
        };
        let mut strips: Vec<Strip> = Vec::new();
        let mut placed: Vec<(Option<Row>, usize)> = Vec::new();
        let mut aligns: Vec<Align> = Vec::new();
        let mut n_pieces_of_group: Vec<(u32, Vec<usize>)> = Vec::new();
        // N rows first (P strips follow the N gate order of their group).
        let order: Vec<usize> = (0..rows.len()).filter(|&k| rows[k].0 != "P").chain((0..rows.len()).filter(|&k| rows[k].0 == "P")).collect();
        let mut pos = vec![0usize; rows.len()];
        let mut per_row: Vec<Vec<(usize, usize)>> = vec![Vec::new(); rows.len()];
        for &ri in &order {
            let (rname, groups) = &rows[ri];
            let row = row_of(rname)?;
            let kind = if row == Some(Row::P) { MosKind::P } else { MosKind::N };
            for (gi, &g) in groups.iter().enumerate() {
                let avail: Vec<usize> = (0..self.units.len()).filter(|&u| self.units[u].kind == kind && self.units[u].group == g).collect();
                if avail.is_empty() {
                    continue;
                }
                let mut left = avail.clone();
                let mut made: Vec<Strip> = Vec::new();
                if kind == MosKind::P {
                    // CMOS pairs with this group's N pieces.
                    let ns: Vec<usize> = n_pieces_of_group.iter().filter(|(gg, _)| *gg == g).flat_map(|(_, v)| v.clone()).collect();
                    for k in ns {
                        let target = strips[k].gates(self.units);
                        for start in 0..target.len() {
                            if let Some(st) = follow(self.units, &left, &target[start..]) {
                                left.retain(|u| !st.units.iter().any(|&(x, _)| x == *u));
                                let idx = strips.len() + made.len();
                                for gg in 0..st.units.len() {
                                    aligns.push(Align { a: idx, ga: gg, b: k, gb: start + gg });
                                }
                                made.push(st);
                                break;
                            }
                        }
                    }
                }
                made.extend(trails(self.units, &left));
                for st in made {
                    let idx = strips.len();
                    if kind == MosKind::N {
                        match n_pieces_of_group.iter_mut().find(|(gg, _)| *gg == g) {
                            Some((_, v)) => v.push(idx),
                            None => n_pieces_of_group.push((g, vec![idx])),
                        }
                    }
                    strips.push(st);
                    placed.push((row, pos[ri] * 64 + gi));
                    per_row[ri].push((idx, pos[ri]));
                    pos[ri] += 1;
                }
            }
        }
        // Twins: N pieces in N1 and N2 with the same gate order.
        for a in 0..strips.len() {
            for b in a + 1..strips.len() {
                let (ra, rb) = (placed[a].0, placed[b].0);
                if strips[a].kind == MosKind::N && strips[b].kind == MosKind::N && ra != rb && ra.is_some() && rb.is_some() && ra != Some(Row::P) && rb != Some(Row::P) && strips[a].units.len() >= 2 && strips[a].gates(self.units) == strips[b].gates(self.units) {
                    for g in 0..strips[a].units.len() {
                        aligns.push(Align { a, ga: g, b, gb: g });
                    }
                }
            }
        }
        let dr = self.dr;
        let lift = (dr.rail_half + dr.m1_e + dr.m1_a / 2 + contact_reach(dr) - self.bands.n_bot).max(0);
        let single = placed.iter().any(|p| p.0.is_none());
        // Two N rows: a row of gate contacts between them, or (series gates
        // bridged from row to row leave no room there) the lower row lifted
        // by a row of contacts and only Act.b between the rows.
        let variants: Vec<(Row, Nm, Nm)> = if single {
            vec![(Row::N1, 0, self.bands.chan), (Row::N2, lift, self.bands.chan), (Row::N2, 0, self.bands.chan)]
        } else {
            vec![(Row::N2, lift, dr.act_b), (Row::N2, 0, self.bands.chan)]
        };
        let mut out: Vec<Vec<Placed>> = Vec::new();
        for (one_row, up, chan) in variants {
            let mut bands = self.bands.clone();
            bands.n_bot += up;
            bands.chan = chan;
            let me = Placer { units: self.units, fan: self.fan, dr: self.dr, bands, edge: self.edge };
            let pcs: Vec<Piece> = strips
                .iter()
                .zip(&placed)
                .map(|(s, &(row, pos))| Piece { strip: s.clone(), row: row.unwrap_or(one_row), flipped: false, pos })
                .collect();
            if !me.rows_fit(&pcs) {
                continue;
            }
            let mut mine: Vec<Placed> = me.improve_in(pcs, &aligns, false).into_iter().filter_map(|(pcs, _)| me.realise(&pcs, &aligns)).collect();
            mine.sort_by_key(|p| (p.right, p.wire));
            mine.dedup_by_key(|p| (p.right, p.wire));
            mine.truncate(keep);
            out.push(mine);
        }
        let _ = per_row;
        let mut merged = Vec::new();
        let depth = out.iter().map(|v| v.len()).max().unwrap_or(0);
        for k in 0..depth {
            merged.extend(out.iter().filter_map(|v| v.get(k).cloned()));
        }
        if merged.is_empty() {
            return Err(crate::error::Error::msg("the floorplan's rows do not fit the template"));
        }
        Ok(merged)
    }

    /// Candidate placements, best (narrowest, then shortest estimated
    /// wire) first: one N row and, where the widths allow, two.
    pub fn candidates(&self, strips: &[Strip], pairs: &[(usize, usize, usize)], keep: usize) -> Vec<Placed> {
        let mut aligns: Vec<Align> = Vec::new();
        for &(p, n, off) in pairs {
            for g in 0..strips[p].units.len() {
                aligns.push(Align { a: p, ga: g, b: n, gb: off + g });
            }
        }
        // Twin N pieces: the same gate order (parallel halves of a tree).
        let n_idx: Vec<usize> = (0..strips.len()).filter(|&k| strips[k].kind == MosKind::N).collect();
        let mut twin: Vec<(usize, usize)> = Vec::new();
        for (i, &a) in n_idx.iter().enumerate() {
            for &b in &n_idx[i + 1..] {
                if strips[a].units.len() >= 2 && strips[a].gates(self.units) == strips[b].gates(self.units) && !twin.iter().any(|&(x, y)| x == a || y == a || x == b || y == b) {
                    twin.push((a, b));
                }
            }
        }
        let mut out: Vec<Vec<Placed>> = Vec::new();
        // One N row along the rail, one N row under the NWell edge (a
        // channel below it for gate contacts), or two N rows.
        // A lifted rail-side row leaves one row of gate contacts (Cnt.e
        // from its Activ, their Metal1 M1.e from the rail) below it.
        let dr = self.dr;
        let lift = (dr.rail_half + dr.m1_e + dr.m1_a / 2 + contact_reach(dr) - self.bands.n_bot).max(0);
        let only = std::env::var("BRANCHSENSE_ROWS").ok();
        for (two_rows, one_row, up) in [(false, Row::N2, 0), (false, Row::N2, lift), (false, Row::N1, 0), (true, Row::N2, 0)] {
            if let Some(o) = &only {
                let tag = if two_rows { "2" } else if one_row == Row::N1 { "n1" } else if up > 0 { "n2up" } else { "n2" };
                if o != tag {
                    continue;
                }
            }
            let mut bands = self.bands.clone();
            bands.n_bot += up;
            let this = Placer { units: self.units, fan: self.fan, dr: self.dr, bands, edge: self.edge };
            let me = &this;
            let mut pcs: Vec<Piece> = strips
                .iter()
                .enumerate()
                .map(|(k, s)| Piece { strip: s.clone(), row: if s.kind == MosKind::P { Row::P } else { one_row }, flipped: false, pos: k })
                .collect();
            let mut al = aligns.clone();
            if two_rows {
                if n_idx.len() < 2 {
                    continue;
                }
                // Start: CMOS-paired N pieces and one of each twin in N1,
                // the rest balanced by length.
                let paired: Vec<usize> = pairs.iter().map(|p| p.1).collect();
                for &(a, b) in &twin {
                    pcs[a].row = Row::N1;
                    pcs[b].row = Row::N2;
                    for g in 0..strips[a].units.len() {
                        al.push(Align { a, ga: g, b, gb: g });
                    }
                }
                let mut len1: usize = pcs.iter().filter(|p| p.row == Row::N1).map(|p| p.strip.units.len()).sum();
                let mut len2: usize = pcs.iter().filter(|p| p.row == Row::N2 && p.strip.kind == MosKind::N).map(|p| p.strip.units.len()).sum();
                for &k in &n_idx {
                    if twin.iter().any(|&(a, b)| a == k || b == k) {
                        continue;
                    }
                    len2 -= pcs[k].strip.units.len();
                    if paired.contains(&k) || len1 < len2 {
                        pcs[k].row = Row::N1;
                        len1 += pcs[k].strip.units.len();
                    } else {
                        len2 += pcs[k].strip.units.len();
                    }
                }
                if !me.rows_fit(&pcs) {
                    continue;
                }
            } else if !me.rows_fit(&pcs) {
                continue;
            }
            // The best few of this row layout.
            let mut mine: Vec<Placed> = me.improve(pcs, &al).into_iter().filter_map(|(pcs, _)| me.realise(&pcs, &al)).collect();
            mine.sort_by_key(|p| (p.right, p.wire));
            mine.dedup_by_key(|p| (p.right, p.wire));
            mine.truncate(keep);
            out.push(mine);
        }
        // Round robin over the row layouts, best first in each: the first
        // that routes is the cell.
        let mut merged = Vec::new();
        let depth = out.iter().map(|v| v.len()).max().unwrap_or(0);
        for k in 0..depth {
            let mut layer: Vec<Placed> = out.iter_mut().filter_map(|v| (k < v.len()).then(|| v[k].clone())).collect();
            layer.sort_by_key(|p| p.right);
            merged.extend(layer);
        }
        merged
    }

    fn max_w(&self, pcs: &[Piece], row: Row) -> Nm {
        pcs.iter().filter(|p| p.row == row).flat_map(|p| p.strip.units.iter().map(|&(u, _)| self.units[u].w)).max().unwrap_or(0)
    }

    fn rows_fit(&self, pcs: &[Piece]) -> bool {
        let b = &self.bands;
        let (w1, w2) = (self.max_w(pcs, Row::N1), self.max_w(pcs, Row::N2));
        let wp = self.max_w(pcs, Row::P);
        let n_ok = if w1 > 0 && w2 > 0 { w1 + w2 + b.chan <= b.n_top - b.n_bot } else { w1.max(w2) <= b.n_top - b.n_bot };
        n_ok && wp <= b.p_top - b.p_bot
    }

    /// The row an N piece's strip is in, with N1 empty counting as N2 (the
    /// top N row is the one a CMOS pair aligns with).
    /// Positions by difference constraints on every column and gate: in a
    /// piece each gate at least its step from the columns beside it (an
    /// uncontacted column may stretch), row neighbours Act.b apart or
    /// sharing their facing column, aligned gates on one x. Longest path
    /// from the left edge; an alignment that cannot hold (a positive cycle)
    /// is dropped, the last first.
    fn solve(&self, pcs: &[Piece], al: &[Align]) -> Option<Solved> {
        let shapes: Vec<Shape> = pcs.iter().map(|p| strip_shape(&p.oriented(), self.units, self.fan, self.dr)).collect();
        let n1_used = pcs.iter().any(|p| p.row == Row::N1);
        let top_n = if n1_used { Row::N1 } else { Row::N2 };
        let mut rows: Vec<Vec<usize>> = vec![Vec::new(); 3];
        for (k, p) in pcs.iter().enumerate() {
            rows[p.row as usize].push(k);
        }
        for r in rows.iter_mut() {
            r.sort_by_key(|&k| pcs[k].pos);
        }
        // Variables: per piece its columns then its gates.
        let mut base = Vec::with_capacity(pcs.len());
        let mut nv = 0;
        for sh in &shapes {
            base.push(nv);
            nv += sh.cols.len() + sh.gates.len();
        }
        let col = |k: usize, c: usize| base[k] + c;
        let gate = |k: usize, g: usize| base[k] + shapes[k].cols.len() + g;
        // x_b >= x_a + d
        let mut cons: Vec<(usize, usize, Nm)> = Vec::new();
        let mut lower = vec![Nm::MIN; nv];
        for (k, sh) in shapes.iter().enumerate() {
            lower[col(k, 0)] = self.edge + sh.e0;
            for g in 0..sh.gates.len() {
                let (c0, c1, gx) = (sh.cols[g].0, sh.cols[g + 1].0, sh.gates[g].0);
                cons.push((col(k, g), gate(k, g), gx - c0));
                cons.push((gate(k, g), col(k, g + 1), c1 - gx));
            }
        }
        for r in &rows {
            for w in r.windows(2) {
                let (a, b) = (w[0], w[1]);
                let (sa, sb) = (&shapes[a], &shapes[b]);
                let (la, fb) = (col(a, sa.cols.len() - 1), col(b, 0));
                if sa.cols.last().unwrap().1 == sb.cols[0].1 {
                    cons.push((la, fb, 0));
                    cons.push((fb, la, 0));
                } else {
                    cons.push((la, fb, sa.e1 + self.dr.act_b + sb.e0));
                }
            }
        }
        let gi = |k: usize, g: usize| -> usize {
            let n = pcs[k].strip.units.len();
            if pcs[k].flipped { n - 1 - g } else { g }
        };
        let ok_rows = |a: Row, b: Row| matches!((a, b), (Row::P, r) | (r, Row::P) if r == top_n) || matches!((a, b), (Row::N1, Row::N2) | (Row::N2, Row::N1));
        let mut aligned = vec![false; al.len()];
        let mut eqs: Vec<(usize, usize)> = Vec::new();
        for (i, a) in al.iter().enumerate() {
            if ok_rows(pcs[a.a].row, pcs[a.b].row) && a.gb < pcs[a.b].strip.units.len() && a.ga < pcs[a.a].strip.units.len() {
                aligned[i] = true;
                eqs.push((gate(a.a, gi(a.a, a.ga)), gate(a.b, gi(a.b, a.gb))));
            }
        }
        loop {
            let mut x: Vec<Nm> = lower.iter().map(|&v| v.max(0)).collect();
            let limit = nv + 2;
            let mut ok = true;
            for it in 0.. {
                let mut changed = false;
                for &(a, b, d) in &cons {
                    if x[b] < x[a] + d {
                        x[b] = x[a] + d;
                        changed = true;
                    }
                }
                for &(a, b) in &eqs {
                    if x[a] < x[b] {
                        x[a] = x[b];
                        changed = true;
                    } else if x[b] < x[a] {
                        x[b] = x[a];
                        changed = true;
                    }
                }
                if !changed {
                    break;
                }
                if it > limit {
                    ok = false;
                    break;
                }
            }
            if ok {
                let g = self.dr.grid;
                let snap = |v: Nm| (v + g - 1).div_euclid(g) * g;
                let cols: Vec<Vec<Nm>> = (0..pcs.len()).map(|k| (0..shapes[k].cols.len()).map(|c| snap(x[col(k, c)])).collect()).collect();
                let gates: Vec<Vec<Nm>> = (0..pcs.len()).map(|k| (0..shapes[k].gates.len()).map(|c| snap(x[gate(k, c)])).collect()).collect();
                let right = (0..pcs.len()).map(|k| cols[k].last().unwrap() + shapes[k].e1).max().unwrap_or(0) + self.edge;
                return Some(Solved { cols, gates, right, aligned });
            }
            if eqs.is_empty() {
                return None;
            }
            eqs.pop();
            let last = aligned.iter().rposition(|&v| v).unwrap();
            aligned[last] = false;
        }
    }

    /// Estimated wire length: per net, the x span of its terminals plus a
    /// row change where it has terminals in more than one row.
    fn wire(&self, pcs: &[Piece], s: &Solved) -> Nm {
        let nets = self.fan.diff.len();
        let mut lo = vec![Nm::MAX; nets];
        let mut hi = vec![Nm::MIN; nets];
        let mut rows = vec![0u8; nets];
        for (k, p) in pcs.iter().enumerate() {
            let sh = strip_shape(&p.oriented(), self.units, self.fan, self.dr);
            let mut put = |net: u32, x: Nm| {
                let n = net as usize;
                lo[n] = lo[n].min(x);
                hi[n] = hi[n].max(x);
                rows[n] |= 1 << (p.row as u8);
            };
            for (c, &(_, net, contacted)) in sh.cols.iter().enumerate() {
                if contacted && !self.fan.rail[net as usize] {
                    put(net, s.cols[k][c]);
                }
            }
            for (g, &(_, u)) in sh.gates.iter().enumerate() {
                put(self.units[u].g, s.gates[k][g]);
            }
        }
        (0..nets).filter(|&n| lo[n] <= hi[n]).map(|n| hi[n] - lo[n] + 600 * (rows[n].count_ones() as Nm - 1)).sum()
    }

    /// (sites, wire) with each dropped alignment counted as wire; with
    /// `keep_aligned` (a floorplan) a dropped twin alignment (the two
    /// chains of a tree in N1 and N2) counts before width.
    fn cost(&self, pcs: &[Piece], al: &[Align], keep_aligned: bool) -> Option<(Nm, Nm)> {
        let s = self.solve(pcs, al)?;
        let sites = (s.right + self.dr.site - 1) / self.dr.site;
        let dropped = s.aligned.iter().zip(al).filter(|(v, a)| !**v && self.would_align(pcs, a)).count() as Nm;
        // Twin N pieces of a floorplan unaligned: every series gate on
        // its own poly, never worth a site.
        let twins = if keep_aligned {
            s.aligned.iter().zip(al).filter(|(v, a)| !**v && self.would_align(pcs, a) && pcs[a.a].strip.kind == MosKind::N && pcs[a.b].strip.kind == MosKind::N).count() as Nm
        } else {
            0
        };
        Some((twins * 1000 + sites, self.wire(pcs, &s) + 2000 * dropped))
    }

    fn would_align(&self, pcs: &[Piece], a: &Align) -> bool {
        pcs[a.a].row != pcs[a.b].row
    }

    /// Local search over the arrangement: swaps within a row, moves between
    /// the N rows, flips; the best few distinct arrangements seen.
    fn improve(&self, pcs: Vec<Piece>, al: &[Align]) -> Vec<(Vec<Piece>, (Nm, Nm))> {
        self.improve_in(pcs, al, true)
    }

    /// `free`: pieces may swap anywhere in their row and change N row;
    /// else only flip and swap within their netlist group (a floorplan).
    fn improve_in(&self, mut pcs: Vec<Piece>, al: &[Align], free: bool) -> Vec<(Vec<Piece>, (Nm, Nm))> {
        let mut seen: Vec<(Vec<Piece>, (Nm, Nm))> = Vec::new();
        let Some(mut best) = self.cost(&pcs, al, !free) else { return seen };
        seen.push((pcs.clone(), best));
        let two = pcs.iter().any(|p| p.row == Row::N1) && pcs.iter().any(|p| p.row == Row::N2);
        for _round in 0..20 {
            let mut improved = false;
            let n = pcs.len();
            let mut moves: Vec<Vec<Piece>> = Vec::new();
            for i in 0..n {
                let mut f = pcs.clone();
                f[i].flipped = !f[i].flipped;
                moves.push(f);
                for j in i + 1..n {
                    let same_group = self.units[pcs[i].strip.units[0].0].group == self.units[pcs[j].strip.units[0].0].group;
                    if pcs[i].row == pcs[j].row && (free || same_group) {
                        let mut s = pcs.clone();
                        let (a, b) = (s[i].pos, s[j].pos);
                        s[i].pos = b;
                        s[j].pos = a;
                        moves.push(s);
                    }
                }
                if !free {
                    // Mirror piece i with every piece aligned to it: all
                    // flipped, their order in each row reversed (a CMOS
                    // pair or twins turn as one).
                    let mut set: Vec<usize> = vec![i];
                    let mut grew = true;
                    while grew {
                        grew = false;
                        for a in al {
                            for (x, y) in [(a.a, a.b), (a.b, a.a)] {
                                if set.contains(&x) && !set.contains(&y) {
                                    set.push(y);
                                    grew = true;
                                }
                            }
                        }
                    }
                    if set.len() > 1 {
                        let mut m = pcs.clone();
                        for r in [Row::N2, Row::N1, Row::P] {
                            let mut ks: Vec<usize> = set.iter().copied().filter(|&k| pcs[k].row == r).collect();
                            ks.sort_by_key(|&k| pcs[k].pos);
                            let ps: Vec<usize> = ks.iter().map(|&k| pcs[k].pos).collect();
                            for (t, &k) in ks.iter().enumerate() {
                                m[k].pos = ps[ps.len() - 1 - t];
                                m[k].flipped = !m[k].flipped;
                            }
                        }
                        moves.push(m);
                    }
                }
                if free && two && pcs[i].strip.kind == MosKind::N {
                    let mut m = pcs.clone();
                    m[i].row = if m[i].row == Row::N1 { Row::N2 } else { Row::N1 };
                    if self.rows_fit(&m) {
                        moves.push(m);
                    }
                }
            }
            for m in moves {
                if let Some(c) = self.cost(&m, al, !free) {
                    if c < best {
                        best = c;
                        pcs = m.clone();
                        improved = true;
                        seen.push((m, c));
                    }
                }
            }
            if !improved {
                break;
            }
        }
        seen.sort_by_key(|(_, c)| *c);
        seen.truncate(4);
        seen
    }

    /// Absolute geometry of an arrangement.
    fn realise(&self, pcs: &[Piece], al: &[Align]) -> Option<Placed> {
        let s = self.solve(pcs, al)?;
        let b = &self.bands;
        let dr = self.dr;
        let mut strips = Vec::new();
        for (k, p) in pcs.iter().enumerate() {
            let st = p.oriented();
            let sh = strip_shape(&st, self.units, self.fan, dr);
            let band = |u: usize| -> (Nm, Nm) {
                let w = self.units[u].w;
                match p.row {
                    Row::N2 => (b.n_bot, b.n_bot + w),
                    Row::N1 => (b.n_top - w, b.n_top),
                    Row::P => (b.p_top - w, b.p_top),
                }
            };
            let gates: Vec<PGate> = sh
                .gates
                .iter()
                .enumerate()
                .map(|(g, &(_, u))| {
                    let (y0, y1) = band(u);
                    PGate { x: s.gates[k][g], l: self.units[u].l, net: self.units[u].g, y0, y1, unit: u }
                })
                .collect();
            let n = gates.len();
            let mut cols = Vec::with_capacity(n + 1);
            for (ci, &(_, net, contacted)) in sh.cols.iter().enumerate() {
                let cx = s.cols[k][ci];
                // Contacts inside the Activ of both neighbours (Cnt.c).
                let nb: Vec<(Nm, Nm)> = [ci.checked_sub(1), (ci < n).then_some(ci)].into_iter().flatten().map(|g| (gates[g].y0, gates[g].y1)).collect();
                let y0 = nb.iter().map(|v| v.0).max().unwrap() + dr.cnt_c;
                let y1 = nb.iter().map(|v| v.1).min().unwrap() - dr.cnt_c;
                cols.push(PCol { x: cx, net, contacted, y0, y1 });
            }
            // Activ: each device from its left to its right column, a wider
            // device reaching Act.c past its gate where the width steps.
            let mut activ = Vec::new();
            for (g, gt) in gates.iter().enumerate() {
                let mut xl = cols[g].x;
                let mut xr = cols[g + 1].x;
                let wider = |o: Option<&PGate>| o.map(|o| (o.y1 - o.y0) < (gt.y1 - gt.y0)).unwrap_or(false);
                if g == 0 {
                    xl -= sh.e0;
                } else if wider(gates.get(g - 1)) {
                    xl = xl.min(gt.x - gt.l / 2 - dr.act_c);
                }
                if g + 1 == n {
                    xr += sh.e1;
                } else if wider(gates.get(g + 1)) {
                    xr = xr.max(gt.x + gt.l / 2 + dr.act_c);
                }
                activ.push(Rect::new(xl, gt.y0, xr, gt.y1));
            }
            strips.push(PStrip { kind: st.kind, row: p.row, cols, gates, activ });
        }
        // Two strips sharing a column: their Activ meets there as inside one
        // strip (the wider reaching Act.c past its gate), not each
        // reaching Cnt.c past the column.
        let n_strips = strips.len();
        for a in 0..n_strips {
            for b in 0..n_strips {
                if a == b || strips[a].row != strips[b].row {
                    continue;
                }
                let (la, fb) = (strips[a].cols.last().unwrap().x, strips[b].cols[0].x);
                if la != fb {
                    continue;
                }
                let ga = strips[a].gates.last().unwrap().clone();
                let gb = strips[b].gates[0].clone();
                let (wa, wb) = (ga.y1 - ga.y0, gb.y1 - gb.y0);
                let ra = strips[a].activ.last_mut().unwrap();
                ra.x1 = if wa > wb { la.max(ga.x + ga.l / 2 + dr.act_c) } else { la };
                let rb = &mut strips[b].activ[0];
                rb.x0 = if wb > wa { fb.min(gb.x - gb.l / 2 - dr.act_c) } else { fb };
            }
        }
        // Poly bridges between aligned gates.
        let mut bridges = Vec::new();
        for (i, a) in al.iter().enumerate() {
            if !s.aligned[i] {
                continue;
            }
            let ga = gate_of(&strips[a.a], pcs[a.a].flipped, a.ga);
            let gb = gate_of(&strips[a.b], pcs[a.b].flipped, a.gb);
            debug_assert_eq!(ga.x, gb.x);
            let l = ga.l.min(gb.l);
            let (lo, hi) = if ga.y0 > gb.y0 { (gb, ga) } else { (ga, gb) };
            bridges.push(Bridge { r: Rect::new(ga.x - l / 2, lo.y1, ga.x - l / 2 + l, hi.y0), net: ga.net });
        }
        let rows_used = [Row::N2, Row::N1, Row::P].iter().filter(|r| pcs.iter().any(|p| p.row == **r)).count();
        let activ = merge_bands(strips.iter().flat_map(|s| s.activ.iter().copied()).collect());
        Some(Placed { wire: self.wire(pcs, &s), strips, activ, bridges, right: s.right, rows_used })
    }
}

/// How far from a strip's Activ a gate contact must sit when the gates
/// beside it are at the series pitch: past their end caps (Gat.c) by what
/// Gat.b asks across the diagonal to the contact's poly pad.
pub fn contact_reach(dr: &Dr) -> Nm {
    let pad = dr.cnt_a / 2 + dr.cnt_d;
    let dx = (dr.gat_a + dr.gat_b) - dr.gat_a / 2 - pad;
    let dy2 = dr.gat_b * dr.gat_b - dx.max(0) * dx.max(0);
    let mut dy = (dy2.max(0) as f64).sqrt().ceil() as Nm;
    while dy * dy < dy2 {
        dy += 1;
    }
    (dr.gat_c + dr.up(dy) + pad).max(dr.cnt_e + dr.cnt_a / 2)
}

/// Rectangles of one y band that touch or overlap, joined.
fn merge_bands(mut rs: Vec<Rect>) -> Vec<Rect> {
    rs.sort_by_key(|r| (r.y0, r.y1, r.x0));
    let mut out: Vec<Rect> = Vec::new();
    for r in rs {
        match out.last_mut() {
            Some(o) if o.y0 == r.y0 && o.y1 == r.y1 && r.x0 <= o.x1 => o.x1 = o.x1.max(r.x1),
            _ => out.push(r),
        }
    }
    out
}

fn gate_of(s: &PStrip, flipped: bool, g: usize) -> &PGate {
    let n = s.gates.len();
    &s.gates[if flipped { n - 1 - g } else { g }]
}

/// Units as placed left to right in a strip (for tests and traces).
#[allow(dead_code)]
pub fn describe(s: &PStrip) -> String {
    let (y0, y1) = s.gates.first().map(|g| (g.y0, g.y1)).unwrap_or((0, 0));
    let mut t = format!("{:?} [{y0}..{y1}]:", s.row);
    for (k, c) in s.cols.iter().enumerate() {
        t.push_str(&format!(" {}{}", c.net, if c.contacted { "*" } else { "" }));
        if k < s.gates.len() {
            t.push_str(&format!(" [{}]", s.gates[k].net));
        }
    }
    let _ = ends;
    t
}
