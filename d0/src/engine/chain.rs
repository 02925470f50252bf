//! Diffusion chaining: the netlist's transistors (units, one per finger)
//! as strips that share source/drain diffusion. The diffusion graph of
//! one kind has the nets as vertices and the units as edges; a strip is a
//! trail in it, so two neighbours in a strip share the net between them
//! and the strip breaks only where the graph forces it (Euler trails,
//! Fleury's rule: never cross a bridge while another edge is left).
//! PMOS strips are first chained along the gate order of the NMOS strips,
//! so P and N gates of one net can share a poly line (CMOS pairs).

use crate::geom::{MosKind, Nm};

#[derive(Debug, Clone)]
pub struct Unit {
    pub kind: MosKind,
    pub g: u32,
    pub s: u32,
    pub d: u32,
    pub w: Nm,
    pub l: Nm,
    /// The circuit part (netlist group) the device is in.
    pub group: u32,
}

/// A strip: units left to right, each flipped or not (not flipped: the
/// source on the left).
#[derive(Debug, Clone, PartialEq)]
pub struct Strip {
    pub kind: MosKind,
    pub units: Vec<(usize, bool)>,
}

impl Strip {
    /// Nets of the diffusion columns, n0 .. nk.
    pub fn nets(&self, units: &[Unit]) -> Vec<u32> {
        let mut v = Vec::with_capacity(self.units.len() + 1);
        for (k, &(u, f)) in self.units.iter().enumerate() {
            let (a, b) = ends(&units[u], f);
            if k == 0 {
                v.push(a);
            }
            v.push(b);
        }
        v
    }
    pub fn gates(&self, units: &[Unit]) -> Vec<u32> {
        self.units.iter().map(|&(u, _)| units[u].g).collect()
    }
    pub fn reversed(&self) -> Strip {
        Strip { kind: self.kind, units: self.units.iter().rev().map(|&(u, f)| (u, !f)).collect() }
    }
}

/// (left net, right net) of a unit as placed.
pub fn ends(u: &Unit, flipped: bool) -> (u32, u32) {
    if flipped { (u.d, u.s) } else { (u.s, u.d) }
}

/// Trails covering every unit of `kind` among `avail` exactly once.
/// `prefer` orders the choices: at a vertex, the next unit is the one not
/// crossing a bridge, then of the same width as the last, then first in
/// `avail`. Trails start at an odd vertex where there is one.
pub fn trails(units: &[Unit], avail: &[usize]) -> Vec<Strip> {
    let mut left: Vec<usize> = avail.to_vec();
    let mut out = Vec::new();
    while !left.is_empty() {
        let kind = units[left[0]].kind;
        // Start: the lowest-indexed odd vertex of the remaining graph (a
        // trail must start or end at each), else the first unit's source.
        let deg = |v: u32, left: &[usize]| left.iter().filter(|&&u| units[u].s == v || units[u].d == v).count() + left.iter().filter(|&&u| units[u].s == v && units[u].d == v).count();
        let comp = component(units, &left, units[left[0]].s);
        let odd: Vec<u32> = {
            let mut vs: Vec<u32> = comp.iter().flat_map(|&u| [units[u].s, units[u].d]).collect();
            vs.sort_unstable();
            vs.dedup();
            vs.into_iter().filter(|&v| deg(v, &left) % 2 == 1).collect()
        };
        // Of the odd vertices, the one the netlist's earliest unit touches:
        // strips then come out in netlist order (a chain's first stage first).
        let first_of = |v: u32| avail.iter().position(|&u| left.contains(&u) && (units[u].s == v || units[u].d == v)).unwrap_or(usize::MAX);
        let mut at = odd.iter().copied().min_by_key(|&v| (first_of(v), v)).unwrap_or(units[comp[0]].s);
        let mut strip = Strip { kind, units: Vec::new() };
        let mut last_w: Option<Nm> = None;
        let mut last: Option<usize> = None;
        loop {
            let cands: Vec<usize> = left.iter().copied().filter(|&u| units[u].s == at || units[u].d == at).collect();
            if cands.is_empty() {
                break;
            }
            let pick = *cands
                .iter()
                .min_by_key(|&&u| {
                    let other = if units[u].s == at { units[u].d } else { units[u].s };
                    let rest: Vec<usize> = left.iter().copied().filter(|&x| x != u).collect();
                    // A bridge: crossing it strands the edges left at `at`.
                    let bridge = cands.len() > 1 && !reaches(units, &rest, other, at);
                    // A unit whose gate the last one drives (or drives the
                    // last one's gate) keeps a stage next to its load: an
                    // inverter chain pairs stage k with k + 1.
                    let linked = last.is_some_and(|p: usize| {
                        let (a, b) = (&units[p], &units[u]);
                        b.g == a.s || b.g == a.d || a.g == b.s || a.g == b.d
                    });
                    (bridge, !linked, last_w.map(|w| w != units[u].w).unwrap_or(false), avail.iter().position(|&x| x == u))
                })
                .unwrap();
            let flipped = units[pick].s != at;
            at = if flipped { units[pick].s } else { units[pick].d };
            last_w = Some(units[pick].w);
            last = Some(pick);
            strip.units.push((pick, flipped));
            left.retain(|&u| u != pick);
        }
        out.push(strip);
    }
    out
}

/// Units of the connected component holding vertex v.
fn component(units: &[Unit], left: &[usize], v: u32) -> Vec<usize> {
    let mut seen_v = vec![v];
    let mut comp: Vec<usize> = Vec::new();
    let mut grew = true;
    while grew {
        grew = false;
        for &u in left {
            if comp.contains(&u) {
                continue;
            }
            if seen_v.contains(&units[u].s) || seen_v.contains(&units[u].d) {
                comp.push(u);
                for x in [units[u].s, units[u].d] {
                    if !seen_v.contains(&x) {
                        seen_v.push(x);
                    }
                }
                grew = true;
            }
        }
    }
    comp.sort_unstable();
    comp
}

/// Whether vertex b is reachable from a over the units in `left`.
fn reaches(units: &[Unit], left: &[usize], a: u32, b: u32) -> bool {
    if a == b {
        return true;
    }
    let mut seen = vec![a];
    let mut k = 0;
    while k < seen.len() {
        let v = seen[k];
        k += 1;
        for &u in left {
            let o = if units[u].s == v {
                units[u].d
            } else if units[u].d == v {
                units[u].s
            } else {
                continue;
            };
            if o == b {
                return true;
            }
            if !seen.contains(&o) {
                seen.push(o);
            }
        }
    }
    false
}

/// A trail of units among `avail` whose gates follow `target` exactly
/// (longest found from the start of `target`), for CMOS pairs: depth-first
/// over the few units that carry each gate net.
pub fn follow(units: &[Unit], avail: &[usize], target: &[u32]) -> Option<Strip> {
    fn go(units: &[Unit], avail: &[usize], target: &[u32], at: Option<u32>, used: &mut Vec<(usize, bool)>, best: &mut Vec<(usize, bool)>) {
        if used.len() > best.len() {
            *best = used.clone();
        }
        if used.len() == target.len() || best.len() == target.len() {
            return;
        }
        let g = target[used.len()];
        for &u in avail {
            if units[u].g != g || used.iter().any(|&(x, _)| x == u) {
                continue;
            }
            for f in [false, true] {
                let (a, b) = ends(&units[u], f);
                if at.is_some_and(|v| v != a) {
                    continue;
                }
                used.push((u, f));
                go(units, avail, target, Some(b), used, best);
                used.pop();
                if best.len() == target.len() {
                    return;
                }
            }
        }
    }
    let mut best = Vec::new();
    go(units, avail, target, None, &mut Vec::new(), &mut best);
    if best.is_empty() {
        return None;
    }
    Some(Strip { kind: units[best[0].0].kind, units: best })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn u(g: u32, s: u32, d: u32) -> Unit {
        Unit { kind: MosKind::N, g, s, d, w: 500, l: 130, group: 0 }
    }

    #[test]
    fn series_chain_is_one_strip() {
        // 0 -[10]- 1 -[11]- 2 -[12]- 3
        let units = vec![u(10, 0, 1), u(11, 1, 2), u(12, 2, 3)];
        let s = trails(&units, &[0, 1, 2]);
        assert_eq!(s.len(), 1);
        assert_eq!(s[0].units.len(), 3);
    }

    #[test]
    fn ring_is_one_circuit() {
        // Four devices between nets 0,1,2,3 in a ring: one strip of four.
        let units = vec![u(10, 0, 1), u(11, 1, 2), u(12, 2, 3), u(13, 3, 0)];
        let s = trails(&units, &[0, 1, 2, 3]);
        assert_eq!(s.len(), 1);
        let n = s[0].nets(&units);
        assert_eq!(n.first(), n.last());
    }

    #[test]
    fn follows_a_gate_order() {
        // Parallel PMOS of a NAND pair: gates must come out as 20, 21, 22, 23.
        let units = vec![u(20, 5, 1), u(21, 1, 5), u(22, 2, 5), u(23, 5, 2)];
        let s = follow(&units, &[0, 1, 2, 3], &[20, 21, 22, 23]).unwrap();
        assert_eq!(s.gates(&units), vec![20, 21, 22, 23]);
    }
}
