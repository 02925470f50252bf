//! Verilog models for simulation (Icarus, or any simulator with specify
//! timing checks) and for OpenSTA/Yosys netlists: one module per cell, logic
//! from the cell's intent, supply pins left out (as the kit's models do);
//! tie, tap and fill cells get empty or constant modules.
//!
//! Timing comes from one Liberty file (the first corner of
//! tests/cases/char.toml, tt), read back from its text: every specify path
//! delay and timing-check limit is that file's table value at the nominal
//! CLK/data transition and output load of the [clocked] set-up
//! (interpolated), so the models are written by `branchsense char`, after
//! the Liberty. Clocked cells:
//! - precharged-high gates (TADL, DCVS): H, HB high while CLK is 0; on a
//!   CLK 0->1 edge the function of the data inputs then, held while CLK is
//!   high. An unknown (X/Z) CLK, an unknown data input at that edge, or a
//!   differential pair X / X_N that is not complementary there gives X on
//!   both outputs.
//! - domino gates: Y low while CLK is 0; while CLK is 1 Y rises once the
//!   function is true and stays high (monotone); an unknown input at the
//!   edge gives X.
//! - timing checks of every data input against CLK: $setup (setup_rising),
//!   $hold (hold_rising) and $nochange(posedge CLK, D, 0, hold_falling): the
//!   input must not change from the CLK rise to hold_falling after the CLK
//!   fall (the falling-edge hold of the Liberty). Verilog checks take no
//!   negative limits: a negative value is written as 0, a stricter window.
//!   A violation toggles a notifier that drives the outputs to X (until the
//!   next precharge). Icarus Verilog performs no specify timing checks (it
//!   warns "Timing checks are not supported" and ignores them), so under
//!   `__ICARUS__` the same windows are checked by behavioural code that
//!   toggles the same notifier, and the specify block holds the paths only.
//! - SDL latches: the cross-coupled NAND (SDL_N) or NOR (SDL_P) pair solved
//!   gate by gate, so an unknown input reaches Q/QB wherever the gates
//!   would pass it, and a pair that does not settle (both inputs released
//!   at once from the both-active state) gives X.

use crate::views::libread::{after, cell_body, checked_numbers as numbers, indexes_of};
use crate::geom::{Cell, PinDir, Seq};
use crate::views::liberty::num;
use std::fmt::Write;

/// Where the timing comes from: a Liberty file's text and the point its
/// tables are read at.
pub struct Timing<'a> {
    pub lib: &'a str,
    /// The Liberty file's name, for the header.
    pub name: &'a str,
    /// CLK / data / input transition (ns) and output load (pF).
    pub slew: f64,
    pub load: f64,
}

fn expr(liberty: &str) -> String {
    match liberty {
        "1" => "1'b1".into(),
        "0" => "1'b0".into(),
        e => e.replace('!', "~").replace('*', " & ").replace('+', " | ").replace('^', " ^ ").replace(" &  ", " & "),
    }
}


/// Position of `x` on an axis: segment and weight (linear, extrapolated
/// past the ends).
fn locate(ax: &[f64], x: f64) -> (usize, f64) {
    if ax.len() < 2 {
        return (0, 0.0);
    }
    let i = ax.windows(2).position(|w| x <= w[1]).unwrap_or(ax.len() - 2);
    (i, (x - ax[i]) / (ax[i + 1] - ax[i]))
}

impl Timing<'_> {
    /// The timing group of `pin` related to `related` with `ttype`.
    fn group(&self, cell: &str, pin: &str, related: &str, ttype: &str) -> Option<&str> {
        let body = cell_body(self.lib, cell)?;
        let p = after(body, &format!("    pin ({pin}) {{"))?;
        let p = &p[..p.find("\n    pin (").unwrap_or(p.len())];
        p.split("      timing () {").skip(1).map(|g| &g[..g.find("\n      }").unwrap_or(g.len())]).find(|g| {
            g.contains(&format!("related_pin : \"{related}\";")) && g.contains(&format!("timing_type : {ttype};"))
        })
    }

    /// Table `kind` of a timing group at (x, y) on its template's axes
    /// (index_1: the input or CLK transition; index_2: the load, or the
    /// data transition of a constraint).
    fn value(&self, g: (&str, &str, &str, &str), kind: &str, x: f64, y: f64) -> Option<f64> {
        let g = self.group(g.0, g.1, g.2, g.3)?;
        let t = after(g, &format!("        {kind} ("))?;
        let tmpl = &t[..t.find(')')?];
        let v = after(t, "values (")?;
        let rows: Vec<Vec<f64>> = v[..v.find(");")?].split("\",").map(numbers).collect();
        if tmpl == "scalar" {
            return rows.first()?.first().copied();
        }
        let (i1, i2) = indexes_of(self.lib, tmpl)?;
        let ((i, wi), (j, wj)) = (locate(&i1, x), locate(&i2, y));
        let at = |a: usize, b: usize| rows.get(a.min(rows.len() - 1)).and_then(|r| r.get(b.min(r.len() - 1))).copied();
        let (a, b, c, d) = (at(i, j)?, at(i, j + 1)?, at(i + 1, j)?, at(i + 1, j + 1)?);
        Some((1.0 - wi) * ((1.0 - wj) * a + wj * b) + wi * ((1.0 - wj) * c + wj * d))
    }

    /// A delay (ns) at the nominal transition and load.
    fn delay(&self, cell: &str, pin: &str, related: &str, ttype: &str, kind: &str) -> Option<f64> {
        self.value((cell, pin, related, ttype), kind, self.slew, self.load)
    }

    /// A constraint (ns) at the nominal transitions, not below 0.
    fn limit(&self, cell: &str, pin: &str, clock: &str, ttype: &str, kind: &str) -> f64 {
        self.value((cell, pin, clock, ttype), kind, self.slew, self.slew).unwrap_or(0.0).max(0.0)
    }
}

fn ns(v: f64) -> String {
    num(v, 3)
}

/// The limits of one data input: (setup, hold_rising, hold_falling) for a
/// rising and a falling data edge, each at least 0.
struct Limits {
    pin: String,
    setup: (f64, f64),
    hold: (f64, f64),
    hold_fall: (f64, f64),
}

fn limits(c: &Cell, t: &Timing, clock: &str, data: &[&str]) -> Vec<Limits> {
    data.iter()
        .map(|d| {
            let l = |tt: &str| (t.limit(&c.name, d, clock, tt, "rise_constraint"), t.limit(&c.name, d, clock, tt, "fall_constraint"));
            Limits { pin: d.to_string(), setup: l("setup_rising"), hold: l("hold_rising"), hold_fall: l("hold_falling") }
        })
        .collect()
}

/// The specify timing checks (for simulators that perform them).
fn spec_checks(s: &mut String, clock: &str, lim: &[Limits]) {
    writeln!(s, "`ifndef __ICARUS__").unwrap();
    for l in lim {
        for (edge, su, h, hf) in [("posedge", l.setup.0, l.hold.0, l.hold_fall.0), ("negedge", l.setup.1, l.hold.1, l.hold_fall.1)] {
            let d = &l.pin;
            writeln!(s, "    $setup({edge} {d}, posedge {clock}, {}, notifier);", ns(su)).unwrap();
            writeln!(s, "    $hold(posedge {clock}, {edge} {d}, {}, notifier);", ns(h)).unwrap();
            writeln!(s, "    $nochange(posedge {clock}, {edge} {d}, 0, {}, notifier);", ns(hf)).unwrap();
        }
    }
    writeln!(s, "`endif").unwrap();
}

/// The same windows as behavioural code, for Icarus.
fn icarus_checks(s: &mut String, clock: &str, lim: &[Limits]) {
    writeln!(
        s,
        "`ifdef __ICARUS__\n  // Icarus performs no specify timing checks: the same windows here.\n  real t_rise, t_fall;\n  initial begin t_rise = -1.0e9; t_fall = -1.0e9; end\n  task violation(input [8*128:1] what);\n    begin\n      $display(\"TIMING VIOLATION %m at %0.3f ns: %0s\", $realtime, what);\n      notifier = (notifier === 1'b0);\n    end\n  endtask"
    )
    .unwrap();
    for l in lim {
        writeln!(s, "  real t_{0}_r, t_{0}_f;\n  initial begin t_{0}_r = -1.0e9; t_{0}_f = -1.0e9; end", l.pin).unwrap();
    }
    writeln!(s, "  always @(posedge {clock}) if ({clock} === 1'b1) begin\n    t_rise = $realtime;").unwrap();
    for l in lim {
        let d = &l.pin;
        writeln!(s, "    if ($realtime - t_{d}_r < {}) violation(\"$setup(posedge {d}, posedge {clock}, {})\");", ns(l.setup.0), ns(l.setup.0)).unwrap();
        writeln!(s, "    if ($realtime - t_{d}_f < {}) violation(\"$setup(negedge {d}, posedge {clock}, {})\");", ns(l.setup.1), ns(l.setup.1)).unwrap();
    }
    writeln!(s, "  end\n  always @(negedge {clock}) if ({clock} === 1'b0) t_fall = $realtime;").unwrap();
    for l in lim {
        let d = &l.pin;
        // An unknown value counts as both edges.
        writeln!(s, "  always @({d}) begin").unwrap();
        for (e, v, edge, h, hf) in [("r", "1'b0", "posedge", l.hold.0, l.hold_fall.0), ("f", "1'b1", "negedge", l.hold.1, l.hold_fall.1)] {
            writeln!(
                s,
                "    if ({d} !== {v}) begin\n      t_{d}_{e} = $realtime;\n      if ({clock} === 1'b1 && $realtime - t_rise < {h}) violation(\"$hold(posedge {clock}, {edge} {d}, {h})\");\n      else if ({clock} === 1'b1) violation(\"$nochange(posedge {clock}, {edge} {d}, 0, {hf}): {d} changed while {clock} is high\");\n      else if ({clock} === 1'b0 && $realtime - t_fall < {hf}) violation(\"$nochange(posedge {clock}, {edge} {d}, 0, {hf})\");\n      else if ({clock} === 1'b0 && $realtime - t_rise < {h}) violation(\"$hold(posedge {clock}, {edge} {d}, {h})\");\n    end",
                h = ns(h),
                hf = ns(hf)
            )
            .unwrap();
        }
        writeln!(s, "  end").unwrap();
    }
    writeln!(s, "`endif").unwrap();
}

/// The data pins of a clocked gate and its differential pairs (X, X_N).
fn data_pins<'a>(ins: &[&'a str], clock: &str) -> (Vec<&'a str>, Vec<(&'a str, &'a str)>) {
    let data: Vec<&str> = ins.iter().copied().filter(|p| *p != clock).collect();
    let pairs = data.iter().filter_map(|p| data.iter().find(|q| **q == format!("{p}_N")).map(|q| (*p, *q))).collect();
    (data, pairs)
}

/// Clock-to-output path delays: (output, rise, fall) per output.
fn clock_paths(s: &mut String, c: &Cell, t: Option<&Timing>, clock: &str, outs: &[&str], rise_eval: bool) {
    let Some(t) = t else { return };
    for o in outs {
        // Evaluation on the rising edge, precharge on the falling one.
        let (r, f) = if rise_eval {
            (t.delay(&c.name, o, clock, "rising_edge", "cell_rise"), t.delay(&c.name, o, clock, "falling_edge", "cell_fall"))
        } else {
            (t.delay(&c.name, o, clock, "falling_edge", "cell_rise"), t.delay(&c.name, o, clock, "rising_edge", "cell_fall"))
        };
        if let (Some(r), Some(f)) = (r, f) {
            writeln!(s, "    ({clock} => {o}) = ({}, {});", ns(r), ns(f)).unwrap();
        }
    }
}

pub fn module(c: &Cell, t: Option<&Timing>) -> String {
    // Ports in the intent netlist's order, supplies left out.
    let signals: Vec<_> = c
        .ports
        .iter()
        .filter(|n| *n != "VDD" && *n != "VSS")
        .filter_map(|n| c.pins.iter().find(|p| &p.name == n))
        .collect();
    let mut s = String::new();
    let names: Vec<&str> = signals.iter().map(|p| p.name.as_str()).collect();
    writeln!(s, "module {} ({});", c.name, names.join(", ")).unwrap();
    for p in &signals {
        let dir = match p.dir {
            PinDir::Input => "input",
            PinDir::Output => "output",
            PinDir::Inout => "inout",
        };
        writeln!(s, "  {dir} {};", p.name).unwrap();
    }
    let ins: Vec<&str> = signals.iter().filter(|p| p.dir == PinDir::Input).map(|p| p.name.as_str()).collect();
    let outs: Vec<&str> = signals.iter().filter(|p| p.dir == PinDir::Output).map(|p| p.name.as_str()).collect();
    let lc = |o: &str| o.to_lowercase() + "_r";
    match &c.seq {
        None => {
            for (out, f) in &c.logic {
                writeln!(s, "  assign {out} = {};", expr(f)).unwrap();
            }
            let mut paths = String::new();
            if let Some(t) = t {
                for o in &outs {
                    for i in &ins {
                        let r = t.delay(&c.name, o, i, "combinational", "cell_rise");
                        let f = t.delay(&c.name, o, i, "combinational", "cell_fall");
                        if let (Some(r), Some(f)) = (r, f) {
                            writeln!(paths, "    ({i} => {o}) = ({}, {});", ns(r), ns(f)).unwrap();
                        }
                    }
                }
            }
            if !paths.is_empty() {
                write!(s, "  specify\n{paths}  endspecify\n").unwrap();
            }
        }
        Some(Seq::PrechargeHigh { clock }) => {
            let (data, pairs) = data_pins(&ins, clock);
            let regs: Vec<String> = outs.iter().map(|o| lc(o)).collect();
            writeln!(s, "  reg {}, clk_q, notifier;\n  initial clk_q = 1'b0;", regs.join(", ")).unwrap();
            let mut ok = format!("^{{{}}} !== 1'bx", data.join(", "));
            if !pairs.is_empty() {
                let x: Vec<String> = pairs.iter().map(|(a, b)| format!("{a} ^ {b}")).collect();
                write!(ok, " && &{{{}}} === 1'b1", x.join(", ")).unwrap();
            }
            writeln!(s, "  always @({clock}) begin\n    if ({clock} === 1'b0) begin").unwrap();
            for r in &regs {
                writeln!(s, "      {r} = 1'b1;").unwrap();
            }
            writeln!(s, "    end else if ({clock} === 1'b1 && clk_q === 1'b0 && {ok}) begin").unwrap();
            for (out, f) in &c.logic {
                writeln!(s, "      {} = {};", lc(out), expr(f)).unwrap();
            }
            writeln!(s, "    end else begin").unwrap();
            for r in &regs {
                writeln!(s, "      {r} = 1'bx;").unwrap();
            }
            writeln!(s, "    end\n    clk_q = {clock};\n  end").unwrap();
            writeln!(s, "  always @(notifier) begin {} end", regs.iter().map(|r| format!("{r} = 1'bx;")).collect::<Vec<_>>().join(" ")).unwrap();
            for o in &outs {
                writeln!(s, "  buf ({o}, {});", lc(o)).unwrap();
            }
            if let Some(t) = t {
                let lim = limits(c, t, clock, &data);
                writeln!(s, "  specify").unwrap();
                clock_paths(&mut s, c, Some(t), clock, &outs, false);
                spec_checks(&mut s, clock, &lim);
                writeln!(s, "  endspecify").unwrap();
                icarus_checks(&mut s, clock, &lim);
            }
        }
        Some(Seq::Domino { clock }) => {
            let (data, _) = data_pins(&ins, clock);
            let regs: Vec<String> = outs.iter().map(|o| lc(o)).collect();
            writeln!(s, "  reg {}, clk_q, notifier;\n  initial clk_q = 1'b0;", regs.join(", ")).unwrap();
            let sens: Vec<&str> = std::iter::once(clock.as_str()).chain(data.iter().copied()).collect();
            writeln!(s, "  always @({}) begin\n    if ({clock} === 1'b0) begin", sens.join(" or ")).unwrap();
            for r in &regs {
                writeln!(s, "      {r} = 1'b0;").unwrap();
            }
            writeln!(s, "    end else if ({clock} === 1'b1 && clk_q !== 1'b1 && (clk_q !== 1'b0 || ^{{{}}} === 1'bx)) begin", data.join(", ")).unwrap();
            for r in &regs {
                writeln!(s, "      {r} = 1'bx;").unwrap();
            }
            writeln!(s, "    end else if ({clock} === 1'b1) begin").unwrap();
            for (out, f) in &c.logic {
                let (r, e) = (lc(out), expr(f));
                writeln!(s, "      if (({e}) === 1'b1) {r} = 1'b1;\n      else if (({e}) !== 1'b0 && {r} !== 1'b1) {r} = 1'bx;").unwrap();
            }
            writeln!(s, "    end else begin").unwrap();
            for r in &regs {
                writeln!(s, "      {r} = 1'bx;").unwrap();
            }
            writeln!(s, "    end\n    clk_q = {clock};\n  end").unwrap();
            writeln!(s, "  always @(notifier) begin {} end", regs.iter().map(|r| format!("{r} = 1'bx;")).collect::<Vec<_>>().join(" ")).unwrap();
            for o in &outs {
                writeln!(s, "  buf ({o}, {});", lc(o)).unwrap();
            }
            if let Some(t) = t {
                let lim = limits(c, t, clock, &data);
                writeln!(s, "  specify").unwrap();
                clock_paths(&mut s, c, Some(t), clock, &outs, true);
                spec_checks(&mut s, clock, &lim);
                writeln!(s, "  endspecify").unwrap();
                icarus_checks(&mut s, clock, &lim);
            }
        }
        Some(Seq::SrLatch { set_n, reset_n, q, qn }) => latch(&mut s, c, t, set_n, reset_n, q, qn, true),
        Some(Seq::SrLatchHigh { set, reset, q, qn }) => latch(&mut s, c, t, set, reset, q, qn, false),
    }
    writeln!(s, "endmodule").unwrap();
    s
}

/// A self-timed latch: the cross-coupled pair solved gate by gate (each
/// pass evaluates both gates from the last outputs; four passes), so an
/// unknown input reaches the outputs wherever the gates pass it; a pair
/// that does not settle gives X. NAND pair (active low): Q = !(set_n &
/// QN), QN = !(reset_n & Q). NOR pair (active high): Q = !(reset | QN),
/// QN = !(set | Q).
#[allow(clippy::too_many_arguments)]
fn latch(s: &mut String, c: &Cell, t: Option<&Timing>, set: &str, reset: &str, q: &str, qn: &str, active_low: bool) {
    // The input whose gate drives Q: set_n (NAND pair), reset (NOR pair).
    let (op, x, to_q, to_qn) = if active_low { ("&", "nand", set, reset) } else { ("|", "nor", reset, set) };
    let (qr, qnr) = (format!("{}_r", q.to_lowercase()), format!("{}_r", qn.to_lowercase()));
    writeln!(
        s,
        "  reg {qr}, {qnr};\n  always @({set} or {reset}) begin : {x}_pair\n    reg a, b, done;\n    integer i;\n    done = 1'b0;\n    for (i = 0; i < 4; i = i + 1) if (!done) begin\n      a = ~({to_q} {op} {qnr});\n      b = ~({to_qn} {op} {qr});\n      if (a === {qr} && b === {qnr}) done = 1'b1;\n      {qr} = a;\n      {qnr} = b;\n    end\n    if (!done) begin {qr} = 1'bx; {qnr} = 1'bx; end\n  end\n  buf ({q}, {qr});\n  buf ({qn}, {qnr});"
    )
    .unwrap();
    let Some(t) = t else { return };
    let mut paths = String::new();
    for i in [set, reset] {
        for o in [q, qn] {
            // The active input edge only: one of cell_rise / cell_fall.
            let d = t.delay(&c.name, o, i, "combinational", "cell_rise").or_else(|| t.delay(&c.name, o, i, "combinational", "cell_fall"));
            if let Some(d) = d {
                writeln!(paths, "    ({i} => {o}) = {};", ns(d)).unwrap();
            }
        }
    }
    if !paths.is_empty() {
        write!(s, "  specify\n{paths}  endspecify\n").unwrap();
    }
}

pub fn file(cells: &[&Cell], t: Option<&Timing>) -> String {
    let mut s = String::from("// branchsense cell models (generated; do not edit)\n");
    match t {
        Some(t) => writeln!(
            s,
            "// Timing: {}, tables read at {} ns transition and {} pF load (interpolated);\n// timing-check limits below 0 written as 0. Icarus: see the __ICARUS__ blocks.",
            t.name,
            ns(t.slew),
            ns(t.load)
        )
        .unwrap(),
        None => s.push_str("// Functional only: no Liberty to take timing from.\n"),
    }
    s.push_str("`timescale 1ns / 1ps\n");
    for c in cells {
        s.push('\n');
        s.push_str(&module(c, t));
    }
    s
}

#[cfg(test)]
mod tests {
    use super::Timing;

    /// A constraint table per kind: `rise` and `fall` values at the first
    /// transition of both axes, and larger ones past it.
    fn lib(rise: f64, fall: f64) -> String {
        format!(
            "library (t) {{\n  lu_table_template (constraint_template) {{\n    index_1 (\"0.01, 1.2\");\n    index_2 (\"0.01, 1.2\");\n  }}\n  cell (G) {{\n    pin (A) {{\n      timing () {{\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n        rise_constraint (constraint_template) {{\n          values (\"{rise}, {}\", \"{}, {}\");\n        }}\n        fall_constraint (constraint_template) {{\n          values (\"{fall}, {}\", \"{}, {}\");\n        }}\n      }}\n    }}\n  }}\n}}\n",
            rise + 0.1, rise + 0.2, rise + 0.3, fall + 0.1, fall + 0.2, fall + 0.3
        )
    }

    #[test]
    fn a_limit_is_the_table_value_or_zero_whichever_edge_is_negative() {
        for (rise, fall, want) in [(0.2, -0.15, (0.2, 0.0)), (-0.15, 0.2, (0.0, 0.2))] {
            let text = lib(rise, fall);
            let t = Timing { lib: &text, name: "t.lib", slew: 0.01, load: 0.003 };
            let got = (t.limit("G", "A", "CLK", "setup_rising", "rise_constraint"), t.limit("G", "A", "CLK", "setup_rising", "fall_constraint"));
            assert!((got.0 - want.0).abs() < 1e-12 && (got.1 - want.1).abs() < 1e-12, "{rise} {fall}: {got:?}");
        }
    }
}
