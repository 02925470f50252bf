//! branchsense: generator of TADL dynamic-logic cells for IHP SG13G2.
//!
//!   branchsense build [--template F] [--cases DIR] [--out DIR] [CELL...]
//!   branchsense list  [--cases DIR]

mod cells;
mod charz;
mod checks;
mod engine;
mod error;
mod geom;
mod layout;
mod netlist;
mod rules;
mod tech;
mod template;
mod views;

use error::{Error, Result};
use geom::Cell;
use std::path::{Path, PathBuf};
use std::time::Instant;

const USAGE: &str = "usage: branchsense build [--template F] [--cases DIR] [--out DIR] [CELL...]
       branchsense list [--cases DIR]
       branchsense char [--corner NAME]... [--jobs N] [--out DIR] [CELL...]
       branchsense verilog [--out DIR] [CELL...]
       branchsense prep [--ext DIR] [--out DIR] CELL...
       branchsense verify-arc --lib F --corner NAME [--seed N] [--report F.json] [--ext DIR] [--out DIR] [CELL...]
       branchsense datasheet [--out DIR] [--reports DIR] [--img DIR] [--no-images] [CELL...]";

struct Args {
    cmd: String,
    template: PathBuf,
    cases: PathBuf,
    out: PathBuf,
    cells: Vec<String>,
    corners: Vec<String>,
    jobs: Option<usize>,
    lib: Option<PathBuf>,
    seed: Option<u64>,
    report: Option<PathBuf>,
    ext: Option<PathBuf>,
    reports: PathBuf,
    img: Option<PathBuf>,
    images: bool,
}

fn parse_args() -> Result<Args> {
    let mut it = std::env::args().skip(1);
    let cmd = it.next().ok_or_else(|| Error::msg(USAGE))?;
    let mut a = Args {
        cmd,
        template: "template/branchsense.toml".into(),
        cases: "tests/cases".into(),
        out: "build".into(),
        cells: Vec::new(),
        corners: Vec::new(),
        jobs: None,
        lib: None,
        seed: None,
        report: None,
        ext: None,
        reports: "reports".into(),
        img: None,
        images: true,
    };
    while let Some(x) = it.next() {
        let mut val = |name: &str| it.next().ok_or_else(|| Error::msg(format!("{name} needs a value")));
        match x.as_str() {
            "--template" => a.template = val("--template")?.into(),
            "--cases" => a.cases = val("--cases")?.into(),
            "--out" => a.out = val("--out")?.into(),
            "--corner" => a.corners.push(val("--corner")?),
            "--lib" => a.lib = Some(val("--lib")?.into()),
            "--ext" => a.ext = Some(val("--ext")?.into()),
            "--report" => a.report = Some(val("--report")?.into()),
            "--reports" => a.reports = val("--reports")?.into(),
            "--img" => a.img = Some(val("--img")?.into()),
            "--no-images" => a.images = false,
            "--jobs" => a.jobs = Some(val("--jobs")?.parse().map_err(|_| Error::msg("--jobs needs a number"))?),
            "--seed" => a.seed = Some(val("--seed")?.parse().map_err(|_| Error::msg("--seed needs a number"))?),
            s if s.starts_with('-') => return Err(Error::msg(format!("unknown option {s}; {USAGE}"))),
            s => a.cells.push(s.to_string()),
        }
    }
    Ok(a)
}

fn main() {
    if let Err(e) = run() {
        eprintln!("branchsense: error: {e}");
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    let a = parse_args()?;
    match a.cmd.as_str() {
        "list" => {
            for s in cells::load_specs(&a.cases)? {
                println!("{:<10} {}", s.name, s.family);
            }
            Ok(())
        }
        "build" => build(&a),
        "char" => characterize(&a),
        "verilog" => {
            let (_kit, _t, built) = generate(&a)?;
            let setup = charz::setup::Setup::load(&a.cases.join("char.toml"))?;
            verilog(&a, &chosen(&a, &built), &setup)
        }
        "verify-arc" => verify_arc(&a),
        "prep" => prep(&a),
        "datasheet" => datasheet(&a),
        other => Err(Error::msg(format!("unknown command {other}; {USAGE}"))),
    }
}

/// Kit, template and every cell the case files define, built in memory.
fn generate(a: &Args) -> Result<(tech::Kit, template::Template, Vec<Cell>)> {
    let kit = tech::Kit::open()?;
    let t = template::Template::load(&a.template, kit.rules.grid)?;
    let specs = cells::load_specs(&a.cases)?;
    for name in &a.cells {
        if !specs.iter().any(|s| &s.name == name) {
            return Err(Error::msg(format!("no cell named {name} in {}", a.cases.display())));
        }
    }
    let frame = layout::Frame::new(&t, &kit.rules);
    // A named subset builds those cells, the tap cell and the latches they load.
    let wanted = |s: &cells::Spec| {
        a.cells.is_empty()
            || a.cells.contains(&s.name)
            || s.name == t.tap_cell
            || specs.iter().any(|o| a.cells.contains(&o.name) && o.params.get("load").and_then(|v| v.as_str()) == Some(s.name.as_str()))
    };
    let todo: Vec<&cells::Spec> = specs.iter().filter(|s| wanted(s)).collect();
    // Cells are independent: built on every core, reported in case order.
    let results = charz::pool(jobs(a), &todo, |s| cells::build(s, &frame));
    let mut built: Vec<Cell> = Vec::new();
    for r in results {
        let c = r?;
        for (l, r) in &c.shapes {
            if !r.on_grid(kit.rules.grid) {
                return Err(Error::msg(format!("{}: {l:?} shape {r:?} is off the grid", c.name)));
            }
        }
        built.push(c);
    }
    Ok((kit, t, built))
}

fn build(a: &Args) -> Result<()> {
    let t0 = Instant::now();
    // Everything that can fail on input is checked before anything is written.
    let (kit, t, built) = generate(a)?;
    let tap = built
        .iter()
        .find(|c| c.name == t.tap_cell)
        .ok_or_else(|| Error::msg(format!("template tap cell {} is not among the cases", t.tap_cell)))?
        .clone();
    let chosen: Vec<&Cell> = built
        .iter()
        .filter(|c| a.cells.is_empty() || a.cells.contains(&c.name) || c.name == tap.name)
        .collect();

    // Stage into a fresh folder, then move into place: a failed run leaves
    // the previous build untouched.
    let stage = a.out.join(format!(".stage-{}", std::process::id()));
    let res = write_all(&stage, &kit, &t, &chosen, &tap);
    if let Err(e) = res {
        let _ = std::fs::remove_dir_all(&stage);
        return Err(e);
    }
    publish(&stage, &a.out)?;
    let _ = std::fs::remove_dir_all(&stage);

    println!("{:<8} {:>7} {:>7} {:>5}  pins", "cell", "w um", "area", "mos");
    for c in &chosen {
        let pins: Vec<&str> = c.pins.iter().map(|p| p.name.as_str()).collect();
        println!(
            "{:<8} {:>7} {:>7.3} {:>5}  {}",
            c.name,
            geom::um(c.width),
            (c.width * c.height) as f64 * 1e-6,
            c.devices.len(),
            pins.join(" ")
        );
    }
    kit_comparison(a, &kit, &chosen)?;
    println!(
        "built {} cells, {} tracks ({} um), into {} in {:.3} s",
        chosen.len(),
        t.tracks,
        geom::um(t.height),
        a.out.display(),
        t0.elapsed().as_secs_f64()
    );
    Ok(())
}

fn write_all(stage: &Path, kit: &tech::Kit, t: &template::Template, cells: &[&Cell], tap: &Cell) -> Result<()> {
    for d in ["gds", "cdl", "lef", "check/lvs"] {
        std::fs::create_dir_all(stage.join(d))?;
    }
    for c in cells {
        views::gds::write(&stage.join(format!("gds/{}.gds", c.name)), &c.name, vec![views::gds::cell_struct(kit, c)])?;
        std::fs::write(stage.join(format!("cdl/{}.cdl", c.name)), views::cdl::file(&[c]))?;
        std::fs::write(stage.join(format!("lef/{}.lef", c.name)), views::lef::library(&[c], t)?)?;
    }
    let structs = || cells.iter().map(|c| views::gds::cell_struct(kit, c)).collect::<Vec<_>>();
    views::gds::write(&stage.join("branchsense.gds"), "branchsense", structs())?;
    std::fs::write(stage.join("branchsense.cdl"), views::cdl::file(cells))?;
    std::fs::write(stage.join("branchsense.lef"), views::lef::library(cells, t)?)?;

    // DRC: every cell between TAPs (one row each, rows apart) plus the
    // abutment array above them, in one top cell.
    let mut insts = Vec::new();
    let pitch = 3 * t.height;
    for (i, c) in cells.iter().enumerate() {
        for mut inst in checks::tapped(c, tap) {
            inst.y += i as i64 * pitch;
            insts.push(inst);
        }
    }
    let base = cells.len() as i64 * pitch + pitch;
    for mut inst in checks::abutment_array(cells, tap, t.max_tap_spacing) {
        inst.y += base;
        insts.push(inst);
    }
    let mut s = structs();
    s.push(views::gds::top_struct("DRC_TOP", &insts));
    views::gds::write(&stage.join("check/drc_top.gds"), "DRC_TOP", s)?;

    // LVS: each cell between TAPs (device-less cells ahead of a probe
    // inverter), against its intent CDL placed the same way.
    let probe = cells.iter().find(|c| c.class == geom::CellClass::Core && !c.devices.is_empty());
    for c in cells {
        let top = format!("{}_TAPPED", c.name);
        let (insts, users): (_, Vec<&Cell>) = match (c.devices.is_empty(), probe) {
            (false, _) => (checks::tapped(c, tap), vec![c]),
            (true, Some(p)) => (checks::lvs_context(c, tap, p), vec![c, p]),
            (true, None) => continue,
        };
        let mut uniq: Vec<&Cell> = vec![tap];
        for u in users.iter().copied() {
            if !uniq.iter().any(|x| x.name == u.name) {
                uniq.push(u);
            }
        }
        let mut s: Vec<_> = uniq.iter().map(|u| views::gds::cell_struct(kit, u)).collect();
        s.push(views::gds::top_struct(&top, &insts));
        views::gds::write(&stage.join(format!("check/lvs/{top}.gds")), &top, s)?;
        std::fs::write(stage.join(format!("check/lvs/{top}.cdl")), context_cdl(&uniq, &users, &top))?;
    }
    Ok(())
}

/// The intent netlist of an LVS context: the subcircuits used, and a top
/// that instantiates the cell (and the probe), whose ports are the signal
/// pins of the instances plus VDD VSS. TAPs add no devices.
fn context_cdl(uniq: &[&Cell], users: &[&Cell], top: &str) -> String {
    let mut s = views::cdl::file(uniq);
    let mut ports: Vec<String> = Vec::new();
    let mut body = String::new();
    for (i, u) in users.iter().enumerate() {
        for p in &u.ports {
            if !ports.contains(p) && p != "VDD" && p != "VSS" {
                ports.push(p.clone());
            }
        }
        body.push_str(&format!("X{i} {} {}\n", u.ports.join(" "), u.name));
    }
    ports.extend(["VDD".to_string(), "VSS".to_string()]);
    s.push_str(&format!("\n.SUBCKT {top} {}\n{body}.ENDS {top}\n", ports.join(" ")));
    s
}

/// Move every staged file over its counterpart in `out`.
fn publish(stage: &Path, out: &Path) -> Result<()> {
    fn walk(dir: &Path, acc: &mut Vec<PathBuf>) -> std::io::Result<()> {
        for e in std::fs::read_dir(dir)? {
            let p = e?.path();
            if p.is_dir() {
                walk(&p, acc)?;
            } else {
                acc.push(p);
            }
        }
        Ok(())
    }
    let mut files = Vec::new();
    walk(stage, &mut files)?;
    for f in files {
        let rel = f.strip_prefix(stage).unwrap();
        let dst = out.join(rel);
        std::fs::create_dir_all(dst.parent().unwrap())?;
        std::fs::rename(&f, &dst)?;
    }
    Ok(())
}

fn chosen<'a>(a: &Args, built: &'a [Cell]) -> Vec<&'a Cell> {
    built.iter().filter(|c| a.cells.is_empty() || a.cells.contains(&c.name)).collect()
}

/// ngspice jobs at once: one per core. (Each ngspice runs one thread, see
/// `charz::CornerDir`; measured for the static cells alone: 8 s with 8 jobs,
/// 10 s with 4 on 8 cores, 17 s with 2 on 2 cores; with the 14 clocked
/// cells, both corners: 118-164 s with 8 jobs on a shared 8-core machine,
/// about 12.5 CPU-minutes.)
fn jobs(a: &Args) -> usize {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2);
    a.jobs.unwrap_or(cores)
}

/// Liberty for every corner asked (all by default) into --out: static
/// cells, TADL gates (clocked arcs, set-up/hold) and latches. Every corner's
/// work runs in one pool.
fn characterize(a: &Args) -> Result<()> {
    let t0 = Instant::now();
    let (kit, _t, built) = generate(a)?;
    let setup = charz::setup::Setup::load(&a.cases.join("char.toml"))?;
    let (cells, skipped): (Vec<&Cell>, Vec<&Cell>) = chosen(a, &built).into_iter().partition(|c| charz::supported(c));
    for c in &skipped {
        eprintln!("note: {} not characterized (no bench for its clocking)", c.name);
    }
    let names: Vec<String> =
        if a.corners.is_empty() { setup.corners.iter().map(|c| c.name.clone()).collect() } else { a.corners.clone() };
    let ext = a.out.join("ext");
    let mut wds = Vec::new();
    for n in &names {
        let corner = setup.corner(n)?;
        wds.push((charz::CornerDir::new(&a.out.join("char"), corner, &kit.root)?, corner));
    }
    let refs: Vec<(&charz::CornerDir, &charz::setup::Corner)> = wds.iter().map(|(w, c)| (w, *c)).collect();
    let data = charz::characterize(&cells, &ext, &refs, &setup, jobs(a))?;
    for ((_, corner), d) in refs.iter().zip(&data) {
        let text = views::liberty::write(&cells, d, &setup, corner);
        let path = a.out.join(format!("{}.lib", views::liberty::lib_name(corner)));
        std::fs::write(&path, text)?;
        println!("{:<6} {:>3} cells  {}", corner.name, cells.len(), path.display());
    }
    verilog(a, &chosen(a, &built), &setup)?;
    let clocked = cells.iter().filter(|c| c.seq.is_some()).count();
    println!(
        "characterized {} cells ({} clocked) at {} corner(s) in {:.1} s ({} ngspice jobs)",
        cells.len(),
        clocked,
        names.len(),
        t0.elapsed().as_secs_f64(),
        jobs(a)
    );
    Ok(())
}

/// The Verilog models (OUT/branchsense.v) with their timing from the
/// Liberty of the first corner in OUT (tt), written once that file exists:
/// moved into place whole, so a bench reading the models meanwhile sees the
/// old file or the new one.
fn verilog(a: &Args, cells: &[&Cell], setup: &charz::setup::Setup) -> Result<()> {
    let first = setup.corners.first().ok_or_else(|| Error::msg("characterization set-up has no corner"))?;
    let k = setup.clocked()?;
    let lib_file = format!("{}.lib", views::liberty::lib_name(first));
    let path = a.out.join(&lib_file);
    let Ok(lib) = std::fs::read_to_string(&path) else {
        eprintln!("note: {} not written: no {} to take its timing from", a.out.join("branchsense.v").display(), path.display());
        return Ok(());
    };
    checked_liberty(&path, &lib)?;
    let t = views::verilog::Timing { lib: &lib, name: &lib_file, slew: k.nominal_slew_ns, load: k.nominal_load_pf };
    let tmp = a.out.join(format!(".branchsense.v.{}", std::process::id()));
    std::fs::write(&tmp, views::verilog::file(cells, Some(&t)))?;
    std::fs::rename(&tmp, a.out.join("branchsense.v"))?;
    println!("Verilog models, timing from {lib_file}: {}", a.out.join("branchsense.v").display());
    Ok(())
}

/// A Liberty file's text read whole by `views::libread::check`: an error
/// naming the file and the problems if it cannot be.
fn checked_liberty(path: &Path, text: &str) -> Result<()> {
    views::libread::check(text).map(|_| ()).map_err(|e| Error::msg(format!("Liberty {}: {e}", path.display())))
}

/// One arc per cell at a random table point, re-simulated alone, within
/// 10 %: a static cell's first arc; a TADL cell's CLK->H and CLK->HB
/// (evaluation and precharge); a domino gate's CLK->Y (evaluation and
/// precharge); a latch's set and reset edges. The points come from --seed,
/// 1 if not given, and each cell's name, so a re-run simulates the same
/// ones and a run of some cells draws each the point a run of all draws.
/// --report F.json: every arc's point (indexes too), the table values, where
/// they were read and the simulation at full precision, written when every
/// cell ran (an old F is removed first, so a failed run leaves none).
fn verify_arc(a: &Args) -> Result<()> {
    if let Some(r) = &a.report {
        match std::fs::remove_file(r) {
            Err(e) if e.kind() != std::io::ErrorKind::NotFound => {
                return Err(Error::msg(format!("report {}: an old one cannot be removed: {e}", r.display())));
            }
            _ => {}
        }
    }
    let (kit, _t, built) = generate(a)?;
    let setup = charz::setup::Setup::load(&a.cases.join("char.toml"))?;
    let corner = setup.corner(a.corners.first().map(String::as_str).unwrap_or("tt"))?;
    let lib_path = a.lib.clone().ok_or_else(|| Error::msg("verify-arc needs --lib"))?;
    let lib = std::fs::read_to_string(&lib_path)
        .map_err(|e| Error::msg(format!("Liberty {} unreadable: {e}", lib_path.display())))?;
    checked_liberty(&lib_path, &lib)?;
    let seed = a.seed.unwrap_or(1);
    let cd = charz::CornerDir::new(&a.out.join("verify"), corner, &kit.root)?;
    println!("seed {seed}, corner {}, {}", corner.name, lib_path.display());
    println!("{:<11} {:<10} {:>6} {:>6}  {:>8} {:>8}  {:>8} {:>8}  {:>6}", "cell", "arc", "slew", "load", "lib rise", "sim rise", "lib fall", "sim fall", "err");
    let ext = a.ext.clone().unwrap_or_else(|| a.out.join("ext"));
    let cells: Vec<&Cell> = chosen(a, &built).into_iter().filter(|c| !c.devices.is_empty() && charz::supported(c)).collect();
    // Each cell gets its own generator, from the seed and its name; then
    // the cells run in parallel.
    let mut jobs_in = Vec::new();
    for c in &cells {
        cd.netlist(&ext, &c.name)?;
        jobs_in.push((*c, charz::verify::Rng::for_cell(seed, &c.name)));
    }
    let outs = charz::pool(jobs(a), &jobs_in, |(c, r)| -> Result<Vec<charz::verify::Outcome>> {
        let mut r = charz::verify::Rng(r.0);
        let wd = cd.task(&format!("{}_verify", c.name))?;
        match &c.seq {
            None => Ok(charz::verify::one(c, &lib, &wd, corner, &mut r)?.into_iter().collect()),
            Some(geom::Seq::PrechargeHigh { .. }) | Some(geom::Seq::Domino { .. }) => charz::verify::one_clocked(c, &lib, &wd, corner, &setup, &mut r),
            Some(_) => charz::verify::one_latch(c, &lib, &wd, corner, &setup, &mut r),
        }
    });
    let mut bad = 0;
    let mut records = Vec::new();
    for o in outs {
        for o in o? {
            records.push(o.json(0.10));
            let (err, pass) = (o.worst_err(), o.passes(0.10));
            if !pass {
                bad += 1;
            }
            println!(
                "{:<11} {:<10} {:>6} {:>6}  {:>8.4} {:>8.4}  {:>8.4} {:>8.4}  {:>5.1}%{}",
                o.cell, o.arc, o.slew, o.load, o.table.0, o.sim.0, o.table.1, o.sim.1, err * 100.0,
                if pass { "" } else { "  FAIL" }
            );
        }
    }
    if let Some(r) = &a.report {
        let doc = serde_json::json!({
            "seed": seed, "corner": corner.name, "lib": lib_path.display().to_string(), "limit": 0.10, "arcs": records,
        });
        let text = serde_json::to_string_pretty(&doc).map_err(|e| Error::msg(format!("report: {e}")))?;
        std::fs::write(r, text + "\n").map_err(|e| Error::msg(format!("report {} not written: {e}", r.display())))?;
    }
    if bad > 0 {
        return Err(Error::msg(format!("{bad} arc(s) differ from the Liberty by more than 10 %")));
    }
    Ok(())
}

/// `to` relative to the folder `from` (both made absolute first).
fn relative(from: &Path, to: &Path) -> Result<PathBuf> {
    let (f, t) = (std::path::absolute(from)?, std::path::absolute(to)?);
    let (fc, tc): (Vec<_>, Vec<_>) = (f.components().collect(), t.components().collect());
    let common = fc.iter().zip(&tc).take_while(|(a, b)| a == b).count();
    let mut r = PathBuf::new();
    for _ in common..fc.len() {
        r.push("..");
    }
    for c in &tc[common..] {
        r.push(c.as_os_str());
    }
    Ok(r)
}

/// Datasheets of the clocked cells (TADL gates, domino gates, SDL latches) from the
/// Liberty files in --out: REPORTS/datasheets/CELL.md and an index; the
/// layout and waveform pictures they link to into --img (default
/// OUT/datasheets), unless --no-images.
fn datasheet(a: &Args) -> Result<()> {
    let t0 = Instant::now();
    let (kit, _t, built) = generate(a)?;
    let setup = charz::setup::Setup::load(&a.cases.join("char.toml"))?;
    let specs = cells::load_specs(&a.cases)?;
    let mut libs = Vec::new();
    for corner in &setup.corners {
        let path = a.out.join(format!("{}.lib", views::liberty::lib_name(corner)));
        let text = std::fs::read_to_string(&path).map_err(|e| Error::msg(format!("Liberty {} unreadable: {e} (run branchsense char)", path.display())))?;
        checked_liberty(&path, &text)?;
        libs.push(views::datasheet::Lib { corner, text });
    }
    let cells: Vec<&Cell> = chosen(a, &built)
        .into_iter()
        .filter(|c| c.seq.is_some() && charz::supported(c))
        .filter(|c| libs.iter().all(|l| l.text.contains(&format!("  cell ({}) {{", c.name))))
        .collect();
    let dir = a.reports.join("datasheets");
    let img = a.img.clone().unwrap_or_else(|| a.out.join("datasheets"));
    std::fs::create_dir_all(&dir)?;
    let link = relative(&dir, &img)?.to_string_lossy().replace('\\', "/");
    let mut index = String::from("# Datasheets\n\nGenerated by `branchsense datasheet`; do not edit.\n\n| cell | family | function |\n|---|---|---|\n");
    for c in &cells {
        let spec = specs.iter().find(|s| s.name == c.name);
        let family = spec.map(|s| s.family.as_str()).unwrap_or("");
        let load = spec.and_then(|s| s.params.get("load")).and_then(|v| v.as_str());
        let note = spec.and_then(|s| s.params.get("beyond_paper")).and_then(|v| v.as_str());
        let md = views::datasheet::markdown(c, family, load, note, &libs, &setup, &link);
        std::fs::write(dir.join(format!("{}.md", c.name)), md)?;
        let f: Vec<String> = c.logic.iter().map(|(o, f)| format!("`{o} = {f}`")).collect();
        let f = if c.logic.is_empty() { "latch".to_string() } else { f.join(", ") };
        index.push_str(&format!("| [{0}]({0}.md) | `{family}` | {f} |\n", c.name));
    }
    std::fs::write(dir.join("README.md"), index)?;
    if a.images {
        std::fs::create_dir_all(&img)?;
        let img = std::path::absolute(&img)?;
        let corner = libs[0].corner;
        let k = setup.clocked()?;
        let cd = charz::CornerDir::new(&img.join("sim"), corner, &kit.root)?;
        let ext = a.ext.clone().unwrap_or_else(|| a.out.join("ext"));
        for c in &built {
            if !c.devices.is_empty() && ext.join(format!("{}.spice", c.name)).exists() {
                cd.netlist(&ext, &c.name)?;
            }
        }
        let res = charz::pool(jobs(a), &cells, |c| -> Result<()> {
            let spec = specs.iter().find(|s| s.name == c.name);
            let load = spec.and_then(|s| s.params.get("load")).and_then(|v| v.as_str()).and_then(|l| built.iter().find(|b| b.name == l));
            let data = img.join(format!("{}_wave.txt", c.name));
            let (deck, sigs, labels) = charz::clocked::wave_deck(c, load, k, corner, &data)?;
            cd.task(&format!("{}_wave", c.name))?.run(&format!("{}_wave", c.name), &deck)?;
            let title = format!("{} {} {} V {} C", c.name, corner.name, corner.vdd, corner.temp);
            let st = std::process::Command::new("python3")
                .args(["flows/wave_png.py"])
                .arg(&data)
                .arg(img.join(format!("{}_wave.png", c.name)))
                .args(["--title", &title, "--vdd", &corner.vdd.to_string(), "--signals", &sigs.join(","), "--labels", &labels.join(",")])
                .status()
                .map_err(|e| Error::msg(format!("python3 could not start: {e}")))?;
            if !st.success() {
                return Err(Error::msg(format!("{}: waveform picture failed", c.name)));
            }
            let st = std::process::Command::new("klayout")
                .args(["-zz", "-r", "flows/render.py", "-rd"])
                .arg(format!("gds={}", a.out.join(format!("gds/{}.gds", c.name)).display()))
                .args(["-rd", &format!("cell={}", c.name), "-rd"])
                .arg(format!("out={}", img.join(format!("{}_layout.png", c.name)).display()))
                .stdout(std::process::Stdio::null())
                .status()
                .map_err(|e| Error::msg(format!("klayout could not start: {e}")))?;
            if !st.success() {
                return Err(Error::msg(format!("{}: layout picture failed", c.name)));
            }
            Ok(())
        });
        for r in res {
            r?;
        }
    }
    println!("datasheets of {} cells into {} ({}) in {:.1} s", cells.len(), dir.display(), if a.images { format!("pictures in {}", img.display()) } else { "no pictures".into() }, t0.elapsed().as_secs_f64());
    Ok(())
}

/// Extracted netlists made ready for simulation (bulks tied to the rails,
/// canonical order) as OUT/prep/CELL.sp, for benches outside the characterizer.
fn prep(a: &Args) -> Result<()> {
    let ext = a.ext.clone().unwrap_or_else(|| a.out.join("ext"));
    let dir = a.out.join("prep");
    std::fs::create_dir_all(&dir)?;
    if a.cells.is_empty() {
        return Err(Error::msg("prep needs at least one CELL"));
    }
    for c in &a.cells {
        let path = dir.join(format!("{c}.sp"));
        std::fs::write(&path, charz::prepared_netlist(&ext, c)?)?;
        println!("{}", path.display());
    }
    Ok(())
}

/// Area of each cell that names a `kit_equivalent` in its case (the
/// sg13g2_stdcell cells a static pipeline stage of the same function needs),
/// with its `load` cell (the latch it drives) added, beside that composition.
fn kit_comparison(a: &Args, kit: &tech::Kit, cells: &[&Cell]) -> Result<()> {
    let specs = cells::load_specs(&a.cases)?;
    let lef_path = kit.root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    let mut lef: Option<String> = None;
    let area_um2 = |c: &Cell| (c.width * c.height) as f64 * 1e-6;
    for c in cells {
        let Some(spec) = specs.iter().find(|s| s.name == c.name) else { continue };
        let Some(list) = spec.params.get("kit_equivalent").and_then(|v| v.as_array()) else { continue };
        if lef.is_none() {
            lef = Some(std::fs::read_to_string(&lef_path)
                .map_err(|e| Error::msg(format!("kit file {} unreadable: {e}", lef_path.display())))?);
        }
        let text = lef.as_deref().unwrap();
        let mut kit_area = 0.0;
        let mut names = Vec::new();
        for v in list {
            // "N*cell": N instances of the kit cell.
            let entry = v.as_str().unwrap_or("");
            let (count, name) = match entry.split_once('*') {
                Some((k, nm)) => (k.trim().parse::<f64>().map_err(|_| Error::msg(format!("{}: bad kit_equivalent entry {entry}", spec.source)))?, nm.trim()),
                None => (1.0, entry),
            };
            let at = text.find(&format!("MACRO {name}\n")).ok_or_else(|| Error::msg(format!("{}: kit cell {name} not in {}", spec.source, lef_path.display())))?;
            let size = text[at..].lines().find(|l| l.trim_start().starts_with("SIZE")).unwrap_or("");
            let t: Vec<f64> = size.split_whitespace().filter_map(|x| x.parse().ok()).collect();
            if t.len() < 2 {
                return Err(Error::msg(format!("kit cell {name}: no SIZE in the kit LEF")));
            }
            kit_area += count * t[0] * t[1];
            let short = name.trim_start_matches("sg13g2_");
            names.push(if count == 1.0 { short.to_string() } else { format!("{count}x{short}") });
        }
        let load = spec.params.get("load").and_then(|v| v.as_str());
        let load_area = load.and_then(|l| cells.iter().find(|x| x.name == l)).map(|x| area_um2(x)).unwrap_or(0.0);
        let ours = area_um2(c) + load_area;
        println!(
            "area {:<11} {:>7.2} um2{}  vs kit {} = {:>7.2} um2  ({:.2}x)",
            c.name,
            ours,
            load.map(|l| format!(" (+{l})")).unwrap_or_default(),
            names.join("+"),
            kit_area,
            ours / kit_area
        );
    }
    Ok(())
}
