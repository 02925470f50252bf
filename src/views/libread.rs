//! A Liberty file read back from its text (verify-arc, the Verilog models'
//! timing, the datasheets), so a damaged file is judged, not the
//! characterizer's memory. Every number read must be a finite number: a
//! table value or numeric attribute that is `nan`, `inf` or a garbled token
//! is an error, never skipped or read as a number.

use std::collections::HashMap;

pub fn after<'a>(text: &'a str, pat: &str) -> Option<&'a str> {
    text.find(pat).map(|i| &text[i + pat.len()..])
}

/// One number of a Liberty list or attribute: finite, or an error that
/// quotes the token.
pub fn number(x: &str) -> Result<f64, String> {
    match x.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v),
        Ok(_) => Err(format!("\"{x}\" is not a finite number")),
        Err(_) => Err(format!("\"{x}\" is not a number")),
    }
}

/// The numbers of a quoted list: "0.01, 0.03, ..." (every token a finite
/// number).
pub fn numbers(s: &str) -> Result<Vec<f64>, String> {
    s.split(|c: char| c == ',' || c == '"' || c.is_whitespace() || c == '\\').filter(|x| !x.is_empty()).map(number).collect()
}

/// The numbers of a list in a file `check` has passed (the Verilog
/// writer's and the datasheets' reading); a list it would refuse reads as
/// none.
pub fn checked_numbers(s: &str) -> Vec<f64> {
    numbers(s).unwrap_or_default()
}

/// The rows of a `values (...)` list, given the text from just after
/// `values (`: each quoted string one row, every row as long as the first.
pub fn values(t: &str) -> Result<Vec<Vec<f64>>, String> {
    let v = &t[..t.find(");").ok_or("values ( without its closing );")?];
    let rows: Vec<Vec<f64>> = v.split("\",").map(numbers).collect::<Result<_, _>>()?;
    if rows.is_empty() || rows[0].is_empty() {
        return Err("an empty values list".into());
    }
    if let Some(r) = rows.iter().find(|r| r.len() != rows[0].len()) {
        return Err(format!("rows of {} and {} values in one table", rows[0].len(), r.len()));
    }
    Ok(rows)
}

/// index_1 and index_2 of a table template (delay_template,
/// clocked_template...); None if the template or an index is missing or not
/// all finite numbers (`check` names which).
pub fn indexes_of(lib: &str, template: &str) -> Option<(Vec<f64>, Vec<f64>)> {
    let t = after(lib, &format!("lu_table_template ({template})"))?;
    let i1 = after(t, "index_1 (")?;
    let i2 = after(t, "index_2 (")?;
    Some((numbers(&i1[..i1.find(')')?]).ok()?, numbers(&i2[..i2.find(')')?]).ok()?))
}

/// The text of a cell's group.
pub fn cell_body<'a>(lib: &'a str, cell: &str) -> Option<&'a str> {
    let body = after(lib, &format!("  cell ({cell}) {{"))?;
    Some(&body[..body.find("\n  cell (").unwrap_or(body.len())])
}

/// Simple attributes whose value must be a number.
const NUMERIC: &[&str] = &[
    "area",
    "cell_leakage_power",
    "value",
    "capacitance",
    "rise_capacitance",
    "fall_capacitance",
    "max_capacitance",
    "min_capacitance",
    "max_transition",
    "min_transition",
    "max_fanout",
    "fanout_load",
    "min_pulse_width_low",
    "min_pulse_width_high",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "process",
    "temperature",
    "voltage",
    "slew_derate_from_library",
    "default_max_transition",
    "default_fanout_load",
];

fn numeric(name: &str) -> bool {
    NUMERIC.contains(&name) || name.ends_with("_pct_rise") || name.ends_with("_pct_fall")
}

/// The text with its /* comments */ blanked (line breaks kept, so line
/// numbers hold).
fn uncommented(lib: &str) -> Result<String, String> {
    let mut out = String::with_capacity(lib.len());
    let mut rest = lib;
    while let Some(i) = rest.find("/*") {
        out.push_str(&rest[..i]);
        let j = rest[i..].find("*/").ok_or("a comment that is never closed")? + i + 2;
        out.extend(rest[i..j].chars().map(|c| if c == '\n' { '\n' } else { ' ' }));
        rest = &rest[j..];
    }
    out.push_str(rest);
    Ok(out)
}

/// Where a statement sits: cell, pin, related pin and group, for messages.
#[derive(Default, Clone)]
struct Place {
    cell: String,
    pin: String,
    related: String,
}

/// Reads the whole file: every group closed, every statement one of
/// `name (args) {`, `}`, `name : value;` or `name (args);`, every
/// index_1/index_2/values list all finite numbers, every table as many rows
/// and columns as its template's (or its own) indexes, every numeric
/// attribute a finite number. Ok: the number of tables read; Err: how
/// many problems, and the first few with their line, cell, pin and table.
pub fn check(lib: &str) -> Result<usize, String> {
    let text = uncommented(lib)?;
    let mut problems: Vec<String> = Vec::new();
    // (group name, args, place when opened)
    let mut stack: Vec<(String, String, Place)> = Vec::new();
    let mut place = Place::default();
    let mut templates: HashMap<String, (Option<usize>, Option<usize>)> = HashMap::new();
    // The indexes seen so far in the innermost group (a template's or a table's own).
    let mut idx: (Option<usize>, Option<usize>) = (None, None);
    let mut tables = 0;
    let mut stmt = String::new();
    let mut start = 0;
    for (n, line) in text.lines().enumerate() {
        let l = line.trim();
        if l.is_empty() {
            continue;
        }
        if stmt.is_empty() {
            start = n + 1;
        }
        stmt.push_str(l.trim_end_matches('\\'));
        stmt.push(' ');
        let in_quote = stmt.matches('"').count() % 2 == 1;
        if in_quote || !(l.ends_with(';') || l.ends_with('{') || l.ends_with('}')) {
            continue;
        }
        let s = std::mem::take(&mut stmt);
        let s = s.trim();
        let at = |p: &Place, what: &str| -> String {
            let mut w = format!("line {start}");
            for (k, v) in [("cell", &p.cell), ("pin", &p.pin), ("related", &p.related)] {
                if !v.is_empty() {
                    w.push_str(&format!(", {k} {v}"));
                }
            }
            if !what.is_empty() {
                w.push_str(&format!(", {what}"));
            }
            w
        };
        let group = stack.last().map(|g| g.0.clone()).unwrap_or_default();
        if s == "}" {
            match stack.pop() {
                Some((name, args, p)) => {
                    if name.ends_with("_template") {
                        templates.insert(args, idx);
                    }
                    place = p;
                    idx = (None, None);
                }
                None => problems.push(format!("line {start}: a }} that closes no group")),
            }
            continue;
        }
        if let Some(head) = s.strip_suffix('{') {
            let head = head.trim();
            let (Some(o), Some(c)) = (head.find('('), head.rfind(')')) else {
                problems.push(format!("{}: unparsed group head \"{head}\"", at(&place, "")));
                stack.push((head.to_string(), String::new(), place.clone()));
                continue;
            };
            let (name, args) = (head[..o].trim().to_string(), head[o + 1..c].trim().to_string());
            stack.push((name.clone(), args.clone(), place.clone()));
            match name.as_str() {
                "cell" => place = Place { cell: args, ..Place::default() },
                "pin" => {
                    place.pin = args;
                    place.related.clear();
                }
                "timing" | "internal_power" => place.related.clear(),
                _ => {}
            }
            idx = (None, None);
            continue;
        }
        let Some(body) = s.strip_suffix(';') else {
            problems.push(format!("{}: unparsed statement \"{s}\"", at(&place, &group)));
            continue;
        };
        let body = body.trim();
        let colon = body.find(" : ");
        let paren = body.find('(');
        if let Some(k) = colon.filter(|&k| paren.is_none_or(|p| k < p)) {
            let (name, value) = (body[..k].trim(), body[k + 3..].trim());
            let bare = value.trim_matches('"');
            if name == "related_pin" {
                place.related = bare.to_string();
            } else if numeric(name) || (!value.starts_with('"') && value.parse::<f64>().is_ok()) {
                if let Err(e) = number(value) {
                    problems.push(format!("{}: {e}", at(&place, name)));
                }
            }
            continue;
        }
        let (Some(o), true) = (paren, body.ends_with(')')) else {
            problems.push(format!("{}: unparsed statement \"{s}\"", at(&place, &group)));
            continue;
        };
        let (name, args) = (body[..o].trim(), &body[o + 1..body.len() - 1]);
        match name {
            "index_1" | "index_2" | "index_3" => match numbers(args) {
                Ok(v) if !v.is_empty() => match name {
                    "index_1" => idx.0 = Some(v.len()),
                    "index_2" => idx.1 = Some(v.len()),
                    _ => {}
                },
                Ok(_) => problems.push(format!("{}: an empty {name}", at(&place, &group))),
                Err(e) => problems.push(format!("{}: {name}: {e}", at(&place, &group))),
            },
            "values" => {
                tables += 1;
                let rows = match values(&format!("{args});")) {
                    Ok(r) => r,
                    Err(e) => {
                        problems.push(format!("{}: {e}", at(&place, &group)));
                        continue;
                    }
                };
                let template = stack.last().map(|g| g.1.clone()).unwrap_or_default();
                let want = if template == "scalar" {
                    (Some(1), None)
                } else {
                    match templates.get(&template) {
                        Some(t) => (idx.0.or(t.0), idx.1.or(t.1)),
                        None => {
                            problems.push(format!("{}: table template \"{template}\" is not defined before it", at(&place, &group)));
                            continue;
                        }
                    }
                };
                // A one-index table is one row; a two-index table rows x columns.
                let (r, c) = match want {
                    (Some(i1), Some(i2)) => (i1, i2),
                    (Some(i1), None) => (1, i1),
                    _ => {
                        problems.push(format!("{}: template \"{template}\" has no index_1", at(&place, &group)));
                        continue;
                    }
                };
                if template == "scalar" {
                    if rows.len() != 1 || rows[0].len() != 1 {
                        problems.push(format!("{}: a scalar table of {} values", at(&place, &group), rows.iter().map(Vec::len).sum::<usize>()));
                    }
                } else if rows.len() != r || rows[0].len() != c {
                    problems.push(format!("{}: {} x {} values, its indexes make {r} x {c}", at(&place, &group), rows.len(), rows[0].len()));
                }
            }
            _ => {}
        }
    }
    if !stmt.trim().is_empty() {
        problems.push(format!("line {start}: a statement that never ends (\"{}\")", stmt.trim().chars().take(40).collect::<String>()));
    }
    if let Some((name, args, _)) = stack.last() {
        problems.push(format!("the file ends inside {} group(s) (innermost {name} ({args}))", stack.len()));
    }
    if tables == 0 && problems.is_empty() {
        problems.push("no table".into());
    }
    if problems.is_empty() {
        return Ok(tables);
    }
    let n = problems.len();
    problems.truncate(5);
    Err(format!("{n} problem(s): {}{}", problems.join("; "), if n > 5 { "; ..." } else { "" }))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = "/* a test library */
library (t) {
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    index_1 (\"0.01, 0.1\");
    index_2 (\"0.001, 0.01, 0.1\");
  }
  cell (INV_1) {
    area : 7.8;
    pin (A) {
      direction : input;
      capacitance : 0.0044;
    }
    pin (Y) {
      function : \"!A\";
      timing () {
        related_pin : \"A\";
        cell_rise (delay_template) {
          values ( \\
            \"0.01, 0.02, 0.03\", \\
            \"0.04, 0.05, 0.06\" );
        }
        cell_fall (scalar) {
          values (\"0.02\");
        }
      }
    }
  }
}
";

    fn err(lib: &str) -> String {
        check(lib).expect_err("a damaged Liberty was read without a problem")
    }

    #[test]
    fn a_whole_library_reads() {
        assert_eq!(check(LIB), Ok(2));
    }

    #[test]
    fn a_value_that_is_not_a_finite_number_is_named() {
        for bad in ["nan", "NaN", "inf", "-inf", "0.0x5", "1e999"] {
            let e = err(&LIB.replace("0.05,", &format!("{bad},")));
            assert!(e.contains("cell INV_1") && e.contains("pin Y") && e.contains("related A") && e.contains("cell_rise"), "{e}");
            assert!(e.contains(&format!("\"{bad}\"")), "{e}");
        }
        let e = err(&LIB.replace("capacitance : 0.0044", "capacitance : nan"));
        assert!(e.contains("pin A") && e.contains("capacitance"), "{e}");
        let e = err(&LIB.replace("area : 7.8", "area : seven"));
        assert!(e.contains("area"), "{e}");
        assert!(err(&LIB.replace("\"0.001, 0.01, 0.1\"", "\"0.001, nan, 0.1\"")).contains("index_2"));
    }

    #[test]
    fn a_table_of_the_wrong_shape_is_named() {
        let e = err(&LIB.replace("\"0.04, 0.05, 0.06\"", "\"0.04, 0.05\""));
        assert!(e.contains("rows of 3 and 2"), "{e}");
        let e = err(&LIB.replace(", \\\n            \"0.04, 0.05, 0.06\"", ""));
        assert!(e.contains("1 x 3 values, its indexes make 2 x 3"), "{e}");
        assert!(err(&LIB.replace("values (\"0.02\")", "values (\"0.02, 0.03\")")).contains("scalar"));
        assert!(err(&LIB.replace("cell_fall (scalar)", "cell_fall (no_template)")).contains("not defined"));
    }

    #[test]
    fn a_cut_or_garbled_file_is_named() {
        let cut = &LIB[..LIB.find("cell_fall").unwrap()];
        assert!(err(cut).contains("ends inside"));
        let mid = &LIB[..LIB.find("0.05").unwrap()];
        assert!(err(mid).contains("never ends"));
        assert!(err(&LIB.replace("area : 7.8;", "area 7.8;")).contains("unparsed"));
        assert!(err(&LIB.replace("a test library */", "a test library")).contains("never closed"));
        assert!(err("").contains("no table"));
    }
}
