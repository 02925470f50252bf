//! Clocked cells: the TADL gates (Seq::PrechargeHigh: both outputs
//! precharged high while CLK is low; on the CLK rising edge the output whose
//! function is 0 for the inputs sampled then falls) and the SDL latches
//! (self-timed set/reset latches on precharged inputs).
//!
//! TADL, per corner, on the extracted netlist (ngspice):
//! - a screen of representative vectors (all zeros, all ones, each input
//!   alone high, each alone low) at the nominal CLK slew and load picks, per
//!   output, the vector whose evaluation is slowest; it also gives the
//!   minimum pulse widths: high = CLK rise (50 %) to the falling output at
//!   10 % VDD, low = CLK fall (50 %) to that output back at 90 % VDD (the
//!   largest over the vectors);
//! - CLK->output tables (CLK slew x load on both outputs) with those
//!   vectors: rising_edge = evaluation (cell_fall), falling_edge = precharge
//!   (cell_rise); internal energy = supply energy over the evaluation /
//!   precharge, less C*V^2 on the precharge;
//! - set-up and hold of each data input (a differential pair X, X_N switches
//!   together, complementary) by bracketing searches: the input toggles a
//!   time before (set-up) or after (hold) the CLK rise (50 % to 50 %), the
//!   other inputs hold a vector under which it decides the outputs; a point
//!   passes if, at the end of the high phase, the output the expected vector
//!   (new for set-up, old for hold) makes fall is below VDD/2, and the other
//!   never went below VDD/2 from the CLK rise on;
//! - leakage: precharge (mean of two vectors), and each evaluated state;
//!   input capacitances from the charge drawn by an input edge in precharge.

use super::bench::{header, window};
use super::logic::{vec_text, DataPort, Vector};
use super::setup::{Clocked, Corner, Setup};
use super::{num, sig, Arc, CellData, Constraint, Table, Timing, Trans, Workdir};
use crate::error::{Error, Result};
use crate::geom::{Cell, Seq};
use std::fmt::Write;

/// 20-80 % slew to the 0-100 % ramp of a linear edge.
pub(super) fn ramp(slew: f64) -> f64 {
    slew / 0.6
}

pub(super) fn head(c: &Cell, corner: &Corner, what: &str) -> String {
    format!(
        "* {} {what} at {}\n.lib cornerMOSlv.lib {}\n{}\n.temp {}\n.option reltol=1e-4 trtol=1\nVDD VDD 0 {}\nVSS VSS 0 0\n",
        c.name, corner.name, corner.model, super::include(&c.name), corner.temp, corner.vdd
    )
}

/// A piecewise-linear logic wave: start level, then edges (50 % time ns,
/// 0-100 % ramp ns, new level), in time order.
#[derive(Clone)]
pub(super) struct Wave {
    v0: bool,
    edges: Vec<(f64, f64, bool)>,
}

impl Wave {
    pub(super) fn new(v0: bool) -> Wave {
        Wave { v0, edges: Vec::new() }
    }
    pub(super) fn level(&self) -> bool {
        self.edges.last().map(|e| e.2).unwrap_or(self.v0)
    }
    pub(super) fn to(&mut self, t50: f64, ramp: f64, v: bool) {
        if v != self.level() {
            self.edges.push((t50, ramp, v));
        }
    }
    pub(super) fn pwl(&self, vdd: f64, invert: bool) -> String {
        let lv = |b: bool| if b != invert { vdd } else { 0.0 };
        let mut s = format!("0 {}", lv(self.v0));
        let mut cur = self.v0;
        for &(t, r, to) in &self.edges {
            write!(s, " {:.4}n {} {:.4}n {}", t - r / 2.0, lv(cur), t + r / 2.0, lv(to)).unwrap();
            cur = to;
        }
        s
    }
}

pub(super) fn rail(b: bool) -> String {
    if b { "VDD".into() } else { "VSS".into() }
}

pub(super) fn out_node(k: usize, j: usize) -> String {
    format!("o{k}_{j}")
}

/// Instance k of a TADL cell: data pins on `data(pin)`, the clock on CLK,
/// output j on o{k}_{j}.
pub(super) fn inst(c: &Cell, dp: &DataPort, k: usize, data: &dyn Fn(&str) -> String) -> String {
    let nodes: Vec<String> = c
        .ports
        .iter()
        .map(|p| {
            if p == &dp.clock {
                "CLK".to_string()
            } else if p == "VDD" || p == "VSS" {
                p.clone()
            } else if let Some(j) = dp.outputs.iter().position(|(o, _)| o == p) {
                out_node(k, j)
            } else {
                data(p)
            }
        })
        .collect();
    format!("X{k} {} {}\n", nodes.join(" "), c.name)
}

/// The rail a pin sits on for a constant vector.
pub(super) fn const_node(dp: &DataPort, v: &Vector, pin: &str) -> String {
    for (i, (x, xn)) in dp.vars.iter().enumerate() {
        if x == pin {
            return rail(v[i]);
        }
        if xn.as_deref() == Some(pin) {
            return rail(!v[i]);
        }
    }
    "VSS".into()
}

/// Sources for every data variable (and complement) following `waves`,
/// on nodes d{k}_{pin}.
pub(super) fn data_sources(dp: &DataPort, k: usize, waves: &[Wave], vdd: f64) -> String {
    let mut s = String::new();
    for ((x, xn), w) in dp.vars.iter().zip(waves) {
        writeln!(s, "VD{k}_{x} d{k}_{x} 0 PWL({})", w.pwl(vdd, false)).unwrap();
        if let Some(xn) = xn {
            writeln!(s, "VD{k}_{xn} d{k}_{xn} 0 PWL({})", w.pwl(vdd, true)).unwrap();
        }
    }
    s
}

pub(super) fn res_at<'a>(res: &'a [Vec<String>], key: &str) -> Result<&'a Vec<String>> {
    res.iter().find(|f| f.first().map(|x| x == key).unwrap_or(false)).ok_or_else(|| Error::msg(format!("no result {key}")))
}

/// Input capacitances, appended to a screen deck's control block: CLK low,
/// each variable toggled and back (with its complement, if the port has
/// one), the charge its source delivers per edge. Returns each pin's
/// (name, start, edge back, end) for `input_caps`.
pub(super) fn input_cap_deck(deck: &mut String, dp: &DataPort, base: &Vector, v: f64, rd: f64) -> Vec<(String, f64, f64, f64)> {
    let wc = window(rd, 0.0);
    let mut t = 0.0;
    let mut pins = Vec::new();
    writeln!(deck, "alter @VCLK[pwl] = [ 0 0 1 0 ]").unwrap();
    for (i, (x, xn)) in dp.vars.iter().enumerate() {
        let b = base[i];
        let mut w = Wave::new(b);
        w.to(t + rd, rd, !b);
        w.to(t + wc + rd, rd, b);
        // Each variable keeps the first vector's level outside its own slot.
        let as_vec = |inv: bool| w.pwl(v, inv).replace("n ", "e-9 ").replace('n', "e-9");
        writeln!(deck, "alter @VD0_{x}[pwl] = [ {} ]", as_vec(false)).unwrap();
        if let Some(xn) = xn {
            writeln!(deck, "alter @VD0_{xn}[pwl] = [ {} ]", as_vec(true)).unwrap();
        }
        for p in std::iter::once(x).chain(xn.iter()) {
            pins.push((p.clone(), t, t + wc, t + 2.0 * wc));
        }
        t += 2.0 * wc;
    }
    writeln!(deck, "tran 200p {t:.4}n").unwrap();
    for (n, (p, a, b, e)) in pins.iter().enumerate() {
        writeln!(
            deck,
            "meas tran qa{n} integ i(VD0_{p}) from={a:.4}n to={b:.4}n\nmeas tran qb{n} integ i(VD0_{p}) from={b:.4}n to={e:.4}n\necho \"RES c{n} $&qa{n} $&qb{n}\""
        )
        .unwrap();
    }
    pins
}

/// Pin capacitances (pF) from the results of `input_cap_deck`: the mean
/// charge of the two edges over VDD.
pub(super) fn input_caps(res: &[Vec<String>], pins: &[(String, f64, f64, f64)], v: f64) -> Result<Vec<(String, f64)>> {
    let mut caps = Vec::new();
    for (n, (p, ..)) in pins.iter().enumerate() {
        let f = res_at(res, &format!("c{n}"))?;
        let q = (num(f, 1, p)?.abs() + num(f, 2, p)?.abs()) / 2.0;
        caps.push((p.clone(), q / v * 1e12));
    }
    Ok(caps)
}

/// Every representative vector from the DC operating point at the nominal
/// point: each evaluates right and some make each output fall (else an
/// error), and the pulse widths.
pub struct Screen {
    /// Per vector making an output switch: (CLK rise to the high-pulse
    /// point, CLK fall to the low-pulse point), ns (`history::pulse_widths`).
    pub widths: Vec<(f64, f64)>,
    /// Data pin capacitances (pF), CLK low.
    pub caps: Vec<(String, f64)>,
}

pub fn screen(c: &Cell, dp: &DataPort, wd: &Workdir, k: &Clocked, corner: &Corner, tag: &str) -> Result<Screen> {
    let v = corner.vdd;
    let rc = ramp(k.nominal_slew_ns);
    let cands = dp.candidates();
    let (tr, tf) = (2.0 * rc, 2.0 * rc + k.high());
    // The low phase of the characterization clock is the room for the
    // precharge (a slower one fails the measurement and so the screen).
    let stop = tf + k.high();
    let mut clk = Wave::new(false);
    clk.to(tr, rc, true);
    clk.to(tf, rc, false);
    // One instance; each candidate is a transient of its own (sources
    // altered in the control loop, one ngspice process).
    let mut deck = head(c, corner, "vector screen");
    writeln!(deck, "VCLK CLK 0 PWL({})", clk.pwl(v, false)).unwrap();
    let waves: Vec<Wave> = cands[0].iter().map(|b| Wave::new(*b)).collect();
    deck.push_str(&data_sources(dp, 0, &waves, v));
    deck.push_str(&inst(c, dp, 0, &|p| format!("d0_{p}")));
    for j in 0..2 {
        writeln!(deck, "C0_{j} {} 0 {}p", out_node(0, j), k.nominal_load_pf).unwrap();
    }
    deck.push_str(".control\nset noaskquit\n");
    let (mid, lo, hi) = (0.5 * v, 0.1 * v, 0.9 * v);
    for (n, vec) in cands.iter().enumerate() {
        for ((x, xn), b) in dp.vars.iter().zip(vec) {
            let lv = |b: bool| if b { v } else { 0.0 };
            writeln!(deck, "alter @VD0_{x}[pwl] = [ 0 {} 1 {} ]", lv(*b), lv(*b)).unwrap();
            if let Some(xn) = xn {
                writeln!(deck, "alter @VD0_{xn}[pwl] = [ 0 {} 1 {} ]", lv(!*b), lv(!*b)).unwrap();
            }
        }
        let j = dp.falling(vec)?;
        let (o, other) = (out_node(0, j), out_node(0, 1 - j));
        writeln!(
            deck,
            "tran 100p {stop:.4}n\n\
             meas tran d trig v(CLK) val={mid} rise=1 targ v({o}) val={mid} fall=1\n\
             meas tran t trig v(CLK) val={mid} rise=1 targ v({o}) val={lo} fall=1\n\
             meas tran m min v({other}) from={:.4}n to={:.4}n\n\
             meas tran p trig v(CLK) val={mid} fall=1 targ v({o}) val={hi} td={:.4}n rise=1\n\
             echo \"RES {n} $&d $&t $&m $&p\"",
            tr - rc / 2.0,
            tf - rc / 2.0,
            tf - rc / 2.0
        )
        .unwrap();
    }
    let pins = input_cap_deck(&mut deck, dp, &cands[0], v, rc);
    deck.push_str("quit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_screen{tag}", c.name), &deck)?;
    let mut sc = Screen { widths: Vec::new(), caps: input_caps(&res, &pins, v)? };
    let mut falls = [false, false];
    for (n, vec) in cands.iter().enumerate() {
        let f = res_at(&res, &n.to_string())?;
        let what = format!("{} vector {}", c.name, vec_text(vec));
        let (d, t10, m, p) = (num(f, 1, &what)? * 1e9, num(f, 2, &what)? * 1e9, num(f, 3, &what)?, num(f, 4, &what)? * 1e9);
        if m < mid || tr + d > tf {
            return Err(Error::msg(format!("{what}: wrong evaluation at the nominal point (stay-high output down to {m:.3} V)")));
        }
        falls[dp.falling(vec)?] = true;
        sc.widths.push((t10, p));
    }
    if falls.contains(&false) {
        return Err(Error::msg(format!("{}: no representative vector makes each output fall", c.name)));
    }
    Ok(sc)
}

/// CLK->output arcs, CLK capacitance, pulse widths: the vector screen
/// from the DC operating point (pulse widths, pin capacitances, and the
/// first guess of the slowest vector per output), the evaluation histories
/// (`history::screen`: the slowest history, vector and arrival per output)
/// and the tables with them.
pub fn tadl_arcs(c: &Cell, dp: &DataPort, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let k = s.clocked()?;
    let sc = screen(c, dp, wd, k, corner, "")?;
    let evals = [super::history::Eval::Falls(0), super::history::Eval::Falls(1)];
    let worst = super::history::screen(c, dp, false, wd, k, corner, &evals, "")?;
    let scen: Vec<super::history::Scenario> = worst.iter().map(|w| w.scenario.clone()).collect();
    let t = super::history::tables(c, dp, false, wd, k, corner, &scen, &k.slews_ns, &k.loads_pf, s.digits, "")?;
    let mut d = CellData::default();
    for (p, cp) in &sc.caps {
        d.caps.push((p.clone(), sig(*cp, s.digits)));
    }
    // The high pulse: to the falling output at 10 % VDD, the slowest of
    // the DC-start vectors and of every evaluation history screened.
    let (high, low) = super::history::pulse_widths(&sc.widths, &worst);
    d.clock = Some((dp.clock.clone(), sig(high, s.digits), sig(low, s.digits)));
    let mut outs = Vec::new();
    for w in &worst {
        outs.push(dp.outputs[dp.falling(&w.scenario.vec)?].0.clone());
    }
    super::history::into_cell(&mut d, dp, k, t, &worst, &outs, s.digits);
    Ok(d)
}

/// Leakage per state, from DC operating points, each instance on its own
/// supply. Precharged: instances 0 and 1, CLK low, with a vector making
/// output 0 resp. 1 fall (mean of the two). Evaluated: instances 2 and 3,
/// CLK high, with those vectors and their outputs held at the evaluated
/// levels by ideal sources (an operating point of the latched sense
/// amplifier otherwise lands on its metastable point, and a transient
/// leaves the tree's floating nodes drifting for microseconds); the
/// high-side source's current counts as supply current.
pub fn tadl_leak(c: &Cell, dp: &DataPort, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let v = corner.vdd;
    let vecs = first_vectors(c, dp)?;
    let mut deck = head(c, corner, "leakage");
    let at = 1 + c.ports.iter().position(|p| p == "VDD").ok_or_else(|| Error::msg(format!("{} has no VDD port", c.name)))?;
    for n in 0..4 {
        let (vec, clk_high) = (&vecs[n % 2], n >= 2);
        writeln!(deck, "VDD{n} vdd{n} 0 {v}").unwrap();
        let x = inst(c, dp, n, &|p| const_node(dp, vec, p)).replace(" CLK ", if clk_high { " VDD " } else { " VSS " });
        let mut t: Vec<&str> = x.split_whitespace().collect();
        let own = format!("vdd{n}");
        t[at] = &own;
        writeln!(deck, "{}", t.join(" ")).unwrap();
        if clk_high {
            let j = n % 2;
            writeln!(deck, "VLO{n} {} 0 0\nVHI{n} {} 0 {v}", out_node(n, j), out_node(n, 1 - j)).unwrap();
        }
    }
    deck.push_str(".control\nset noaskquit\nop\n");
    for n in 0..4 {
        let hi = if n >= 2 { format!(" - i(VHI{n})") } else { String::new() };
        writeln!(deck, "let l{n} = -i(VDD{n}){hi}\necho \"RES l{n} $&l{n}\"").unwrap();
    }
    deck.push_str("quit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_leakage", c.name), &deck)?;
    let mut l = Vec::new();
    for n in 0..4 {
        l.push(num(res_at(&res, &format!("l{n}"))?, 1, "leakage")? * v * 1e12);
    }
    let (o0, o1) = (&dp.outputs[0].0, &dp.outputs[1].0);
    let pre = (l[0] + l[1]) / 2.0;
    let ck = &dp.clock;
    let mut d = CellData::default();
    d.leakage = vec![
        (format!("!{ck}"), sig(pre, s.digits)),
        (format!("{ck}*!{o0}*{o1}"), sig(l[2], s.digits)),
        (format!("{ck}*{o0}*!{o1}"), sig(l[3], s.digits)),
    ];
    // Half the time in precharge, half evaluated (either way alike).
    d.leakage_total = Some(sig(0.5 * pre + 0.25 * (l[2] + l[3]), s.digits));
    Ok(d)
}

/// The first representative vectors making output 0 and output 1 fall.
fn first_vectors(c: &Cell, dp: &DataPort) -> Result<Vec<Vector>> {
    let mut vecs: Vec<Vector> = vec![Vec::new(), Vec::new()];
    for vec in dp.candidates() {
        let j = dp.falling(&vec)?;
        if vecs[j].is_empty() {
            vecs[j] = vec;
        }
    }
    if vecs.iter().any(|x| x.is_empty()) {
        return Err(Error::msg(format!("{}: no representative vector makes each output fall", c.name)));
    }
    Ok(vecs)
}

/// The smallest passing offset of a monotone pass/fail `probe` (fails
/// below, passes above) within [lo, hi], to `res`. With a guess (the
/// neighbouring input's result) the bracket is grown from it in doubling
/// steps; without, the range is bisected (a probe passing everywhere ends
/// within `res` of the range start: the constraint is at most that).
pub(super) fn search(probe: &mut dyn FnMut(f64) -> Result<bool>, lo: f64, hi: f64, res: f64, guess: Option<f64>) -> Result<f64> {
    let (mut a, mut b);
    match guess {
        None => {
            // Passing everywhere converges to within `res` of the range start.
            a = lo;
            b = hi;
        }
        Some(g) => {
            let g = g.clamp(lo, hi);
            let mut d = 2.0 * res;
            if probe(g)? {
                b = g;
                loop {
                    if b <= lo {
                        return Ok(lo);
                    }
                    let x = (b - d).max(lo);
                    if probe(x)? {
                        b = x;
                        d *= 2.0;
                    } else {
                        a = x;
                        break;
                    }
                }
            } else {
                a = g;
                loop {
                    if a >= hi {
                        return Err(Error::msg(format!("fails even at {hi} ns (end of the search range)")));
                    }
                    let x = (a + d).min(hi);
                    if probe(x)? {
                        b = x;
                        break;
                    }
                    a = x;
                    d *= 2.0;
                }
            }
        }
    }
    let mut passed = b < hi;
    while b - a > res {
        let m = 0.5 * (a + b);
        if probe(m)? {
            b = m;
            passed = true;
        } else {
            a = m;
        }
    }
    if !passed && !probe(b)? {
        return Err(Error::msg(format!("fails even at {hi} ns (end of the search range)")));
    }
    Ok(b)
}

/// The smallest passing offset within [lo, hi], to `res`, of a probe that
/// returns a margin (passes where it is > 0; fails below the boundary,
/// passes above). The margin is close to linear near the boundary, so the
/// probes follow its zero: from a guess the bracket grows towards the
/// zero predicted by the last two probes (by steps from `res`, doubling
/// where no prediction holds); inside a bracket each round probes just
/// above and just below the zero predicted by its ends (regula falsi,
/// Illinois weighting), a round that does not halve the bracket is followed
/// by a bisection. Without a guess the range ends are probed first; passing
/// at `lo` gives `lo` (the constraint is at most that).
pub(super) fn search_margin(probe: &mut dyn FnMut(f64) -> Result<f64>, lo: f64, hi: f64, res: f64, guess: Option<f64>) -> Result<f64> {
    let fails_hi = || Error::msg(format!("fails even at {hi} ns (end of the search range)"));
    // The zero of the line through two probes, where the margin rises.
    let zero = |(x0, m0): (f64, f64), (x1, m1): (f64, f64)| -> Option<f64> {
        let sl = (m1 - m0) / (x1 - x0);
        (sl.is_finite() && sl > 0.0).then(|| x0 - m0 / sl)
    };
    let tol = res * (1.0 + 1e-9);
    // a: failing (x, margin); b: passing.
    let (mut a, mut b);
    match guess {
        None => {
            let m = probe(lo)?;
            if m > 0.0 {
                return Ok(lo);
            }
            a = (lo, m);
            let m = probe(hi)?;
            if m <= 0.0 {
                return Err(fails_hi());
            }
            b = (hi, m);
        }
        Some(g) => {
            let g = g.clamp(lo, hi);
            let first = (g, probe(g)?);
            let mut last = first;
            let mut prev: Option<(f64, f64)> = None;
            let mut d = res;
            if first.1 > 0.0 {
                b = first;
                loop {
                    if b.0 <= lo {
                        return Ok(lo);
                    }
                    // Past the predicted zero by half a step, at least one step.
                    let jump = prev.and_then(|p| zero(p, last)).map(|z| b.0 - z + 0.5 * res).filter(|j| *j > d).unwrap_or(d);
                    let x = (b.0 - jump).max(lo);
                    let p = (x, probe(x)?);
                    prev = Some(last);
                    last = p;
                    if p.1 > 0.0 {
                        b = p;
                        d *= 2.0;
                    } else {
                        a = p;
                        break;
                    }
                }
            } else {
                a = first;
                loop {
                    if a.0 >= hi {
                        return Err(fails_hi());
                    }
                    let jump = prev.and_then(|p| zero(p, last)).map(|z| z - a.0 + 0.5 * res).filter(|j| *j > d).unwrap_or(d);
                    let x = (a.0 + jump).min(hi);
                    let p = (x, probe(x)?);
                    prev = Some(last);
                    last = p;
                    if p.1 > 0.0 {
                        b = p;
                        break;
                    }
                    a = p;
                    d *= 2.0;
                }
            }
        }
    }
    // Illinois weights on the ends kept from round to round.
    let (mut wa, mut wb) = (1.0, 1.0);
    let mut bisect = false;
    while b.0 - a.0 > tol {
        let w0 = b.0 - a.0;
        let mid = a.0 + 0.5 * w0;
        let z = if bisect || w0 <= 2.0 * res { None } else { zero((a.0, a.1 * wa), (b.0, b.1 * wb)) };
        let (old_a, old_b) = (a.0, b.0);
        match z {
            None => {
                let p = (mid, probe(mid)?);
                if p.1 > 0.0 {
                    b = p;
                } else {
                    a = p;
                }
            }
            Some(z) => {
                // Just above the predicted zero, then just below it when the
                // margin there puts the zero within `res` (by the bracket's slope).
                let slope = (b.1 - a.1) / (b.0 - a.0);
                let x = (z + 0.5 * res).clamp(a.0 + 0.25 * res, b.0 - 0.25 * res);
                let p = (x, probe(x)?);
                let near = p.1.abs() < slope * res;
                if p.1 > 0.0 {
                    b = p;
                    let y = x - res;
                    if near && y > a.0 {
                        let q = (y, probe(y)?);
                        if q.1 > 0.0 {
                            b = q;
                        } else {
                            a = q;
                        }
                    }
                } else {
                    a = p;
                    let y = x + res;
                    if near && y < b.0 {
                        let q = (y, probe(y)?);
                        if q.1 > 0.0 {
                            b = q;
                        } else {
                            a = q;
                        }
                    }
                }
            }
        }
        // An end kept twice in a row weighs half (Illinois).
        wa = if a.0 == old_a { wa * 0.5 } else { 1.0 };
        wb = if b.0 == old_b { wb * 0.5 } else { 1.0 };
        bisect = !bisect && b.0 - a.0 > 0.5 * w0;
    }
    Ok(b.0)
}

/// The CLK rise (50 %, ns) of a set-up/hold search's transient (TADL and
/// domino): the data edges probed reach `setup_range_ns[1]` before it
/// (set-up) and `hold_range_ns[0]` after it (hold; negative: before); the
/// CLK rise comes the farther of the two, the data ramp `rd` and the CLK
/// ramp `rc` after t = 0.
pub fn search_clock_rise(k: &Clocked, rd: f64, rc: f64) -> f64 {
    k.setup_range_ns[1].max(-k.hold_range_ns[0]) + rd + rc
}

/// One of the four set-up/hold searches (q: 0 set-up rise, 1 set-up fall,
/// 2 hold rise, 3 hold fall; rise = the data input rising) for every data
/// variable in turn, in one interactive ngspice (one instance; the data
/// sources altered per probe). The other inputs hold a vector under which
/// the variable decides the outputs. Each input after the first starts
/// from the previous input's result.
pub fn tadl_setup_hold(c: &Cell, dp: &DataPort, q: usize, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let k = s.clocked()?;
    let v = corner.vdd;
    let (setup, rising) = (q < 2, q % 2 == 0);
    let range = if setup { k.setup_range_ns } else { k.hold_range_ns };
    let (rd, rc) = (ramp(k.nominal_slew_ns), ramp(k.nominal_slew_ns));
    let tr = search_clock_rise(k, rd, rc);
    let t_end = tr + k.high() - rc / 2.0;
    let mut clk = Wave::new(false);
    clk.to(tr, rc, true);
    clk.to(tr + k.high(), rc, false);
    let mid = 0.5 * v;
    let name = format!("{}_{}_{}", c.name, if setup { "setup" } else { "hold" }, if rising { "rise" } else { "fall" });
    let mut deck = head(c, corner, &format!("{name} search (interactive)"));
    // Searches decide pass/fail at a resolution of ps: the default relative
    // tolerance (1e-3) moves a boundary by < 5 ps and halves the time.
    deck = deck.replace(".option reltol=1e-4 trtol=1", ".option reltol=1e-3 trtol=1");
    writeln!(deck, "VCLK CLK 0 PWL({})", clk.pwl(v, false)).unwrap();
    let waves: Vec<Wave> = dp.vars.iter().map(|_| Wave::new(false)).collect();
    deck.push_str(&data_sources(dp, 0, &waves, v));
    deck.push_str(&inst(c, dp, 0, &|p| format!("d0_{p}")));
    for j in 0..2 {
        writeln!(deck, "C0_{j} {} 0 {}p", out_node(0, j), k.nominal_load_pf).unwrap();
    }
    deck.push_str(".end\n");
    let mut sess = wd.session(&name, &deck)?;
    let lv = |b: bool| if b { v } else { 0.0 };
    let mut d = CellData::default();
    let mut guess: Option<f64> = None;
    let names: Vec<&str> = dp.vars.iter().map(|x| x.0.as_str()).collect();
    let axes = super::history::setup_axes(s)?;
    let mut searched = Vec::new();
    for (vi, (x, xn)) in dp.vars.iter().enumerate() {
        let base = dp.sensitizing(vi)?;
        let mut hi_vec = base.clone();
        hi_vec[vi] = true;
        let (before, after) = if rising { (&base, &hi_vec) } else { (&hi_vec, &base) };
        let expect = if setup { after } else { before };
        let j = dp.falling(expect)?;
        let (o, other) = (out_node(0, j), out_node(0, 1 - j));
        // The other variables sit at the vector's values.
        let mut fixed = String::new();
        for (i, (y, yn)) in dp.vars.iter().enumerate().filter(|(i, _)| *i != vi) {
            let b = before[i];
            writeln!(fixed, "alter @VD0_{y}[pwl] = [ 0 {} 1 {} ]", lv(b), lv(b)).unwrap();
            if let Some(yn) = yn {
                writeln!(fixed, "alter @VD0_{yn}[pwl] = [ 0 {} 1 {} ]", lv(!b), lv(!b)).unwrap();
            }
        }
        sess.cmd(fixed.trim_end())?;
        let mut n_probe = 0;
        let mut probe = |off: f64| -> Result<bool> {
            n_probe += 1;
            let tc = if setup { tr - off } else { tr + off };
            let (ta, tb) = ((tc - rd / 2.0) * 1e-9, (tc + rd / 2.0) * 1e-9);
            let (b0, b1) = (before[vi], after[vi]);
            let mut cmd = format!("alter @VD0_{x}[pwl] = [ 0 {} {ta:e} {} {tb:e} {} ]\n", lv(b0), lv(b0), lv(b1));
            if let Some(xn) = xn {
                writeln!(cmd, "alter @VD0_{xn}[pwl] = [ 0 {} {ta:e} {} {tb:e} {} ]", lv(!b0), lv(!b0), lv(!b1)).unwrap();
            }
            write!(
                cmd,
                "tran 100p {t_end:.4}n\nmeas tran f find v({o}) at={t_end:.4}n\nmeas tran m min v({other}) from={:.4}n to={t_end:.4}n\n\
                 echo \"RES $&f $&m\"\ndestroy all",
                tr - rc / 2.0
            )
            .unwrap();
            let r = sess.res(&cmd)?;
            let f = r.first().ok_or_else(|| Error::msg(format!("{name} {x}: probe at {off} ns gave no result")))?;
            let what = format!("{name} {x} probe at {off} ns");
            Ok(num(f, 0, &what)? < mid && num(f, 1, &what)? > mid)
        };
        let val = search(&mut probe, range[0], range[1], k.resolution_ns, guess)
            .map_err(|e| Error::msg(format!("{name} {x}: {e}")))?;
        guess = Some(val);
        searched.push(val);
        let (val, table) = super::history::constraint_value(k, &axes, setup, val, s.digits);
        let kind = if setup { "setup_rising" } else { "hold_rising" };
        // A complement input moves the other way.
        for (pin, up) in std::iter::once((x, rising)).chain(xn.iter().map(|p| (p, !rising))) {
            let (r, f, rt, ft) = if up { (val, f64::NAN, table.clone(), None) } else { (f64::NAN, val, None, table.clone()) };
            d.constraints.push(Constraint { pin: pin.clone(), related: dp.clock.clone(), kind, rise: r, fall: f, rise_t: rt, fall_t: ft });
        }
        if q == 0 {
            d.notes.push(format!("{x}: set-up/hold with {} = {} ({x} toggled)", names.join(" "), vec_text(&base)));
        }
    }
    sess.finish()?;
    if setup {
        d.notes.push(super::history::setup_note(k, rising, &searched));
    }
    Ok(d)
}

/// The falling-edge hold of every data variable for one data direction
/// (`rising`: the input rising; a complement input falls with it): the
/// data edge's 50 % point after the CLK fall's 50 % point (negative: before
/// the fall, in the high phase) from which on a change no longer disturbs
/// the evaluated outputs. A TADL gate evaluates the old vector (CLK rise at
/// the nominal slew, a high phase of the characterization clock), CLK falls
/// with the table's CLK transition, the variable toggles with the table's
/// data transition; a point passes if the output the old vector makes fall
/// is below VDD/2 at the CLK fall (50 %) and the other never went below
/// VDD/2 from the CLK rise to the end of the low phase that follows. A
/// domino gate (`domino`): an output the old vector makes rise is above
/// VDD/2 at the CLK fall; one it leaves low stays below domino::GLITCH x
/// VDD from the CLK rise to the end of the low phase. A point is searched
/// to `resolution_ns` within `hold_falling_range_ns`; one passing at the
/// range start gets the range start (the constraint is at most that). The
/// other variables hold a vector under which the variable decides the
/// outputs. Tables: `hold_falling_clk_slews_ns` x
/// `hold_falling_data_slews_ns`; each variable is also searched at the
/// nominal slews, and its table raised where it would be optimistic there
/// (`raise_to`). One interactive ngspice.
pub fn hold_falling(c: &Cell, dp: &DataPort, rising: bool, domino: bool, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let k = s.clocked()?;
    let v = corner.vdd;
    let range = k.hold_falling_range_ns;
    let rn = ramp(k.nominal_slew_ns);
    let (tr, tf) = (2.0 * rn, 2.0 * rn + k.high());
    // To the end of the low phase that follows (where the next rise would be).
    let t_end = tf + k.high();
    let name = format!("{}_hold_falling_{}", c.name, if rising { "rise" } else { "fall" });
    let mut deck = head(c, corner, &format!("{name} search (interactive)"));
    // As the set-up/hold searches: pass/fail at ps resolution.
    deck = deck.replace(".option reltol=1e-4 trtol=1", ".option reltol=1e-3 trtol=1");
    writeln!(deck, "VCLK CLK 0 PWL(0 0 1 0)").unwrap();
    let waves: Vec<Wave> = dp.vars.iter().map(|_| Wave::new(false)).collect();
    deck.push_str(&data_sources(dp, 0, &waves, v));
    deck.push_str(&inst(c, dp, 0, &|p| format!("d0_{p}")));
    for j in 0..dp.outputs.len() {
        writeln!(deck, "C0_{j} {} 0 {}p", out_node(0, j), k.nominal_load_pf).unwrap();
    }
    deck.push_str(".end\n");
    let mut sess = wd.session(&name, &deck)?;
    let lv = |b: bool| if b { v } else { 0.0 };
    let as_vec = |w: &Wave, inv: bool| w.pwl(v, inv).replace("n ", "e-9 ").replace('n', "e-9");
    let (cs, ds) = (&k.hold_falling_clk_slews_ns, &k.hold_falling_data_slews_ns);
    // Table points in index space, the data transition outer.
    let points: Vec<(usize, usize)> = (0..ds.len()).flat_map(|j| (0..cs.len()).map(move |i| (i, j))).collect();
    let mut d = CellData::default();
    // The previous variable's table (before any raise) and nominal value.
    let mut prev: Option<(Table, f64)> = None;
    let mut raises = Vec::new();
    for (vi, (x, xn)) in dp.vars.iter().enumerate() {
        let base = dp.sensitizing(vi)?;
        let mut hi_vec = base.clone();
        hi_vec[vi] = true;
        let before = if rising { base.clone() } else { hi_vec.clone() };
        let mut fixed = String::new();
        for (i, (y, yn)) in dp.vars.iter().enumerate().filter(|(i, _)| *i != vi) {
            let b = before[i];
            writeln!(fixed, "alter @VD0_{y}[pwl] = [ 0 {} 1 {} ]", lv(b), lv(b)).unwrap();
            if let Some(yn) = yn {
                writeln!(fixed, "alter @VD0_{yn}[pwl] = [ 0 {} 1 {} ]", lv(!b), lv(!b)).unwrap();
            }
        }
        sess.cmd(fixed.trim_end())?;
        // f: the output the old vector decides, at the CLK fall; m: the
        // extreme of the output that must not move.
        let (o, other, ext) = if domino {
            (out_node(0, 0), out_node(0, 0), "max")
        } else {
            let j = dp.falling(&before)?;
            (out_node(0, j), out_node(0, 1 - j), "min")
        };
        let up = dp.value(0, &before);
        let mut point = |sc: f64, sd: f64, guess: Option<f64>| -> Result<f64> {
            let mut clk = Wave::new(false);
            clk.to(tr, rn, true);
            clk.to(tf, ramp(sc), false);
            sess.cmd(&format!("alter @VCLK[pwl] = [ {} ]", as_vec(&clk, false)))?;
            let rd = ramp(sd);
            let what = format!("{name} {x} CLK {sc} ns data {sd} ns");
            let mut probe = |off: f64| -> Result<f64> {
                let mut w = Wave::new(before[vi]);
                w.to(tf + off, rd, !before[vi]);
                let mut cmd = format!("alter @VD0_{x}[pwl] = [ {} ]\n", as_vec(&w, false));
                if let Some(xn) = xn {
                    writeln!(cmd, "alter @VD0_{xn}[pwl] = [ {} ]", as_vec(&w, true)).unwrap();
                }
                write!(
                    cmd,
                    "tran 100p {t_end:.4}n\nmeas tran f find v({o}) at={tf:.4}n\nmeas tran m {ext} v({other}) from={:.4}n to={t_end:.4}n\n\
                     echo \"RES $&f $&m\"\ndestroy all",
                    tr - rn / 2.0
                )
                .unwrap();
                let r = sess.res(&cmd)?;
                let f = r.first().ok_or_else(|| Error::msg(format!("{what}: probe at {off} ns gave no result")))?;
                let w = format!("{what} probe at {off} ns");
                Ok(hold_falling_margin(domino, up, num(f, 0, &w)?, num(f, 1, &w)?, v))
            };
            search_margin(&mut probe, range[0], range[1], k.resolution_ns, guess).map_err(|e| Error::msg(format!("{what}: {e}")))
        };
        let mut table: Table = vec![vec![f64::NAN; ds.len()]; cs.len()];
        // Each variable: the nominal slews first (from the previous
        // variable's value there), then the table points from the nominal
        // value shifted as the previous variable's was; the first variable
        // adds the shifts it has already measured (they add up nearly).
        let nv = point(k.nominal_slew_ns, k.nominal_slew_ns, prev.as_ref().map(|p| p.1))?;
        for &(i, j) in &points {
            let guess = match &prev {
                Some((pt, pn)) => nv + pt[i][j] - pn,
                None => {
                    let known = |a: usize, b: usize| Some(table[a][b]).filter(|x| !x.is_nan());
                    match (known(i, 0), known(0, j), known(0, 0)) {
                        (Some(a), Some(b), Some(c)) if i > 0 && j > 0 => a + b - c,
                        _ => nv,
                    }
                }
            };
            table[i][j] = point(cs[i], ds[j], Some(guess))?;
        }
        prev = Some((table.clone(), nv));
        raises.push(raise_to(&mut table, cs, ds, k.nominal_slew_ns, nv));
        let t: Table = table.iter().map(|r| r.iter().map(|x| sig(*x, s.digits)).collect()).collect();
        let at_nominal = sig(interpolate(&table, cs, ds, k.nominal_slew_ns, k.nominal_slew_ns), s.digits);
        // A complement input moves the other way.
        for (pin, up) in std::iter::once((x, rising)).chain(xn.iter().map(|p| (p, !rising))) {
            let (r, f, rt, ft) = if up { (at_nominal, f64::NAN, Some(t.clone()), None) } else { (f64::NAN, at_nominal, None, Some(t.clone())) };
            d.constraints.push(Constraint { pin: pin.clone(), related: dp.clock.clone(), kind: "hold_falling", rise: r, fall: f, rise_t: rt, fall_t: ft });
        }
    }
    sess.finish()?;
    d.notes.extend(raise_note(rising, &raises));
    Ok(d)
}

/// The Liberty note of the falling-edge hold tables' raise to the values
/// searched at the nominal slews (`raises`, ns, one per input): the largest
/// raise, none if no table was raised.
fn raise_note(rising: bool, raises: &[f64]) -> Option<String> {
    let max_raise = super::largest(raises);
    (max_raise > 0.0).then(|| {
        format!(
            "hold_falling, data {}: tables raised by up to {} ps to the values searched at the nominal slews",
            if rising { "rising" } else { "falling" },
            sig(max_raise * 1e3, 2)
        )
    })
}

/// The margin of a falling-edge hold probe (> 0 passes), from `f`, the
/// output the old vector decides, at the CLK fall, and `m`, the extreme of
/// the output that must not move (V). TADL: the decided output below VDD/2
/// and the other's least value above it, the smaller of the two margins
/// (V). Domino (`up`: the old vector makes the output rise): the output
/// above VDD/2; else its greatest value below domino::GLITCH x VDD, as the
/// logarithm of their ratio (a glitch grows about exponentially with the
/// offset, through the keeper loop: its logarithm is near linear).
pub fn hold_falling_margin(domino: bool, up: bool, f: f64, m: f64, vdd: f64) -> f64 {
    let mid = 0.5 * vdd;
    if !domino {
        (mid - f).min(m - mid)
    } else if up {
        f - mid
    } else {
        (super::domino::GLITCH * vdd / m.max(1e-6)).ln()
    }
}

/// Bilinear interpolation (extrapolated past the ends) of a table
/// [index_1][index_2] at (x, y).
pub fn interpolate(t: &Table, i1: &[f64], i2: &[f64], x: f64, y: f64) -> f64 {
    let locate = |ax: &[f64], v: f64| -> (usize, usize, f64) {
        if ax.len() < 2 {
            return (0, 0, 0.0);
        }
        let i = ax.windows(2).position(|w| v <= w[1]).unwrap_or(ax.len() - 2);
        (i, i + 1, (v - ax[i]) / (ax[i + 1] - ax[i]))
    };
    let ((a0, a1, wa), (b0, b1, wb)) = (locate(i1, x), locate(i2, y));
    let row = |a: usize| (1.0 - wb) * t[a][b0] + wb * t[a][b1];
    (1.0 - wa) * row(a0) + wa * row(a1)
}

/// A falling-edge hold table may be coarse, but not optimistic: where its
/// interpolation at the nominal slews lies below the value searched there
/// (a smaller hold would let data change later than measured), every
/// value is raised by the difference. Returns the raise (ns, 0 if none).
pub fn raise_to(t: &mut Table, i1: &[f64], i2: &[f64], nominal: f64, measured: f64) -> f64 {
    let r = (measured - interpolate(t, i1, i2, nominal, nominal)).max(0.0);
    for v in t.iter_mut().flatten() {
        *v += r;
    }
    r
}

// ---------------------------------------------------------------- latches

/// The latch's pins: (set input, reset input, Q, QN, active low).
pub fn latch_pins(c: &Cell) -> Option<(String, String, String, String, bool)> {
    match &c.seq {
        Some(Seq::SrLatch { set_n, reset_n, q, qn }) => Some((set_n.clone(), reset_n.clone(), q.clone(), qn.clone(), true)),
        Some(Seq::SrLatchHigh { set, reset, q, qn }) => Some((set.clone(), reset.clone(), q.clone(), qn.clone(), false)),
        _ => None,
    }
}

/// Arcs of a latch over `slews` x `loads` (both outputs loaded alike): for
/// each input's active edge, input->Q and input->QN. The input's return to
/// its inactive (precharged) level changes nothing and has no arc. Returns
/// the arcs and the input capacitances (pF, middle point).
#[allow(clippy::too_many_arguments)]
pub fn latch_tables(
    c: &Cell,
    wd: &Workdir,
    corner: &Corner,
    slews: &[f64],
    loads: &[f64],
    window_load: f64,
    digits: i32,
    nominal_slew: f64,
    tag: &str,
) -> Result<(Vec<Arc>, Vec<(String, f64)>)> {
    let (set, reset, q, qn, active_low) = latch_pins(c).ok_or_else(|| Error::msg(format!("{} is not a latch", c.name)))?;
    let v = corner.vdd;
    let max_load = window_load;
    let inactive = active_low;
    let (mut ws, mut wr) = (Wave::new(inactive), Wave::new(inactive));
    // Set first, to leave the operating point's state.
    let r0 = ramp(nominal_slew);
    let w0 = window(r0, max_load);
    ws.to(r0, r0, !inactive);
    ws.to(w0 + r0, r0, inactive);
    let mut t = 2.0 * w0;
    // (slew index, is reset, start, release, end)
    let mut ev = Vec::new();
    for (i, s) in slews.iter().enumerate() {
        let r = ramp(*s);
        let w = window(r, max_load);
        for is_reset in [true, false] {
            let wv = if is_reset { &mut wr } else { &mut ws };
            wv.to(t + r, r, !inactive);
            wv.to(t + w + r, r, inactive);
            ev.push((i, is_reset, t, t + w, t + 2.0 * w));
            t += 2.0 * w;
        }
    }
    let mut deck = header(c, corner, "latch arcs");
    writeln!(deck, "VS {set} 0 PWL({})\nVR {reset} 0 PWL({})\nCQ {q} 0 1f\nCQN {qn} 0 1f", ws.pwl(v, false), wr.pwl(v, false)).unwrap();
    deck.push_str(".control\nset noaskquit\n");
    let loads_f: Vec<String> = loads.iter().map(|l| format!("{:e}", l * 1e-12)).collect();
    writeln!(deck, "foreach cl {}\nalter CQ $cl\nalter CQN $cl\ntran 200p {t:.4}n", loads_f.join(" ")).unwrap();
    let (lo, mid, hi) = (0.2 * v, 0.5 * v, 0.8 * v);
    let ind = if active_low { "fall" } else { "rise" };
    for (e, &(_, is_reset, t0, t1, t2)) in ev.iter().enumerate() {
        let (src, pin) = if is_reset { ("VR", &reset) } else { ("VS", &set) };
        // reset: Q falls, QN rises; set: Q rises, QN falls.
        let (qd, nd) = if is_reset { ("fall", "rise") } else { ("rise", "fall") };
        let sl = |d: &str| if d == "rise" { (lo, hi) } else { (hi, lo) };
        let ((qa, qb), (na, nb)) = (sl(qd), sl(nd));
        writeln!(
            deck,
            "meas tran dq{e} trig v({pin}) val={mid} td={t0:.4}n {ind}=1 targ v({q}) val={mid} td={t0:.4}n {qd}=1\n\
             meas tran sq{e} trig v({q}) val={qa} td={t0:.4}n {qd}=1 targ v({q}) val={qb} td={t0:.4}n {qd}=1\n\
             meas tran dn{e} trig v({pin}) val={mid} td={t0:.4}n {ind}=1 targ v({qn}) val={mid} td={t0:.4}n {nd}=1\n\
             meas tran sn{e} trig v({qn}) val={na} td={t0:.4}n {nd}=1 targ v({qn}) val={nb} td={t0:.4}n {nd}=1\n\
             meas tran en{e} integ i(VDD) from={t0:.4}n to={t2:.4}n\n\
             meas tran qa{e} integ i({src}) from={t0:.4}n to={t1:.4}n\n\
             meas tran qb{e} integ i({src}) from={t1:.4}n to={t2:.4}n\n\
             echo \"RES $cl {e} $&dq{e} $&sq{e} $&dn{e} $&sn{e} $&en{e} $&qa{e} $&qb{e}\""
        )
        .unwrap();
    }
    deck.push_str("end\nquit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_latch{tag}", c.name), &deck)?;
    let (ns, nl) = (slews.len(), loads.len());
    let zero = || -> Table { vec![vec![0.0; nl]; ns] };
    let tr = || Trans { delay: zero(), tr: zero(), energy: zero() };
    // [reset, set] x [Q, QN]
    let mut t4 = [[tr(), tr()], [tr(), tr()]];
    let mut caps = [(0.0, 0), (0.0, 0)];
    let r = |x: f64| sig(x, digits);
    for f in &res {
        let load_f = num(f, 0, "load")?;
        let jl = loads_f.iter().position(|x| (x.parse::<f64>().unwrap() - load_f).abs() < 1e-18).unwrap_or(0);
        let e: usize = f[1].parse().unwrap_or(0);
        let (i, is_reset, ..) = ev[e];
        let a = if is_reset { 0 } else { 1 };
        let what = format!("{} {} slew {} load {}", c.name, if is_reset { &reset } else { &set }, slews[i], loads[jl]);
        let g = |n: usize| num(f, n, &what);
        // The event's supply energy less C V^2 on the output that rose, on the
        // direct (negative-unate) arc; the other arc gets none.
        let energy = r(-g(6)? * v * 1e12 - loads[jl] * v * v);
        for (o, (dn, sn)) in [(2, 3), (4, 5)].into_iter().enumerate() {
            t4[a][o].delay[i][jl] = r(g(dn)? * 1e9);
            t4[a][o].tr[i][jl] = r(g(sn)? * 1e9);
        }
        let direct = direct_output(is_reset, active_low);
        t4[a][direct].energy[i][jl] = energy;
        if i == ns / 2 && jl == nl / 2 {
            caps[a].0 += (g(7)?.abs() + g(8)?.abs()) / 2.0 / v * 1e12;
            caps[a].1 += 1;
        }
    }
    let mut arcs = Vec::new();
    for (a, pin) in [(0, &reset), (1, &set)] {
        for (o, out) in [(0, &q), (1, &qn)] {
            // reset: Q falls, QN rises; set: Q rises, QN falls.
            let out_rises = (a == 1) == (o == 0);
            let in_rises = !active_low;
            let tables = t4[a][o].clone();
            arcs.push(Arc {
                from: pin.clone(),
                to: out.clone(),
                timing: Timing::Combinational { negative: out_rises != in_rises },
                clocked: false,
                rise: out_rises.then(|| tables.clone()),
                fall: (!out_rises).then_some(tables),
            });
        }
    }
    let cap = |a: usize| if caps[a].1 > 0 { sig(caps[a].0 / caps[a].1 as f64, digits) } else { 0.0 };
    Ok((arcs, vec![(reset.clone(), cap(0)), (set.clone(), cap(1))]))
}

/// The output an input acts on directly (0 = Q, 1 = QN): the one whose
/// gate it drives, i.e. the negative-unate arc. SR NAND pair (active low):
/// set_n drives Q's NAND, reset_n QN's. NOR pair (active high): set drives
/// QN's NOR, reset Q's.
fn direct_output(is_reset: bool, active_low: bool) -> usize {
    match (active_low, is_reset) {
        (true, false) | (false, true) => 0,
        _ => 1,
    }
}

/// A latch: arcs, input capacitances, leakage holding each state.
pub fn latch(c: &Cell, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let k = s.clocked()?;
    let max_load = super::largest(&s.tables.loads_pf);
    let (arcs, caps) = latch_tables(c, wd, corner, &s.tables.slews_ns, &s.tables.loads_pf, max_load, s.digits, k.nominal_slew_ns, "")?;
    let (set, reset, q, qn, active_low) = latch_pins(c).unwrap();
    let v = corner.vdd;
    let inactive = active_low;
    // DC operating points holding Q = 1 (instance 0) and Q = 0 (instance
    // 1), inputs inactive, each on its own supply; the outputs held at
    // their levels by ideal sources (a bistable pair's operating point can
    // land on its metastable point), the high one's current counted as
    // supply current.
    let mut deck = head(c, corner, "latch leakage");
    let at = 1 + c.ports.iter().position(|p| p == "VDD").ok_or_else(|| Error::msg(format!("{} has no VDD port", c.name)))?;
    for n in 0..2 {
        writeln!(deck, "VDD{n} vdd{n} 0 {v}").unwrap();
        let nodes: Vec<String> = c
            .ports
            .iter()
            .enumerate()
            .map(|(i, p)| {
                if i + 1 == at {
                    format!("vdd{n}")
                } else if p == &set || p == &reset {
                    rail(inactive)
                } else if p == "VSS" || p == "VDD" {
                    p.clone()
                } else {
                    format!("{}{n}", p.to_lowercase())
                }
            })
            .collect();
        writeln!(deck, "X{n} {} {}", nodes.join(" "), c.name).unwrap();
        let (h, l) = if n == 0 { (&q, &qn) } else { (&qn, &q) };
        writeln!(deck, "VHI{n} {}{n} 0 {v}\nVLO{n} {}{n} 0 0", h.to_lowercase(), l.to_lowercase()).unwrap();
    }
    deck.push_str(".control\nset noaskquit\nop\n");
    for n in 0..2 {
        writeln!(deck, "let l{n} = -i(VDD{n}) - i(VHI{n})\necho \"RES l{n} $&l{n}\"").unwrap();
    }
    deck.push_str("quit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_leakage", c.name), &deck)?;
    let l0 = num(res_at(&res, "l0")?, 1, "leakage")? * v * 1e12;
    let l1 = num(res_at(&res, "l1")?, 1, "leakage")? * v * 1e12;
    let mut ins = [set.clone(), reset.clone()];
    ins.sort();
    let hold = ins.iter().map(|p| if inactive { p.clone() } else { format!("!{p}") }).collect::<Vec<_>>().join("*");
    let mut d = CellData { arcs, caps, ..Default::default() };
    d.leakage = vec![(format!("{hold}*{q}"), sig(l0, s.digits)), (format!("{hold}*!{q}"), sig(l1, s.digits))];
    d.notes.push(format!(
        "Self-timed latch: {} {set} sets {q}, {} {reset} resets it; both {} hold. Arcs are the active input edge only; both outputs carry the table load.",
        if active_low { "a low on" } else { "a high on" },
        if active_low { "a low on" } else { "a high on" },
        if active_low { "high" } else { "low" }
    ));
    Ok(d)
}

// ---------------------------------------------------------------- datasheet waveforms

/// Four clock cycles, the data alternating between vecs[0] and vecs[1]
/// (changing an eighth of a period into each cycle), the gate instance;
/// returns the stop time (a final half period of precharge).
fn four_cycles(deck: &mut String, c: &Cell, dp: &DataPort, vecs: &[Vec<bool>], t: f64, r: f64, v: f64) -> f64 {
    let mut clk = Wave::new(false);
    let mut data: Vec<Wave> = (0..dp.vars.len()).map(|i| Wave::new(vecs[0][i])).collect();
    for n in 0..4 {
        let t0 = n as f64 * t;
        for (d, b) in data.iter_mut().zip(&vecs[n % 2]) {
            d.to(t0 + t / 8.0, r, *b);
        }
        clk.to(t0 + t / 2.0, r, true);
        clk.to(t0 + t, r, false);
    }
    writeln!(deck, "VCLK CLK 0 PWL({})", clk.pwl(v, false)).unwrap();
    deck.push_str(&data_sources(dp, 0, &data, v));
    deck.push_str(&inst(c, dp, 0, &|p| format!("d0_{p}")));
    4.0 * t + t / 2.0
}

/// A short transient for a datasheet plot, written by `wrdata` to `out`:
/// a TADL cell over four cycles of the characterization clock (vectors
/// alternately making each output fall, changed a quarter into the low
/// phase), loaded by `load` (its latch, if given; else the nominal load);
/// a domino gate over four cycles, alternately making its output rise and
/// leaving it low, the nominal load on the output; a latch set, reset, set,
/// reset. Returns the deck, the vectors recorded
/// and their labels.
pub fn wave_deck(c: &Cell, load: Option<&Cell>, k: &Clocked, corner: &Corner, out: &std::path::Path) -> Result<(String, Vec<String>, Vec<String>)> {
    let v = corner.vdd;
    let r = ramp(k.nominal_slew_ns);
    let t = k.period_ns;
    let mut deck = head(c, corner, "datasheet waveform");
    let (mut sigs, mut labels) = (Vec::new(), Vec::new());
    let stop;
    if let Some(Seq::PrechargeHigh { clock }) = &c.seq {
        let dp = DataPort::of(c, clock)?;
        let vecs = first_vectors(c, &dp)?;
        stop = four_cycles(&mut deck, c, &dp, &vecs, t, r, v);
        sigs.push("v(clk)".to_string());
        labels.push(clock.clone());
        for (x, _) in &dp.vars {
            sigs.push(format!("v(d0_{})", x.to_lowercase()));
            labels.push(x.clone());
        }
        for (j, (o, _)) in dp.outputs.iter().enumerate() {
            sigs.push(format!("v({})", out_node(0, j)));
            labels.push(o.clone());
        }
        match load {
            Some(l) => {
                writeln!(deck, "{}", super::include(&l.name)).unwrap();
                let nodes: Vec<String> = l
                    .ports
                    .iter()
                    .map(|p| match dp.outputs.iter().position(|(o, _)| o == p) {
                        Some(j) => out_node(0, j),
                        None if p == "VDD" || p == "VSS" => p.clone(),
                        None => format!("l_{}", p.to_lowercase()),
                    })
                    .collect();
                writeln!(deck, "XL {} {}", nodes.join(" "), l.name).unwrap();
                for p in l.pins.iter().filter(|p| p.dir == crate::geom::PinDir::Output) {
                    sigs.push(format!("v(l_{})", p.name.to_lowercase()));
                    labels.push(format!("{}.{}", l.name, p.name));
                }
            }
            None => {
                for j in 0..2 {
                    writeln!(deck, "C0_{j} {} 0 {}p", out_node(0, j), k.nominal_load_pf).unwrap();
                }
            }
        }
    } else if let Some(Seq::Domino { clock }) = &c.seq {
        // A domino gate: cycles alternately making the output rise and
        // leaving it low, the nominal load on the output.
        let dp = DataPort::domino(c, clock)?;
        let cands = dp.candidates();
        let up = cands.iter().find(|x| dp.value(0, x)).cloned();
        let low = cands.iter().find(|x| !dp.value(0, x)).cloned();
        let (Some(up), Some(low)) = (up, low) else {
            return Err(Error::msg(format!("{}: no vector makes the output rise, or none leaves it low", c.name)));
        };
        let vecs = [up, low];
        stop = four_cycles(&mut deck, c, &dp, &vecs, t, r, v);
        writeln!(deck, "C0_0 {} 0 {}p", out_node(0, 0), k.nominal_load_pf).unwrap();
        sigs.push("v(clk)".to_string());
        labels.push(clock.clone());
        for (x, _) in &dp.vars {
            sigs.push(format!("v(d0_{})", x.to_lowercase()));
            labels.push(x.clone());
        }
        sigs.push(format!("v({})", out_node(0, 0)));
        labels.push(dp.outputs[0].0.clone());
    } else if let Some((set, reset, q, qn, active_low)) = latch_pins(c) {
        let inactive = active_low;
        let (mut ws, mut wr) = (Wave::new(inactive), Wave::new(inactive));
        for n in 0..4 {
            let t0 = n as f64 * t;
            let w = if n % 2 == 0 { &mut ws } else { &mut wr };
            w.to(t0 + t / 4.0, r, !inactive);
            w.to(t0 + 3.0 * t / 4.0, r, inactive);
        }
        stop = 4.0 * t;
        writeln!(deck, "VS {set} 0 PWL({})\nVR {reset} 0 PWL({})", ws.pwl(v, false), wr.pwl(v, false)).unwrap();
        writeln!(deck, "XDUT {} {}\nCQ {q} 0 {}p\nCQN {qn} 0 {}p", c.ports.join(" "), c.name, k.nominal_load_pf, k.nominal_load_pf).unwrap();
        for p in [&set, &reset, &q, &qn] {
            sigs.push(format!("v({})", p.to_lowercase()));
            labels.push(p.clone());
        }
    } else {
        return Err(Error::msg(format!("{}: no waveform bench for this cell", c.name)));
    }
    writeln!(
        deck,
        ".control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\noption numdgt=6\ntran 10p {stop:.4}n\nwrdata {} {}\necho \"RES done\"\nquit\n.endc\n.end",
        out.display(),
        sigs.join(" ")
    )
    .unwrap();
    Ok((deck, sigs, labels))
}

#[cfg(test)]
mod tests {
    use super::search;

    #[test]
    fn the_search_clock_rises_after_the_earlier_first_probe_either_way() {
        let mut k = super::super::history::tests::test_clocked();
        // The set-up range reaching further before the CLK rise, then the hold range.
        k.setup_range_ns = [-2.0, 0.9];
        k.hold_range_ns = [-0.4, 2.0];
        assert!((super::search_clock_rise(&k, 0.1, 0.2) - 1.2).abs() < 1e-12);
        k.setup_range_ns = [-2.0, 0.4];
        k.hold_range_ns = [-0.9, 2.0];
        assert!((super::search_clock_rise(&k, 0.1, 0.2) - 1.2).abs() < 1e-12);
    }

    #[test]
    fn hold_falling_margin_takes_the_worse_condition_in_either_order() {
        let v = 1.2;
        // TADL: both hold; the decided output short (the other fine); the
        // other output dipped (the decided one fine): each side decides.
        assert!((super::hold_falling_margin(false, false, 0.2, 1.1, v) - 0.4).abs() < 1e-12);
        assert!((super::hold_falling_margin(false, false, 0.1, 0.9, v) - 0.3).abs() < 1e-12);
        assert!((super::hold_falling_margin(false, false, 0.7, 1.1, v) + 0.1).abs() < 1e-12);
        assert!((super::hold_falling_margin(false, false, 0.2, 0.5, v) + 0.1).abs() < 1e-12);
        // Domino, the output rising: above VDD/2 passes, below fails.
        assert!(super::hold_falling_margin(true, true, 0.8, 0.0, v) > 0.0);
        assert!(super::hold_falling_margin(true, true, 0.4, 0.0, v) < 0.0);
        // Domino, the output left low: a glitch past GLITCH x VDD fails,
        // one below passes, none at all (0 V) passes with a finite margin.
        let g = super::super::domino::GLITCH * v;
        assert!(super::hold_falling_margin(true, false, 0.0, 1.01 * g, v) < 0.0);
        assert!(super::hold_falling_margin(true, false, 0.0, 0.99 * g, v) > 0.0);
        let none = super::hold_falling_margin(true, false, 0.0, 0.0, v);
        assert!(none.is_finite() && none > 0.0);
    }

    #[test]
    fn the_raise_note_names_the_largest_raise_in_either_order() {
        let note = |r: &[f64]| super::raise_note(true, r).map(|n| n.split("up to ").nth(1).unwrap().to_string());
        assert_eq!(note(&[0.0, 0.012, 0.003]).as_deref(), Some("12 ps to the values searched at the nominal slews"));
        assert_eq!(note(&[0.003, 0.0, 0.012]).as_deref(), Some("12 ps to the values searched at the nominal slews"));
        assert_eq!(note(&[0.012, 0.003, 0.0]).as_deref(), Some("12 ps to the values searched at the nominal slews"));
        assert_eq!(note(&[0.0, 0.0]), None);
        assert_eq!(note(&[]), None);
        assert!(super::raise_note(false, &[0.004]).unwrap().starts_with("hold_falling, data falling: tables raised by up to 4 ps"));
    }

    #[test]
    fn search_brackets_the_boundary() {
        for &b in &[-1.234, 0.0, 0.456, 1.789] {
            for guess in [None, Some(b + 0.3), Some(b - 0.7), Some(b)] {
                let mut n = 0;
                let mut p = |x: f64| -> crate::error::Result<bool> {
                    n += 1;
                    Ok(x >= b)
                };
                let v = search(&mut p, -2.0, 2.0, 0.01, guess).unwrap();
                assert!(v >= b && v - b <= 0.01, "boundary {b} guess {guess:?}: {v}");
            }
            // A guess within the resolution costs three probes either side,
            // four where rounding leaves the bracket a hair over it (a step
            // that overshot to the range's end would cost nine or more).
            for guess in [b + 0.005, b - 0.005] {
                let mut n = 0;
                let v = search(&mut |x: f64| { n += 1; Ok(x >= b) }, -2.0, 2.0, 0.01, Some(guess)).unwrap();
                assert!(v >= b && v - b <= 0.01 && n <= 4, "boundary {b} guess {guess}: {v} in {n} probes");
            }
        }
        // Passing everywhere: within the resolution of the range start.
        let v = search(&mut |_| Ok(true), -0.5, 2.0, 0.01, None).unwrap();
        assert!(v - -0.5 <= 0.01);
        // The margin search: linear, kinked, steep, flat-topped margins,
        // with and without guesses; it must bracket within the resolution
        // and cost few probes near a guess.
        let shapes: Vec<Box<dyn Fn(f64, f64) -> f64>> = vec![
            Box::new(|x, b| 7.5 * (x - b)),
            Box::new(|x, b| (9.0 * (x - b)).min(0.4 + 0.5 * (x - b))),
            Box::new(|x, b| if x > b { 0.8 } else { -0.8 }),
            Box::new(|x, b| ((x - b) * 30.0).tanh()),
            Box::new(|x, b| if x > b { 0.01 + (x - b) } else { -(b - x).sqrt() }),
        ];
        let mut total = 0;
        for (k, f) in shapes.iter().enumerate() {
            for &b in &[-0.987, -0.2, 0.0, 0.456, 0.995] {
                for g in [None, Some(b), Some(b + 0.004), Some(b - 0.004), Some(b + 0.3), Some(b - 0.7), Some(-1.0), Some(1.0)] {
                    let mut n = 0;
                    let v = super::search_margin(&mut |x: f64| { n += 1; Ok(f(x, b)) }, -1.0, 1.0, 0.01, g).unwrap();
                    assert!(v > b - 1e-12 && v - b <= 0.01 + 1e-9, "shape {k} boundary {b} guess {g:?}: {v}");
                    assert!(n <= 20, "shape {k} boundary {b} guess {g:?}: {n} probes");
                    if g == Some(b + 0.004) && k == 0 {
                        assert!(n <= 3, "linear margin, close guess: {n} probes");
                    }
                    total += n;
                }
            }
        }
        assert!(total < 25 * 40 * 8, "{total} probes");
        assert_eq!(super::search_margin(&mut |x| Ok(x + 2.0), -1.0, 1.0, 0.01, Some(-0.5)).unwrap(), -1.0);
        assert_eq!(super::search_margin(&mut |x| Ok(x + 2.0), -1.0, 1.0, 0.01, None).unwrap(), -1.0);
        assert!(super::search_margin(&mut |_| Ok(-1.0), -1.0, 1.0, 0.01, Some(0.3)).is_err());
        assert!(super::search_margin(&mut |_| Ok(-1.0), -1.0, 1.0, 0.01, None).is_err());
        // A table optimistic at the nominal point is raised to the value
        // searched there, one that is not is left alone.
        let t = vec![vec![-0.15, -0.87], vec![-0.81, -1.0]];
        let (i1, i2) = ([0.01, 1.2], [0.08, 1.2]);
        let mut u = t.clone();
        assert_eq!(super::raise_to(&mut u, &i1, &i2, 0.08, -0.211), 0.0);
        assert_eq!(u, t);
        let r = super::raise_to(&mut u, &i1, &i2, 0.08, -0.15);
        assert!(r > 0.0 && (super::interpolate(&u, &i1, &i2, 0.08, 0.08) + 0.15).abs() < 1e-12);
        assert!((u[1][1] - (t[1][1] + r)).abs() < 1e-12);
        assert!((super::interpolate(&t, &i1, &i2, 0.01, 0.08) + 0.15).abs() < 1e-12);
        // Failing everywhere is an error.
        assert!(search(&mut |_| Ok(false), -0.5, 2.0, 0.01, Some(0.3)).is_err());
        assert!(search(&mut |_| Ok(false), -0.5, 2.0, 0.01, None).is_err());
    }
}
