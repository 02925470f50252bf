//! The characterizer: ngspice benches on Magic-extracted netlists, batched
//! (one transient per output load holds every input slew, rising and
//! falling), run in parallel over cells, rounded to a stated number of
//! significant digits so a re-run writes the same Liberty.

pub mod bench;
pub mod clocked;
pub mod domino;
pub mod history;
pub mod logic;
pub mod setup;
pub mod verify;

use crate::error::{Error, Result};
use crate::geom::{Cell, PinDir};
use setup::{Corner, Setup};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

/// An NLDM table, [input slew][output load].
pub type Table = Vec<Vec<f64>>;

/// How a Liberty timing group relates its pins.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Timing {
    Combinational { negative: bool },
    /// Clock rising edge -> output (TADL evaluation).
    RisingEdge,
    /// Clock falling edge -> output (TADL precharge).
    FallingEdge,
}

/// One output transition of an arc: delay, transition and internal energy
/// (pJ) tables.
#[derive(Debug, Clone)]
pub struct Trans {
    pub delay: Table,
    pub tr: Table,
    pub energy: Table,
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub from: String,
    pub to: String,
    pub timing: Timing,
    /// Tables on the clocked axes (clocked_template) rather than delay_template.
    pub clocked: bool,
    pub rise: Option<Trans>,
    pub fall: Option<Trans>,
}

/// A set-up or hold constraint of a data pin against the clock (ns), for a
/// rising and a falling data edge: a scalar (`rise`, `fall`) or, where the
/// value depends on the slews, tables [CLK transition][data transition]
/// (`rise_t`, `fall_t`; `rise`, `fall` then hold the value at the nominal
/// slews).
#[derive(Debug, Clone)]
pub struct Constraint {
    pub pin: String,
    pub related: String,
    /// "setup_rising", "hold_rising" or "hold_falling".
    pub kind: &'static str,
    pub rise: f64,
    pub fall: f64,
    pub rise_t: Option<Table>,
    pub fall_t: Option<Table>,
}

#[derive(Debug, Clone, Default)]
pub struct CellData {
    /// (Liberty `when`, leakage in pW)
    pub leakage: Vec<(String, f64)>,
    /// cell_leakage_power if not the mean of `leakage` (pW).
    pub leakage_total: Option<f64>,
    /// (pin, capacitance in pF)
    pub caps: Vec<(String, f64)>,
    pub arcs: Vec<Arc>,
    pub constraints: Vec<Constraint>,
    /// The clock pin, and its minimum high and low pulse widths (ns).
    pub clock: Option<(String, f64, f64)>,
    /// Comment lines for the cell's Liberty group.
    pub notes: Vec<String>,
    /// (output pin, min_capacitance, max_capacitance cap) where the
    /// characterization limits an output's loads (pF).
    pub cap_limits: Vec<(String, Option<f64>, Option<f64>)>,
}

/// The largest of some non-negative values (loads, raises, pulse-width
/// points), 0 for none.
pub fn largest<T: std::borrow::Borrow<f64>>(v: impl IntoIterator<Item = T>) -> f64 {
    v.into_iter().map(|x| *x.borrow()).fold(0.0, f64::max)
}

/// Round to `digits` significant digits.
pub fn sig(v: f64, digits: i32) -> f64 {
    if v == 0.0 || !v.is_finite() {
        return 0.0;
    }
    let e = v.abs().log10().floor() as i32;
    let f = 10f64.powi(digits - 1 - e);
    (v * f).round() / f
}

/// A corner's folder: the extracted netlists, written once, that the run
/// folders of its tasks include. No deck runs here: only `task` gives a
/// `Workdir`, so parallel tasks never share a folder.
pub struct CornerDir {
    dir: PathBuf,
    spiceinit: String,
}

impl CornerDir {
    pub fn new(root: &Path, corner: &Corner, kit: &Path) -> Result<CornerDir> {
        let dir = root.join(&corner.name);
        std::fs::create_dir_all(&dir)?;
        let init = kit.join("libs.tech/ngspice/.spiceinit");
        let mut spiceinit = std::fs::read_to_string(&init)
            .map_err(|e| Error::msg(format!("kit file {} unreadable: {e}", init.display())))?;
        // ngspice's own thread count overrides OMP_NUM_THREADS; its second
        // thread spin-waits, and with parallel jobs on few cores a run
        // becomes ~50 times slower (measured with 2 jobs on 2 cores).
        spiceinit.push_str("\nset num_threads=1\n");
        Ok(CornerDir { dir, spiceinit })
    }

    /// CELL.ext.sp, the netlist the decks include (see `include`).
    pub fn netlist(&self, ext: &Path, cell: &str) -> Result<()> {
        std::fs::write(self.dir.join(format!("{cell}.ext.sp")), prepared_netlist(ext, cell)?)?;
        Ok(())
    }

    /// The run folder of one task, NAME unique per task (CELL_part), emptied
    /// so its files are this run's; with its own .spiceinit, which ngspice
    /// reads from its working folder.
    pub fn task(&self, name: &str) -> Result<Workdir> {
        let dir = self.dir.join(name);
        if dir.exists() {
            std::fs::remove_dir_all(&dir)?;
        }
        std::fs::create_dir(&dir)?;
        std::fs::write(dir.join(".spiceinit"), &self.spiceinit)?;
        Ok(Workdir { dir })
    }
}

/// A deck's include of a cell's netlist: the run folder sits in the corner
/// folder that holds it.
pub fn include(cell: &str) -> String {
    format!(".include ../{cell}.ext.sp")
}

/// One task's run folder (from `CornerDir::task`): its decks, logs and
/// ngspice runs.
pub struct Workdir {
    dir: PathBuf,
}

impl Workdir {
    /// An interactive ngspice (`-p`, commands on stdin) on a deck, for
    /// searches whose next simulation depends on the last. Its dialogue is
    /// kept in NAME.log.
    pub fn session(&self, name: &str, deck: &str) -> Result<Session> {
        use std::process::Stdio;
        std::fs::write(self.dir.join(format!("{name}.sp")), deck)?;
        let err = std::fs::File::create(self.dir.join(format!("{name}.err")))?;
        let mut child = Command::new("ngspice")
            .arg("-p")
            .arg(format!("{name}.sp"))
            .current_dir(&self.dir)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::from(err))
            .spawn()
            .map_err(|e| Error::msg(format!("ngspice could not start: {e}")))?;
        let stdin = child.stdin.take().unwrap();
        let out = std::io::BufReader::new(child.stdout.take().unwrap());
        let mut s = Session { child, stdin, out, log: String::new(), path: self.dir.join(format!("{name}.log")), n: 0 };
        s.cmd("set noaskquit")?;
        Ok(s)
    }

    /// Run one deck; return its "RES ..." lines split into fields.
    pub fn run(&self, name: &str, deck: &str) -> Result<Vec<Vec<String>>> {
        let path = self.dir.join(format!("{name}.sp"));
        std::fs::write(&path, deck)?;
        let t0 = std::time::Instant::now();
        let out = Command::new("ngspice")
            .arg("-b")
            .arg(format!("{name}.sp"))
            .current_dir(&self.dir)
            .env("PDK", "ihp-sg13g2")
            // ngspice's OpenMP threads would oversubscribe the parallel jobs.
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| Error::msg(format!("ngspice could not start: {e}")))?;
        let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        let secs = t0.elapsed().as_secs_f64();
        if secs > 20.0 {
            eprintln!("  note: {name} took {secs:.0} s");
        }
        std::fs::write(self.dir.join(format!("{name}.log")), text.as_bytes())?;
        let res: Vec<Vec<String>> = text
            .lines()
            .filter(|l| l.starts_with("RES "))
            .map(|l| l.split_whitespace().skip(1).map(str::to_string).collect())
            .collect();
        if res.is_empty() || !out.status.success() {
            return Err(Error::msg(format!("ngspice failed on {} (see {}.log)", path.display(), name)));
        }
        Ok(res)
    }
}

pub struct Session {
    child: std::process::Child,
    stdin: std::process::ChildStdin,
    out: std::io::BufReader<std::process::ChildStdout>,
    log: String,
    path: PathBuf,
    n: usize,
}

impl Session {
    /// Send commands; return what ngspice printed until they were done.
    pub fn cmd(&mut self, c: &str) -> Result<Vec<String>> {
        use std::io::{BufRead, Write};
        self.n += 1;
        let mark = format!("@@done{}@@", self.n);
        self.log.push_str(c);
        self.log.push('\n');
        write!(self.stdin, "{c}\necho {mark}\n").and_then(|_| self.stdin.flush()).map_err(|e| self.fail(format!("ngspice input: {e}")))?;
        let mut lines = Vec::new();
        loop {
            let mut l = String::new();
            let n = self.out.read_line(&mut l).map_err(|e| self.fail(format!("ngspice output: {e}")))?;
            if n == 0 {
                return Err(self.fail("ngspice ended".into()));
            }
            let t = l.trim_end().to_string();
            if t.trim() == mark {
                break;
            }
            self.log.push_str(&t);
            self.log.push('\n');
            lines.push(t);
        }
        Ok(lines)
    }

    /// Send commands; return their "RES ..." lines split into fields.
    pub fn res(&mut self, c: &str) -> Result<Vec<Vec<String>>> {
        Ok(self
            .cmd(c)?
            .iter()
            .filter(|l| l.starts_with("RES "))
            .map(|l| l.split_whitespace().skip(1).map(str::to_string).collect())
            .collect())
    }

    fn fail(&self, e: String) -> Error {
        let _ = std::fs::write(&self.path, &self.log);
        Error::msg(format!("{e} (see {})", self.path.display()))
    }

    pub fn finish(mut self) -> Result<()> {
        use std::io::Write;
        let _ = writeln!(self.stdin, "quit");
        let _ = self.stdin.flush();
        let _ = self.child.wait();
        std::fs::write(&self.path, &self.log)?;
        Ok(())
    }
}

/// Number field `i` of a RES line; a failed .meas prints no number.
pub fn num(f: &[String], i: usize, what: &str) -> Result<f64> {
    f.get(i)
        .and_then(|s| s.parse::<f64>().ok())
        .ok_or_else(|| Error::msg(format!("measurement {what} failed: {}", f.join(" "))))
}

/// The extracted netlist with the tapless cell's bulk nets (NWell `w_*#`,
/// substrate `sub`) tied to the rails the TAP cells give them in a row, put
/// in a canonical order: Magic writes devices and coupling capacitors in a
/// run-dependent order, and ngspice's result then differs in the last
/// digits. Devices are sorted; capacitors are merged per node pair (sorted),
/// self-capacitors of a tied rail dropped, and renumbered.
pub fn prepared_netlist(ext: &Path, cell: &str) -> Result<String> {
    let path = ext.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&path)
        .map_err(|e| Error::msg(format!("extracted netlist {} missing: {e} (run flows/extract.sh)", path.display())))?;
    let tie = |tok: &str| -> String {
        if tok.starts_with("w_") && tok.ends_with('#') {
            "VDD".into()
        } else if tok == "sub" {
            "VSS".into()
        } else {
            tok.into()
        }
    };
    let (mut head, mut devices, mut tail) = (Vec::new(), Vec::new(), Vec::new());
    let mut caps: std::collections::BTreeMap<(String, String), Vec<f64>> = Default::default();
    for line in text.lines() {
        let toks: Vec<String> = line.split_whitespace().map(tie).collect();
        match toks.first().map(|t| t.chars().next().unwrap_or(' ')) {
            Some('X') | Some('x') => devices.push(toks[1..].join(" ")),
            Some('C') | Some('c') if toks.len() >= 4 => {
                let (a, b) = (toks[1].clone(), toks[2].clone());
                if a == b {
                    continue;
                }
                let v: f64 = toks[3].trim_end_matches('f').parse().map_err(|_| Error::msg(format!("{}: odd capacitor line {line}", path.display())))?;
                caps.entry(if a < b { (a, b) } else { (b, a) }).or_default().push(v);
            }
            Some('.') if toks[0].eq_ignore_ascii_case(".ends") => tail.push(line.to_string()),
            _ if devices.is_empty() && caps.is_empty() => head.push(toks.join(" ")),
            _ => {}
        }
    }
    devices.sort();
    let mut out = head;
    out.extend(devices.iter().enumerate().map(|(i, d)| format!("X{i} {d}")));
    for (i, ((a, b), vs)) in caps.iter_mut().enumerate() {
        // Summed in sorted order: the same total whatever order Magic chose.
        vs.sort_by(|x, y| x.total_cmp(y));
        out.push(format!("C{i} {a} {b} {:.5}f", vs.iter().sum::<f64>()));
    }
    out.extend(tail);
    Ok(out.join("\n") + "\n")
}

/// `f` over `items`, `jobs` at a time, results in the items' order.
pub fn pool<T: Sync, R: Send>(jobs: usize, items: &[T], f: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: Mutex<Vec<(usize, R)>> = Mutex::new(Vec::new());
    std::thread::scope(|sc| {
        for _ in 0..jobs.max(1).min(items.len().max(1)) {
            sc.spawn(|| loop {
                let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(it) = items.get(i) else { break };
                let r = f(it);
                results.lock().unwrap().push((i, r));
            });
        }
    });
    let mut r = results.into_inner().unwrap();
    r.sort_by_key(|(i, _)| *i);
    r.into_iter().map(|(_, x)| x).collect()
}

/// Whether the characterizer has benches for a cell: static cells, TADL
/// gates (Seq::PrechargeHigh), domino gates (Seq::Domino) and the SDL
/// latches.
pub fn supported(c: &Cell) -> bool {
    use crate::geom::Seq;
    matches!(
        c.seq,
        None | Some(Seq::PrechargeHigh { .. }) | Some(Seq::Domino { .. }) | Some(Seq::SrLatch { .. }) | Some(Seq::SrLatchHigh { .. })
    )
}

/// One unit of characterization work: a corner, a cell and a part of it.
#[derive(Debug, Clone, Copy)]
enum Part {
    Static,
    Latch,
    /// CLK->output tables, pulse widths (and the vectors they use).
    TadlArcs,
    /// Leakage per state, pin capacitances.
    TadlLeak,
    /// One of the four set-up/hold searches, over every data variable.
    TadlSetupHold(usize),
    /// Domino gate: CLK->output tables, pulse widths, pin capacitances.
    DominoArcs,
    /// Domino gate: leakage per state.
    DominoLeak,
    /// Domino gate: one of the four set-up/hold searches.
    DominoSetupHold(usize),
    /// The falling-edge hold tables for a rising (0) or falling (1) data
    /// edge, every data variable (TADL or domino gate).
    HoldFalling(usize),
}

impl Part {
    /// The run folder's suffix: CELL_<this>.
    fn folder(self) -> String {
        match self {
            Part::Static => "static".into(),
            Part::Latch => "latch".into(),
            Part::TadlArcs => "tadl_arcs".into(),
            Part::TadlLeak => "tadl_leak".into(),
            Part::TadlSetupHold(q) => format!("tadl_setup_hold{q}"),
            Part::DominoArcs => "domino_arcs".into(),
            Part::DominoLeak => "domino_leak".into(),
            Part::DominoSetupHold(q) => format!("domino_setup_hold{q}"),
            Part::HoldFalling(q) => format!("hold_falling{q}"),
        }
    }
}

/// Characterize every cell at every corner (`wds` one per corner), `jobs`
/// benches at a time, each task in a run folder of its own. The work is
/// split into parts (a TADL cell's tables, its leakage, each input's
/// set-up/hold search) queued longest first, so the cores stay busy to the
/// end.
pub fn characterize(
    cells: &[&Cell],
    ext: &Path,
    wds: &[(&CornerDir, &Corner)],
    s: &Setup,
    jobs: usize,
) -> Result<Vec<Vec<CellData>>> {
    use crate::geom::Seq;
    let mut ports = Vec::new();
    for c in cells {
        ports.push(match &c.seq {
            Some(Seq::PrechargeHigh { clock }) => Some(logic::DataPort::of(c, clock)?),
            Some(Seq::Domino { clock }) => Some(logic::DataPort::domino(c, clock)?),
            _ => None,
        });
    }
    for (cd, _) in wds {
        for c in cells.iter().filter(|c| !c.devices.is_empty()) {
            cd.netlist(ext, &c.name)?;
        }
    }
    // Longest parts first: TADL tables, then the set-up/hold searches, then the rest.
    let mut tasks: Vec<(u8, usize, usize, Part)> = Vec::new();
    for (k, _) in wds.iter().enumerate() {
        for (i, c) in cells.iter().enumerate() {
            match (&c.seq, &ports[i]) {
                (Some(Seq::PrechargeHigh { .. }), Some(_)) => {
                    tasks.push((0, k, i, Part::TadlArcs));
                    for q in 0..4 {
                        tasks.push((1, k, i, Part::TadlSetupHold(q)));
                    }
                    for q in 0..2 {
                        tasks.push((1, k, i, Part::HoldFalling(q)));
                    }
                    tasks.push((2, k, i, Part::TadlLeak));
                }
                (Some(Seq::Domino { .. }), Some(_)) => {
                    tasks.push((0, k, i, Part::DominoArcs));
                    for q in 0..4 {
                        tasks.push((1, k, i, Part::DominoSetupHold(q)));
                    }
                    for q in 0..2 {
                        tasks.push((1, k, i, Part::HoldFalling(q)));
                    }
                    tasks.push((2, k, i, Part::DominoLeak));
                }
                (Some(_), _) => tasks.push((2, k, i, Part::Latch)),
                // A cell without devices (filler) has nothing to simulate.
                (None, _) if c.devices.is_empty() => {}
                (None, _) => tasks.push((3, k, i, Part::Static)),
            }
        }
    }
    tasks.sort_by_key(|t| (t.0, std::cmp::Reverse(ports[t.2].as_ref().map(|d| d.vars.len()).unwrap_or(0)), t.1, t.2));
    let out = pool(jobs, &tasks, |&(_, k, i, part)| {
        let (cd, corner) = wds[k];
        let c = cells[i];
        let t0 = std::time::Instant::now();
        // Its own run folder, CELL_part: no two tasks write the same deck.
        let r = cd.task(&format!("{}_{}", c.name, part.folder())).and_then(|wd| {
            let wd = &wd;
            match (part, &ports[i]) {
                (Part::Static, _) => one_cell(c, wd, s, corner),
                (Part::Latch, _) => clocked::latch(c, wd, s, corner),
                (Part::TadlArcs, Some(dp)) => clocked::tadl_arcs(c, dp, wd, s, corner),
                (Part::TadlLeak, Some(dp)) => clocked::tadl_leak(c, dp, wd, s, corner),
                (Part::TadlSetupHold(q), Some(dp)) => clocked::tadl_setup_hold(c, dp, q, wd, s, corner),
                (Part::DominoArcs, Some(dp)) => domino::domino_arcs(c, dp, wd, s, corner),
                (Part::DominoLeak, Some(dp)) => domino::domino_leak(c, dp, wd, s, corner),
                (Part::DominoSetupHold(q), Some(dp)) => domino::domino_setup_hold(c, dp, q, wd, s, corner),
                (Part::HoldFalling(q), Some(dp)) => clocked::hold_falling(c, dp, q == 0, matches!(c.seq, Some(Seq::Domino { .. })), wd, s, corner),
                _ => unreachable!(),
            }
        });
        eprintln!("  [{}] {} {part:?} {:.1} s", corner.name, c.name, t0.elapsed().as_secs_f64());
        r.map_err(|e| Error::msg(format!("{} at {}: {e}", c.name, corner.name)))
    });
    // Merge the parts of each cell, in a fixed order.
    let mut data: Vec<Vec<CellData>> = vec![vec![CellData::default(); cells.len()]; wds.len()];
    let mut merged: Vec<(usize, usize, Part, CellData)> = Vec::new();
    for (t, r) in tasks.iter().zip(out) {
        merged.push((t.1, t.2, t.3, r?));
    }
    let order = |p: &Part| match p {
        Part::Static | Part::Latch | Part::TadlArcs | Part::DominoArcs => 0,
        Part::TadlLeak | Part::DominoLeak => 1,
        Part::TadlSetupHold(v) | Part::DominoSetupHold(v) => 2 + *v,
        Part::HoldFalling(v) => 6 + *v,
    };
    merged.sort_by_key(|m| (m.0, m.1, order(&m.2)));
    for (k, i, _, d) in merged {
        let t = &mut data[k][i];
        t.leakage.extend(d.leakage);
        t.leakage_total = t.leakage_total.or(d.leakage_total);
        t.caps.extend(d.caps);
        t.arcs.extend(d.arcs);
        // Set-up/hold searches each bring one of rise / fall (the other NaN).
        for k in d.constraints {
            match t.constraints.iter_mut().find(|x| x.pin == k.pin && x.kind == k.kind) {
                Some(x) => {
                    if !k.rise.is_nan() {
                        x.rise = k.rise;
                        x.rise_t = k.rise_t;
                    }
                    if !k.fall.is_nan() {
                        x.fall = k.fall;
                        x.fall_t = k.fall_t;
                    }
                }
                None => t.constraints.push(k),
            }
        }
        t.clock = t.clock.take().or(d.clock);
        t.notes.extend(d.notes);
        t.cap_limits.extend(d.cap_limits);
    }
    Ok(data)
}

fn one_cell(c: &Cell, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let inputs: Vec<&str> = c.pins.iter().filter(|p| p.dir == PinDir::Input).map(|p| p.name.as_str()).collect();
    let mut d = CellData::default();
    if c.devices.is_empty() {
        return Ok(d);
    }
    if inputs.len() > 1 {
        return Err(Error::msg(format!("{}: the characterizer handles single-input static cells so far", c.name)));
    }
    d.leakage = bench::leakage(c, &inputs, wd, corner, s.digits)?;
    for (out, f) in &c.logic {
        for a in &inputs {
            if f.contains(a) {
                let negative = f.contains('!');
                let (arc, cap) = bench::arc(c, a, out, negative, wd, s, corner)?;
                d.arcs.push(arc);
                if !d.caps.iter().any(|(p, _)| p == a) {
                    d.caps.push((a.to_string(), sig(cap, s.digits)));
                }
            }
        }
    }
    Ok(d)
}

#[cfg(test)]
mod tests {
    #[test]
    fn largest_is_the_greatest_in_either_order() {
        assert_eq!(super::largest(&[0.003, 0.12, 0.04]), 0.12);
        assert_eq!(super::largest(&[0.12, 0.003]), 0.12);
        assert_eq!(super::largest(&[0.003, 0.12]), 0.12);
        assert_eq!(super::largest(&[]), 0.0);
    }
}
