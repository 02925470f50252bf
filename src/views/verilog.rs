//! Verilog models for simulation (Icarus) and for OpenSTA/Yosys netlists:
//! one module per cell, logic from the cell's intent, a specify block with
//! an arc per input->output pair. Supply pins are left out (as the kit's
//! models do); tie, tap and fill cells get empty or constant modules.

use crate::geom::{Cell, PinDir, Seq};
use std::fmt::Write;

fn expr(liberty: &str) -> String {
    match liberty {
        "1" => "1'b1".into(),
        "0" => "1'b0".into(),
        e => e.replace('!', "~").replace('*', " & ").replace('+', " | ").replace('^', " ^ ").replace(" &  ", " & "),
    }
}

pub fn module(c: &Cell) -> String {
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
    let ins: Vec<_> = signals.iter().filter(|p| p.dir == PinDir::Input).collect();
    let outs: Vec<_> = signals.iter().filter(|p| p.dir == PinDir::Output).collect();
    match &c.seq {
        None => {
            for (out, f) in &c.logic {
                writeln!(s, "  assign {out} = {};", expr(f)).unwrap();
            }
        }
        Some(Seq::PrechargeHigh { clock }) => {
            // Precharge: both outputs high while the clock is low. On the
            // rising edge the outputs take the function of the inputs as
            // they are then, and hold it through the evaluation phase.
            for o in &outs {
                writeln!(s, "  reg {};", o.name).unwrap();
            }
            writeln!(s, "  always @({clock}) if (!{clock}) begin").unwrap();
            for o in &outs {
                writeln!(s, "    {} = 1'b1;", o.name).unwrap();
            }
            writeln!(s, "  end else begin").unwrap();
            for (out, f) in &c.logic {
                writeln!(s, "    {out} = {};", expr(f)).unwrap();
            }
            writeln!(s, "  end").unwrap();
            writeln!(s, "  specify").unwrap();
            for o in &outs {
                writeln!(s, "    ({clock} => {}) = (0.0, 0.0);", o.name).unwrap();
            }
            // Data inputs are sampled on the rising edge; limits 0 here, the
            // characterized values are in the Liberty (annotate with SDF).
            for i in ins.iter().filter(|p| &p.name != clock) {
                writeln!(s, "    $setup({}, posedge {clock}, 0.0);", i.name).unwrap();
                writeln!(s, "    $hold(posedge {clock}, {}, 0.0);", i.name).unwrap();
            }
            writeln!(s, "  endspecify").unwrap();
            writeln!(s, "endmodule").unwrap();
            return s;
        }
        Some(Seq::Domino { clock }) => {
            // Precharge: outputs low while the clock is low. While it is
            // high an output rises as soon as its function is true and stays
            // high until the next precharge (monotonic, as the dynamic node
            // cannot recharge during evaluation).
            for o in &outs {
                writeln!(s, "  reg {};", o.name).unwrap();
            }
            let sens: Vec<&str> = std::iter::once(clock.as_str()).chain(ins.iter().map(|p| p.name.as_str()).filter(|n| n != clock)).collect();
            writeln!(s, "  always @({})", sens.join(" or ")).unwrap();
            writeln!(s, "    if (!{clock}) begin").unwrap();
            for o in &outs {
                writeln!(s, "      {} = 1'b0;", o.name).unwrap();
            }
            writeln!(s, "    end else begin").unwrap();
            for (out, f) in &c.logic {
                writeln!(s, "      if ({}) {out} = 1'b1;", expr(f)).unwrap();
            }
            writeln!(s, "    end").unwrap();
        }
        Some(Seq::SrLatch { set_n, reset_n, q, qn }) => {
            // Self-timed: a low on set_n (reset_n) sets (resets) Q; both
            // inputs high (precharged) hold the state.
            writeln!(s, "  reg {q}, {qn};").unwrap();
            writeln!(s, "  always @({set_n} or {reset_n})").unwrap();
            writeln!(s, "    if (!{set_n} && {reset_n}) begin {q} = 1'b1; {qn} = 1'b0; end").unwrap();
            writeln!(s, "    else if ({set_n} && !{reset_n}) begin {q} = 1'b0; {qn} = 1'b1; end").unwrap();
            writeln!(s, "    else if (!{set_n} && !{reset_n}) begin {q} = 1'b1; {qn} = 1'b1; end").unwrap();
        }
        Some(Seq::SrLatchHigh { set, reset, q, qn }) => {
            // Self-timed, precharged low: a high on set (reset) sets
            // (resets) Q; both inputs low (precharged) hold the state; both
            // high drive both outputs low, as the NOR pair does.
            writeln!(s, "  reg {q}, {qn};").unwrap();
            writeln!(s, "  always @({set} or {reset})").unwrap();
            writeln!(s, "    if ({set} && !{reset}) begin {q} = 1'b1; {qn} = 1'b0; end").unwrap();
            writeln!(s, "    else if (!{set} && {reset}) begin {q} = 1'b0; {qn} = 1'b1; end").unwrap();
            writeln!(s, "    else if ({set} && {reset}) begin {q} = 1'b0; {qn} = 1'b0; end").unwrap();
        }
    }
    if !ins.is_empty() && !outs.is_empty() {
        writeln!(s, "  specify").unwrap();
        for i in &ins {
            for o in &outs {
                writeln!(s, "    ({} => {}) = (0.0, 0.0);", i.name, o.name).unwrap();
            }
        }
        writeln!(s, "  endspecify").unwrap();
    }
    writeln!(s, "endmodule").unwrap();
    s
}

pub fn file(cells: &[&Cell]) -> String {
    let mut s = String::from("// branchsense cell models (generated; do not edit)\n`timescale 1ns / 1ps\n");
    for c in cells {
        s.push('\n');
        s.push_str(&module(c));
    }
    s
}
