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
     precharge. rising_edge arc: cell_rise (the evaluation, the slowest
     evaluation history screened as for the TADL gates, named per cell);
     falling_edge arc: cell_fall (the precharge). Internal energy: supply
     energy over the evaluation less C*V^2 (rise_power) and over the
     precharge (fall_power). setup_rising (the late-arrival floor, or the
     search where larger) / hold_rising as for the TADL gates, with the
     search's criterion mirrored: an expected high Y (new inputs for
     set-up, old for hold) must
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
    let (sa, sb) = crate::charz::history::setup_axes(st).unwrap_or_default();
    let (i5, i6) = (list(&sa, d), list(&sb, d));
    format!(
        r#"  /* Clocked cells. TADL gates (CLK H HB): both outputs are precharged
     high while CLK is low; on the CLK rising edge the output whose function
     is 0 for the inputs sampled then falls (rising_edge arcs: cell_fall, the
     evaluation); the CLK falling edge precharges it back (falling_edge
     arcs: cell_rise). Tables: CLK transition x load on both outputs, each
     point a transient from the DC operating point in precharge with a
     previous vector, which is evaluated once, then the measured evaluation,
     phases of {hi} ns (longer where a slow CLK edge or a large load needs
     it). Per output the slowest evaluation history screened at {ns} ns and
     {nl} pF: every representative vector making the output fall (all
     zeros, all ones, each input alone high, each alone low), after every
     representative vector, its inputs arriving at the CLK fall or settled
     {late} ns before the CLK rise begins (named per cell). The tree's
     floating nodes make an evaluation depend on the vector before it and
     on when the inputs came. Not covered: the first evaluation after the
     clock has been held low for long (slower on the XOR gates). Internal
     energy: supply energy over the evaluation (fall_power) and over the
     precharge less C*V^2 (rise_power). setup_rising (setup_template, CLK x
     data transition): the data edge's 50 % point before the CLK rise's
     50 % point such that the data edge has ended {late} ns before the CLK
     edge begins (the latest arrival screened), or, where larger, the
     input's own search (it alone toggling after the DC operating point,
     {ns} ns slews, {nl} pF on each output). hold_rising: the data edge's
     50 % point after the CLK rise's 50 % point. Both searches by bisection
     to {res} ns in a {hi} ns high phase; a point passes if at the end of
     the high phase the output the expected inputs (new for set-up, old for
     hold) make fall is below VDD/2 and the other output never went below
     VDD/2 from the CLK rise on. A differential pair X / X_N switches
     together. A hold close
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
  lu_table_template (setup_template) {{
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("{i5}");
    index_2 ("{i6}");
  }}
"#,
        late = num(k.late_arrival_ns, d),
        ns = num(k.nominal_slew_ns, d),
        nl = num(k.nominal_load_pf, d),
        hi = num(k.high(), d),
        res = num(k.resolution_ns, d),
        hf0 = num(k.hold_falling_range_ns[0], d),
        hf1 = num(k.hold_falling_range_ns[1], d),
        vdd = corner.vdd,
    )
}

/// Significant digits of the written limits (max_capacitance): enough that
/// a reader finds the rule's value within the specification's tolerance.
const LIMIT_DIGITS: i32 = 6;

/// The specification's max_capacitance rule (spec.toml [liberty]): the
/// load at which the output's worst transition, over its tables' input
/// slews up to `max_tr`, reaches `max_tr`; linear between table loads, at
/// most the largest load. The tables as written (rounded), so a reader of
/// the file finds the same value. `tables`: (slews, loads, values).
pub fn max_capacitance(tables: &[(&[f64], &[f64], &Table)], max_tr: f64) -> f64 {
    let loads = tables[0].1;
    let worst: Vec<f64> = (0..loads.len())
        .map(|k| {
            tables
                .iter()
                .flat_map(|(slews, _, t)| slews.iter().zip(t.iter()).filter(|(sl, _)| **sl <= max_tr + 1e-12).map(move |(_, row)| row[k]))
                .fold(f64::MIN, f64::max)
        })
        .collect();
    if worst[0] >= max_tr {
        return loads[0];
    }
    for k in 1..loads.len() {
        if worst[k] >= max_tr {
            return loads[k - 1] + (max_tr - worst[k - 1]) / (worst[k] - worst[k - 1]) * (loads[k] - loads[k - 1]);
        }
    }
    loads[loads.len() - 1]
}

/// An output's max_capacitance: the load at which its transition meets
/// the rule (`max_capacitance`), and no more than the greatest load it
/// evaluates right at (`range_hi`, its load range's end): the smaller.
pub fn capacitance_limit(tables: &[(&[f64], &[f64], &Table)], max_tr: f64, range_hi: Option<f64>) -> f64 {
    let mc = max_capacitance(tables, max_tr);
    range_hi.map_or(mc, |hi| mc.min(hi))
}

/// The specification's max_fanout rule: max_capacitance over the median
/// input capacitance of the library, rounded down, at least 1.
pub fn max_fanout(max_cap: f64, median_cin: f64) -> u32 {
    ((max_cap / median_cin + 1e-9).floor() as u32).max(1)
}

/// The median of the written (rounded, non-zero) input capacitances.
fn median_input(cells: &[&Cell], data: &[CellData], d: i32) -> f64 {
    let mut v: Vec<f64> = cells
        .iter()
        .zip(data)
        .flat_map(|(c, cd)| {
            c.pins
                .iter()
                .filter(|p| p.dir == PinDir::Input && p.use_ != PinUse::Power && p.use_ != PinUse::Ground)
                .filter_map(|p| cd.caps.iter().find(|x| x.0 == p.name).map(|x| crate::charz::sig(x.1, d)))
                .collect::<Vec<_>>()
        })
        .filter(|x| *x > 0.0)
        .collect();
    v.sort_by(|a, b| a.total_cmp(b));
    let n = v.len();
    if n == 0 {
        return 0.0;
    }
    if n % 2 == 1 { v[n / 2] } else { (v[n / 2 - 1] + v[n / 2]) / 2.0 }
}

fn scalar(s: &mut String, kind: &str, v: f64, digits: i32) {
    writeln!(s, "        {kind} (scalar) {{\n          values (\"{}\");\n        }}", num(v, digits)).unwrap();
}

pub fn write(cells: &[&Cell], data: &[CellData], st: &Setup, corner: &Corner) -> String {
    let d = st.digits;
    let lim = st.limits.as_ref().expect("Setup::load reads the limits");
    let median_cin = median_input(cells, data, d);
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
  default_fanout_load : {fl};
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
        maxtr = num(lim.max_transition_ns, d),
        fl = num(lim.fanout_load, d),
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
                        writeln!(s, "      max_transition : {};", num(lim.clock_max_transition_ns, d)).unwrap();
                        writeln!(s, "      min_pulse_width_high : {};", num(*hi, d)).unwrap();
                        writeln!(s, "      min_pulse_width_low : {};", num(*lo, d)).unwrap();
                    }
                    for k in cd.constraints.iter().filter(|k| k.pin == p.name) {
                        writeln!(s, "      timing () {{\n        related_pin : \"{}\";\n        timing_type : {};", k.related, k.kind).unwrap();
                        for (kind, v, t) in [("rise_constraint", k.rise, &k.rise_t), ("fall_constraint", k.fall, &k.fall_t)] {
                            match t {
                                Some(t) => table(&mut s, kind, if k.kind == "hold_falling" { "hold_falling_template" } else { "setup_template" }, t, d),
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
                    if !arcs.is_empty() {
                        // The transition tables as written (rounded), on each arc's axes.
                        let rounded: Vec<(&[f64], &[f64], Table)> = arcs
                            .iter()
                            .flat_map(|a| {
                                let (sl, ld) = match (&st.clocked, a.clocked) {
                                    (Some(k), true) => (&k.slews_ns[..], &k.loads_pf[..]),
                                    _ => (&st.tables.slews_ns[..], &st.tables.loads_pf[..]),
                                };
                                [&a.rise, &a.fall].into_iter().flatten().map(move |t| {
                                    let r: Table = t.tr.iter().map(|row| row.iter().map(|v| crate::charz::sig(*v, d)).collect()).collect();
                                    (sl, ld, r)
                                })
                            })
                            .collect();
                        let refs: Vec<_> = rounded.iter().map(|(a, b, t)| (*a, *b, t)).collect();
                        let max_tr = if lim.clock_drivers.contains(&c.name) {
                            writeln!(s, "      max_transition : {};", num(lim.clock_max_transition_ns, d)).unwrap();
                            lim.clock_max_transition_ns
                        } else {
                            lim.max_transition_ns
                        };
                        // The transition rule, and no more than the loads the
                        // characterization found the output evaluating right at.
                        let limit = cd.cap_limits.iter().find(|x| x.0 == p.name);
                        let mc = capacitance_limit(&refs, max_tr, limit.and_then(|x| x.2));
                        if let Some(lo) = limit.and_then(|x| x.1) {
                            writeln!(s, "      min_capacitance : {};", num(lo, LIMIT_DIGITS)).unwrap();
                        }
                        let mc = num(mc, LIMIT_DIGITS);
                        writeln!(s, "      max_capacitance : {mc};").unwrap();
                        let mc: f64 = mc.parse().unwrap();
                        writeln!(s, "      max_fanout : {};", max_fanout(mc, median_cin)).unwrap();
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

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 3] = [0.1, 0.5, 1.0];
    const LOADS: [f64; 3] = [0.01, 0.02, 0.04];

    /// Transition grows with load; the 1.0 ns slew row is past a 0.6 ns limit
    /// and must not count.
    fn fast() -> Table {
        vec![vec![0.2, 0.4, 0.8], vec![0.3, 0.5, 0.9], vec![5.0, 5.0, 5.0]]
    }
    fn slow() -> Table {
        vec![vec![0.3, 0.7, 1.2], vec![0.4, 0.8, 1.3], vec![5.0, 5.0, 5.0]]
    }

    #[test]
    fn max_capacitance_takes_the_worst_table_in_either_order() {
        let (f, s) = (fast(), slow());
        // slow: worst over slews <= 0.6 is 0.4, 0.8, 1.3 -> 0.6 reached at
        // 0.01 + (0.6 - 0.4) / (0.8 - 0.4) * 0.01 = 0.015; fast alone: 0.025.
        for order in [vec![(&SLEWS[..], &LOADS[..], &f), (&SLEWS[..], &LOADS[..], &s)], vec![(&SLEWS[..], &LOADS[..], &s), (&SLEWS[..], &LOADS[..], &f)]] {
            let mc = max_capacitance(&order, 0.6);
            assert!((mc - 0.015).abs() < 1e-12, "took the better table: {mc}");
        }
        let mc = max_capacitance(&[(&SLEWS[..], &LOADS[..], &f)], 0.6);
        assert!((mc - 0.025).abs() < 1e-12, "{mc}");
    }

    #[test]
    fn max_capacitance_ends_at_the_table() {
        let low: Table = vec![vec![0.1, 0.2, 0.3]; 3];
        assert_eq!(max_capacitance(&[(&SLEWS[..], &LOADS[..], &low)], 0.6), 0.04);
        let high: Table = vec![vec![0.7, 0.8, 0.9]; 3];
        assert_eq!(max_capacitance(&[(&SLEWS[..], &LOADS[..], &high)], 0.6), 0.01);
    }

    #[test]
    fn capacitance_limit_is_the_smaller_of_rule_and_range_either_way() {
        let f = fast();
        let t = [(&SLEWS[..], &LOADS[..], &f)];
        let rule = max_capacitance(&t, 0.6);
        assert!(rule > 0.02 && rule < 0.04, "{rule}");
        // The range ends below the rule's load, then above it.
        assert_eq!(capacitance_limit(&t, 0.6, Some(0.015)), 0.015);
        assert_eq!(capacitance_limit(&t, 0.6, Some(0.035)), rule);
        assert_eq!(capacitance_limit(&t, 0.6, None), rule);
    }

    #[test]
    fn max_fanout_rounds_down_to_at_least_one() {
        assert_eq!(max_fanout(0.0299, 0.003), 9);
        assert_eq!(max_fanout(0.03, 0.003), 10);
        assert_eq!(max_fanout(0.001, 0.003), 1);
    }
}
