//! Design rules read at run time from the kit's DRC values
//! (`sg13g2_tech_mod.json`, key `drc_rules`) — never retyped here.

use crate::error::{Error, Result};
use crate::geom::{to_nm, Nm};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Kit-relative path of the JSON the DRC deck itself reads.
pub const TECH_JSON: &str = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";

#[derive(Debug, Clone)]
pub struct Rules {
    values: BTreeMap<String, f64>,
    pub grid: Nm,
}

impl Rules {
    pub fn load(kit: &Path) -> Result<Rules> {
        let path: PathBuf = kit.join(TECH_JSON);
        let text = std::fs::read_to_string(&path)
            .map_err(|e| Error::msg(format!("kit file {} unreadable: {e}", path.display())))?;
        let json: serde_json::Value = serde_json::from_str(&text)
            .map_err(|e| Error::msg(format!("kit file {} is not JSON: {e}", path.display())))?;
        let table = json
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| Error::msg(format!("{} has no drc_rules table", path.display())))?;
        let values: BTreeMap<String, f64> = table
            .iter()
            .filter_map(|(k, v)| v.as_f64().map(|f| (k.clone(), f)))
            .collect();
        let grid = values
            .get("grid")
            .map(|g| to_nm(*g))
            .ok_or_else(|| Error::msg("drc_rules lacks 'grid'"))?;
        Ok(Rules { values, grid })
    }

    /// A length rule in nm, by the deck's key (e.g. "M1_b" for M1.b).
    pub fn nm(&self, key: &str) -> Nm {
        match self.values.get(key) {
            Some(v) => to_nm(*v),
            None => panic!("design rule {key} is not in the kit's drc_rules"),
        }
    }

    /// An area rule in nm^2 (the JSON holds um^2).
    pub fn area_nm2(&self, key: &str) -> i64 {
        match self.values.get(key) {
            Some(v) => (v * 1e6).round() as i64,
            None => panic!("design rule {key} is not in the kit's drc_rules"),
        }
    }

    /// Round up to the manufacturing grid.
    pub fn snap_up(&self, v: Nm) -> Nm {
        let g = self.grid;
        (v + g - 1).div_euclid(g) * g
    }
}
