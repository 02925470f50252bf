//! Cell families, one per file. A case file in tests/cases names each cell,
//! its family and its parameters; `build` dispatches on the family.

pub mod buf;
pub mod domino;
pub mod dcvs;
pub mod fill;
pub mod inv;
pub mod phd1;
pub mod phs1;
pub mod sdl;
pub mod tadl;
pub mod tap;
pub mod tie;

use crate::engine;
use crate::error::{Error, Result};
use crate::netlist::Circuit;
use crate::geom::{to_nm, Cell, Nm};
use crate::layout::Frame;
use std::path::Path;

/// One cell as a case file asks for it.
#[derive(Debug, Clone)]
pub struct Spec {
    pub name: String,
    pub family: String,
    pub params: toml::Table,
    /// The case file it came from (for messages).
    pub source: String,
}

pub const FAMILIES: &[&str] = &["tap", "fill", "inv", "buf", "tie", "phs1", "phd1", "dcvs", "sdl", "domino"];

impl Spec {
    pub fn um(&self, key: &str) -> Result<Nm> {
        let v = self.params.get(key).ok_or_else(|| {
            Error::msg(format!("{}: cell {} lacks parameter {key}", self.source, self.name))
        })?;
        let f = v.as_float().or_else(|| v.as_integer().map(|i| i as f64)).ok_or_else(|| {
            Error::msg(format!("{}: cell {} parameter {key} is not a number", self.source, self.name))
        })?;
        Ok(to_nm(f))
    }
    pub fn int(&self, key: &str) -> Result<i64> {
        self.params.get(key).and_then(|v| v.as_integer()).ok_or_else(|| {
            Error::msg(format!("{}: cell {} lacks integer parameter {key}", self.source, self.name))
        })
    }
    pub fn text(&self, key: &str) -> Result<String> {
        self.params.get(key).and_then(|v| v.as_str()).map(str::to_string).ok_or_else(|| {
            Error::msg(format!("{}: cell {} lacks text parameter {key}", self.source, self.name))
        })
    }
}

/// Read every *.toml in the cases folder: `[[cell]]` tables with name,
/// family and the family's parameters (top-level keys of the file are
/// defaults for its cells). Unknown families are refused.
pub fn load_specs(dir: &Path) -> Result<Vec<Spec>> {
    let mut files: Vec<_> = std::fs::read_dir(dir)
        .map_err(|e| Error::msg(format!("cases folder {} unreadable: {e}", dir.display())))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().map(|x| x == "toml").unwrap_or(false))
        .collect();
    files.sort();
    let mut specs: Vec<Spec> = Vec::new();
    for f in files {
        let src = f.display().to_string();
        let text = std::fs::read_to_string(&f)?;
        let table: toml::Table = toml::from_str(&text)
            .map_err(|e| Error::msg(format!("{src}: {}", e.message().replace('\n', " "))))?;
        let Some(cells) = table.get("cell").and_then(|c| c.as_array()) else { continue };
        // Top-level keys of a case file are defaults for each of its cells.
        let defaults: toml::Table = table.iter().filter(|(k, _)| *k != "cell").map(|(k, v)| (k.clone(), v.clone())).collect();
        for c in cells {
            let mut params = defaults.clone();
            params.extend(c.as_table().cloned().unwrap_or_default());
            let name = params.remove("name").and_then(|v| v.as_str().map(str::to_string));
            let family = params.remove("family").and_then(|v| v.as_str().map(str::to_string));
            let (Some(name), Some(family)) = (name, family) else {
                return Err(Error::msg(format!("{src}: every [[cell]] needs name and family")));
            };
            if !FAMILIES.contains(&family.as_str()) {
                return Err(Error::msg(format!("{src}: cell {name} names unknown cell family '{family}'")));
            }
            if specs.iter().any(|s| s.name == name) {
                return Err(Error::msg(format!("{src}: cell {name} is defined twice")));
            }
            specs.push(Spec { name, family, params, source: src.clone() });
        }
    }
    Ok(specs)
}

/// Families the layout engine draws from their netlist.
pub const ENGINE: &[&str] = &["inv", "buf", "tie", "sdl", "phs1"];

/// The transistor netlist a case asks for (None: a family without
/// devices, TAP and FILL). Written from the case alone, before any drawing.
pub fn netlist(spec: &Spec, f: &Frame) -> Result<Option<Circuit>> {
    Ok(Some(match spec.family.as_str() {
        "inv" => inv::netlist(spec, f)?,
        "buf" => buf::netlist(spec, f)?,
        "tie" => tie::netlist(spec, f)?,
        "sdl" => sdl::netlist(spec, f)?,
        "phs1" => phs1::netlist(spec, f)?,
        "phd1" => phd1::netlist(spec, f)?,
        "dcvs" => dcvs::netlist(spec, f)?,
        "domino" => domino::netlist(spec, f)?,
        _ => return Ok(None),
    }))
}

/// A drawn cell takes its netlist: the devices (its CDL), the port order,
/// each port's direction and use, the logic and the clocking all come from
/// the circuit, none from the drawing. Every port must have a drawn pin and
/// every drawn signal pin must be a port.
fn adopt(mut cell: Cell, c: &Circuit) -> Result<Cell> {
    for p in &c.ports {
        let Some(pin) = cell.pins.iter_mut().find(|q| q.name == p.name) else {
            return Err(Error::msg(format!("{}: the drawing has no pin for port {}", c.name, p.name)));
        };
        pin.dir = p.dir;
        pin.use_ = p.use_;
    }
    let names = c.port_names();
    if let Some(extra) = cell.pins.iter().find(|q| !names.contains(&q.name)) {
        return Err(Error::msg(format!("{}: the drawing has a pin {} that the netlist has no port for", c.name, extra.name)));
    }
    cell.ports = names;
    cell.devices = c.devices.clone();
    cell.logic = c.logic.clone();
    cell.seq = c.seq.clone();
    Ok(cell)
}

/// The case's `floorplan`: ["P: a b", "N: c d"] (rows top to bottom,
/// netlist groups left to right).
fn floorplan(spec: &Spec) -> Result<Option<Vec<(String, Vec<String>)>>> {
    let Some(v) = spec.params.get("floorplan") else { return Ok(None) };
    let bad = || Error::msg(format!("{}: {} floorplan must be a list of \"ROW: group group ...\" strings", spec.source, spec.name));
    let mut rows = Vec::new();
    for r in v.as_array().ok_or_else(bad)? {
        let (row, groups) = r.as_str().and_then(|t| t.split_once(':')).ok_or_else(bad)?;
        rows.push((row.trim().to_string(), groups.split_whitespace().map(str::to_string).collect()));
    }
    Ok(Some(rows))
}

pub fn build(spec: &Spec, f: &Frame) -> Result<Cell> {
    let family = spec.family.as_str();
    let Some(c) = netlist(spec, f)? else {
        return match family {
            "tap" => tap::build(spec, f),
            "fill" => fill::build(spec, f),
            other => Err(Error::msg(format!("unknown cell family '{other}'"))),
        };
    };
    if ENGINE.contains(&family) {
        let o = engine::Options { floorplan: floorplan(spec)? };
        return engine::realise(&c, f, &o);
    }
    // The rest (PreH-Diff-1, DCVS, domino): the family's own drawing code
    // places the devices of its netlist. It reads the case's sizes, as the
    // netlist does, and records no device; the cell's CDL is the netlist,
    // and kit LVS compares the drawing with it.
    let drawn = match family {
        "phd1" => phd1::draw(spec, f)?,
        "dcvs" => dcvs::draw(spec, f)?,
        "domino" => domino::draw(spec, f)?,
        other => return Err(Error::msg(format!("cell family '{other}' has a netlist but neither the engine nor drawing code"))),
    };
    adopt(drawn, &c)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::MosKind;
    use std::collections::BTreeSet;

    /// Nets joined to VSS through NMOS whose gate `on` says conducts.
    fn pulled(c: &Circuit, on: &dyn Fn(&str) -> bool) -> BTreeSet<String> {
        let mut down: BTreeSet<String> = ["VSS".to_string()].into();
        loop {
            let before = down.len();
            for m in c.devices.iter().filter(|m| m.kind == MosKind::N && on(&m.g)) {
                if down.contains(&m.d) || down.contains(&m.s) {
                    down.insert(m.d.clone());
                    down.insert(m.s.clone());
                }
            }
            if down.len() == before {
                return down;
            }
        }
    }

    /// Every tree netlist of the case files, switch by switch, with CLK high
    /// and every input vector (complements the opposite): only the devices
    /// gated by CLK or an input conduct. PreH-Diff-1 and DCVS pull H down
    /// exactly when H's function is 0 and HB when it is 1; PreH-Sing-1 pulls
    /// HB down when all inputs are 1; domino pulls X down when all are 1.
    #[test]
    fn trees_pull_down_as_their_function_says() {
        let kit = crate::tech::Kit::open().expect("the kit (PDK_ROOT)");
        let t = crate::template::Template::load(Path::new("template/branchsense.toml"), kit.rules.grid).unwrap();
        let f = Frame::new(&t, &kit.rules);
        let specs = load_specs(Path::new("tests/cases")).unwrap();
        let mut seen = 0;
        for s in specs.iter().filter(|s| ["phd1", "dcvs", "domino", "phs1"].contains(&s.family.as_str())) {
            let c = netlist(s, &f).unwrap().unwrap();
            let n = s.int("inputs").unwrap();
            let xor = c.logic[0].1.contains('^');
            for v in 0u32..(1 << n) {
                let bit = |i: u32| (v >> (i - 1)) & 1 == 1;
                let on = |g: &str| -> bool {
                    if g == "CLK" {
                        return true;
                    }
                    let Some(rest) = g.strip_prefix('A') else { return false };
                    let (num, neg) = match rest.strip_suffix("_N") {
                        Some(k) => (k, true),
                        None => (rest, false),
                    };
                    num.parse::<u32>().map(|i| bit(i) != neg).unwrap_or(false)
                };
                let value = if xor { v.count_ones() % 2 == 1 } else { v == (1 << n) - 1 };
                let down = pulled(&c, &on);
                let ctx = format!("{} vector {v:0w$b}", s.name, w = n as usize);
                match s.family.as_str() {
                    "phd1" | "dcvs" => {
                        assert_eq!(down.contains("H"), !value, "{ctx}: H");
                        assert_eq!(down.contains("HB"), value, "{ctx}: HB");
                    }
                    "phs1" => assert_eq!(down.contains("HB"), value, "{ctx}: HB"),
                    _ => assert_eq!(down.contains("X"), value, "{ctx}: X"),
                }
            }
            seen += 1;
        }
        assert_eq!(seen, 20, "PreH-Sing-1, PreH-Diff-1, DCVS XOR and AND, domino: 4 cells each");
    }
}
