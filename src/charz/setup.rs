//! Corners and table indexes, from tests/cases/char.toml.

use crate::error::{Error, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
pub struct Corner {
    pub name: String,
    /// Liberty file suffix, as the kit names its own (typ_1p20V_25C ...).
    pub suffix: String,
    /// Section of cornerMOSlv.lib.
    pub model: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Tables {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub digits: i32,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Setup {
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub tables: Tables,
    #[serde(skip)]
    pub digits: i32,
}

impl Setup {
    pub fn load(path: &Path) -> Result<Setup> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::msg(format!("characterization set-up {} unreadable: {e}", path.display())))?;
        let mut s: Setup = toml::from_str(&text)
            .map_err(|e| Error::msg(format!("{}: {}", path.display(), e.message().replace('\n', " "))))?;
        s.digits = s.tables.digits;
        if s.tables.slews_ns.len() < 2 || s.tables.loads_pf.len() < 2 {
            return Err(Error::msg(format!("{}: tables need at least two slews and two loads", path.display())));
        }
        Ok(s)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| Error::msg(format!("no corner named {name} in the characterization set-up")))
    }
}
