//! The characterizer: ngspice benches on Magic-extracted netlists, batched
//! (one transient per output load holds every input slew, rising and
//! falling), run in parallel over cells, rounded to a stated number of
//! significant digits so a re-run writes the same Liberty.

pub mod bench;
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

#[derive(Debug, Clone)]
pub struct Arc {
    pub from: String,
    pub to: String,
    pub negative: bool,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_tr: Table,
    pub fall_tr: Table,
    /// Internal energy per output transition (pJ).
    pub rise_e: Table,
    pub fall_e: Table,
}

#[derive(Debug, Clone)]
pub struct CellData {
    /// (Liberty `when`, leakage in pW)
    pub leakage: Vec<(String, f64)>,
    /// (pin, capacitance in pF)
    pub caps: Vec<(String, f64)>,
    pub arcs: Vec<Arc>,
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

/// Where a corner's benches run: the deck folder with the kit's .spiceinit.
pub struct Workdir {
    pub dir: PathBuf,
}

impl Workdir {
    pub fn new(root: &Path, corner: &Corner, kit: &Path) -> Result<Workdir> {
        let dir = root.join(&corner.name);
        std::fs::create_dir_all(&dir)?;
        let init = kit.join("libs.tech/ngspice/.spiceinit");
        let mut text = std::fs::read_to_string(&init)
            .map_err(|e| Error::msg(format!("kit file {} unreadable: {e}", init.display())))?;
        // ngspice's own thread count overrides OMP_NUM_THREADS; its second
        // thread spin-waits, and with parallel jobs on few cores a run
        // becomes ~50 times slower (measured with 2 jobs on 2 cores).
        text.push_str("\nset num_threads=1\n");
        std::fs::write(dir.join(".spiceinit"), text)?;
        Ok(Workdir { dir })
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

/// Characterize every cell at one corner, `jobs` benches at a time.
pub fn characterize(
    cells: &[&Cell],
    ext: &Path,
    wd: &Workdir,
    s: &Setup,
    corner: &Corner,
    jobs: usize,
) -> Result<Vec<CellData>> {
    let queue = Mutex::new(cells.iter().enumerate().collect::<Vec<_>>());
    let results: Mutex<Vec<(usize, Result<CellData>)>> = Mutex::new(Vec::new());
    std::thread::scope(|sc| {
        for _ in 0..jobs.max(1) {
            sc.spawn(|| loop {
                let Some((i, c)) = queue.lock().unwrap().pop() else { break };
                eprintln!("  [{}] {} ...", corner.name, c.name);
                let r = one_cell(c, ext, wd, s, corner);
                results.lock().unwrap().push((i, r));
            });
        }
    });
    let mut r = results.into_inner().unwrap();
    r.sort_by_key(|(i, _)| *i);
    r.into_iter().map(|(_, x)| x).collect()
}

fn one_cell(c: &Cell, ext: &Path, wd: &Workdir, s: &Setup, corner: &Corner) -> Result<CellData> {
    let inputs: Vec<&str> = c.pins.iter().filter(|p| p.dir == PinDir::Input).map(|p| p.name.as_str()).collect();
    let mut d = CellData { leakage: Vec::new(), caps: Vec::new(), arcs: Vec::new() };
    if c.devices.is_empty() {
        return Ok(d);
    }
    if inputs.len() > 1 {
        return Err(Error::msg(format!("{}: the characterizer handles single-input static cells so far", c.name)));
    }
    let netlist = prepared_netlist(ext, &c.name)?;
    std::fs::write(wd.dir.join(format!("{}.ext.sp", c.name)), &netlist)?;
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
