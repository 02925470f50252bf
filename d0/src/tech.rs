//! The kit as the generator sees it: where it lies, its GDS layer numbers
//! (read from the kit's KLayout layer properties) and its design rules.

use crate::error::{Error, Result};
use crate::geom::Layer;
use crate::rules::Rules;
use std::collections::HashMap;
use std::path::PathBuf;

pub const KIT: &str = "ihp-sg13g2";
pub const LYP: &str = "libs.tech/klayout/tech/sg13g2.lyp";

pub struct Kit {
    pub root: PathBuf,
    pub rules: Rules,
    layers: HashMap<Layer, (i16, i16)>,
}

impl Kit {
    /// Locate the kit under $PDK_ROOT and read what the generator needs.
    pub fn open() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT")
            .ok()
            .filter(|s| !s.is_empty())
            .ok_or_else(|| Error::msg("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2"))?;
        let root = PathBuf::from(pdk_root).join(KIT);
        if !root.is_dir() {
            return Err(Error::msg(format!("kit not found: {} is not a folder", root.display())));
        }
        let rules = Rules::load(&root)?;
        let layers = read_lyp(&root.join(LYP))?;
        Ok(Kit { root, rules, layers })
    }

    pub fn gds(&self, l: Layer) -> (i16, i16) {
        self.layers[&l]
    }
}

/// Pull `<name>X.purpose</name>` / `<source>L/D</source>` pairs out of the
/// .lyp; fail if any layer the generator draws is missing.
fn read_lyp(path: &PathBuf) -> Result<HashMap<Layer, (i16, i16)>> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::msg(format!("kit file {} unreadable: {e}", path.display())))?;
    let mut by_name: HashMap<String, (i16, i16)> = HashMap::new();
    for block in text.split("<properties>").skip(1) {
        let tag = |t: &str| -> Option<String> {
            let a = block.find(&format!("<{t}>"))? + t.len() + 2;
            let b = block[a..].find(&format!("</{t}>"))? + a;
            Some(block[a..b].trim().to_string())
        };
        if let (Some(name), Some(src)) = (tag("name"), tag("source")) {
            let src = src.split('@').next().unwrap_or("").to_string();
            if let Some((l, d)) = src.split_once('/') {
                if let (Ok(l), Ok(d)) = (l.trim().parse(), d.trim().parse()) {
                    by_name.entry(name).or_insert((l, d));
                }
            }
        }
    }
    let mut out = HashMap::new();
    for l in Layer::ALL {
        let n = by_name
            .get(l.kit_name())
            .ok_or_else(|| Error::msg(format!("kit layer {} not in {}", l.kit_name(), path.display())))?;
        out.insert(l, *n);
    }
    Ok(out)
}
