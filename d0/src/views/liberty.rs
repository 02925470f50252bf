//! Liberty (NLDM) from the characterizer's results, one file per corner.

use crate::charz::setup::{Corner, Setup};
use crate::charz::{CellData, Table, Timing};
use crate::geom::{Cell, PinDir, PinUse};
use std::fmt::Write;

/// A number at `digits` significant digits, without float noise.
pub fn num(v: f64, digits: i32) -> String {
    if v == 0.0 {
        return "0".into();
    }
    let e = v.abs().log10().floor() as i32;
    let prec = (digits - 1 - e).max(0) as usize;
    format!("{v:.prec$}")
}

fn list(v: &[f64], digits: i32) -> String {
    v.iter().map(|x| num(*x, digits)).collect::<Vec<_>>().join(", ")
}

fn table(s: &mut String, kind: &str, tmpl: &str, t: &Table, digits: i32) {
    writeln!(s, "        {kind} ({tmpl}) {{").unwrap();
    writeln!(s, "          values ( \\").unwrap();
    for (i, row) in t.iter().enumerate() {
        let end = if i + 1 == t.len() { " );" } else { ", \\" };
        writeln!(s, "            \"{}\"{end}", list(row, digits)).unwrap();
    }
    writeln!(s, "        }}").unwrap();
}

/// One internal_power group per related pin: rise_power and fall_power
/// from the arcs that have them.
fn internal_power(s: &mut String, arcs: &[&crate::charz::Arc], from: &str, d: i32) {
    let mine: Vec<_> = arcs.iter().filter(|a| a.from == from).collect();
    writeln!(s, "      internal_power () {{\n        related_pin : \"{from}\";").unwrap();
    for a in &mine {
        let tmpl = if a.clocked { "clocked_energy_template" } else { "energy_template" };
        if let Some(r) = &a.rise {
            table(s, "rise_power", tmpl, &r.energy, d);
        }
    }
    for a in &mine {
        let tmpl = if a.clocked { "clocked_energy_template" } else { "energy_template" };
        if let Some(f) = &a.fall {
            table(s, "fall_power", tmpl, &f.energy, d);
        }
    }
    writeln!(s, "      }}").unwrap();
}

pub fn lib_name(corner: &Corner) -> String {
    format!("branchsense_{}", corner.suffix)
}

/// How the domino gates are modelled (in the header only when the library
/// has one).
fn domino_header() -> String {
    format!(
        r#"  /* Domino gates (CLK, output Y): Y is low while CLK is low; while CLK
     is high Y rises once its function is true and stays high to the next
     precharge. rising_edge arc: cell_rise (the evaluation, with the
     slowest-rising of the screened vectors, named per cell); falling_edge
     arc: cell_fall (the precharge). Internal energy: supply energy over the
     evaluation less C*V^2 (rise_power) and over the precharge (fall_power).
     setup_rising / hold_rising as for the TADL gates, with the criterion
     mirrored: an expected high Y (new inputs for set-up, old for hold) must
     be above VDD/2 at the end of the high phase and already {po} x its
     settled CLK->Y delay after the CLK rise (an input rising during the
     evaluation still makes Y rise, only later, so the end of the phase
     alone would allow set-ups of almost a whole high phase while the
     rising_edge arc no longer holds); an expected low Y must stay below
     {gl} % VDD from the CLK rise to the end of the high phase (a glitch
     discharges the next stage's dynamic node). hold_falling as for the
     TADL gates with this criterion: an expected high Y above VDD/2 at the
     CLK fall, an expected low Y below {gl} % VDD from the CLK rise to the
     end of the low phase. An input falling after Y
     rose cannot bring it back: the hold of a falling input is the time the
     tree must conduct. A hold close to the high phase means no input may
     rise while CLK is high. min_pulse_width_high: CLK rise (50 %) to Y at
     90 % VDD; _low: CLK fall (50 %) to Y back at 10 % VDD (the keeper
     completes the dynamic node). Leakage of the evaluated states with Y
     held at its level (the keeper loop is bistable with the tree off). */
"#,
        po = crate::charz::domino::PUSH_OUT,
        gl = (crate::charz::domino::GLITCH * 100.0).round() as i64,
    )
}

/// The clocked cells' templates and how they are modelled, if the set-up
/// has a [clocked] section.
fn clocked_header(st: &Setup, corner: &Corner, domino: bool) -> String {
    let Some(k) = &st.clocked else { return String::new() };
    let d = st.digits;
    let dom = if domino { domino_header() } else { String::new() };
    let (i1, i2) = (list(&k.slews_ns, d), list(&k.loads_pf, d));
    let (i3, i4) = (list(&k.hold_falling_clk_slews_ns, d), list(&k.hold_falling_data_slews_ns, d));
    format!(
        r#"  /* Clocked cells. TADL gates (CLK H HB): both outputs are precharged
     high while CLK is low; on the CLK rising edge the output whose function
     is 0 for the inputs sampled then falls (rising_edge arcs: cell_fall, the
     evaluation); the CLK falling edge precharges it back (falling_edge
     arcs: cell_rise). Tables: CLK transition x load on both outputs, with
     the slowest-evaluating of the screened vectors (all zeros, all ones,
     each input alone high, each alone low; named per cell). Internal
     energy: supply energy over the evaluation (fall_power) and over the
     precharge less C*V^2 (rise_power). setup_rising / hold_rising: the data
     edge's 50 % point before / after the CLK rise's 50 % point (data and CLK
     slew {ns} ns, {nl} pF on each output, a {hi} ns high phase), found by
     bisection to {res} ns; a point passes if at the end of the high phase
     the output the expected inputs (new for set-up, old for hold) make fall
     is below VDD/2 and the other output never went below VDD/2 from the CLK
     rise on. A differential pair X / X_N switches together. A hold close
     to the high phase means a late input edge flips the evaluated state:
     the inputs must stay stable while CLK is high. hold_falling (TADL,
     DCVS and domino gates): how long after the CLK fall (50 % to the data
     edge's 50 %; negative: before it) an input must keep its value, i.e.
     until the falling clock has turned the foot off and the gate stops
     evaluating; the old vector evaluated over the {hi} ns high phase, CLK
     falling with index_1's transition, the input toggling with index_2's;
     a point passes if the output the old vector makes fall is below VDD/2
     at the CLK fall and the other never went below VDD/2 from the CLK rise
     to the end of the low phase (domino: the criterion below); searched
     to {res} ns within {hf0} .. {hf1} ns (the range start: at most that);
     each input also searched at {ns} ns / {ns} ns and its table raised
     where it would be lower there. OpenSTA checks it against the CLK fall
     at or before the launching edge: data launched at (or referenced to)
     the fall. min_pulse_width_high:
     CLK rise (50 %) to the falling output at 10 % VDD; _low: CLK fall (50 %)
     to that output back at 90 % VDD ({vdd} V). SDL latches: the active
     input edge only (a precharged input returning to its inactive level
     changes nothing), both outputs carry the table load; the event's
     energy less C*V^2 is on the direct (negative-unate) arc. */
{dom}  lu_table_template (clocked_template) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{i1}");
    index_2 ("{i2}");
  }}
  power_lut_template (clocked_energy_template) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{i1}");
    index_2 ("{i2}");
  }}
  lu_table_template (hold_falling_template) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("{i3}");
    index_2 ("{i4}");
  }}
"#,
        ns = num(k.nominal_slew_ns, d),
        nl = num(k.nominal_load_pf, d),
        hi = num(k.high(), d),
        res = num(k.resolution_ns, d),
        hf0 = num(k.hold_falling_range_ns[0], d),
        hf1 = num(k.hold_falling_range_ns[1], d),
        vdd = corner.vdd,
    )
}

fn scalar(s: &mut String, kind: &str, v: f64, digits: i32) {
    writeln!(s, "        {kind} (scalar) {{\n          values (\"{}\");\n        }}", num(v, digits)).unwrap();
}

pub fn write(cells: &[&Cell], data: &[CellData], st: &Setup, corner: &Corner) -> String {
    let d = st.digits;
    let name = lib_name(corner);
    let mut s = String::new();
    let idx1 = list(&st.tables.slews_ns, d);
    let idx2 = list(&st.tables.loads_pf, d);
    write!(
        s,
        r#"/* branchsense, {cname} corner: {model}, {vdd} V, {temp} C.
   Generated by the branchsense characterizer (ngspice on Magic C-only
   extraction); do not edit. Values rounded to {d} significant digits.
   Internal energy: supply energy over an output transition, less C*V^2
   delivered to the load on a rising output. */
library ({name}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : {maxtr};
  lu_table_template (delay_template) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx1}");
    index_2 ("{idx2}");
  }}
  power_lut_template (energy_template) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{idx1}");
    index_2 ("{idx2}");
  }}
{clocked}"#,
        cname = corner.name,
        model = corner.model,
        vdd = corner.vdd,
        temp = corner.temp,
        maxtr = num(st.tables.slews_ns.iter().cloned().fold(0.0, f64::max), d),
        clocked = clocked_header(st, corner, cells.iter().any(|c| matches!(c.seq, Some(crate::geom::Seq::Domino { .. })))),
    )
    .unwrap();
    for (c, cd) in cells.iter().zip(data) {
        writeln!(s, "  cell ({}) {{", c.name).unwrap();
        writeln!(s, "    area : {};", num((c.width * c.height) as f64 * 1e-6, 6)).unwrap();
        for n in &cd.notes {
            writeln!(s, "    /* {n} */").unwrap();
        }
        let leak = if let Some(t) = cd.leakage_total {
            t
        } else if cd.leakage.is_empty() {
            0.0
        } else {
            cd.leakage.iter().map(|l| l.1).sum::<f64>() / cd.leakage.len() as f64
        };
        writeln!(s, "    cell_leakage_power : {};", num(leak, d)).unwrap();
        for (when, v) in &cd.leakage {
            if !when.is_empty() {
                writeln!(s, "    leakage_power () {{\n      when : \"{when}\";\n      value : {};\n    }}", num(*v, d)).unwrap();
            }
        }
        for p in c.pins.iter().filter(|p| p.use_ != PinUse::Power && p.use_ != PinUse::Ground) {
            writeln!(s, "    pin ({}) {{", p.name).unwrap();
            match p.dir {
                PinDir::Input => {
                    writeln!(s, "      direction : input;").unwrap();
                    let cap = cd.caps.iter().find(|x| x.0 == p.name).map(|x| x.1).unwrap_or(0.0);
                    writeln!(s, "      capacitance : {};", num(cap, d)).unwrap();
                    if let Some((_, hi, lo)) = cd.clock.as_ref().filter(|k| k.0 == p.name) {
                        writeln!(s, "      clock : true;").unwrap();
                        writeln!(s, "      min_pulse_width_high : {};", num(*hi, d)).unwrap();
                        writeln!(s, "      min_pulse_width_low : {};", num(*lo, d)).unwrap();
                    }
                    for k in cd.constraints.iter().filter(|k| k.pin == p.name) {
                        writeln!(s, "      timing () {{\n        related_pin : \"{}\";\n        timing_type : {};", k.related, k.kind).unwrap();
                        for (kind, v, t) in [("rise_constraint", k.rise, &k.rise_t), ("fall_constraint", k.fall, &k.fall_t)] {
                            match t {
                                Some(t) => table(&mut s, kind, "hold_falling_template", t, d),
                                None => scalar(&mut s, kind, v, d),
                            }
                        }
                        writeln!(s, "      }}").unwrap();
                    }
                }
                PinDir::Output | PinDir::Inout => {
                    writeln!(s, "      direction : output;").unwrap();
                    // Clocked and latch outputs have no combinational function.
                    if c.seq.is_none() {
                        if let Some((_, f)) = c.logic.iter().find(|(o, _)| o == &p.name) {
                            writeln!(s, "      function : \"{f}\";").unwrap();
                        }
                    }
                    let arcs: Vec<_> = cd.arcs.iter().filter(|a| a.to == p.name).collect();
                    if let Some(a) = arcs.first() {
                        let loads = match (&st.clocked, a.clocked) {
                            (Some(k), true) => &k.loads_pf,
                            _ => &st.tables.loads_pf,
                        };
                        writeln!(s, "      max_capacitance : {};", num(loads.iter().cloned().fold(0.0, f64::max), d)).unwrap();
                    }
                    let mut related: Vec<&str> = Vec::new();
                    for a in &arcs {
                        let tmpl = if a.clocked { "clocked_template" } else { "delay_template" };
                        writeln!(s, "      timing () {{\n        related_pin : \"{}\";", a.from).unwrap();
                        match a.timing {
                            Timing::Combinational { negative } => {
                                let sense = if negative { "negative_unate" } else { "positive_unate" };
                                writeln!(s, "        timing_sense : {sense};\n        timing_type : combinational;").unwrap();
                            }
                            Timing::RisingEdge => writeln!(s, "        timing_type : rising_edge;").unwrap(),
                            Timing::FallingEdge => writeln!(s, "        timing_type : falling_edge;").unwrap(),
                        }
                        if let Some(r) = &a.rise {
                            table(&mut s, "cell_rise", tmpl, &r.delay, d);
                            table(&mut s, "rise_transition", tmpl, &r.tr, d);
                        }
                        if let Some(f) = &a.fall {
                            table(&mut s, "cell_fall", tmpl, &f.delay, d);
                            table(&mut s, "fall_transition", tmpl, &f.tr, d);
                        }
                        writeln!(s, "      }}").unwrap();
                        if !related.contains(&a.from.as_str()) {
                            related.push(&a.from);
                        }
                        // Static cells: internal power right after the timing group.
                        if !a.clocked && c.seq.is_none() {
                            internal_power(&mut s, &arcs, &a.from, d);
                            related.pop();
                        }
                    }
                    for r in related {
                        internal_power(&mut s, &arcs, r, d);
                    }
                }
            }
            writeln!(s, "    }}").unwrap();
        }
        writeln!(s, "  }}").unwrap();
    }
    s.push_str("}\n");
    s
}
