//! The row template: height, site, rails, pins, well edges, tap policy.
//! Cells read these numbers from here and nowhere else.

use crate::error::{Error, Result};
use crate::geom::{to_nm, Nm};
use serde::Deserialize;
use std::path::Path;

pub const MIN_TRACKS: u32 = 11;
pub const MAX_TRACKS: u32 = 15;
/// The kit's routing track pitch the template is measured in.
pub const TRACK_NM: Nm = 420;

#[derive(Deserialize)]
struct Raw {
    row: RawRow,
    site: RawSite,
    rails: RawLayerWidth,
    pins: RawLayerWidth,
    wells: RawWells,
    taps: RawTaps,
}
#[derive(Deserialize)]
struct RawRow {
    tracks: f64,
    track_um: f64,
}
#[derive(Deserialize)]
struct RawSite {
    name: String,
    width_um: f64,
}
#[derive(Deserialize)]
struct RawLayerWidth {
    layer: String,
    width_um: f64,
}
#[derive(Deserialize)]
struct RawWells {
    nwell_from_top_um: f64,
    psd_from_top_um: f64,
    nwell_overhang_um: f64,
}
#[derive(Deserialize)]
struct RawTaps {
    tap_cell: String,
    max_tap_spacing_um: f64,
}

#[derive(Debug, Clone)]
pub struct Template {
    pub tracks: u32,
    pub height: Nm,
    pub site_name: String,
    pub site_w: Nm,
    pub rail_w: Nm,
    pub pin_w: Nm,
    /// y of the NWell / pSD lower edge, cell coordinates.
    pub nwell_y: Nm,
    pub psd_y: Nm,
    pub nwell_overhang: Nm,
    pub tap_cell: String,
    pub max_tap_spacing: Nm,
}

fn on_grid(what: &str, um: f64, grid: Nm) -> Result<Nm> {
    let nm = to_nm(um);
    if (um * 1000.0 - nm as f64).abs() > 1e-6 || nm % grid != 0 {
        return Err(Error::msg(format!("template: {what} = {um} um is off the {grid} nm grid")));
    }
    Ok(nm)
}

impl Template {
    pub fn load(path: &Path, grid: Nm) -> Result<Template> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::msg(format!("template {} unreadable: {e}", path.display())))?;
        let raw: Raw = toml::from_str(&text).map_err(|e| {
            let m = e.message().replace('\n', " ");
            Error::msg(format!("template {}: {m}", path.display()))
        })?;
        Template::check(raw, grid)
    }

    fn check(raw: Raw, grid: Nm) -> Result<Template> {
        let track = on_grid("track_um", raw.row.track_um, grid)?;
        if track != TRACK_NM {
            return Err(Error::msg(format!(
                "template: track_um = {} but the kit's track pitch is {} um",
                raw.row.track_um,
                TRACK_NM as f64 / 1000.0
            )));
        }
        if raw.row.tracks.fract() != 0.0 {
            return Err(Error::msg(format!(
                "template: height of {} tracks is off the {} um track grid",
                raw.row.tracks, raw.row.track_um
            )));
        }
        let tracks = raw.row.tracks as i64;
        if tracks < MIN_TRACKS as i64 || tracks > MAX_TRACKS as i64 {
            return Err(Error::msg(format!(
                "template: height of {tracks} tracks is outside {MIN_TRACKS}..{MAX_TRACKS}"
            )));
        }
        let height = tracks * track;
        for (what, layer) in [("rails", &raw.rails.layer), ("pins", &raw.pins.layer)] {
            if layer != "Metal1" {
                return Err(Error::msg(format!("template: {what} layer {layer} unsupported (Metal1 only)")));
            }
        }
        let site_w = on_grid("site width_um", raw.site.width_um, grid)?;
        let nwell_from_top = on_grid("nwell_from_top_um", raw.wells.nwell_from_top_um, grid)?;
        let psd_from_top = on_grid("psd_from_top_um", raw.wells.psd_from_top_um, grid)?;
        if nwell_from_top <= 0 || nwell_from_top >= height || psd_from_top <= 0 || psd_from_top >= height {
            return Err(Error::msg("template: NWell/pSD edge lies outside the cell height"));
        }
        Ok(Template {
            tracks: tracks as u32,
            height,
            site_name: raw.site.name,
            site_w,
            rail_w: on_grid("rail width_um", raw.rails.width_um, grid)?,
            pin_w: on_grid("pin width_um", raw.pins.width_um, grid)?,
            nwell_y: height - nwell_from_top,
            psd_y: height - psd_from_top,
            nwell_overhang: on_grid("nwell_overhang_um", raw.wells.nwell_overhang_um, grid)?,
            tap_cell: raw.taps.tap_cell,
            max_tap_spacing: on_grid("max_tap_spacing_um", raw.taps.max_tap_spacing_um, grid)?,
        })
    }

    /// x of pin track k (centred in site k).
    pub fn pin_x(&self, k: i64) -> Nm {
        k * self.site_w + self.site_w / 2
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn with_tracks(t: &str) -> String {
        let base = std::fs::read_to_string("template/branchsense.toml").unwrap();
        base.lines()
            .map(|l| if l.starts_with("tracks =") { format!("tracks = {t}") } else { l.to_string() })
            .collect::<Vec<_>>()
            .join("\n")
    }

    fn load_str(s: &str) -> Result<Template> {
        let raw: Raw = toml::from_str(s).map_err(|e| Error::msg(e.to_string()))?;
        Template::check(raw, 5)
    }

    #[test]
    fn accepts_11_to_15_tracks() {
        for n in 11..=15 {
            let t = load_str(&with_tracks(&n.to_string())).unwrap();
            assert_eq!(t.height, n as i64 * TRACK_NM);
        }
    }

    #[test]
    fn refuses_heights_off_range_or_grid() {
        for bad in ["10", "16", "12.5", "0"] {
            let e = load_str(&with_tracks(bad)).unwrap_err();
            assert!(!e.0.contains('\n'), "one-line error: {}", e.0);
        }
    }
}
