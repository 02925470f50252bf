//! ngspice benches: leakage per input state (DC operating points) and one
//! input->output arc (a transient per load, every slew rising and falling).

use super::{num, sig, Arc, Table, Timing, Trans, Workdir};
use crate::charz::setup::{Corner, Setup};
use crate::error::Result;
use crate::geom::Cell;
use std::fmt::Write;

pub fn header(c: &Cell, corner: &Corner, what: &str) -> String {
    format!(
        "* {} {what} at {}\n.lib cornerMOSlv.lib {}\n{}\n.temp {}\n.option reltol=1e-4 trtol=1\nVDD VDD 0 {}\nVSS VSS 0 0\nXDUT {} {}\n",
        c.name,
        corner.name,
        corner.model,
        super::include(&c.name),
        corner.temp,
        corner.vdd,
        c.ports.join(" "),
        c.name
    )
}

/// Leakage (pW) in every input state, with its Liberty `when`.
pub fn leakage(c: &Cell, inputs: &[&str], wd: &Workdir, corner: &Corner, digits: i32) -> Result<Vec<(String, f64)>> {
    let mut deck = header(c, corner, "leakage");
    for a in inputs {
        writeln!(deck, "V{a} {a} 0 DC 0").unwrap();
    }
    deck.push_str(".control\nset noaskquit\n");
    let n = inputs.len();
    for state in 0..(1usize << n) {
        for (k, a) in inputs.iter().enumerate() {
            let v = if state >> k & 1 == 1 { corner.vdd } else { 0.0 };
            writeln!(deck, "alter V{a} dc = {v}").unwrap();
        }
        writeln!(deck, "op\nlet p = -i(VDD) * {}\necho \"RES {state} $&p\"", corner.vdd).unwrap();
    }
    deck.push_str("quit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_leakage", c.name), &deck)?;
    let mut out = Vec::new();
    for f in &res {
        let state: usize = f[0].parse().unwrap_or(0);
        let when: Vec<String> = inputs
            .iter()
            .enumerate()
            .map(|(k, a)| if state >> k & 1 == 1 { a.to_string() } else { format!("!{a}") })
            .collect();
        out.push((when.join("*"), sig(num(f, 1, "leakage")? * 1e12, digits)));
    }
    Ok(out)
}

/// Settling window after each input edge (ns): room for the slowest output
/// at the largest load.
pub fn window(ramp: f64, max_load_pf: f64) -> f64 {
    2.0 * ramp + 1.0 + 40.0 * max_load_pf
}

/// One arc over the given slews x loads. Returns the tables and the input
/// pin capacitance (pF, mean of rise and fall at the middle table point).
pub fn arc_at(
    c: &Cell,
    a: &str,
    o: &str,
    negative: bool,
    wd: &Workdir,
    slews: &[f64],
    loads: &[f64],
    digits: i32,
    corner: &Corner,
    tag: &str,
) -> Result<(Arc, f64)> {
    let v = corner.vdd;
    let max_load = super::largest(loads);
    // Input edges: (start ns, full 0-100 % ramp ns, rising?)
    let mut edges = Vec::new();
    let mut t = 1.0;
    let mut pwl = String::from("0 0");
    for s in slews {
        let ramp = s / 0.6;
        let w = window(ramp, max_load);
        for rising in [true, false] {
            let (from, to) = if rising { (0.0, v) } else { (v, 0.0) };
            write!(pwl, " {t:.4}n {from} {:.4}n {to}", t + ramp).unwrap();
            edges.push((t, ramp, rising, w));
            t += ramp + w;
        }
    }
    let mut deck = header(c, corner, &format!("arc {a}->{o}"));
    writeln!(deck, "VIN {a} 0 PWL({pwl})\nCL {o} 0 1f").unwrap();
    deck.push_str(".control\nset noaskquit\n");
    let loads_f: Vec<String> = loads.iter().map(|l| format!("{:e}", l * 1e-12)).collect();
    // Step size is left to the truncation-error control (trtol=1, tight);
    // 200 ps caps it only in the quiet stretches. Within 2 % of a 1 ps-step
    // reference on delay.
    writeln!(deck, "foreach cl {}\nalter CL $cl\ntran 200p {t:.4}n", loads_f.join(" ")).unwrap();
    let (lo, mid, hi) = (0.2 * v, 0.5 * v, 0.8 * v);
    for (e, (t0, ramp, rising, w)) in edges.iter().enumerate() {
        let ind = if *rising { "rise" } else { "fall" };
        let out_rising = *rising != negative;
        let od = if out_rising { "rise" } else { "fall" };
        let (s0, s1) = if out_rising { (lo, hi) } else { (hi, lo) };
        let t1 = t0 + ramp + w;
        writeln!(
            deck,
            "meas tran d{e} trig v({a}) val={mid} td={t0}n {ind}=1 targ v({o}) val={mid} td={t0}n {od}=1\n\
             meas tran s{e} trig v({o}) val={s0} td={t0}n {od}=1 targ v({o}) val={s1} td={t0}n {od}=1\n\
             meas tran e{e} integ i(VDD) from={t0}n to={t1}n\n\
             meas tran q{e} integ i(VIN) from={t0}n to={t1}n\n\
             echo \"RES $cl {e} $&d{e} $&s{e} $&e{e} $&q{e}\""
        )
        .unwrap();
    }
    deck.push_str("end\nquit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_{a}_{o}{tag}", c.name), &deck)?;

    let (ns, nl) = (slews.len(), loads.len());
    let zero = || -> Table { vec![vec![0.0; nl]; ns] };
    let (mut rise, mut fall) = (
        Trans { delay: zero(), tr: zero(), energy: zero() },
        Trans { delay: zero(), tr: zero(), energy: zero() },
    );
    let (mut cap_sum, mut cap_n) = (0.0, 0);
    for f in &res {
        let load_f = num(f, 0, "load")?;
        let j = loads_f.iter().position(|x| (x.parse::<f64>().unwrap() - load_f).abs() < 1e-18).unwrap_or(0);
        let e: usize = f[1].parse().unwrap_or(0);
        let (i, rising) = (e / 2, e % 2 == 0);
        let what = format!("{} {a}->{o} slew {} load {}", c.name, slews[i], loads[j]);
        let d = num(f, 2, &what)? * 1e9;
        let tr = num(f, 3, &what)? * 1e9;
        // VDD delivers charge -q; energy in pJ.
        let supply = -num(f, 4, &what)? * v * 1e12;
        let q_in = num(f, 5, &what)?.abs();
        let out_rising = rising != negative;
        let r = |x: f64| sig(x, digits);
        if out_rising {
            rise.delay[i][j] = r(d);
            rise.tr[i][j] = r(tr);
            // The supply also charged the load: C V^2 is switching, not internal.
            rise.energy[i][j] = r(supply - loads[j] * v * v);
        } else {
            fall.delay[i][j] = r(d);
            fall.tr[i][j] = r(tr);
            fall.energy[i][j] = r(supply);
        }
        if i == ns / 2 && j == nl / 2 {
            cap_sum += q_in / v * 1e12;
            cap_n += 1;
        }
    }
    let cap = if cap_n > 0 { cap_sum / cap_n as f64 } else { 0.0 };
    let arc = Arc {
        from: a.into(),
        to: o.into(),
        timing: Timing::Combinational { negative },
        clocked: false,
        rise: Some(rise),
        fall: Some(fall),
    };
    Ok((arc, cap))
}

pub fn arc(c: &Cell, a: &str, o: &str, negative: bool, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<(Arc, f64)> {
    arc_at(c, a, o, negative, wd, &s.tables.slews_ns, &s.tables.loads_pf, s.digits, corner, "")
}
