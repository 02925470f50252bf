//! Re-simulate one arc per cell at a random table point and compare with
//! the Liberty file as written (read back from its text, so a damaged file
//! is judged, not the characterizer's memory).

use super::bench::arc_at;
use super::clocked;
use super::domino;
use super::logic::DataPort;
use super::setup::{Corner, Setup};
use super::{Timing, Workdir};
use crate::error::{Error, Result};
use crate::geom::{Cell, Seq};

/// The numbers of a quoted list: "0.01, 0.03, ..."
fn numbers(s: &str) -> Vec<f64> {
    s.split(|c: char| c == ',' || c == '"' || c.is_whitespace() || c == '\\')
        .filter_map(|x| x.parse::<f64>().ok())
        .collect()
}

fn after<'a>(text: &'a str, pat: &str) -> Option<&'a str> {
    text.find(pat).map(|i| &text[i + pat.len()..])
}

/// index_1 and index_2 of a table template (delay_template, clocked_template).
pub fn indexes_of(lib: &str, template: &str) -> Option<(Vec<f64>, Vec<f64>)> {
    let t = after(lib, &format!("lu_table_template ({template})"))?;
    let i1 = after(t, "index_1 (")?;
    let i2 = after(t, "index_2 (")?;
    Some((numbers(&i1[..i1.find(')')?]), numbers(&i2[..i2.find(')')?])))
}

pub fn indexes(lib: &str) -> Option<(Vec<f64>, Vec<f64>)> {
    indexes_of(lib, "delay_template")
}

/// The text of a cell's group.
pub fn cell_body<'a>(lib: &'a str, cell: &str) -> Option<&'a str> {
    let body = after(lib, &format!("  cell ({cell}) {{"))?;
    Some(&body[..body.find("\n  cell (").unwrap_or(body.len())])
}

/// Table `kind` (cell_rise, cell_fall...) of the timing group related_pin ->
/// pin of a cell whose timing_type is `ttype` (combinational, rising_edge...).
pub fn timing_table(lib: &str, cell: &str, pin: &str, related: &str, ttype: &str, kind: &str) -> Option<Vec<Vec<f64>>> {
    let body = cell_body(lib, cell)?;
    let pin_body = after(body, &format!("    pin ({pin}) {{"))?;
    let pin_body = &pin_body[..pin_body.find("\n    pin (").unwrap_or(pin_body.len())];
    for g in pin_body.split("      timing () {").skip(1) {
        let g = &g[..g.find("\n      }").unwrap_or(g.len())];
        if !g.contains(&format!("related_pin : \"{related}\";")) || !g.contains(&format!("timing_type : {ttype};")) {
            continue;
        }
        let t = after(g, &format!("        {kind} ("))?;
        let v = after(t, "values (")?;
        let v = &v[..v.find(");")?];
        return Some(v.split("\",").map(numbers).collect());
    }
    None
}

/// Table `kind` of the combinational arc related_pin -> pin of a cell.
pub fn table(lib: &str, cell: &str, pin: &str, related: &str, kind: &str) -> Option<Vec<Vec<f64>>> {
    timing_table(lib, cell, pin, related, "combinational", kind)
}

/// A small deterministic generator (splitmix64) for the table point.
pub struct Rng(pub u64);
impl Rng {
    pub fn below(&mut self, n: usize) -> usize {
        self.0 = self.0.wrapping_add(0x9E3779B97F4A7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58476D1CE4E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D049BB133111EB);
        ((z ^ (z >> 31)) % n as u64) as usize
    }
}

pub struct Outcome {
    pub cell: String,
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub table: (f64, f64),
    pub sim: (f64, f64),
}

impl Outcome {
    pub fn worst_err(&self) -> f64 {
        let e = |t: f64, s: f64| if s == 0.0 { f64::INFINITY } else { (t - s).abs() / s };
        e(self.table.0, self.sim.0).max(e(self.table.1, self.sim.1))
    }
}

pub fn one(c: &Cell, lib: &str, wd: &Workdir, corner: &Corner, rng: &mut Rng) -> Result<Option<Outcome>> {
    let Some((out, f)) = c.logic.iter().find(|(_, f)| f.chars().any(|ch| ch.is_ascii_alphabetic())) else {
        return Ok(None);
    };
    let input = c.pins.iter().find(|p| f.contains(p.name.as_str())).map(|p| p.name.clone()).unwrap();
    let (slews, loads) = indexes(lib).ok_or_else(|| Error::msg("Liberty has no delay_template indexes"))?;
    let rise = table(lib, &c.name, out, &input, "cell_rise");
    let fall = table(lib, &c.name, out, &input, "cell_fall");
    let (Some(rise), Some(fall)) = (rise, fall) else {
        return Err(Error::msg(format!("{}: no {input}->{out} arc in the Liberty", c.name)));
    };
    let (i, j) = (rng.below(slews.len()), rng.below(loads.len()));
    let negative = f.contains('!');
    let (arc, _) = arc_at(c, &input, out, negative, wd, &[slews[i]], &[loads[j]], 6, corner, "_verify")?;
    Ok(Some(Outcome {
        cell: c.name.clone(),
        arc: format!("{input}->{out}"),
        slew: slews[i],
        load: loads[j],
        table: (rise[i][j], fall[i][j]),
        sim: (arc.rise.as_ref().unwrap().delay[0][0], arc.fall.as_ref().unwrap().delay[0][0]),
    }))
}

fn max_of(v: &[f64]) -> f64 {
    v.iter().cloned().fold(0.0, f64::max)
}

fn lib_table(lib: &str, c: &Cell, pin: &str, related: &str, ttype: &str, kind: &str) -> Result<Vec<Vec<f64>>> {
    timing_table(lib, &c.name, pin, related, ttype, kind)
        .ok_or_else(|| Error::msg(format!("{}: no {ttype} {kind} table for {related}->{pin} in the Liberty", c.name)))
}

/// A TADL cell: both CLK->output arcs at one random point of the clocked
/// table (the vectors re-screened as the characterizer does): evaluation
/// (rising_edge cell_fall) and precharge (falling_edge cell_rise).
pub fn one_clocked(c: &Cell, lib: &str, wd: &Workdir, corner: &Corner, s: &Setup, rng: &mut Rng) -> Result<Vec<Outcome>> {
    let Some(Seq::PrechargeHigh { clock }) = &c.seq else { return Ok(Vec::new()) };
    let k = s.clocked()?;
    let dp = DataPort::of(c, clock)?;
    let (slews, loads) = indexes_of(lib, "clocked_template").ok_or_else(|| Error::msg("Liberty has no clocked_template indexes"))?;
    let (i, j) = (rng.below(slews.len()), rng.below(loads.len()));
    let sc = clocked::screen(c, &dp, wd, k, corner, "_verify")?;
    // Every slew at the one load: the cycles run in the order, and so with
    // the history, of the characterization (a tree's internal nodes keep
    // charge from earlier evaluations).
    let (arcs, _) = clocked::tables(c, &dp, wd, k, corner, &sc.worst, &slews, &[loads[j]], max_of(&loads), 6, "_verify")?;
    let mut out = Vec::new();
    for (o, _) in &dp.outputs {
        let rise = lib_table(lib, c, o, clock, "falling_edge", "cell_rise")?;
        let fall = lib_table(lib, c, o, clock, "rising_edge", "cell_fall")?;
        let sim_r = arcs.iter().find(|a| &a.to == o && a.timing == Timing::FallingEdge).and_then(|a| a.rise.as_ref()).unwrap().delay[i][0];
        let sim_f = arcs.iter().find(|a| &a.to == o && a.timing == Timing::RisingEdge).and_then(|a| a.fall.as_ref()).unwrap().delay[i][0];
        out.push(Outcome {
            cell: c.name.clone(),
            arc: format!("{clock}->{o}"),
            slew: slews[i],
            load: loads[j],
            table: (rise[i][j], fall[i][j]),
            sim: (sim_r, sim_f),
        });
    }
    Ok(out)
}

/// A domino gate: the CLK->output arcs at one random point of the clocked
/// table (the vector re-screened as the characterizer does): evaluation
/// (rising_edge cell_rise) and precharge (falling_edge cell_fall); "rise"
/// is the evaluation, "fall" the precharge.
pub fn one_domino(c: &Cell, lib: &str, wd: &Workdir, corner: &Corner, s: &Setup, rng: &mut Rng) -> Result<Vec<Outcome>> {
    let Some(Seq::Domino { clock }) = &c.seq else { return Ok(Vec::new()) };
    let k = s.clocked()?;
    let dp = DataPort::domino(c, clock)?;
    let (slews, loads) = indexes_of(lib, "clocked_template").ok_or_else(|| Error::msg("Liberty has no clocked_template indexes"))?;
    let (i, j) = (rng.below(slews.len()), rng.below(loads.len()));
    let sc = domino::screen(c, &dp, wd, k, corner, "_verify")?;
    // Every slew at the one load, in the order of the characterization.
    let (arcs, _) = domino::tables(c, &dp, wd, k, corner, &sc.worst, &slews, &[loads[j]], max_of(&loads), 6, "_verify")?;
    let o = &dp.outputs[0].0;
    let rise = lib_table(lib, c, o, clock, "rising_edge", "cell_rise")?;
    let fall = lib_table(lib, c, o, clock, "falling_edge", "cell_fall")?;
    let sim_r = arcs.iter().find(|a| a.timing == Timing::RisingEdge).and_then(|a| a.rise.as_ref()).unwrap().delay[i][0];
    let sim_f = arcs.iter().find(|a| a.timing == Timing::FallingEdge).and_then(|a| a.fall.as_ref()).unwrap().delay[i][0];
    Ok(vec![Outcome {
        cell: c.name.clone(),
        arc: format!("{clock}->{o}"),
        slew: slews[i],
        load: loads[j],
        table: (rise[i][j], fall[i][j]),
        sim: (sim_r, sim_f),
    }])
}

/// A latch: each input's active edge at one random table point; "rise" is
/// the output that rises, "fall" the one that falls.
pub fn one_latch(c: &Cell, lib: &str, wd: &Workdir, corner: &Corner, s: &Setup, rng: &mut Rng) -> Result<Vec<Outcome>> {
    let Some((set, reset, q, qn, _)) = clocked::latch_pins(c) else { return Ok(Vec::new()) };
    let k = s.clocked()?;
    let (slews, loads) = indexes(lib).ok_or_else(|| Error::msg("Liberty has no delay_template indexes"))?;
    let (i, j) = (rng.below(slews.len()), rng.below(loads.len()));
    let (arcs, _) = clocked::latch_tables(c, wd, corner, &slews, &[loads[j]], max_of(&loads), 6, k.nominal_slew_ns, "_verify")?;
    let mut out = Vec::new();
    // reset: QN rises, Q falls; set: Q rises, QN falls.
    for (pin, up, down) in [(&reset, &qn, &q), (&set, &q, &qn)] {
        let rise = lib_table(lib, c, up, pin, "combinational", "cell_rise")?;
        let fall = lib_table(lib, c, down, pin, "combinational", "cell_fall")?;
        let sim = |o: &String, r: bool| -> f64 {
            let a = arcs.iter().find(|a| &a.from == pin && &a.to == o).unwrap();
            if r { a.rise.as_ref().unwrap().delay[i][0] } else { a.fall.as_ref().unwrap().delay[i][0] }
        };
        out.push(Outcome {
            cell: c.name.clone(),
            arc: format!("{pin}->{up}/{down}"),
            slew: slews[i],
            load: loads[j],
            table: (rise[i][j], fall[i][j]),
            sim: (sim(up, true), sim(down, false)),
        });
    }
    Ok(out)
}
