//! Geometry core: integer-nm rectangles on the kit's layers, and the cell
//! record every generator fills and every view writer reads.

pub type Nm = i64;

/// Micrometres to integer nanometres (exact for values on the 5 nm grid).
pub fn to_nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

/// Nanometres to a micrometre string without float noise ("0.48", "-0.22").
pub fn um(v: Nm) -> String {
    let sign = if v < 0 { "-" } else { "" };
    let a = v.abs();
    let (i, f) = (a / 1000, a % 1000);
    if f == 0 {
        format!("{sign}{i}")
    } else {
        let s = format!("{f:03}");
        format!("{sign}{i}.{}", s.trim_end_matches('0'))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Default, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A w x h rectangle centred on (cx, cy).
    pub fn centred(cx: Nm, cy: Nm, w: Nm, h: Nm) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn w(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn h(&self) -> Nm {
        self.y1 - self.y0
    }
    pub fn cx(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }
    /// Grown by d on every side.
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    /// Smallest rectangle holding both.
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn on_grid(&self, g: Nm) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(g) == 0)
    }
}

/// Drawing layers, by the kit's names. GDS numbers come from the kit's
/// layer properties file at run time (see `tech::LayerMap`).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    Metal1Text,
    NWell,
    PSD,
    PrBoundary,
    Via1,
    Metal2,
}

impl Layer {
    pub const ALL: [Layer; 11] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::Metal1,
        Layer::Metal1Pin,
        Layer::Metal1Text,
        Layer::NWell,
        Layer::PSD,
        Layer::PrBoundary,
        Layer::Via1,
        Layer::Metal2,
    ];
    /// The kit's "name.purpose" in sg13g2.lyp.
    pub fn kit_name(&self) -> &'static str {
        match self {
            Layer::Activ => "Activ.drawing",
            Layer::GatPoly => "GatPoly.drawing",
            Layer::Cont => "Cont.drawing",
            Layer::Metal1 => "Metal1.drawing",
            Layer::Metal1Pin => "Metal1.pin",
            Layer::Metal1Text => "Metal1.text",
            Layer::NWell => "NWell.drawing",
            Layer::PSD => "pSD.drawing",
            Layer::PrBoundary => "prBoundary.drawing",
            Layer::Via1 => "Via1.drawing",
            Layer::Metal2 => "Metal2.drawing",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinDir {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
    Clock,
}

/// A pin: its Metal1 shapes (drawn also as Metal1.pin) and a text label.
#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub dir: PinDir,
    pub use_: PinUse,
    pub rects: Vec<Rect>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MosKind {
    N,
    P,
}

impl MosKind {
    pub fn model(&self) -> &'static str {
        match self {
            MosKind::N => "sg13_lv_nmos",
            MosKind::P => "sg13_lv_pmos",
        }
    }
}

/// One transistor of the cell's intent netlist.
#[derive(Debug, Clone)]
pub struct Mos {
    pub kind: MosKind,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w: Nm,
    pub l: Nm,
    /// The part of the circuit the device belongs to (a floorplan places
    /// parts; the CDL does not carry it).
    pub group: String,
}

/// What the LEF says the cell is.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CellClass {
    Core,
    TieHigh,
    TieLow,
    Spacer,
    WellTap,
}

/// How a clocked or state-holding cell behaves (static cells: none).
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Seq {
    /// N-section TADL: outputs precharged high while `clock` is low; on the
    /// rising edge they take `logic` (sampled inputs) until the next low.
    PrechargeHigh { clock: String },
    /// Domino gate: outputs low while `clock` is low (precharge); while it
    /// is high an output rises once its `logic` is true and stays high
    /// until the next precharge (monotonic).
    Domino { clock: String },
    /// Self-timed latch on precharged-high inputs: `set_n` low sets Q,
    /// `reset_n` low resets it; both high holds.
    SrLatch { set_n: String, reset_n: String, q: String, qn: String },
    /// Self-timed latch on precharged-low inputs (the NOR pair): `set` high
    /// sets Q, `reset` high resets it; both low holds.
    SrLatchHigh { set: String, reset: String, q: String, qn: String },
}

/// A generated cell: geometry plus the netlist it was meant to be.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub class: CellClass,
    pub width: Nm,
    pub height: Nm,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    /// Port order of the intent netlist (signal pins, then VDD VSS).
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
    /// Logic of each output, Liberty syntax ("!A", "A", "1", "0").
    pub logic: Vec<(String, String)>,
    /// Clocked or state-holding behaviour; None for static logic.
    pub seq: Option<Seq>,
}

impl Cell {
    pub fn new(name: &str, class: CellClass, width: Nm, height: Nm) -> Cell {
        Cell {
            name: name.to_string(),
            class,
            width,
            height,
            shapes: Vec::new(),
            pins: Vec::new(),
            ports: Vec::new(),
            devices: Vec::new(),
            logic: Vec::new(),
            seq: None,
        }
    }
    pub fn add(&mut self, layer: Layer, r: Rect) {
        self.shapes.push((layer, r));
    }
    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }
}
