//! Verilog models for simulation (Icarus) and for OpenSTA/Yosys netlists:
//! one module per cell, logic from the cell's intent, a specify block with
//! an arc per input->output pair. Supply pins are left out (as the kit's
//! models do); tie, tap and fill cells get empty or constant modules.

use crate::geom::{Cell, PinDir};
use std::fmt::Write;

fn expr(liberty: &str) -> String {
    match liberty {
        "1" => "1'b1".into(),
        "0" => "1'b0".into(),
        e => e.replace('!', "~").replace('*', " & ").replace('+', " | ").replace('^', " ^ "),
    }
}

pub fn module(c: &Cell) -> String {
    let signals: Vec<_> = c.pins.iter().filter(|p| p.name != "VDD" && p.name != "VSS").collect();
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
    for (out, f) in &c.logic {
        writeln!(s, "  assign {out} = {};", expr(f)).unwrap();
    }
    let ins: Vec<_> = signals.iter().filter(|p| p.dir == PinDir::Input).collect();
    let outs: Vec<_> = signals.iter().filter(|p| p.dir == PinDir::Output).collect();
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
