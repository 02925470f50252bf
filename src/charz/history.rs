//! Evaluation histories of the clocked gates (TADL, DCVS and domino): the
//! CLK->output evaluation arcs hold for the slowest of the conditions a
//! gate meets in a running clock, not for one chosen deck.
//!
//! A dynamic gate's tree has inner nodes that float between evaluations:
//! their charge when the CLK rises depends on the vector evaluated in the
//! cycles before (which nodes it discharged through the foot, which it left
//! floating, and for how long), on when the new vector arrived in the low
//! phase (how long the precharge charged the nodes it connects to the
//! output) and on the gate edges of the inputs that switched (their overlap
//! capacitance kicks floating nodes up or down). `flows/tadl/arrival.py
//! --histories` on the case c-hb-arrival shows it on the extracted
//! NAND9_PHS1 at tt (4 ns clock, 3 fF, inputs 1 ns before each rise):
//! CLK->HB of the all-ones vector is 186 ps after an all-ones cycle, 222 ps
//! after a run of all zeros, 231 ps after a run of 100000000 and 200 ps
//! after a single 100000000 cycle that followed all ones.
//!
//! A scenario is one such condition: the circuit starts from its DC
//! operating point in precharge (CLK low) with the previous vector P
//! applied, evaluates P in one cycle of the characterization clock, the
//! evaluated vector T arrives (at the CLK fall that ends P's evaluation, or
//! settled a given time before the next CLK rise begins), and T's
//! evaluation is measured. The DC point stands for a long run of P: the
//! nodes P leaves floating settle by leakage, over many cycles. The first
//! evaluation after the DC point itself (a clock held low for long, then
//! started) is not a scenario: it is slower than the running-clock
//! histories on the XOR gates (the every-vector bench, whose first cycle
//! starts from the DC point).
//!
//! `screen` searches the scenarios at the nominal point for the slowest
//! per output; `tables` measures the chosen scenario at every table point.

use super::bench::window;
use super::clocked::{data_sources, head, inst, out_node, ramp, Wave};
use super::logic::{vec_text, DataPort, Vector};
use super::setup::{Clocked, Corner};
use super::{sig, Arc, Table, Timing, Trans, Workdir};
use crate::error::{Error, Result};
use crate::geom::Cell;
use std::fmt::Write;

/// When the evaluated vector arrives.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Arrival {
    /// As the CLK fall that ends the previous evaluation has ended: the
    /// vector is there for the whole low phase.
    Fall,
    /// Settled this many ns before the CLK rise begins: from the end of
    /// the data edge to the start of the CLK edge.
    Before(f64),
}

/// One evaluation condition (see the module text).
#[derive(Debug, Clone, PartialEq)]
pub struct Scenario {
    /// The vector evaluated in the cycle before.
    pub prev: Vector,
    /// The vector evaluated and measured.
    pub vec: Vector,
    pub arrival: Arrival,
}

impl Scenario {
    /// "111 after 000, arriving at the CLK fall" or "... arriving 0.5 ns
    /// before the CLK rise begins": the words the Liberty notes carry and
    /// `parse` reads back.
    pub fn text(&self) -> String {
        let when = match self.arrival {
            Arrival::Fall => "at the CLK fall".to_string(),
            Arrival::Before(x) => format!("{x} ns before the CLK rise begins"),
        };
        format!("{} after {}, arriving {when}", vec_text(&self.vec), vec_text(&self.prev))
    }

    pub fn parse(s: &str) -> Result<Scenario> {
        let bad = || Error::msg(format!("not an evaluation history: '{s}' (want 'V after P, arriving at the CLK fall' or '... arriving X ns before the CLK rise begins')"));
        let bits = |t: &str| -> Result<Vector> {
            if t.is_empty() || t.chars().any(|c| c != '0' && c != '1') {
                return Err(bad());
            }
            Ok(t.chars().map(|c| c == '1').collect())
        };
        let (v, rest) = s.trim().split_once(" after ").ok_or_else(bad)?;
        let (p, when) = rest.split_once(", arriving ").ok_or_else(bad)?;
        let arrival = if when == "at the CLK fall" {
            Arrival::Fall
        } else {
            let x = when.strip_suffix(" ns before the CLK rise begins").ok_or_else(bad)?;
            let x: f64 = x.parse().map_err(|_| bad())?;
            if !x.is_finite() || x < 0.0 {
                return Err(bad());
            }
            Arrival::Before(x)
        };
        let (vec, prev) = (bits(v)?, bits(p)?);
        if vec.len() != prev.len() {
            return Err(bad());
        }
        Ok(Scenario { prev, vec, arrival })
    }
}

/// What an evaluation does to the measured output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Eval {
    /// TADL / DCVS gate: output j falls, the other stays high.
    Falls(usize),
    /// Domino gate: the (one) output rises.
    Rises,
}

impl Eval {
    /// The output a TADL gate's vector makes fall, or the domino output
    /// for a vector that makes it rise; an error for a vector that does
    /// neither.
    pub fn of(dp: &DataPort, domino: bool, v: &Vector) -> Result<Eval> {
        if domino {
            if dp.value(0, v) {
                Ok(Eval::Rises)
            } else {
                Err(Error::msg(format!("vector {} does not make the domino output rise", vec_text(v))))
            }
        } else {
            Ok(Eval::Falls(dp.falling(v)?))
        }
    }
    /// The index of the output it switches.
    pub fn out(self) -> usize {
        match self {
            Eval::Falls(j) => j,
            Eval::Rises => 0,
        }
    }
}

/// The clock of one scenario at CLK slew `slew` and load `load`: a rise
/// (P's evaluation) at `tr0`, a fall at `tf0`, the measured rise at `tr1`
/// and fall at `tf1`, the end of the low phase after it at `tend` (50 %
/// points, ns). Each phase lasts the characterization clock's half period,
/// or longer where the CLK ramp and the output at this load need it.
#[derive(Debug, Clone, Copy)]
struct Clock {
    rc: f64,
    tr0: f64,
    tf0: f64,
    tr1: f64,
    tf1: f64,
    tend: f64,
}

impl Clock {
    fn new(k: &Clocked, slew: f64, load: f64) -> Clock {
        let rc = ramp(slew);
        let ph = k.high().max(window(rc, load));
        let tr0 = 0.1 + rc / 2.0;
        let tf0 = tr0 + ph;
        let tr1 = tf0 + ph;
        let tf1 = tr1 + ph;
        Clock { rc, tr0, tf0, tr1, tf1, tend: tf1 + ph }
    }
    fn wave(&self) -> Wave {
        let mut w = Wave::new(false);
        w.to(self.tr0, self.rc, true);
        w.to(self.tf0, self.rc, false);
        w.to(self.tr1, self.rc, true);
        w.to(self.tf1, self.rc, false);
        w
    }
    /// The data edge's 50 % point for an arrival (data ramp `rd`): never
    /// before the CLK fall's ramp has ended.
    fn data_at(&self, a: Arrival, rd: f64) -> f64 {
        let early = self.tf0 + self.rc / 2.0 + rd / 2.0;
        match a {
            Arrival::Fall => early,
            Arrival::Before(x) => (self.tr1 - self.rc / 2.0 - x - rd / 2.0).max(early),
        }
    }
}

/// A PWL for an `alter` command: times in seconds.
fn alter_pwl(w: &Wave, v: f64, invert: bool) -> String {
    w.pwl(v, invert).replace("n ", "e-9 ").replace('n', "e-9")
}

/// `alter` commands setting the clock and the data sources of instance 0
/// for a scenario.
fn alters(dp: &DataPort, s: &Scenario, ck: &Clock, rd: f64, v: f64) -> String {
    let mut cmd = format!("alter @VCLK[pwl] = [ {} ]\n", alter_pwl(&ck.wave(), v, false));
    let t = ck.data_at(s.arrival, rd);
    for (i, (x, xn)) in dp.vars.iter().enumerate() {
        let mut w = Wave::new(s.prev[i]);
        w.to(t, rd, s.vec[i]);
        writeln!(cmd, "alter @VD0_{x}[pwl] = [ {} 1 {} ]", alter_pwl(&w, v, false), if s.vec[i] { v } else { 0.0 }).unwrap();
        if let Some(xn) = xn {
            writeln!(cmd, "alter @VD0_{xn}[pwl] = [ {} 1 {} ]", alter_pwl(&w, v, true), if s.vec[i] { 0.0 } else { v }).unwrap();
        }
    }
    cmd
}

/// The deck every scenario run alters: the instance, its data sources and
/// clock, a load on each output (C0_j).
fn deck(c: &Cell, dp: &DataPort, corner: &Corner, what: &str, load: f64) -> String {
    let v = corner.vdd;
    let mut deck = head(c, corner, what);
    writeln!(deck, "VCLK CLK 0 PWL(0 0 1 0)").unwrap();
    let waves: Vec<Wave> = dp.vars.iter().map(|_| Wave::new(false)).collect();
    deck.push_str(&data_sources(dp, 0, &waves, v));
    deck.push_str(&inst(c, dp, 0, &|p| format!("d0_{p}")));
    for j in 0..dp.outputs.len() {
        writeln!(deck, "C0_{j} {} 0 {load}p", out_node(0, j)).unwrap();
    }
    deck.push_str(".control\nset noaskquit\n");
    deck
}

/// The measures of one scenario run `n`, echoed in this order: T's 50 %
/// delay `d`, pulse-width point `w` (falling output at 10 % VDD, rising
/// at 90 %), transition `s` (20-80 %), supply charge `e` over the high
/// phase, `m` (TADL: the lowest the other output went over the high phase;
/// domino: the output at the CLK fall), `z` (the output at the CLK fall:
/// a falling one must be below 20 % VDD by then), `ka` and `kb` (P's evaluation:
/// TADL the lowest of the output P leaves high over cycle 0's high phase
/// and P's falling output at the CLK fall; domino the output at the CLK
/// fall if P makes it rise, else its highest over the high phase, twice),
/// `pre` (the measured output when T's CLK rise starts); with `precharge`
/// also the precharge after T: delay `dp`, transition `sp`, supply charge
/// `ep` over the low phase, CLK charge `qr` over the high and `qf` over the
/// low phase.
fn measures(dp: &DataPort, s: &Scenario, e: Eval, ck: &Clock, v: f64, n: usize, precharge: bool) -> Result<String> {
    let (s0, f0, s1, f1, end) = (ck.tr0 - ck.rc / 2.0, ck.tf0 - ck.rc / 2.0, ck.tr1 - ck.rc / 2.0, ck.tf1 - ck.rc / 2.0, ck.tend);
    let (mid, lo, hi) = (0.5 * v, 0.2 * v, 0.8 * v);
    let o = out_node(0, e.out());
    let (dir, back, wv) = match e {
        Eval::Falls(_) => ("fall", "rise", 0.1 * v),
        Eval::Rises => ("rise", "fall", 0.9 * v),
    };
    let (sa, sb) = if e == Eval::Rises { (lo, hi) } else { (hi, lo) };
    let mut m = format!(
        "meas tran d{n} trig v(CLK) val={mid} td={s1:.4}n rise=1 targ v({o}) val={mid} td={s1:.4}n {dir}=1\n\
         meas tran w{n} trig v(CLK) val={mid} td={s1:.4}n rise=1 targ v({o}) val={wv} td={s1:.4}n {dir}=1\n\
         meas tran s{n} trig v({o}) val={sa} td={s1:.4}n {dir}=1 targ v({o}) val={sb} td={s1:.4}n {dir}=1\n\
         meas tran e{n} integ i(VDD) from={s1:.4}n to={f1:.4}n\n\
         meas tran pre{n} find v({o}) at={s1:.4}n\n"
    );
    match e {
        Eval::Falls(j) => {
            let jp = dp.falling(&s.prev)?;
            write!(
                m,
                "meas tran z{n} find v({o}) at={f1:.4}n\n\
                 meas tran m{n} min v({}) from={s1:.4}n to={f1:.4}n\n\
                 meas tran ka{n} min v({}) from={s0:.4}n to={f0:.4}n\nmeas tran kb{n} find v({}) at={f0:.4}n\n",
                out_node(0, 1 - j),
                out_node(0, 1 - jp),
                out_node(0, jp)
            )
            .unwrap();
        }
        Eval::Rises => {
            writeln!(m, "meas tran m{n} find v({o}) at={f1:.4}n\nmeas tran z{n} find v({o}) at={f1:.4}n").unwrap();
            if dp.value(0, &s.prev) {
                writeln!(m, "meas tran ka{n} find v({o}) at={f0:.4}n\nmeas tran kb{n} find v({o}) at={f0:.4}n").unwrap();
            } else {
                writeln!(m, "meas tran ka{n} max v({o}) from={s0:.4}n to={f0:.4}n\nmeas tran kb{n} max v({o}) from={s0:.4}n to={f0:.4}n").unwrap();
            }
        }
    }
    if precharge {
        let (pa, pb) = if e == Eval::Rises { (hi, lo) } else { (lo, hi) };
        write!(
            m,
            "meas tran dp{n} trig v(CLK) val={mid} td={f1:.4}n fall=1 targ v({o}) val={mid} td={f1:.4}n {back}=1\n\
             meas tran sp{n} trig v({o}) val={pa} td={f1:.4}n {back}=1 targ v({o}) val={pb} td={f1:.4}n {back}=1\n\
             meas tran ep{n} integ i(VDD) from={f1:.4}n to={end:.4}n\n\
             meas tran qr{n} integ i(VCLK) from={s1:.4}n to={f1:.4}n\n\
             meas tran qf{n} integ i(VCLK) from={f1:.4}n to={end:.4}n\n"
        )
        .unwrap();
    }
    // Each value after its name: a failed measure prints nothing, and the
    // field is then empty rather than the next one's.
    let mut names = vec!["d", "w", "s", "e", "m", "z", "ka", "kb", "pre"];
    if precharge {
        names.extend(["dp", "sp", "ep", "qr", "qf"]);
    }
    let fields: Vec<String> = names.iter().map(|x| format!("{x}=$&{x}{n}")).collect();
    writeln!(m, "echo \"RES {n} {}\"\ndestroy all", fields.join(" ")).unwrap();
    Ok(m)
}

/// Field `name` of a RES line written by `measures`: a number, or an
/// error naming the measure that failed.
fn field(f: &[String], name: &str, what: &str) -> Result<f64> {
    let key = format!("{name}=");
    let v = f.iter().find_map(|x| x.strip_prefix(&key)).ok_or_else(|| Error::msg(format!("{what}: no measure {name} in {}", f.join(" "))))?;
    v.parse::<f64>()
        .ok()
        .filter(|x| x.is_finite())
        .ok_or_else(|| Error::msg(format!("{what}: measure {name} failed ('{v}')")))
}

/// One scenario run judged: its RES fields (`measures`), why it evaluated
/// wrong (None: right: P evaluated right, the output that must stay put
/// did not cross its limit while CLK was high, the measured output was
/// precharged when CLK rose and switched to 20 % (rising: 80 %) of the
/// rails by the CLK fall), and whether its measures mean anything (the
/// measured output was precharged when CLK rose).
struct Judged<'a> {
    f: &'a Vec<String>,
    why: Option<String>,
    usable: bool,
}

fn judge<'a>(res: &'a [Vec<String>], n: usize, dp: &DataPort, s: &Scenario, e: Eval, v: f64, what: &str) -> Result<Judged<'a>> {
    let f = res.iter().find(|f| f.first().map(|x| x == &n.to_string()).unwrap_or(false)).ok_or_else(|| Error::msg(format!("{what}: no result")))?;
    let g = |x: &str| field(f, x, what);
    let mid = 0.5 * v;
    let (m, z, ka, kb, pre) = (g("m")?, g("z")?, g("ka")?, g("kb")?, g("pre")?);
    let p_ok = match e {
        Eval::Falls(_) => ka > mid && kb < mid,
        Eval::Rises if dp.value(0, &s.prev) => ka > mid,
        Eval::Rises => ka < mid,
    };
    let usable = match e {
        Eval::Falls(_) => pre > mid,
        Eval::Rises => pre < mid,
    };
    let why = if !usable {
        Some(format!("the output is at {pre:.3} V when CLK rises (not precharged)"))
    } else if !p_ok {
        Some("the previous vector evaluated wrong".into())
    } else {
        match e {
            Eval::Falls(_) if m <= mid => Some(format!("wrong evaluation (the output that must stay high fell to {m:.3} V)")),
            Eval::Falls(_) if z > 0.2 * v => Some(format!("the output fell only to {z:.3} V by the CLK fall")),
            Eval::Rises if m <= 0.8 * v => Some(format!("the output reached only {m:.3} V by the CLK fall")),
            _ => None,
        }
    };
    Ok(Judged { f, why, usable })
}

/// One measured scenario at the nominal point.
#[derive(Debug, Clone)]
pub struct Screened {
    pub scenario: Scenario,
    /// 50 % delay (ns).
    pub delay: f64,
    /// CLK rise (50 %) to the falling output at 10 % VDD (rising: 90 %),
    /// ns; None where it evaluated wrong.
    pub width: Option<f64>,
    /// Why it evaluated wrong (None: right).
    pub wrong: Option<String>,
}

/// Delays of `scen` at the nominal CLK slew and load, in one ngspice (a
/// transient each): Ok with the delay wherever the measured output
/// switched from its precharged level (`wrong` says if it evaluated wrong
/// all the same, e.g. the other output dipped past VDD/2), Err(why) where
/// it gave no delay; an error if a measure that is always taken is missing.
#[allow(clippy::type_complexity)]
pub fn measure(c: &Cell, dp: &DataPort, domino: bool, wd: &Workdir, k: &Clocked, corner: &Corner, scen: &[Scenario], name: &str) -> Result<Vec<std::result::Result<Screened, String>>> {
    let v = corner.vdd;
    let (rd, load) = (ramp(k.nominal_slew_ns), k.nominal_load_pf);
    let ck = Clock::new(k, k.nominal_slew_ns, load);
    let mut d = deck(c, dp, corner, "evaluation histories", load);
    // A screen ranks delays that differ by percents: the default relative
    // tolerance (1e-3), as the set-up/hold searches use.
    d = d.replace(".option reltol=1e-4 trtol=1", ".option reltol=1e-3 trtol=1");
    let mut evals = Vec::new();
    for (n, s) in scen.iter().enumerate() {
        let e = Eval::of(dp, domino, &s.vec)?;
        evals.push(e);
        d.push_str(&alters(dp, s, &ck, rd, v));
        writeln!(d, "tran 100p {:.4}n", ck.tf1 - ck.rc / 2.0).unwrap();
        d.push_str(&measures(dp, s, e, &ck, v, n, false)?);
    }
    d.push_str("quit\n.endc\n.end\n");
    let res = wd.run(name, &d)?;
    let mut out = Vec::new();
    for (n, s) in scen.iter().enumerate() {
        let what = format!("{} {}", c.name, s.text());
        let j = judge(&res, n, dp, s, evals[n], v, &what)?;
        let delay = field(j.f, "d", &what).ok().filter(|_| j.usable);
        out.push(match (delay, &j.why) {
            (Some(dl), why) => Ok(Screened {
                scenario: s.clone(),
                delay: dl * 1e9,
                width: if why.is_none() { Some(field(j.f, "w", &what)? * 1e9) } else { None },
                wrong: why.clone(),
            }),
            (None, Some(why)) => Err(why.clone()),
            (None, None) => return Err(Error::msg(format!("{what}: evaluated right but its delay was not measured"))),
        });
    }
    Ok(out)
}

/// The index of the largest delay (the first of equals); None if empty or
/// a delay is not a number.
pub fn slowest(delays: &[f64]) -> Option<usize> {
    if delays.iter().any(|d| !d.is_finite()) {
        return None;
    }
    let mut best: Option<usize> = None;
    for (i, d) in delays.iter().enumerate() {
        if best.map(|b| *d > delays[b]).unwrap_or(true) {
            best = Some(i);
        }
    }
    best
}

/// The arrivals screened: at the CLK fall (the vector there for the whole
/// low phase) and the latest the Liberty's set-up allows (the data edge
/// ended `late_arrival_ns` before the CLK rise begins).
pub fn arrivals(k: &Clocked) -> [Arrival; 2] {
    [Arrival::Fall, Arrival::Before(k.late_arrival_ns)]
}

/// The set-up (50 % to 50 %, ns) that keeps every arrival at or before
/// `late_arrival_ns` ahead of the CLK edge's start: the late arrival plus
/// half of each 0-100 % ramp, for a CLK and a data transition (20-80 %).
pub fn setup_floor(k: &Clocked, clk_slew: f64, data_slew: f64) -> f64 {
    k.late_arrival_ns + ramp(clk_slew) / 2.0 + ramp(data_slew) / 2.0
}

/// The axes of the setup_rising tables: CLK transition (index_1, the
/// clocked tables' range) x data transition (index_2, the delay tables'
/// range), their ends only: the floor is linear in both.
pub fn setup_axes(s: &super::setup::Setup) -> Result<(Vec<f64>, Vec<f64>)> {
    let k = s.clocked()?;
    let ends = |v: &[f64]| vec![v[0], v[v.len() - 1]];
    Ok((ends(&k.slews_ns), ends(&s.tables.slews_ns)))
}

/// A data input's setup_rising for one data direction, 50 % to 50 %: the
/// late-arrival floor at each CLK x data transition, raised everywhere by
/// what the input's own search (`searched`, at the nominal slews) exceeds
/// the floor there. Returns the value at the nominal slews and the table.
pub fn setup_table(k: &Clocked, clk: &[f64], data: &[f64], searched: f64, digits: i32) -> (f64, Table) {
    let over = (searched - setup_floor(k, k.nominal_slew_ns, k.nominal_slew_ns)).max(0.0);
    let t: Table = clk.iter().map(|c| data.iter().map(|d| sig(setup_floor(k, *c, *d) + over, digits)).collect()).collect();
    (sig(setup_floor(k, k.nominal_slew_ns, k.nominal_slew_ns) + over, digits), t)
}

/// A set-up or hold search's result as the Liberty holds it: set-up, the
/// late-arrival floor or the search where larger, a table over the CLK and
/// data transitions (`axes`, `setup_axes`); hold, the search, a scalar.
pub fn constraint_value(k: &Clocked, axes: &(Vec<f64>, Vec<f64>), setup: bool, searched: f64, digits: i32) -> (f64, Option<Table>) {
    if setup {
        let (v, t) = setup_table(k, &axes.0, &axes.1, searched, digits);
        (v, Some(t))
    } else {
        (sig(searched, digits), None)
    }
}

/// The note on a cell's set-ups for one data direction: its inputs' own
/// searches against the floor.
pub fn setup_note(k: &Clocked, rising: bool, searched: &[f64]) -> String {
    let (lo, hi) = span(searched);
    format!(
        "setup_rising, data {}: each input's own search (it alone toggling, at the nominal slews) gave {} .. {} ns; the tables hold the {} ns floor (the inputs settled {} ns before the CLK rise begins) or the search where larger",
        if rising { "rising" } else { "falling" },
        sig(lo, 3),
        sig(hi, 3),
        sig(setup_floor(k, k.nominal_slew_ns, k.nominal_slew_ns), 3),
        k.late_arrival_ns
    )
}

/// The least and the greatest of some values.
pub fn span(v: &[f64]) -> (f64, f64) {
    (v.iter().cloned().fold(f64::INFINITY, f64::min), v.iter().cloned().fold(f64::NEG_INFINITY, f64::max))
}

/// The result of the screen for one output.
#[derive(Debug, Clone)]
pub struct Worst {
    pub scenario: Scenario,
    /// The largest pulse-width point (ns) over the histories that
    /// evaluated right (`Screened::width`).
    pub width: f64,
    /// Scenarios measured for this output.
    pub screened: usize,
    /// The scenarios under which the gate evaluated wrong at the nominal
    /// point, with why: no delay, and a fault of the cell the Liberty notes.
    pub wrong: Vec<(Scenario, String)>,
}

/// One output's pick from its screened histories: the slowest of those
/// that evaluated right (its index in `seen`; those that did not are the
/// cell's faults, noted, and their delays are no arc) and the largest
/// pulse-width point over them (ns). None if none evaluated right.
pub fn pick(seen: &[Screened]) -> Option<(usize, f64)> {
    let right: Vec<usize> = (0..seen.len()).filter(|&i| seen[i].wrong.is_none()).collect();
    let d: Vec<f64> = right.iter().map(|&i| seen[i].delay).collect();
    let b = right[slowest(&d)?];
    Some((b, super::largest(right.iter().filter_map(|&i| seen[i].width))))
}

/// The minimum pulse widths (high, low; ns) of a clocked gate: the largest
/// high point over the DC-start screen's vectors (`dc`: (high, low) per
/// vector) and every output's histories (`worst`), the largest low point
/// over the DC-start vectors.
pub fn pulse_widths(dc: &[(f64, f64)], worst: &[Worst]) -> (f64, f64) {
    let high = super::largest(dc.iter().map(|p| p.0).chain(worst.iter().map(|w| w.width)));
    (high, super::largest(dc.iter().map(|p| p.1)))
}

/// The slowest scenario per output (`evals`: TADL Falls(0) and Falls(1),
/// domino Rises), at the nominal point: every candidate vector
/// making the output switch, after every candidate vector (itself too: the
/// vector held, at one arrival), at each arrival (`pick`). One ngspice per
/// output.
pub fn screen(c: &Cell, dp: &DataPort, domino: bool, wd: &Workdir, k: &Clocked, corner: &Corner, evals: &[Eval], tag: &str) -> Result<Vec<Worst>> {
    let cands = dp.candidates();
    let arr = arrivals(k);
    let mut worst = Vec::new();
    for (j, &e0) in evals.iter().enumerate() {
        let mut scen = Vec::new();
        for t in cands.iter().filter(|x| Eval::of(dp, domino, x).map(|e| e == e0).unwrap_or(false)) {
            for p in &cands {
                // A vector held: no input moves, one arrival is all.
                for a in arr.iter().take(if p == t { 1 } else { arr.len() }) {
                    scen.push(Scenario { prev: p.clone(), vec: t.clone(), arrival: *a });
                }
            }
        }
        let got = measure(c, dp, domino, wd, k, corner, &scen, &format!("{}_history{tag}_{j}", c.name))?;
        let mut seen = Vec::new();
        let mut wrong = Vec::new();
        for (s, g) in scen.iter().zip(got) {
            match g {
                Ok(x) => {
                    if let Some(why) = &x.wrong {
                        wrong.push((s.clone(), why.clone()));
                    }
                    seen.push(x);
                }
                Err(why) => wrong.push((s.clone(), why)),
            }
        }
        let (b, width) = pick(&seen).ok_or_else(|| Error::msg(format!("{}: no evaluation history evaluated right", c.name)))?;
        worst.push(Worst { scenario: seen[b].scenario.clone(), width, screened: scen.len(), wrong });
    }
    Ok(worst)
}

/// What `tables` measured: the arcs (per output: rising_edge,
/// falling_edge), the CLK capacitance (pF) at the middle point, and per
/// output the table loads at which its scenario evaluated wrong at some
/// CLK slew, with the first such failure's words.
pub struct Tables {
    pub arcs: Vec<Arc>,
    pub clk_cap: f64,
    pub late_wrong: Vec<Vec<bool>>,
    pub why: Vec<Option<String>>,
    /// Per output, the first point at the nominal load that evaluated
    /// wrong (its words), and how many did.
    pub nominal_wrong: Vec<(usize, Option<String>)>,
}

/// CLK->output tables over `slews` x `loads`, each point a transient of its
/// own from the DC operating point with the output's scenario (`worst[j]`
/// for output j; a domino gate has one), both outputs loaded alike. The
/// loads outside the output's load range (`load_range` around the nominal
/// load, bounded by the loads at which the scenario evaluates wrong) hold
/// values extrapolated linearly along each row from the two nearest loads
/// inside it (one load inside: its value).
#[allow(clippy::too_many_arguments)]
pub fn tables(
    c: &Cell,
    dp: &DataPort,
    domino: bool,
    wd: &Workdir,
    k: &Clocked,
    corner: &Corner,
    worst: &[Scenario],
    slews: &[f64],
    loads: &[f64],
    digits: i32,
    tag: &str,
) -> Result<Tables> {
    let v = corner.vdd;
    let rd = ramp(k.nominal_slew_ns);
    // (output, slew index, load index, its evaluation)
    let mut points = Vec::new();
    let mut d = deck(c, dp, corner, "CLK->output tables (evaluation histories)", loads[0]);
    for (j, s) in worst.iter().enumerate() {
        let e = Eval::of(dp, domino, &s.vec)?;
        for (i, sl) in slews.iter().enumerate() {
            for (l, ld) in loads.iter().enumerate() {
                let n = points.len();
                points.push((j, i, l, e));
                let ck = Clock::new(k, *sl, *ld);
                for o in 0..dp.outputs.len() {
                    writeln!(d, "alter C0_{o} {:e}", ld * 1e-12).unwrap();
                }
                d.push_str(&alters(dp, s, &ck, rd, v));
                writeln!(d, "tran 100p {:.4}n", ck.tend).unwrap();
                d.push_str(&measures(dp, s, e, &ck, v, n, true)?);
            }
        }
    }
    d.push_str("quit\n.endc\n.end\n");
    let res = wd.run(&format!("{}_clk{tag}", c.name), &d)?;
    let (ns, nl) = (slews.len(), loads.len());
    let nan = || -> Table { vec![vec![f64::NAN; nl]; ns] };
    let tr = || Trans { delay: nan(), tr: nan(), energy: nan() };
    let mut eval: Vec<Trans> = worst.iter().map(|_| tr()).collect();
    let mut pre: Vec<Trans> = worst.iter().map(|_| tr()).collect();
    let mut late_wrong = vec![vec![false; nl]; worst.len()];
    let mut why: Vec<Option<String>> = vec![None; worst.len()];
    let mut nominal_wrong: Vec<(usize, Option<String>)> = vec![(0, None); worst.len()];
    let mut caps = Vec::new();
    for (n, &(j, i, l, e)) in points.iter().enumerate() {
        let s = &worst[j];
        let what = format!("{} CLK->{} slew {} load {} ({})", c.name, dp.outputs[e.out()].0, slews[i], loads[l], s.text());
        let jd = judge(&res, n, dp, s, e, v, &what)?;
        if let Some(w) = &jd.why {
            late_wrong[j][l] = true;
            let words = format!("{}: {w} at CLK transition {} ns, {} pF", s.text(), slews[i], loads[l]);
            if (loads[l] - k.nominal_load_pf).abs() < 1e-12 {
                nominal_wrong[j].0 += 1;
                nominal_wrong[j].1.get_or_insert(words.clone());
            }
            why[j].get_or_insert(words);
        }
        let f = jd.f;
        // A point that evaluated wrong may lack measures (its output never
        // switched, or was not precharged): NaN, filled from the row below.
        // One that evaluated right must have them all.
        let g = |x: &str| -> Result<f64> {
            match field(f, x, &what) {
                Ok(y) if jd.usable => Ok(y),
                _ if jd.why.is_some() => Ok(f64::NAN),
                r => r,
            }
        };
        let cv2 = loads[l] * v * v;
        eval[j].delay[i][l] = g("d")? * 1e9;
        eval[j].tr[i][l] = g("s")? * 1e9;
        pre[j].delay[i][l] = g("dp")? * 1e9;
        pre[j].tr[i][l] = g("sp")? * 1e9;
        // The supply charged the load on the output's rise: C V^2 is
        // switching, not internal.
        let (ee, ep) = (-g("e")? * v * 1e12, -g("ep")? * v * 1e12);
        match e {
            Eval::Falls(_) => {
                eval[j].energy[i][l] = ee;
                pre[j].energy[i][l] = ep - cv2;
            }
            Eval::Rises => {
                eval[j].energy[i][l] = ee - cv2;
                pre[j].energy[i][l] = ep;
            }
        }
        if i == ns / 2 && l == nl / 2 {
            let q = (g("qr")?.abs() + g("qf")?.abs()) / 2.0 / v * 1e12;
            if q.is_finite() {
                caps.push(q);
            }
        }
    }
    let mut arcs = Vec::new();
    for (j, s) in worst.iter().enumerate() {
        // The loads around the nominal one that evaluated right; every load
        // if the nominal one did not (the cell then evaluates wrong there,
        // which its note says; no load range helps).
        let (lo, hi) = inside(loads, &late_wrong[j], k.nominal_load_pf).unwrap_or((0, nl - 1));
        let what = format!("{} CLK->{} ({})", c.name, dp.outputs[Eval::of(dp, domino, &s.vec)?.out()].0, s.text());
        let r = |t: &mut Table| -> Result<()> {
            for row in t.iter_mut() {
                fill_row(row, loads, lo, hi).ok_or_else(|| Error::msg(format!("{what}: no load of a table row evaluated right ({})", why[j].as_deref().unwrap_or(""))))?;
                for x in row.iter_mut() {
                    *x = sig(*x, digits);
                }
            }
            Ok(())
        };
        for t in [&mut eval[j], &mut pre[j]] {
            r(&mut t.delay)?;
            r(&mut t.tr)?;
            r(&mut t.energy)?;
        }
        let e = Eval::of(dp, domino, &s.vec)?;
        let o = dp.outputs[e.out()].0.clone();
        let (ev, pr) = (eval[j].clone(), pre[j].clone());
        let (er, ef, pr_r, pr_f) = match e {
            Eval::Falls(_) => (None, Some(ev), Some(pr), None),
            Eval::Rises => (Some(ev), None, None, Some(pr)),
        };
        arcs.push(Arc { from: dp.clock.clone(), to: o.clone(), timing: Timing::RisingEdge, clocked: true, rise: er, fall: ef });
        arcs.push(Arc { from: dp.clock.clone(), to: o, timing: Timing::FallingEdge, clocked: true, rise: pr_r, fall: pr_f });
    }
    // The CLK's charge at the middle point, over the outputs measured there.
    let clk_cap = if caps.is_empty() { 0.0 } else { caps.iter().sum::<f64>() / caps.len() as f64 };
    Ok(Tables { arcs, clk_cap, late_wrong, why, nominal_wrong })
}

/// The index range [lo, hi] of the table loads inside an output's load
/// range (`load_range`); None if the nominal load is not a table load or
/// evaluated wrong.
fn inside(loads: &[f64], wrong: &[bool], nominal: f64) -> Option<(usize, usize)> {
    let at = loads.iter().position(|l| (l - nominal).abs() < 1e-12)?;
    if wrong[at] {
        return None;
    }
    let (mut lo, mut hi) = (at, at);
    while lo > 0 && !wrong[lo - 1] {
        lo -= 1;
    }
    while hi + 1 < loads.len() && !wrong[hi + 1] {
        hi += 1;
    }
    Some((lo, hi))
}

/// A table row's values at loads outside [lo, hi] (indexes), and any not
/// measured (NaN) inside it, on the line through the two nearest measured
/// values inside [lo, hi] (between two: the line between them; one
/// measured value: it). None if no value inside is measured.
fn fill_row(row: &mut [f64], loads: &[f64], lo: usize, hi: usize) -> Option<()> {
    let known: Vec<usize> = (lo..=hi).filter(|&l| row[l].is_finite()).collect();
    if known.is_empty() {
        return None;
    }
    let orig = row.to_vec();
    for l in 0..row.len() {
        if (lo..=hi).contains(&l) && orig[l].is_finite() {
            continue;
        }
        // The two known loads that bracket l, else the two nearest on its side.
        let below: Vec<usize> = known.iter().cloned().filter(|&x| x < l).collect();
        let above: Vec<usize> = known.iter().cloned().filter(|&x| x > l).collect();
        let (a, b) = match (below.last(), above.first()) {
            (Some(&a), Some(&b)) => (a, b),
            (None, Some(&b)) => (b, above.get(1).cloned().unwrap_or(b)),
            (Some(&a), None) => (below.get(below.len().wrapping_sub(2)).cloned().unwrap_or(a), a),
            (None, None) => return None,
        };
        row[l] = if a == b { orig[a] } else { orig[a] + (orig[b] - orig[a]) * (loads[l] - loads[a]) / (loads[b] - loads[a]) };
    }
    Some(())
}

/// The loads an output may drive (pF): the table loads around `nominal`
/// (the screen's load, where every history evaluated right) up to, on
/// either side, the first load at which the slowest history evaluated
/// wrong at its latest arrival. (None, None): every table load; a side
/// limited gives the last right load there.
pub fn load_range(loads: &[f64], wrong: &[bool], nominal: f64) -> (Option<f64>, Option<f64>) {
    let Some((lo, hi)) = inside(loads, wrong, nominal) else { return (None, None) };
    ((lo > 0).then(|| loads[lo]), (hi + 1 < loads.len()).then(|| loads[hi]))
}

/// The Liberty note of an output's load range: "H: loads 0.003 .. 0.008 pF
/// (min_capacitance / max_capacitance): ..." (the spec check reads the
/// numbers back).
pub fn range_note(output: &str, loads: &[f64], range: (Option<f64>, Option<f64>), why: &str) -> String {
    let lo = range.0.unwrap_or(loads[0]);
    let hi = range.1.unwrap_or(loads[loads.len() - 1]);
    format!(
        "{output}: loads {lo} .. {hi} pF (min_capacitance / max_capacitance): past them {why}; the tables there hold values extrapolated from the loads inside"
    )
}

/// The arcs, CLK capacitance, load ranges and notes of a clocked gate's
/// tables into its CellData (`worst[j]` the screen's result for the
/// output `outs[j]`).
pub fn into_cell(d: &mut super::CellData, dp: &DataPort, k: &Clocked, t: Tables, worst: &[Worst], outs: &[String], digits: i32) {
    d.arcs.extend(t.arcs);
    d.caps.push((dp.clock.clone(), sig(t.clk_cap, digits)));
    for (j, w) in worst.iter().enumerate() {
        d.notes.push(note(dp, &outs[j], w));
        if let Some((first, why)) = w.wrong.first() {
            d.notes.push(wrong_note(&outs[j], w.wrong.len(), first, why));
        }
    }
    for (j, o) in outs.iter().enumerate() {
        if let (n, Some(words)) = &t.nominal_wrong[j] {
            d.notes.push(format!("{o}: EVALUATES WRONG at {n} of its table points at the nominal load, the first {words}"));
        }
        let range = load_range(&k.loads_pf, &t.late_wrong[j], k.nominal_load_pf);
        if range != (None, None) {
            d.notes.push(range_note(o, &k.loads_pf, range, t.why[j].as_deref().unwrap_or("")));
            d.cap_limits.push((o.clone(), range.0, range.1));
        }
    }
}

/// The Liberty note of the histories under which an output's gate
/// evaluated wrong at the nominal point: "HB: EVALUATES WRONG under 3 of
/// the screened histories, the first 111 after 000, arriving ...: why"
/// (flows/report/unmet.py lists every "EVALUATES WRONG" note).
pub fn wrong_note(output: &str, n: usize, first: &Scenario, why: &str) -> String {
    format!("{output}: EVALUATES WRONG under {n} of the screened evaluation histories, the first {}: {why}", first.text())
}

/// The Liberty note of an output's scenario: "CLK->HB: A1 A2 A3 = 111
/// after 000, arriving at the CLK fall (the slowest of 24 screened
/// evaluation histories)". `from_note` reads it back.
pub fn note(dp: &DataPort, output: &str, w: &Worst) -> String {
    let names: Vec<&str> = dp.vars.iter().map(|x| x.0.as_str()).collect();
    format!(
        "{}->{output}: {} = {} (the slowest of {} screened evaluation histories)",
        dp.clock,
        names.join(" "),
        w.scenario.text(),
        w.screened
    )
}

/// The scenario of `output` in a cell's Liberty text (its notes), as
/// `note` wrote it.
pub fn from_note(cell_text: &str, dp: &DataPort, output: &str) -> Result<Scenario> {
    let names: Vec<&str> = dp.vars.iter().map(|x| x.0.as_str()).collect();
    let key = format!("/* {}->{output}: {} = ", dp.clock, names.join(" "));
    let line = cell_text
        .lines()
        .find_map(|l| l.trim().strip_prefix(&key))
        .ok_or_else(|| Error::msg(format!("no evaluation history noted for {}->{output} ('{key}...')", dp.clock)))?;
    let body = line.split(" (the slowest").next().unwrap_or("");
    let s = Scenario::parse(body)?;
    if s.vec.len() != dp.vars.len() {
        return Err(Error::msg(format!("the noted history of {}->{output} has {} bits for {} inputs", dp.clock, s.vec.len(), dp.vars.len())));
    }
    Ok(s)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn slowest_takes_the_largest_in_either_order() {
        assert_eq!(slowest(&[0.12, 0.31]), Some(1));
        assert_eq!(slowest(&[0.31, 0.12]), Some(0));
        assert_eq!(slowest(&[0.2, 0.5, 0.1]), Some(1));
        assert_eq!(slowest(&[0.1, 0.5, 0.2]), Some(1));
        assert_eq!(slowest(&[0.4, 0.4]), Some(0));
        assert_eq!(slowest(&[]), None);
        assert_eq!(slowest(&[0.1, f64::NAN]), None);
    }

    fn screened(delay: f64, width: f64, wrong: bool) -> Screened {
        let s = Scenario { prev: vec![false], vec: vec![true], arrival: Arrival::Fall };
        Screened { scenario: s, delay, width: (!wrong).then_some(width), wrong: wrong.then(|| "wrong".to_string()) }
    }

    #[test]
    fn the_pick_is_the_slowest_right_history_in_either_order() {
        // Fast and slow, both right: the slow one and its width, whichever comes first.
        assert_eq!(pick(&[screened(0.12, 0.30, false), screened(0.31, 0.45, false)]), Some((1, 0.45)));
        assert_eq!(pick(&[screened(0.31, 0.45, false), screened(0.12, 0.30, false)]), Some((0, 0.45)));
        // The widest is not the slowest: the width is the greatest all the same.
        assert_eq!(pick(&[screened(0.31, 0.40, false), screened(0.12, 0.52, false)]), Some((0, 0.52)));
        assert_eq!(pick(&[screened(0.12, 0.52, false), screened(0.31, 0.40, false)]), Some((1, 0.52)));
        // A slower history that evaluated wrong is no arc, in either place.
        let mid = [screened(0.2, 0.3, false), screened(0.9, 0.0, true), screened(0.25, 0.35, false)];
        assert_eq!(pick(&mid), Some((2, 0.35)));
        let first = [screened(0.9, 0.0, true), screened(0.25, 0.35, false), screened(0.2, 0.3, false)];
        assert_eq!(pick(&first), Some((1, 0.35)));
        assert_eq!(pick(&[screened(0.9, 0.0, true)]), None);
        assert_eq!(pick(&[]), None);
    }

    fn worst_width(width: f64) -> Worst {
        Worst { scenario: Scenario { prev: vec![false], vec: vec![true], arrival: Arrival::Fall }, width, screened: 1, wrong: Vec::new() }
    }

    #[test]
    fn pulse_widths_are_the_greatest_points_in_either_order() {
        // The DC-start vectors decide the high pulse (either order of vectors).
        let dc = [(0.20, 0.11), (0.35, 0.07)];
        assert_eq!(pulse_widths(&dc, &[worst_width(0.25)]), (0.35, 0.11));
        let cd = [(0.35, 0.07), (0.20, 0.11)];
        assert_eq!(pulse_widths(&cd, &[worst_width(0.25)]), (0.35, 0.11));
        // An output's histories decide it (either order of outputs).
        assert_eq!(pulse_widths(&dc, &[worst_width(0.30), worst_width(0.48)]), (0.48, 0.11));
        assert_eq!(pulse_widths(&dc, &[worst_width(0.48), worst_width(0.30)]), (0.48, 0.11));
    }

    #[test]
    fn setup_is_the_larger_of_floor_and_search() {
        let k = test_clocked();
        let (clk, data) = (vec![0.01, 1.2], vec![0.01, 1.2]);
        let floor = setup_floor(&k, 0.08, 0.08);
        // A search below the floor: the floor, growing with either edge.
        let (v, t) = setup_table(&k, &clk, &data, floor - 0.3, 6);
        assert!((v - sig(floor, 6)).abs() < 1e-9);
        assert!(t[1][0] > t[0][0] && t[0][1] > t[0][0] && t[1][1] > t[1][0]);
        assert!((t[0][0] - sig(setup_floor(&k, 0.01, 0.01), 6)).abs() < 1e-9);
        // A search above it: raised by the excess everywhere.
        let (v2, t2) = setup_table(&k, &clk, &data, floor + 0.2, 6);
        assert!((v2 - sig(floor + 0.2, 6)).abs() < 1e-6);
        assert!((t2[1][1] - t[1][1] - 0.2).abs() < 1e-3);
    }

    #[test]
    fn load_range_stops_at_the_first_wrong_load_either_side() {
        let loads = [0.001, 0.003, 0.008, 0.02, 0.05];
        assert_eq!(load_range(&loads, &[false; 5], 0.003), (None, None));
        assert_eq!(load_range(&loads, &[false, false, false, true, true], 0.003), (None, Some(0.008)));
        assert_eq!(load_range(&loads, &[false, false, false, true, false], 0.003), (None, Some(0.008)));
        assert_eq!(load_range(&loads, &[true, false, false, false, false], 0.003), (Some(0.003), None));
        assert_eq!(load_range(&loads, &[false, true, false, false, false], 0.003), (None, None));
        assert_eq!(load_range(&loads, &[true, false, false, false, true], 0.003), (Some(0.003), Some(0.02)));
        assert_eq!(load_range(&loads, &[false, false, true, false, false], 0.003), (None, Some(0.003)));
    }

    #[test]
    fn rows_extend_past_the_range_on_their_lines() {
        let loads = [0.001, 0.003, 0.008, 0.02, 0.05];
        // Outside [1, 3]: on the lines of the two nearest inside; a value
        // measured outside is replaced.
        let mut row = vec![9.0, 2.0, 3.0, 5.4, f64::NAN];
        fill_row(&mut row, &loads, 1, 3).unwrap();
        assert!((row[0] - (2.0 - 1.0 * 2.0 / 5.0)).abs() < 1e-12);
        assert!((row[4] - (5.4 + 2.4 * 30.0 / 12.0)).abs() < 1e-12);
        // A value not measured inside: between its neighbours.
        let mut gap = vec![1.0, 2.0, f64::NAN, 5.4, 8.0];
        fill_row(&mut gap, &loads, 0, 4).unwrap();
        assert!((gap[2] - (2.0 + 3.4 * 5.0 / 17.0)).abs() < 1e-12);
        let mut one = vec![f64::NAN, 2.0, f64::NAN, f64::NAN, f64::NAN];
        fill_row(&mut one, &loads, 1, 1).unwrap();
        assert_eq!(one, vec![2.0; 5]);
        assert!(fill_row(&mut vec![f64::NAN; 5], &loads, 0, 4).is_none());
    }

    #[test]
    fn span_is_least_then_greatest_in_either_order() {
        assert_eq!(span(&[-0.2, 0.3]), (-0.2, 0.3));
        assert_eq!(span(&[0.3, -0.2]), (-0.2, 0.3));
        assert_eq!(span(&[0.1, -0.5, 0.4]), (-0.5, 0.4));
    }

    #[test]
    fn scenario_text_reads_back() {
        for s in [
            Scenario { prev: vec![true, false, false], vec: vec![true, true, true], arrival: Arrival::Fall },
            Scenario { prev: vec![false, true], vec: vec![true, false], arrival: Arrival::Before(0.5) },
        ] {
            assert_eq!(Scenario::parse(&s.text()).unwrap(), s);
        }
        for bad in ["", "111 after 000", "111 after 00, arriving at the CLK fall", "1x1 after 000, arriving at the CLK fall",
                    "111 after 000, arriving NaN ns before the CLK rise", "111 after 000, arriving soon"] {
            assert!(Scenario::parse(bad).is_err(), "{bad}");
        }
    }

    pub(crate) fn test_clocked() -> Clocked {
        Clocked {
            period_ns: 4.0,
            slews_ns: vec![0.08],
            loads_pf: vec![0.003],
            nominal_slew_ns: 0.08,
            nominal_load_pf: 0.003,
            setup_range_ns: [-2.0, 0.5],
            hold_range_ns: [-0.5, 2.0],
            resolution_ns: 0.01,
            hold_falling_range_ns: [-1.0, 1.0],
            hold_falling_clk_slews_ns: vec![0.01],
            hold_falling_data_slews_ns: vec![0.08],
            late_arrival_ns: 0.5,
        }
    }

    #[test]
    fn data_arrives_after_the_fall() {
        let k = test_clocked();
        let ck = Clock::new(&k, 0.08, 0.003);
        // The characterization clock's phases at the nominal point.
        assert!((ck.tr1 - ck.tf0 - 2.0).abs() < 1e-12 && (ck.tf1 - ck.tr1 - 2.0).abs() < 1e-12);
        let rd = ramp(0.08);
        // The late arrival: the data edge ends 0.5 ns before the CLK edge
        // begins, the set-up floor from 50 % to 50 %.
        let late = ck.data_at(Arrival::Before(0.5), rd);
        assert!((ck.tr1 - ck.rc / 2.0 - (late + rd / 2.0) - 0.5).abs() < 1e-12);
        assert!((ck.tr1 - late - setup_floor(&k, 0.08, 0.08)).abs() < 1e-12);
        let early = ck.data_at(Arrival::Fall, rd);
        // The data edge starts as the CLK fall's edge ends.
        assert!((early - rd / 2.0 - (ck.tf0 + ck.rc / 2.0)).abs() < 1e-12);
        assert_eq!(ck.data_at(Arrival::Before(5.0), rd), early);
        // A slow edge or a large load lengthens the phases.
        let slow = Clock::new(&k, 1.2, 0.05);
        assert!(slow.tr1 - slow.tf0 > 2.0 + 1.0);
    }
}
