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

fn layer(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.into(),
        geometries: rects.iter().map(rect).collect(),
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
    for p in &c.pins {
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
            ports: vec![LefPort { class: None, layers: vec![layer("Metal1", &p.rects)] }],
            ..Default::default()
        });
    }
    // Metal1 that is not a pin shape is an obstruction for the router.
    let pin_rects: Vec<&Rect> = c.pins.iter().flat_map(|p| p.rects.iter()).collect();
    let obs: Vec<Rect> = c
        .shapes
        .iter()
        .filter(|(l, r)| *l == Layer::Metal1 && !pin_rects.contains(&r))
        .map(|(_, r)| *r)
        .collect();
    if !obs.is_empty() {
        m.obs.push(layer("Metal1", &obs));
    }
    m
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
        } else if t.starts_with("CLASS ") && t.ends_with(";") && !t.ends_with(" ;") {
            format!("{indent}{} ;", t.trim_end_matches(';').trim())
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
