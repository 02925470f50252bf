//! Re-simulate one arc per cell at a random table point and compare with
//! the Liberty file as written (read back from its text, so a damaged file
//! is judged, not the characterizer's memory).

use super::bench::arc_at;
use super::setup::Corner;
use super::Workdir;
use crate::error::{Error, Result};
use crate::geom::Cell;

/// The numbers of a quoted list: "0.01, 0.03, ..."
fn numbers(s: &str) -> Vec<f64> {
    s.split(|c: char| c == ',' || c == '"' || c.is_whitespace() || c == '\\')
        .filter_map(|x| x.parse::<f64>().ok())
        .collect()
}

fn after<'a>(text: &'a str, pat: &str) -> Option<&'a str> {
    text.find(pat).map(|i| &text[i + pat.len()..])
}

/// index_1 and index_2 of the delay template.
pub fn indexes(lib: &str) -> Option<(Vec<f64>, Vec<f64>)> {
    let t = after(lib, "lu_table_template (delay_template)")?;
    let i1 = after(t, "index_1 (")?;
    let i2 = after(t, "index_2 (")?;
    Some((numbers(&i1[..i1.find(')')?]), numbers(&i2[..i2.find(')')?])))
}

/// Table `kind` (cell_rise, cell_fall...) of the arc related_pin -> pin of a cell.
pub fn table(lib: &str, cell: &str, pin: &str, related: &str, kind: &str) -> Option<Vec<Vec<f64>>> {
    let body = after(lib, &format!("  cell ({cell}) {{"))?;
    let body = &body[..body.find("\n  cell (").unwrap_or(body.len())];
    let pin_body = after(body, &format!("    pin ({pin}) {{"))?;
    let timing = after(pin_body, &format!("related_pin : \"{related}\";\n        timing_sense"))?;
    let t = after(timing, &format!("{kind} (delay_template) {{"))?;
    let v = after(t, "values (")?;
    let v = &v[..v.find(");")?];
    Some(v.split("\",").map(numbers).collect())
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
        sim: (arc.cell_rise[0][0], arc.cell_fall[0][0]),
    }))
}
