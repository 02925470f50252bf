//! Domino gates (Seq::Domino: footed domino with output inverter and half
//! keeper; the output is LOW while CLK is low, and during the high phase it
//! rises once its function is true and stays high until the next
//! precharge). The benches mirror the TADL ones (clocked.rs) in polarity.
//!
//! Per corner, on the extracted netlist (ngspice):
//! - a screen of the representative vectors (all zeros, all ones, each
//!   input alone high, each alone low) at the nominal CLK slew and load
//!   picks the vector making the output rise whose evaluation is slowest,
//!   checks that the other vectors leave it below VDD/2 over the whole high
//!   phase, and gives the minimum pulse widths: high = CLK rise (50 %) to
//!   the output at 90 % VDD, low = CLK fall (50 %) to the output back at
//!   10 % VDD (the largest over the rising vectors);
//! - CLK->output tables (CLK slew x output load) with that vector:
//!   rising_edge = evaluation (cell_rise), falling_edge = precharge
//!   (cell_fall); internal energy = supply energy over the evaluation less
//!   C*V^2 (rise_power) and over the precharge (fall_power);
//! - set-up and hold of each input by the TADL cells' bracketing search
//!   (the other inputs hold a vector under which it decides the output),
//!   with the criterion mirrored and the monotonicity of a domino gate
//!   taken into account: the expected output (new inputs for set-up, old
//!   for hold) is judged at the end of the high phase; an expected LOW
//!   output passes if it stays below 10 % VDD from the CLK rise to the end
//!   of the high phase (GLITCH; the no-glitch limit of the every-vector
//!   bench flows/tadl/domino.py: a domino output drives further monotone
//!   stages, whose dynamic nodes a glitch discharges for good; measured on
//!   NAND3_DOM at tt, a late-falling input gives glitches of 0.1 to 0.48 V
//!   within about 20 ps of offset before the output latches high, so VDD/2,
//!   the TADL cells' limit for the output that must stay high, would accept
//!   a near-half-swing glitch); an expected HIGH output passes if it is above VDD/2 at the end of the high
//!   phase AND already by 1.1 x the settled CLK->output delay after the CLK
//!   rise. The second condition is needed because an input rising during
//!   the evaluation still makes the output rise, only later: judged at the
//!   end of the phase alone, the set-up of a rising input would come out
//!   about a whole high phase negative while the CLK->output arc no longer
//!   holds. An input falling after the output rose cannot bring it back
//!   (the dynamic node is discharged, the keeper off): the hold of a
//!   falling input is the time the tree must stay on to discharge it;
//! - leakage: precharge (mean of a vector making the output rise and one
//!   leaving it low), and each evaluated state with the output held at its
//!   level by an ideal source (the keeper and the inverter form a bistable
//!   loop on the dynamic node when the tree is off);
//! - input capacitances from the charge drawn by an input edge in precharge.

use super::clocked::{const_node, data_sources, head, input_cap_deck, input_caps, inst, out_node, ramp, res_at, search, Wave};
use super::logic::{vec_text, DataPort, Vector};
use super::setup::{Clocked, Corner, Setup};
use super::{num, sig, CellData, Constraint, Workdir};
use crate::error::{Error, Result};
use crate::geom::Cell;
use std::fmt::Write;

/// Set-up/hold push-out limit: an expected rising output must cross VDD/2
/// within this factor of its settled CLK->output delay.
pub const PUSH_OUT: f64 = 1.1;

/// Set-up/hold: the largest excursion (fraction of VDD) of an output that
/// must stay low.
pub const GLITCH: f64 = 0.1;

/// Every representative vector from the DC operating point at the nominal
/// point: each evaluates right and some make the output rise (else an
/// error), and the pulse widths.
pub struct Screen {
    /// Per vector making an output switch: (CLK rise to the high-pulse
    /// point, CLK fall to the low-pulse point), ns (`history::pulse_widths`).
    pub widths: Vec<(f64, f64)>,
    /// Data pin capacitances (pF), CLK low.
    pub caps: Vec<(String, f64)>,
}

/// The first representative vectors making the output rise and leaving it low.
fn first_vectors(c: &Cell, dp: &DataPort) -> Result<(Vector, Vector)> {
    let cands = dp.candidates();
    let up = cands.iter().find(|v| dp.value(0, v)).cloned();
    let low = cands.iter().find(|v| !dp.value(0, v)).cloned();
    match (up, low) {
        (Some(u), Some(l)) => Ok((u, l)),
        _ => Err(Error::msg(format!("{}: no representative vector makes the output rise, or none leaves it low", c.name))),
    }
}

pub fn screen(c: &Cell, dp: &DataPort, wd: &Workdir, k: &Clocked, corner: &Corner, tag: &str) -> Result<Screen> {
    let v = corner.vdd;
    let rc = ramp(k.nominal_slew_ns);
    let cands = dp.candidates();
    let (tr, tf) = (2.0 * rc, 2.0 * rc + k.high());
    let stop = tf + k.high();
    let mut clk = Wave::new(false);
    clk.to(tr, rc, true);
    clk.to(tf, rc, false);
    let mut deck = head(c, corner, "domino vector screen");
    writeln!(deck, "VCLK CLK 0 PWL({})", clk.pwl(v, false)).unwrap();
    let waves: Vec<Wave> = cands[0].iter().map(|b| Wave::new(*b)).collect();
    deck.push_str(&data_sources(dp, 0, &waves, v));
    deck.push_str(&inst(c, dp, 0, &|p| format!("d0_{p}")));
    let o = out_node(0, 0);
    writeln!(deck, "C0_0 {o} 0 {}p", k.nominal_load_pf).unwrap();
    deck.push_str(".control\nset noaskquit\n");
    let (mid, lo, hi) = (0.5 * v, 0.1 * v, 0.9 * v);
    for (n, vec) in cands.iter().enumerate() {
        for ((x, _), b) in dp.vars.iter().zip(vec) {
            let lv = if *b { v } else { 0.0 };
            writeln!(deck, "alter @VD0_{x}[pwl] = [ 0 {lv} 1 {lv} ]").unwrap();
        }
        writeln!(deck, "tran 100p {stop:.4}n").unwrap();
        if dp.value(0, vec) {
            writeln!(
                deck,
                "meas tran d{n} trig v(CLK) val={mid} rise=1 targ v({o}) val={mid} rise=1\n\
                 meas tran t{n} trig v(CLK) val={mid} rise=1 targ v({o}) val={hi} rise=1\n\
                 meas tran h{n} find v({o}) at={:.4}n\n\
                 meas tran p{n} trig v(CLK) val={mid} fall=1 targ v({o}) val={lo} td={:.4}n fall=1\n\
                 echo \"RES {n} $&d{n} $&t{n} $&h{n} $&p{n}\"",
                tf - rc / 2.0,
                tf - rc / 2.0
            )
            .unwrap();
        } else {
            writeln!(deck, "meas tran m{n} max v({o}) from={:.4}n to={:.4}n\necho \"RES {n} $&m{n}\"", tr - rc / 2.0, tf - rc / 2.0).unwrap();
        }
    }
    let pins = input_cap_deck(&mut deck, dp, &cands[0], v, rc);
    deck.push_str("quit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_screen{tag}", c.name), &deck)?;
    let mut sc = Screen { widths: Vec::new(), caps: input_caps(&res, &pins, v)? };
    let mut rises = false;
    for (n, vec) in cands.iter().enumerate() {
        let f = res_at(&res, &n.to_string())?;
        let what = format!("{} vector {}", c.name, vec_text(vec));
        if !dp.value(0, vec) {
            let m = num(f, 1, &what)?;
            if m > mid {
                return Err(Error::msg(format!("{what}: the output should stay low but rose to {m:.3} V at the nominal point")));
            }
            continue;
        }
        let (d, t90, h, p) = (num(f, 1, &what)? * 1e9, num(f, 2, &what)? * 1e9, num(f, 3, &what)?, num(f, 4, &what)? * 1e9);
        if h < mid || tr + d > tf {
            return Err(Error::msg(format!("{what}: wrong evaluation at the nominal point (output {h:.3} V at the CLK fall)")));
        }
        rises = true;
        sc.widths.push((t90, p));
    }
    if !rises {
        return Err(Error::msg(format!("{}: no representative vector makes the output rise", c.name)));
    }
    Ok(sc)
}

/// CLK->output arcs, pin capacitances, pulse widths: the vector screen
/// from the DC operating point (pulse widths, pin capacitances, the first
/// guess of the slowest vector), the evaluation histories
/// (`history::screen`) and the tables with the slowest.
pub fn domino_arcs(c: &Cell, dp: &DataPort, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let k = s.clocked()?;
    let sc = screen(c, dp, wd, k, corner, "")?;
    let worst = super::history::screen(c, dp, true, wd, k, corner, &[super::history::Eval::Rises], "")?;
    let scen: Vec<super::history::Scenario> = worst.iter().map(|w| w.scenario.clone()).collect();
    let t = super::history::tables(c, dp, true, wd, k, corner, &scen, &k.slews_ns, &k.loads_pf, s.digits, "")?;
    let mut d = CellData::default();
    for (p, cp) in &sc.caps {
        d.caps.push((p.clone(), sig(*cp, s.digits)));
    }
    // The high pulse: to the output at 90 % VDD, the slowest of the
    // DC-start vectors and of every evaluation history screened.
    let (high, low) = super::history::pulse_widths(&sc.widths, &worst);
    d.clock = Some((dp.clock.clone(), sig(high, s.digits), sig(low, s.digits)));
    super::history::into_cell(&mut d, dp, k, t, &worst, &[dp.outputs[0].0.clone()], s.digits);
    Ok(d)
}

/// Leakage per state, from DC operating points, each instance on its own
/// supply. Precharged: instances 0 and 1, CLK low, a vector making the
/// output rise and one leaving it low (mean of the two). Evaluated:
/// instances 2 (output high) and 3 (output low), CLK high, the output held
/// at its level by an ideal source: with the tree off the keeper and the
/// inverter are a bistable loop on the dynamic node, and an operating point
/// may land on either state or between them. A high-side source's current
/// counts as supply current.
pub fn domino_leak(c: &Cell, dp: &DataPort, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let v = corner.vdd;
    let (up, low) = first_vectors(c, dp)?;
    let mut deck = head(c, corner, "domino leakage");
    let at = 1 + c.ports.iter().position(|p| p == "VDD").ok_or_else(|| Error::msg(format!("{} has no VDD port", c.name)))?;
    for n in 0..4 {
        let (vec, clk_high) = (if n % 2 == 0 { &up } else { &low }, n >= 2);
        writeln!(deck, "VDD{n} vdd{n} 0 {v}").unwrap();
        let x = inst(c, dp, n, &|p| const_node(dp, vec, p)).replace(" CLK ", if clk_high { " VDD " } else { " VSS " });
        let mut t: Vec<&str> = x.split_whitespace().collect();
        let own = format!("vdd{n}");
        t[at] = &own;
        writeln!(deck, "{}", t.join(" ")).unwrap();
        if n == 2 {
            writeln!(deck, "VHI{n} {} 0 {v}", out_node(n, 0)).unwrap();
        } else if n == 3 {
            writeln!(deck, "VLO{n} {} 0 0", out_node(n, 0)).unwrap();
        }
    }
    deck.push_str(".control\nset noaskquit\nop\n");
    for n in 0..4 {
        let hi = if n == 2 { format!(" - i(VHI{n})") } else { String::new() };
        writeln!(deck, "let l{n} = -i(VDD{n}){hi}\necho \"RES l{n} $&l{n}\"").unwrap();
    }
    deck.push_str("quit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_leakage", c.name), &deck)?;
    let mut l = Vec::new();
    for n in 0..4 {
        l.push(num(res_at(&res, &format!("l{n}"))?, 1, "leakage")? * v * 1e12);
    }
    let o = &dp.outputs[0].0;
    let pre = (l[0] + l[1]) / 2.0;
    let ck = &dp.clock;
    Ok(CellData {
        leakage: vec![
            (format!("!{ck}"), sig(pre, s.digits)),
            (format!("{ck}*{o}"), sig(l[2], s.digits)),
            (format!("{ck}*!{o}"), sig(l[3], s.digits)),
        ],
        // Half the time in precharge, half evaluated (either way alike).
        leakage_total: Some(sig(0.5 * pre + 0.25 * (l[2] + l[3]), s.digits)),
        ..Default::default()
    })
}

/// When an output expected high is judged past VDD/2 (ns): the push-out
/// limit after the CLK rise `tr` (`limit`, if the settled delay gave one),
/// or the end of the high phase `t_end` if that comes first (or no limit).
pub fn judged_at(tr: f64, limit: Option<f64>, t_end: f64) -> f64 {
    limit.map(|l| (tr + l).min(t_end)).unwrap_or(t_end)
}

/// One of the four set-up/hold searches (q: 0 set-up rise, 1 set-up fall,
/// 2 hold rise, 3 hold fall; rise = the data input rising) for every input
/// in turn, in one interactive ngspice. Criterion: see the module text.
pub fn domino_setup_hold(c: &Cell, dp: &DataPort, q: usize, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let k = s.clocked()?;
    let v = corner.vdd;
    let (setup, rising) = (q < 2, q.is_multiple_of(2));
    let range = if setup { k.setup_range_ns } else { k.hold_range_ns };
    let (rd, rc) = (ramp(k.nominal_slew_ns), ramp(k.nominal_slew_ns));
    let tr = super::clocked::search_clock_rise(k, rd, rc);
    let t_end = tr + k.high() - rc / 2.0;
    let mut clk = Wave::new(false);
    clk.to(tr, rc, true);
    clk.to(tr + k.high(), rc, false);
    let mid = 0.5 * v;
    let name = format!("{}_{}_{}", c.name, if setup { "setup" } else { "hold" }, if rising { "rise" } else { "fall" });
    let mut deck = head(c, corner, &format!("{name} search (interactive)"));
    deck = deck.replace(".option reltol=1e-4 trtol=1", ".option reltol=1e-3 trtol=1");
    writeln!(deck, "VCLK CLK 0 PWL({})", clk.pwl(v, false)).unwrap();
    let waves: Vec<Wave> = dp.vars.iter().map(|_| Wave::new(false)).collect();
    deck.push_str(&data_sources(dp, 0, &waves, v));
    deck.push_str(&inst(c, dp, 0, &|p| format!("d0_{p}")));
    let o = out_node(0, 0);
    writeln!(deck, "C0_0 {o} 0 {}p", k.nominal_load_pf).unwrap();
    deck.push_str(".end\n");
    let mut sess = wd.session(&name, &deck)?;
    let lv = |b: bool| if b { v } else { 0.0 };
    let mut d = CellData::default();
    let mut guess: Option<f64> = None;
    let names: Vec<&str> = dp.vars.iter().map(|x| x.0.as_str()).collect();
    let axes = super::history::setup_axes(s)?;
    let mut searched = Vec::new();
    for (vi, (x, _)) in dp.vars.iter().enumerate() {
        let base = dp.sensitizing(vi)?;
        let mut hi_vec = base.clone();
        hi_vec[vi] = true;
        let (before, after) = if rising { (&base, &hi_vec) } else { (&hi_vec, &base) };
        let expect = if setup { after } else { before };
        let up = dp.value(0, expect);
        let mut fixed = String::new();
        for (i, (y, _)) in dp.vars.iter().enumerate().filter(|(i, _)| *i != vi) {
            writeln!(fixed, "alter @VD0_{y}[pwl] = [ 0 {} 1 {} ]", lv(before[i]), lv(before[i])).unwrap();
        }
        sess.cmd(fixed.trim_end())?;
        // The settled CLK->output delay of the expected rising output: the
        // input at its expected level throughout.
        let limit = if up {
            let b = expect[vi];
            let cmd = format!(
                "alter @VD0_{x}[pwl] = [ 0 {} 1 {} ]\ntran 100p {t_end:.4}n\nmeas tran d trig v(CLK) val={mid} rise=1 targ v({o}) val={mid} rise=1\n\
                 echo \"RES $&d\"\ndestroy all",
                lv(b),
                lv(b)
            );
            let r = sess.res(&cmd)?;
            let f = r.first().ok_or_else(|| Error::msg(format!("{name} {x}: the settled evaluation gave no result")))?;
            Some(PUSH_OUT * num(f, 0, &format!("{name} {x} settled delay"))? * 1e9)
        } else {
            None
        };
        let mut probe = |off: f64| -> Result<bool> {
            let tc = if setup { tr - off } else { tr + off };
            let (ta, tb) = ((tc - rd / 2.0) * 1e-9, (tc + rd / 2.0) * 1e-9);
            let (b0, b1) = (before[vi], after[vi]);
            let mut cmd = format!("alter @VD0_{x}[pwl] = [ 0 {} {ta:e} {} {tb:e} {} ]\n", lv(b0), lv(b0), lv(b1));
            // Expected high: the output past VDD/2 by the push-out limit and
            // at the end; expected low: below GLITCH x VDD throughout.
            let at = judged_at(tr, limit, t_end);
            write!(
                cmd,
                "tran 100p {t_end:.4}n\nmeas tran f find v({o}) at={t_end:.4}n\nmeas tran m max v({o}) from={:.4}n to={t_end:.4}n\n\
                 meas tran a find v({o}) at={at:.4}n\necho \"RES $&f $&m $&a\"\ndestroy all",
                tr - rc / 2.0
            )
            .unwrap();
            let r = sess.res(&cmd)?;
            let f = r.first().ok_or_else(|| Error::msg(format!("{name} {x}: probe at {off} ns gave no result")))?;
            let what = format!("{name} {x} probe at {off} ns");
            let (fv, mv, av) = (num(f, 0, &what)?, num(f, 1, &what)?, num(f, 2, &what)?);
            Ok(if up { av > mid && fv > mid } else { fv < GLITCH * v && mv < GLITCH * v })
        };
        let val = search(&mut probe, range[0], range[1], k.resolution_ns, guess).map_err(|e| Error::msg(format!("{name} {x}: {e}")))?;
        guess = Some(val);
        searched.push(val);
        let (val, table) = super::history::constraint_value(k, &axes, setup, val, s.digits);
        let kind = if setup { "setup_rising" } else { "hold_rising" };
        let (r, f, rt, ft) = if rising { (val, f64::NAN, table, None) } else { (f64::NAN, val, None, table) };
        d.constraints.push(Constraint { pin: x.clone(), related: dp.clock.clone(), kind, rise: r, fall: f, rise_t: rt, fall_t: ft });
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

#[cfg(test)]
mod tests {
    #[test]
    fn judged_at_the_earlier_of_push_out_and_phase_end_either_way() {
        assert!((super::judged_at(1.0, Some(0.3), 2.5) - 1.3).abs() < 1e-12);
        assert!((super::judged_at(1.0, Some(1.9), 2.5) - 2.5).abs() < 1e-12);
        assert!((super::judged_at(1.0, None, 2.5) - 2.5).abs() < 1e-12);
    }
}
