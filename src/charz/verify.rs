//! Re-simulate one arc per cell at a random table point and compare with
//! the Liberty file as written (read back from its text, so a damaged file
//! is judged, not the characterizer's memory).

use super::bench::arc_at;
use super::clocked;
use super::history;
use super::logic::DataPort;
use super::setup::{Corner, Setup};
use super::{Timing, Workdir};
use crate::error::{Error, Result};
use crate::geom::{Cell, Seq};
use crate::views::libread::{after, cell_body, indexes_of, values};

/// Table `kind` (cell_rise, cell_fall...) of the timing group related_pin ->
/// pin of a cell whose timing_type is `ttype` (combinational, rising_edge...):
/// an error if there is none or its values are not all finite numbers.
pub fn timing_table(lib: &str, cell: &str, pin: &str, related: &str, ttype: &str, kind: &str) -> Result<Vec<Vec<f64>>> {
    let none = || Error::msg(format!("{cell}: no {ttype} {kind} table for {related}->{pin} in the Liberty"));
    let body = cell_body(lib, cell).ok_or_else(none)?;
    let pin_body = after(body, &format!("    pin ({pin}) {{")).ok_or_else(none)?;
    let pin_body = &pin_body[..pin_body.find("\n    pin (").unwrap_or(pin_body.len())];
    for g in pin_body.split("      timing () {").skip(1) {
        let g = &g[..g.find("\n      }").unwrap_or(g.len())];
        if !g.contains(&format!("related_pin : \"{related}\";")) || !g.contains(&format!("timing_type : {ttype};")) {
            continue;
        }
        let v = after(g, &format!("        {kind} (")).and_then(|t| after(t, "values (")).ok_or_else(none)?;
        return values(v).map_err(|e| Error::msg(format!("{cell}: {ttype} {kind} table for {related}->{pin}: {e}")));
    }
    Err(none())
}

/// A small deterministic generator (splitmix64) for the table point.
pub struct Rng(pub u64);
impl Rng {
    /// A cell's own generator: from the seed and the cell's name alone
    /// (FNV-1a of the name), so a run of some cells draws each the point a
    /// run of all cells draws for it.
    pub fn for_cell(seed: u64, name: &str) -> Rng {
        let h = name.bytes().fold(0xcbf29ce484222325u64, |h, b| (h ^ b as u64).wrapping_mul(0x100000001b3));
        Rng(seed.wrapping_mul(0x9E3779B97F4A7C15) ^ h)
    }
    pub fn below(&mut self, n: usize) -> usize {
        self.0 = self.0.wrapping_add(0x9E3779B97F4A7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58476D1CE4E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D049BB133111EB);
        ((z ^ (z >> 31)) % n as u64) as usize
    }
}

/// Where in the Liberty a table value was read: the timing group
/// `related` -> `pin` of `ttype` (combinational, rising_edge...), its table
/// `kind` (cell_rise, cell_fall).
#[derive(Clone, Debug, PartialEq)]
pub struct Source {
    pub pin: String,
    pub related: String,
    pub ttype: &'static str,
    pub kind: &'static str,
}

impl Source {
    fn new(pin: &str, related: &str, ttype: &'static str, kind: &'static str) -> Source {
        Source { pin: pin.to_string(), related: related.to_string(), ttype, kind }
    }
}

pub struct Outcome {
    pub cell: String,
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    /// The table point: row (slew index) and column (load index).
    pub at: (usize, usize),
    pub table: (f64, f64),
    pub sim: (f64, f64),
    /// The tables `table.0` and `table.1` were read from.
    pub src: (Source, Source),
}

impl Outcome {
    /// The larger relative error of the two edges; NaN when a figure is
    /// not a number (which `passes` never lets through).
    pub fn worst_err(&self) -> f64 {
        let (r, f) = self.errs();
        if r.is_nan() || f.is_nan() { f64::NAN } else { r.max(f) }
    }

    /// The relative error of each edge: |table - sim| / sim.
    pub fn errs(&self) -> (f64, f64) {
        let e = |t: f64, s: f64| if s == 0.0 { f64::INFINITY } else { (t - s).abs() / s };
        (e(self.table.0, self.sim.0), e(self.table.1, self.sim.1))
    }

    /// The machine-readable record of `verify-arc --report`: the point,
    /// and for each edge the table's value, where it was read, the
    /// simulation and the error (numbers at full precision; an error that
    /// is not a finite number as null).
    pub fn json(&self, limit: f64) -> serde_json::Value {
        let (er, ef) = self.errs();
        let num = |x: f64| if x.is_finite() { serde_json::json!(x) } else { serde_json::Value::Null };
        let edge = |t: f64, s: f64, e: f64, src: &Source| {
            serde_json::json!({
                "lib": num(t), "sim": num(s), "err": num(e),
                "pin": src.pin, "related_pin": src.related, "timing_type": src.ttype, "table": src.kind,
            })
        };
        serde_json::json!({
            "cell": self.cell, "arc": self.arc, "slew": self.slew, "load": self.load,
            "i": self.at.0, "j": self.at.1,
            "rise": edge(self.table.0, self.sim.0, er, &self.src.0),
            "fall": edge(self.table.1, self.sim.1, ef, &self.src.1),
            "pass": self.passes(limit),
        })
    }

    /// Within `limit` on both edges, every figure a finite number.
    pub fn passes(&self, limit: f64) -> bool {
        let finite = [self.table.0, self.table.1, self.sim.0, self.sim.1].iter().all(|v| v.is_finite());
        finite && self.worst_err() <= limit
    }
}

pub fn one(c: &Cell, lib: &str, wd: &Workdir, corner: &Corner, rng: &mut Rng) -> Result<Option<Outcome>> {
    let Some((out, f)) = c.logic.iter().find(|(_, f)| f.chars().any(|ch| ch.is_ascii_alphabetic())) else {
        return Ok(None);
    };
    let input = c.pins.iter().find(|p| f.contains(p.name.as_str())).map(|p| p.name.clone()).unwrap();
    let (slews, loads) = indexes_of(lib, "delay_template").ok_or_else(|| Error::msg("Liberty has no delay_template indexes"))?;
    let rise = timing_table(lib, &c.name, out, &input, "combinational", "cell_rise")?;
    let fall = timing_table(lib, &c.name, out, &input, "combinational", "cell_fall")?;
    let (i, j) = (rng.below(slews.len()), rng.below(loads.len()));
    let negative = f.contains('!');
    let (arc, _) = arc_at(c, &input, out, negative, wd, &[slews[i]], &[loads[j]], 6, corner, "_verify")?;
    Ok(Some(Outcome {
        cell: c.name.clone(),
        arc: format!("{input}->{out}"),
        slew: slews[i],
        load: loads[j],
        at: (i, j),
        table: (rise[i][j], fall[i][j]),
        sim: (arc.rise.as_ref().unwrap().delay[0][0], arc.fall.as_ref().unwrap().delay[0][0]),
        src: (Source::new(out, &input, "combinational", "cell_rise"), Source::new(out, &input, "combinational", "cell_fall")),
    }))
}

/// A TADL, DCVS or domino gate: each CLK->output arc at one random point
/// of the clocked table, re-simulated with the evaluation history the
/// Liberty names for it (read back from the file's notes): evaluation
/// (rising_edge) and precharge (falling_edge). "rise" is the precharge and
/// "fall" the evaluation of a TADL output; a domino output rises on
/// evaluation and falls on precharge. This replays the characterizer's own
/// stimulus at one point: it finds a table that is not what that stimulus
/// gives (damaged, stale, or read from another file), not a stimulus that
/// misses the slowest case (flows/tadl/arrival.py and the every-vector
/// benches' comparison with the Liberty do that).
pub fn one_clocked(c: &Cell, lib: &str, wd: &Workdir, corner: &Corner, s: &Setup, rng: &mut Rng) -> Result<Vec<Outcome>> {
    let (dp, domino) = match &c.seq {
        Some(Seq::PrechargeHigh { clock }) => (DataPort::of(c, clock)?, false),
        Some(Seq::Domino { clock }) => (DataPort::domino(c, clock)?, true),
        _ => return Ok(Vec::new()),
    };
    let k = s.clocked()?;
    let (slews, loads) = indexes_of(lib, "clocked_template").ok_or_else(|| Error::msg("Liberty has no clocked_template indexes"))?;
    let (i, j) = (rng.below(slews.len()), rng.below(loads.len()));
    let body = cell_body(lib, &c.name).ok_or_else(|| Error::msg(format!("{}: no cell group in the Liberty", c.name)))?;
    let mut scen = Vec::new();
    for (o, _) in &dp.outputs {
        let sc = history::from_note(body, &dp, o).map_err(|e| Error::msg(format!("{}: {e}", c.name)))?;
        let e = history::Eval::of(&dp, domino, &sc.vec).map_err(|e| Error::msg(format!("{}: noted history of {o}: {e}", c.name)))?;
        if dp.outputs[e.out()].0 != *o {
            return Err(Error::msg(format!("{}: the history noted for {o} does not switch {o}", c.name)));
        }
        scen.push(sc);
    }
    // The point's row at every load: a load outside an output's load range
    // holds a value extrapolated from the loads inside, as the table does.
    let arcs = history::tables(c, &dp, domino, wd, k, corner, &scen, &[slews[i]], &loads, 6, "_verify")?.arcs;
    let clock = &dp.clock;
    let mut out = Vec::new();
    for (o, _) in &dp.outputs {
        let (ev_kind, pr_kind) = if domino { ("cell_rise", "cell_fall") } else { ("cell_fall", "cell_rise") };
        let ev = timing_table(lib, &c.name, o, clock, "rising_edge", ev_kind)?;
        let pr = timing_table(lib, &c.name, o, clock, "falling_edge", pr_kind)?;
        let pick = |t: Timing| -> f64 {
            let a = arcs.iter().find(|a| &a.to == o && a.timing == t).unwrap();
            a.rise.as_ref().or(a.fall.as_ref()).unwrap().delay[0][j]
        };
        let (sim_ev, sim_pr) = (pick(Timing::RisingEdge), pick(Timing::FallingEdge));
        let (src_ev, src_pr) = (Source::new(o, clock, "rising_edge", ev_kind), Source::new(o, clock, "falling_edge", pr_kind));
        let (table, sim, src) = if domino {
            ((ev[i][j], pr[i][j]), (sim_ev, sim_pr), (src_ev, src_pr))
        } else {
            ((pr[i][j], ev[i][j]), (sim_pr, sim_ev), (src_pr, src_ev))
        };
        out.push(Outcome { cell: c.name.clone(), arc: format!("{clock}->{o}"), slew: slews[i], load: loads[j], at: (i, j), table, sim, src });
    }
    Ok(out)
}

/// A latch: each input's active edge at one random table point; "rise" is
/// the output that rises, "fall" the one that falls.
pub fn one_latch(c: &Cell, lib: &str, wd: &Workdir, corner: &Corner, s: &Setup, rng: &mut Rng) -> Result<Vec<Outcome>> {
    let Some((set, reset, q, qn, _)) = clocked::latch_pins(c) else { return Ok(Vec::new()) };
    let k = s.clocked()?;
    let (slews, loads) = indexes_of(lib, "delay_template").ok_or_else(|| Error::msg("Liberty has no delay_template indexes"))?;
    let (i, j) = (rng.below(slews.len()), rng.below(loads.len()));
    let (arcs, _) = clocked::latch_tables(c, wd, corner, &slews, &[loads[j]], super::largest(&loads), 6, k.nominal_slew_ns, "_verify")?;
    let mut out = Vec::new();
    // reset: QN rises, Q falls; set: Q rises, QN falls.
    for (pin, up, down) in [(&reset, &qn, &q), (&set, &q, &qn)] {
        let rise = timing_table(lib, &c.name, up, pin, "combinational", "cell_rise")?;
        let fall = timing_table(lib, &c.name, down, pin, "combinational", "cell_fall")?;
        let sim = |o: &String, r: bool| -> f64 {
            let a = arcs.iter().find(|a| &a.from == pin && &a.to == o).unwrap();
            if r { a.rise.as_ref().unwrap().delay[i][0] } else { a.fall.as_ref().unwrap().delay[i][0] }
        };
        out.push(Outcome {
            cell: c.name.clone(),
            arc: format!("{pin}->{up}/{down}"),
            slew: slews[i],
            load: loads[j],
            at: (i, j),
            table: (rise[i][j], fall[i][j]),
            sim: (sim(up, true), sim(down, false)),
            src: (Source::new(up, pin, "combinational", "cell_rise"), Source::new(down, pin, "combinational", "cell_fall")),
        });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::{Outcome, Rng, Source};

    fn o(table: (f64, f64), sim: (f64, f64)) -> Outcome {
        let src = (Source::new("Y", "A", "combinational", "cell_rise"), Source::new("Y", "A", "combinational", "cell_fall"));
        Outcome { cell: "X".into(), arc: "A->Y".into(), slew: 0.1, load: 0.01, at: (0, 0), table, sim, src }
    }

    #[test]
    fn the_worse_edge_decides_in_either_order() {
        // rise 2 % off, fall 12 % off: the fall decides, whichever edge it is on.
        for (t, s) in [((1.02, 1.12), (1.0, 1.0)), ((1.12, 1.02), (1.0, 1.0))] {
            let x = o(t, s);
            assert!((x.worst_err() - 0.12).abs() < 1e-9, "{}", x.worst_err());
            assert!(!x.passes(0.10));
        }
        for (t, s) in [((1.02, 1.099), (1.0, 1.0)), ((1.099, 1.02), (1.0, 1.0))] {
            assert!(o(t, s).passes(0.10));
        }
        // just past the limit on each side of the simulation
        assert!(!o((1.1001, 1.0), (1.0, 1.0)).passes(0.10));
        assert!(!o((0.8999, 1.0), (1.0, 1.0)).passes(0.10));
        assert!(o((0.9001, 1.0999), (1.0, 1.0)).passes(0.10));
    }

    #[test]
    fn a_figure_that_is_not_a_number_never_passes() {
        for (t, s) in [
            ((f64::NAN, 1.0), (1.0, 1.0)),
            ((1.0, f64::NAN), (1.0, 1.0)),
            ((1.0, 1.0), (f64::NAN, 1.0)),
            ((1.0, 1.0), (1.0, f64::NAN)),
            ((f64::INFINITY, 1.0), (1.0, 1.0)),
            ((1.0, 1.0), (1.0, 0.0)),
        ] {
            assert!(!o(t, s).passes(0.10), "{t:?} {s:?}");
        }
    }

    #[test]
    fn a_cells_point_depends_on_the_seed_and_its_name_alone() {
        let draw = |seed: u64, name: &str| {
            let mut r = Rng::for_cell(seed, name);
            (r.below(7), r.below(7), r.0)
        };
        // the same seed and name: the same draws, whatever was drawn before
        let _ = draw(1, "NAND3_PHS1");
        assert_eq!(draw(1, "INV_1"), draw(1, "INV_1"));
        // another name or another seed: another generator state
        assert_ne!(draw(1, "INV_1").2, draw(1, "INV_2").2);
        assert_ne!(draw(1, "INV_1").2, draw(2, "INV_1").2);
    }

    #[test]
    fn the_report_holds_each_edge_at_full_precision() {
        let x = o((0.123456789012, 0.2), (0.1, 0.2));
        let j = x.json(0.10);
        assert_eq!(j["rise"]["lib"].as_f64(), Some(0.123456789012));
        assert_eq!(j["fall"]["table"].as_str(), Some("cell_fall"));
        assert_eq!(j["pass"].as_bool(), Some(false));
        assert!((j["rise"]["err"].as_f64().unwrap() - 0.23456789012).abs() < 1e-12);
        let n = o((f64::NAN, 0.2), (0.1, 0.2)).json(0.10);
        assert!(n["rise"]["lib"].is_null() && n["rise"]["err"].is_null());
        assert_eq!(n["pass"].as_bool(), Some(false));
    }
}
