//! Corners and table indexes: the corners characterized and the table
//! indexes from tests/cases/char.toml, each corner's models, VDD and
//! temperature and the Liberty limits from tests/cases/spec.toml beside it.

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

/// Clocked cells (TADL gates, SDL latches): the characterization clock,
/// the CLK->output table axes, the point the scalar values are taken at and
/// the set-up/hold search.
#[derive(Debug, Clone, Deserialize)]
pub struct Clocked {
    pub period_ns: f64,
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub nominal_slew_ns: f64,
    pub nominal_load_pf: f64,
    pub setup_range_ns: [f64; 2],
    pub hold_range_ns: [f64; 2],
    pub resolution_ns: f64,
    /// Falling-edge hold search: the data edge's 50 % point this far after
    /// the CLK fall's 50 % point (negative: before it, in the high phase).
    pub hold_falling_range_ns: [f64; 2],
    /// The falling-edge hold tables' indexes: CLK transition (index_1) and
    /// data transition (index_2), 20-80 %, ns.
    pub hold_falling_clk_slews_ns: Vec<f64>,
    pub hold_falling_data_slews_ns: Vec<f64>,
    /// The latest input arrival characterized: the data edge has ended
    /// this long before the CLK rise begins (ns). The evaluation histories
    /// are screened with it, and every set-up is at least it.
    pub late_arrival_ns: f64,
}

impl Clocked {
    /// CLK high (evaluation) and low (precharge) phase, 50 % duty.
    pub fn high(&self) -> f64 {
        self.period_ns / 2.0
    }
}

/// The specification's Liberty limits (spec.toml [liberty]).
#[derive(Debug, Clone, Deserialize)]
pub struct Limits {
    /// default_max_transition, and the transition every output's
    /// max_capacitance is found at (ns).
    pub max_transition_ns: f64,
    /// max_transition of every clock pin (ns).
    pub clock_max_transition_ns: f64,
    /// Cells whose outputs drive clock pins: their outputs' limits are
    /// found at the clock pins' max_transition.
    pub clock_drivers: Vec<String>,
    /// default_fanout_load: what one input pin counts toward max_fanout.
    pub fanout_load: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct Setup {
    /// The corners characterized (names of spec.toml corners with a Liberty file).
    liberty_corners: Vec<String>,
    #[serde(skip)]
    pub corners: Vec<Corner>,
    pub tables: Tables,
    pub clocked: Option<Clocked>,
    #[serde(skip)]
    pub limits: Option<Limits>,
    #[serde(skip)]
    pub digits: i32,
}

/// The part of spec.toml the characterizer reads.
#[derive(Deserialize)]
struct Spec {
    #[serde(rename = "corner")]
    corners: Vec<SpecCorner>,
    liberty: Limits,
}

#[derive(Deserialize)]
struct SpecCorner {
    #[serde(flatten)]
    corner: Corner,
    liberty: bool,
}

impl Setup {
    pub fn load(path: &Path) -> Result<Setup> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::msg(format!("characterization set-up {} unreadable: {e}", path.display())))?;
        let mut s: Setup = toml::from_str(&text)
            .map_err(|e| Error::msg(format!("{}: {}", path.display(), e.message().replace('\n', " "))))?;
        s.digits = s.tables.digits;
        let sp = path.with_file_name("spec.toml");
        let text = std::fs::read_to_string(&sp)
            .map_err(|e| Error::msg(format!("specification {} unreadable: {e}", sp.display())))?;
        let spec: Spec = toml::from_str(&text)
            .map_err(|e| Error::msg(format!("{}: {}", sp.display(), e.message().replace('\n', " "))))?;
        for n in &s.liberty_corners {
            let c = spec.corners.iter().find(|c| &c.corner.name == n).ok_or_else(|| {
                Error::msg(format!("{}: corner {n} is not a corner of {}", path.display(), sp.display()))
            })?;
            if !c.liberty {
                return Err(Error::msg(format!("{}: corner {n} has no Liberty file in {}", path.display(), sp.display())));
            }
            s.corners.push(c.corner.clone());
        }
        s.limits = Some(spec.liberty);
        if s.tables.slews_ns.len() < 2 || s.tables.loads_pf.len() < 2 {
            return Err(Error::msg(format!("{}: tables need at least two slews and two loads", path.display())));
        }
        if let Some(k) = &s.clocked {
            if k.slews_ns.len() < 2 || k.loads_pf.len() < 2 || k.resolution_ns <= 0.0 {
                return Err(Error::msg(format!("{}: [clocked] needs two slews, two loads, resolution > 0", path.display())));
            }
            if k.hold_range_ns[1] > k.high() || k.setup_range_ns[0] >= k.setup_range_ns[1] || k.hold_range_ns[0] >= k.hold_range_ns[1] {
                return Err(Error::msg(format!("{}: [clocked] search ranges must be increasing and end within the high phase", path.display())));
            }
            if !(k.late_arrival_ns > 0.0 && k.late_arrival_ns < k.high()) {
                return Err(Error::msg(format!("{}: [clocked] late_arrival_ns must lie within the low phase (0 .. {} ns)", path.display(), k.high())));
            }
            let hf = k.hold_falling_range_ns;
            if hf[0] >= hf[1] || hf[0] <= -k.high() || hf[1] >= k.high() {
                return Err(Error::msg(format!("{}: [clocked] hold_falling_range_ns must be increasing and lie within the high phase before and the low phase after the CLK fall", path.display())));
            }
            for ax in [&k.hold_falling_clk_slews_ns, &k.hold_falling_data_slews_ns] {
                if ax.is_empty() || ax.windows(2).any(|w| w[0] >= w[1]) {
                    return Err(Error::msg(format!("{}: [clocked] hold_falling_*_slews_ns must be increasing", path.display())));
                }
            }
        }
        Ok(s)
    }

    /// The clocked set-up, required once a clocked cell is characterized.
    pub fn clocked(&self) -> Result<&Clocked> {
        self.clocked.as_ref().ok_or_else(|| Error::msg("characterization set-up has no [clocked] section (needed by the TADL cells and latches)"))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| Error::msg(format!("no corner named {name} in the characterization set-up")))
    }
}
