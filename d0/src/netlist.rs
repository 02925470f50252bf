//! The schematic: a cell's transistor netlist, written by its family from
//! the TADL paper's text (section 2) and the sizes in tests/cases, with no geometry. It is
//! the intent CDL, and the one input the layout engine realises; drawing
//! code never adds a device to it.

use crate::geom::{CellClass, Mos, MosKind, Nm, PinDir, PinUse, Seq};

/// A signal port (the rails VDD and VSS are implied).
#[derive(Debug, Clone)]
pub struct Port {
    pub name: String,
    pub dir: PinDir,
    pub use_: PinUse,
}

#[derive(Debug, Clone)]
pub struct Circuit {
    pub name: String,
    pub class: CellClass,
    /// Signal ports in CDL order; VDD and VSS follow.
    pub ports: Vec<Port>,
    /// One entry per finger: a device of n fingers is n parallel devices.
    pub devices: Vec<Mos>,
    pub logic: Vec<(String, String)>,
    pub seq: Option<Seq>,
    /// Group the next devices belong to (see `group`).
    part: String,
}

impl Circuit {
    pub fn new(name: &str, class: CellClass) -> Circuit {
        Circuit { name: name.into(), class, ports: Vec::new(), devices: Vec::new(), logic: Vec::new(), seq: None, part: String::new() }
    }

    fn port(&mut self, name: &str, dir: PinDir, use_: PinUse) {
        self.ports.push(Port { name: name.into(), dir, use_ });
    }
    pub fn input(&mut self, name: &str) {
        self.port(name, PinDir::Input, PinUse::Signal);
    }
    pub fn clock(&mut self, name: &str) {
        self.port(name, PinDir::Input, PinUse::Clock);
    }
    pub fn output(&mut self, name: &str) {
        self.port(name, PinDir::Output, PinUse::Signal);
    }

    /// The devices that follow belong to part `name` of the circuit (the
    /// precharge, the tree, the delay chain, ...): a floorplan in the case
    /// file places parts, the engine everything within them.
    pub fn group(&mut self, name: &str) {
        self.part = name.into();
    }

    /// One transistor: drain, gate, source, width, length; the bulk is the
    /// rail of its kind.
    pub fn mos(&mut self, kind: MosKind, d: &str, g: &str, s: &str, w: Nm, l: Nm) {
        let b = match kind {
            MosKind::N => "VSS",
            MosKind::P => "VDD",
        };
        self.devices.push(Mos { kind, d: d.into(), g: g.into(), s: s.into(), b: b.into(), w, l, group: self.part.clone() });
    }
    pub fn nmos(&mut self, d: &str, g: &str, s: &str, w: Nm, l: Nm) {
        self.mos(MosKind::N, d, g, s, w, l);
    }
    pub fn pmos(&mut self, d: &str, g: &str, s: &str, w: Nm, l: Nm) {
        self.mos(MosKind::P, d, g, s, w, l);
    }
    /// A device of `n` fingers of width `w` each (n parallel devices).
    pub fn fingers(&mut self, kind: MosKind, d: &str, g: &str, s: &str, w: Nm, l: Nm, n: i64) {
        for _ in 0..n {
            self.mos(kind, d, g, s, w, l);
        }
    }

    /// Port order of the CDL: signal ports, then VDD VSS.
    pub fn port_names(&self) -> Vec<String> {
        let mut v: Vec<String> = self.ports.iter().map(|p| p.name.clone()).collect();
        v.extend(["VDD".to_string(), "VSS".to_string()]);
        v
    }

    /// Every net a device or port touches, sorted.
    pub fn nets(&self) -> Vec<String> {
        let mut v: Vec<String> = self
            .devices
            .iter()
            .flat_map(|m| [m.d.clone(), m.g.clone(), m.s.clone(), m.b.clone()])
            .chain(self.port_names())
            .collect();
        v.sort();
        v.dedup();
        v
    }
}
