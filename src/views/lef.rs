//! LEF through lef21: one library LEF holding our SITE and every macro.
//! lef21 writes a few non-standard lines (`SITE x ;`, `MACRO x ;`, `END x ;`
//! inside site definitions, `CLASS CORE;`); `fix_lef21` repairs them so
//! OpenROAD reads the file.

use crate::error::{Error, Result};
use crate::geom::{Cell, CellClass, Layer, PinDir, PinUse, Rect};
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
    use super::fix_lef21;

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
