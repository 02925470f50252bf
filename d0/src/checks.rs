//! Check layouts the kit decks run on: every cell between TAP cells, and an
//! abutment array in which every cell stands next to every other cell, in
//! rows of all four orientations sharing rails.

use crate::geom::{Cell, Nm};
use crate::views::gds::{Inst, Orient};

/// TAP, cell, TAP in one row at the origin.
pub fn tapped(cell: &Cell, tap: &Cell) -> Vec<Inst> {
    row(&[tap, cell, tap])
}

/// The LVS context of a cell with no devices (TAP, FILL): TAP | cell | probe,
/// where the probe (an inverter) gets its bulk ties only through the cell's
/// rails. A short, an open rail or a lost tie then shows as a mismatch; a
/// device-less cell alone extracts to an empty netlist that proves nothing.
pub fn lvs_context(cell: &Cell, tap: &Cell, probe: &Cell) -> Vec<Inst> {
    row(&[tap, cell, probe])
}

fn row(cells: &[&Cell]) -> Vec<Inst> {
    let mut x = 0;
    let mut out = Vec::new();
    for c in cells {
        let h = c.height;
        out.push(Inst { cell: c.name.clone(), x, y: 0, w: c.width, h, orient: Orient::N });
        x += c.width;
    }
    out
}

/// A cyclic sequence in which every ordered pair (a, b), a != b, and every
/// (a, a) appears adjacent: an Eulerian circuit of the complete digraph with
/// loops, walked greedily (Hierholzer on n <= a few dozen nodes).
pub fn all_pairs_sequence(n: usize) -> Vec<usize> {
    let mut next: Vec<Vec<usize>> = (0..n).map(|a| (0..n).rev().map(|b| (a + b) % n).collect()).collect();
    let mut stack = vec![0usize];
    let mut circuit = Vec::new();
    while let Some(&v) = stack.last() {
        if let Some(u) = next[v].pop() {
            stack.push(u);
        } else {
            circuit.push(stack.pop().unwrap());
        }
    }
    circuit.reverse();
    circuit
}

/// The abutment array: four rows (N, FS, FN, S) stacked so neighbouring rows
/// share a rail, each the all-pairs sequence (rotated per row so different
/// cells meet across rails), with a TAP inserted whenever the run since the
/// last TAP would exceed `tap_every`.
pub fn abutment_array(cells: &[&Cell], tap: &Cell, tap_every: Nm) -> Vec<Inst> {
    let seq = all_pairs_sequence(cells.len());
    let h = tap.height;
    let mut out = Vec::new();
    for (row, orient) in [Orient::N, Orient::FS, Orient::FN, Orient::S].into_iter().enumerate() {
        let y = row as Nm * h;
        let mut x = 0;
        let mut since_tap = Nm::MAX;
        let shift = row * seq.len() / 4;
        let row_cells = seq.iter().cycle().skip(shift).take(seq.len()).map(|&i| cells[i]);
        let mut place = |c: &Cell, x: &mut Nm| {
            out.push(Inst { cell: c.name.clone(), x: *x, y, w: c.width, h, orient });
            *x += c.width;
        };
        place(tap, &mut x);
        since_tap = since_tap.min(0);
        for c in row_cells {
            if c.name == tap.name {
                since_tap = 0;
            } else if since_tap + c.width > tap_every {
                place(tap, &mut x);
                since_tap = 0;
            }
            place(c, &mut x);
            since_tap += c.width;
        }
        place(tap, &mut x);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_ordered_pair_is_adjacent() {
        for n in 1..9 {
            let seq = all_pairs_sequence(n);
            for a in 0..n {
                for b in 0..n {
                    assert!(seq.windows(2).any(|w| w[0] == a && w[1] == b), "n={n} misses ({a},{b})");
                }
            }
            assert_eq!(seq.len(), n * n + 1);
        }
    }
}
