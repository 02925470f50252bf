//! Netlist pieces every N-section TADL gate shares (PreH-Sing-1,
//! PreH-Diff-1) and the dynamic gates drawn beside them for the record:
//! the precharge PMOS and the cross-coupled sense amplifier, the delayed
//! sense enable, the series NMOS tree with its clocked foot, and the
//! differential XOR tree. Topologies derived from the paper's text and
//! Table I (its figures are lost).

use crate::geom::{MosKind, Nm, PinUse, Seq};
use crate::netlist::Circuit;

/// Precharge PMOS VDD->H and VDD->HB on CLK (low: precharge), the
/// cross-coupled PMOS P2 (VDD->H, gate HB) and P1 (VDD->HB, gate H) of width
/// wp; with `n` = Some((w, l1, l2)) also the amplifier's NMOS N2 (H->S, gate
/// HB, length l2) and N1 (HB->S, gate H, length l1). A conventional DCVS
/// gate has the PMOS only.
pub fn precharge_sa(c: &mut Circuit, wp: Nm, lmin: Nm, n: Option<(Nm, Nm, Nm)>) {
    c.pmos("H", "CLK", "VDD", wp, lmin);
    c.pmos("VDD", "HB", "H", wp, lmin);
    c.pmos("HB", "H", "VDD", wp, lmin);
    c.pmos("VDD", "CLK", "HB", wp, lmin);
    if let Some((w, l1, l2)) = n {
        c.nmos("S", "HB", "H", w, l2);
        c.nmos("HB", "H", "S", w, l1);
    }
}

/// CLK through `stages` inverters (NMOS wn, PMOS wp) to CLKD: d0, d1, ...
pub fn delay_chain(c: &mut Circuit, stages: i64, wn: Nm, wp: Nm, lmin: Nm) {
    let mut input = "CLK".to_string();
    for i in 0..stages {
        let out = if i + 1 == stages { "CLKD".to_string() } else { format!("d{i}") };
        c.nmos(&out, &input, "VSS", wn, lmin);
        c.pmos(&out, &input, "VDD", wp, lmin);
        input = out;
    }
}

/// The series tree `top` [A1] t1 [A2] .. [An] `bottom` of width w, and its
/// clocked foot `bottom` [CLK] VSS.
pub fn series_tree(c: &mut Circuit, top: &str, bottom: &str, n: i64, w: Nm, lmin: Nm) {
    let mut up = top.to_string();
    for i in 1..=n {
        let down = if i == n { bottom.to_string() } else { format!("t{i}") };
        c.nmos(&down, &format!("A{i}"), &up, w, lmin);
        up = down;
    }
    c.nmos("VSS", "CLK", bottom, w, lmin);
}

/// Tree node u(i,b): pulled down when A(i+1) ^ .. ^ An == b; H = u(0,0),
/// HB = u(0,1), F below the last level.
fn node(i: i64, b: i64, n: i64) -> String {
    match (i, b) {
        (0, 0) => "H".into(),
        (0, _) => "HB".into(),
        _ if i == n => "F".into(),
        _ => format!("u{i}_{b}"),
    }
}

/// The shared DCVS XOR tree of width w from H/HB down to F, and its
/// two-finger clocked foot F [CLK] VSS. Level i (1..n-1) joins u(i-1,b) to
/// u(i,b) through Ai_N and to u(i,1-b) through Ai; the last level joins
/// u(n-1,0) to F through An_N and u(n-1,1) to F through An. So H = A1 ^ ..
/// ^ An (pulled down when the XOR is 0) and HB its complement.
pub fn xor_tree(c: &mut Circuit, n: i64, w: Nm, lmin: Nm) {
    for i in 1..n {
        let (a, an) = (format!("A{i}"), format!("A{i}_N"));
        c.nmos(&node(i - 1, 0, n), &a, &node(i, 1, n), w, lmin);
        c.nmos(&node(i, 1, n), &an, &node(i - 1, 1, n), w, lmin);
        c.nmos(&node(i - 1, 1, n), &a, &node(i, 0, n), w, lmin);
        c.nmos(&node(i, 0, n), &an, &node(i - 1, 0, n), w, lmin);
    }
    c.nmos("F", &format!("A{n}_N"), &node(n - 1, 0, n), w, lmin);
    c.nmos(&node(n - 1, 1, n), &format!("A{n}"), "F", w, lmin);
    c.nmos("VSS", "CLK", "F", w, lmin);
    c.nmos("F", "CLK", "VSS", w, lmin);
}

/// Ports, logic and clocking of an N-section gate with outputs H / HB:
/// inputs A1.. (with their complements when `diff`), CLK, H, HB; H is the
/// function (`op` joins the inputs), HB its complement.
pub fn ports_hhb(c: &mut Circuit, n: i64, diff: bool, op: &str) {
    for i in 1..=n {
        c.input(&format!("A{i}"));
        if diff {
            c.input(&format!("A{i}_N"));
        }
    }
    c.clock("CLK");
    c.output("H");
    c.output("HB");
    let x: Vec<String> = (1..=n).map(|i| format!("A{i}")).collect();
    c.logic = vec![("H".into(), x.join(op)), ("HB".into(), format!("!({})", x.join(op)))];
    c.seq = Some(Seq::PrechargeHigh { clock: "CLK".into() });
    debug_assert!(c.ports.iter().any(|p| p.use_ == PinUse::Clock));
    let _ = MosKind::N;
}
