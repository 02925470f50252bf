//! LEF through lef21: one library LEF holding our SITE and every macro.
//! lef21 writes a few non-standard lines (`SITE x ;`, `MACRO x ;`, `END x ;`
//! inside site definitions, `CLASS CORE;`); `fix_lef21` repairs them so
//! OpenROAD reads the file.

use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, Pin, PinDir, PinUse, Rect};
use crate::template::Template;
use lef21::*;

fn d(v: i64) -> LefDecimal {
    LefDecimal::new(v, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(d(r.x0), d(r.y0)), LefPoint::new(d(r.x1), d(r.y1))))
}

/// Rectangles on one layer, leaving out any lying inside another (the
/// drawn straps overlap; the router needs each area once).
fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    let inside = |a: &Rect, b: &Rect| b.x0 <= a.x0 && b.y0 <= a.y0 && a.x1 <= b.x1 && a.y1 <= b.y1;
    let kept: Vec<&Rect> = rects
        .iter()
        .enumerate()
        .filter(|(i, a)| !rects.iter().enumerate().any(|(j, b)| j != *i && inside(a, b) && (a != &b || j < *i)))
        .map(|(_, r)| r)
        .collect();
    LefLayerGeometries {
        layer_name: name.into(),
        geometries: kept.into_iter().map(rect).collect(),
        ..Default::default()
    }
}

fn lef_macro(c: &Cell, t: &Template) -> LefMacro {
    let mut m = LefMacro::new(&c.name);
    m.class = Some(LefMacroClass::Core {
        tp: match c.class {
            CellClass::Core => None,
            CellClass::TieHigh => Some(LefCoreClassType::TieHigh),
            CellClass::TieLow => Some(LefCoreClassType::TieLow),
            CellClass::Spacer => Some(LefCoreClassType::Spacer),
            CellClass::WellTap => Some(LefCoreClassType::WellTap),
        },
    });
    m.foreign = Some(LefForeign { cell_name: c.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: None });
    m.origin = Some(LefPoint::new(0, 0));
    m.size = Some((d(c.width), d(c.height)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    m.site = Some(t.site_name.clone());
    // Metal1 joined (touching or overlapping, transitively) to a pin shape
    // is that pin's port; only unconnected Metal1 is an obstruction.
    let m1: Vec<Rect> = c.shapes.iter().filter(|(l, _)| *l == Layer::Metal1).map(|(_, r)| *r).collect();
    let owner = pin_owners(c, &m1);
    let ant = antenna(c);
    for (pi, p) in c.pins.iter().enumerate() {
        let mut rects = p.rects.clone();
        for (k, r) in m1.iter().enumerate() {
            if owner[k] == Some(pi) && !rects.contains(r) {
                rects.push(*r);
            }
        }
        m.pins.push(LefPin {
            name: p.name.clone(),
            direction: Some(match p.dir {
                PinDir::Input => LefPinDirection::Input,
                PinDir::Output => LefPinDirection::Output { tristate: false },
                PinDir::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match p.use_ {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
                PinUse::Clock => LefPinUse::Clock,
            }),
            shape: matches!(p.use_, PinUse::Power | PinUse::Ground).then_some(LefPinShape::Abutment),
            antenna_model: (signal(p) && ant[pi].gate > 0).then_some(LefAntennaModel::Oxide1),
            antenna_attrs: if signal(p) { antenna_attrs(&ant[pi]) } else { Vec::new() },
            ports: vec![LefPort { class: None, layers: vec![layer("Metal1", &rects)] }],
            ..Default::default()
        });
    }
    let obs: Vec<Rect> = m1.iter().zip(&owner).filter(|(_, o)| o.is_none()).map(|(r, _)| *r).collect();
    if !obs.is_empty() {
        m.obs.push(layer("Metal1", &obs));
    }
    // Metal2 inside a cell (TADL cross-connections) is all obstruction.
    let m2: Vec<Rect> = c.shapes.iter().filter(|(l, _)| *l == Layer::Metal2).map(|(_, r)| *r).collect();
    if !m2.is_empty() {
        m.obs.push(layer("Metal2", &m2));
    }
    m
}

fn signal(p: &Pin) -> bool {
    matches!(p.use_, PinUse::Signal | PinUse::Clock)
}

/// Areas in nm^2 to um^2, exactly (1 nm^2 = 1e-6 um^2).
fn area(v: i64) -> LefDecimal {
    LefDecimal::new(v, 6).normalize()
}

/// The kit's form (sg13g2_stdcell.lef): ANTENNADIFFAREA x LAYER Metal1, and
/// after ANTENNAMODEL OXIDE1, ANTENNAGATEAREA x LAYER Metal1. A pin carries
/// each area its net reaches (an output that also drives gates inside the
/// cell, as a latch output or a TADL output on its sense amplifier, carries
/// both).
fn antenna_attrs(a: &PinAntenna) -> Vec<LefPinAntennaAttr> {
    let mut v = Vec::new();
    if a.diff > 0 {
        v.push(LefPinAntennaAttr { key: "ANTENNADIFFAREA".into(), val: area(a.diff), layer: Some("Metal1".into()) });
    }
    if a.gate > 0 {
        v.push(LefPinAntennaAttr { key: "ANTENNAGATEAREA".into(), val: area(a.gate), layer: Some("Metal1".into()) });
    }
    v
}

/// Antenna data of one pin, nm^2: the gate area (GatPoly AND Activ) and the
/// source/drain area (Activ NOT GatPoly) its net reaches inside the cell.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct PinAntenna {
    pub gate: i64,
    pub diff: i64,
}

/// Per pin (in `c.pins` order), the gate and diffusion area connected to it
/// through the cell's own geometry: GatPoly, source/drain Activ (cut by the
/// gates), Cont, Metal1, Via1 and Metal2, shapes joining where they overlap
/// (across layers) or touch (within a layer). Computed on the grid of every
/// shape edge, so it follows whatever geometry the cell has.
pub fn antenna(c: &Cell) -> Vec<PinAntenna> {
    // Conductors, one bit each; ACTIV and GATPOLY give DIFF = Activ NOT GatPoly.
    const POLY: u8 = 1;
    const DIFF: u8 = 2;
    const CONT: u8 = 4;
    const M1: u8 = 8;
    const V1: u8 = 16;
    const M2: u8 = 32;
    const ACTIV: u8 = 64;
    let bit = |l: Layer| match l {
        Layer::Activ => ACTIV,
        Layer::GatPoly => POLY,
        Layer::Cont => CONT,
        Layer::Metal1 => M1,
        Layer::Via1 => V1,
        Layer::Metal2 => M2,
        _ => 0,
    };
    let mut rects: Vec<(u8, Rect)> =
        c.shapes.iter().map(|(l, r)| (bit(*l), *r)).filter(|(b, r)| *b != 0 && r.w() > 0 && r.h() > 0).collect();
    for p in &c.pins {
        rects.extend(p.rects.iter().map(|r| (M1, *r)));
    }
    let mut xs: Vec<i64> = rects.iter().flat_map(|(_, r)| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|(_, r)| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    if xs.len() < 2 || ys.len() < 2 {
        return vec![PinAntenna::default(); c.pins.len()];
    }
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let ix = |v: i64| xs.binary_search(&v).unwrap();
    let iy = |v: i64| ys.binary_search(&v).unwrap();
    let mut g = vec![0u8; nx * ny];
    for (b, r) in &rects {
        let (i0, i1, j0, j1) = (ix(r.x0), ix(r.x1), iy(r.y0), iy(r.y1));
        for j in j0..j1 {
            for v in &mut g[j * nx + i0..j * nx + i1] {
                *v |= b;
            }
        }
    }
    for v in g.iter_mut() {
        if *v & ACTIV != 0 && *v & POLY == 0 {
            *v |= DIFF;
        }
    }
    // Union-find over (conductor, grid cell); node = k * n + cell.
    const LAYERS: [u8; 6] = [POLY, DIFF, CONT, M1, V1, M2];
    let n = nx * ny;
    let mut parent: Vec<u32> = (0..(LAYERS.len() * n) as u32).collect();
    fn find(p: &mut [u32], mut i: u32) -> u32 {
        while p[i as usize] != i {
            let gp = p[p[i as usize] as usize];
            p[i as usize] = gp;
            i = gp;
        }
        i
    }
    fn join(p: &mut [u32], a: u32, b: u32) {
        let (ra, rb) = (find(p, a), find(p, b));
        if ra != rb {
            p[ra.max(rb) as usize] = ra.min(rb);
        }
    }
    let node = |k: usize, cell: usize| (k * n + cell) as u32;
    let kof = |b: u8| LAYERS.iter().position(|x| *x == b).unwrap();
    for j in 0..ny {
        for i in 0..nx {
            let cell = j * nx + i;
            let v = g[cell];
            if v == 0 {
                continue;
            }
            for (k, b) in LAYERS.iter().enumerate() {
                if v & b == 0 {
                    continue;
                }
                if i + 1 < nx && g[cell + 1] & b != 0 {
                    join(&mut parent, node(k, cell), node(k, cell + 1));
                }
                if j + 1 < ny && g[cell + nx] & b != 0 {
                    join(&mut parent, node(k, cell), node(k, cell + nx));
                }
            }
            // Cont joins GatPoly or diffusion to Metal1; Via1 joins Metal1 to Metal2.
            for (lo, via, hi) in [(POLY, CONT, M1), (DIFF, CONT, M1), (M1, V1, M2)] {
                if v & via != 0 {
                    for other in [lo, hi] {
                        if v & other != 0 {
                            join(&mut parent, node(kof(via), cell), node(kof(other), cell));
                        }
                    }
                }
            }
        }
    }
    // Sum gate and diffusion area per net root.
    let mut gate: std::collections::HashMap<u32, i64> = std::collections::HashMap::new();
    let mut diff: std::collections::HashMap<u32, i64> = std::collections::HashMap::new();
    for j in 0..ny {
        for i in 0..nx {
            let cell = j * nx + i;
            let v = g[cell];
            let a = (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
            if v & ACTIV != 0 && v & POLY != 0 {
                *gate.entry(find(&mut parent, node(kof(POLY), cell))).or_default() += a;
            }
            if v & DIFF != 0 {
                *diff.entry(find(&mut parent, node(kof(DIFF), cell))).or_default() += a;
            }
        }
    }
    c.pins
        .iter()
        .map(|p| {
            let r = p.rects[0];
            let root = find(&mut parent, node(kof(M1), iy(r.y0) * nx + ix(r.x0)));
            PinAntenna { gate: gate.get(&root).copied().unwrap_or(0), diff: diff.get(&root).copied().unwrap_or(0) }
        })
        .collect()
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// For each Metal1 rectangle, the pin (index) its connected group reaches.
fn pin_owners(c: &Cell, m1: &[Rect]) -> Vec<Option<usize>> {
    let n = m1.len();
    let mut parent: Vec<usize> = (0..n).collect();
    fn find(p: &mut Vec<usize>, i: usize) -> usize {
        let mut i = i;
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for i in 0..n {
        for j in i + 1..n {
            if touch(&m1[i], &m1[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    let mut group_pin: std::collections::HashMap<usize, usize> = std::collections::HashMap::new();
    for (pi, p) in c.pins.iter().enumerate() {
        for (k, r) in m1.iter().enumerate() {
            if p.rects.contains(r) {
                let g = find(&mut parent, k);
                group_pin.insert(g, pi);
            }
        }
    }
    (0..n).map(|k| group_pin.get(&find(&mut parent, k)).copied()).collect()
}

pub fn library(cells: &[&Cell], t: &Template) -> Result<String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.sites.push(LefSite {
        name: t.site_name.clone(),
        class: LefSiteClass::Core,
        size: (d(t.site_w), d(t.height)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: None,
    });
    lib.macros = cells.iter().map(|c| lef_macro(c, t)).collect();
    let text = lib.to_string().map_err(|e| Error::msg(format!("lef21: {e:?}")))?;
    Ok(fix_lef21(&text))
}

/// Repair lef21's non-standard output (see module doc).
pub fn fix_lef21(text: &str) -> String {
    let mut out = String::new();
    let mut in_site = false;
    for line in text.lines() {
        let t = line.trim();
        let indent = &line[..line.len() - line.trim_start().len()];
        let fixed = if t.starts_with("SITE ") && !in_site && indent.is_empty() {
            in_site = true;
            format!("SITE {}", t.trim_start_matches("SITE ").trim_end_matches(';').trim())
        } else if t.starts_with("MACRO ") {
            format!("MACRO {}", t.trim_start_matches("MACRO ").trim_end_matches(';').trim())
        } else if t.starts_with("END ") && t.ends_with(';') && !t.starts_with("END LIBRARY") {
            if in_site && indent.is_empty() {
                in_site = false;
            }
            format!("{indent}{}", t.trim_end_matches(';').trim())
        } else if t.starts_with("CLASS ") && t.ends_with(';') {
            let words: Vec<&str> = t.trim_end_matches(';').split_whitespace().collect();
            format!("{indent}{} ;", words.join(" "))
        } else {
            line.to_string()
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    // A statement-level "END x" never carries ';' in LEF; keep "END LIBRARY".
    out.replace("\n\n\n", "\n\n")
}


#[cfg(test)]
mod tests {
    use super::{antenna, fix_lef21, PinAntenna};
    use crate::geom::{Cell, CellClass, Layer, Pin, PinDir, PinUse, Rect};

    /// A gate on pin A's poly, a second gate reached only through Via1 and
    /// Metal2, the drain side of the first device on pin Y, the source side
    /// on a net of its own.
    #[test]
    fn antenna_areas_follow_the_nets() {
        let mut c = Cell::new("T", CellClass::Core, 3000, 2000);
        let shapes = [
            (Layer::Activ, Rect::new(0, 0, 1000, 500)),
            (Layer::GatPoly, Rect::new(400, -200, 530, 700)),
            (Layer::GatPoly, Rect::new(350, 700, 580, 1000)),
            (Layer::Cont, Rect::new(385, 780, 545, 940)),
            (Layer::Metal1, Rect::new(300, 750, 700, 1050)),
            (Layer::Cont, Rect::new(700, 170, 860, 330)),
            (Layer::Metal1, Rect::new(650, 100, 900, 400)),
            (Layer::Cont, Rect::new(100, 170, 260, 330)),
            (Layer::Metal1, Rect::new(50, 100, 300, 400)),
            (Layer::Activ, Rect::new(2000, 0, 2500, 500)),
            (Layer::GatPoly, Rect::new(2200, -200, 2330, 900)),
            (Layer::GatPoly, Rect::new(2150, 700, 2380, 1000)),
            (Layer::Cont, Rect::new(2185, 780, 2345, 940)),
            (Layer::Metal1, Rect::new(2100, 700, 2450, 1100)),
            (Layer::Via1, Rect::new(2200, 900, 2390, 1090)),
            (Layer::Via1, Rect::new(400, 860, 590, 1040)),
            (Layer::Metal2, Rect::new(350, 850, 2450, 1100)),
        ];
        for (l, r) in shapes {
            c.add(l, r);
        }
        let pin = |name: &str, r: Rect| Pin { name: name.into(), dir: PinDir::Input, use_: PinUse::Signal, rects: vec![r] };
        c.pins.push(pin("A", Rect::new(300, 750, 700, 1050)));
        c.pins.push(pin("Y", Rect::new(650, 100, 900, 400)));
        c.pins.push(pin("S", Rect::new(50, 100, 300, 400)));
        let a = antenna(&c);
        assert_eq!(a[0], PinAntenna { gate: 2 * 130 * 500, diff: 0 });
        assert_eq!(a[1], PinAntenna { gate: 0, diff: 470 * 500 });
        assert_eq!(a[2], PinAntenna { gate: 0, diff: 400 * 500 });
    }

    #[test]
    fn repairs_lef21_site_and_macro_lines() {
        let raw = "VERSION 5.8 ; \nSITE s ;\n    CLASS CORE;\n    SIZE 0.48 BY 5.46 ;\nEND s ;\nMACRO INV ;\n    SITE s ;\nEND INV ;\nEND LIBRARY\n";
        let fixed = fix_lef21(raw);
        assert!(fixed.contains("\nSITE s\n"), "{fixed}");
        assert!(fixed.contains("\nEND s\n"), "{fixed}");
        assert!(fixed.contains("\nMACRO INV\n"), "{fixed}");
        assert!(fixed.contains("    SITE s ;\n"), "macro SITE keeps its ';': {fixed}");
        assert!(fixed.contains("CLASS CORE ;"), "{fixed}");
        assert!(fixed.contains("\nEND INV\n"), "{fixed}");
        assert!(fixed.ends_with("END LIBRARY\n"));
    }
}
