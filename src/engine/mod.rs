//! The layout engine: a cell's netlist in, its layout out, in stages as
//! librecell's lclayout has them. `place` chains the transistors into
//! diffusion strips and tries floorplans; `route` joins every net inside
//! the cell on poly, Metal1 and Metal2 and places the pins; `finish`
//! closes same-net gaps, fixes minimum areas and checks. The search keeps
//! the narrowest floorplan that routes. Geometry never feeds back into the
//! netlist: the cell's devices are the circuit's.

pub mod finish;
pub mod place;
pub mod probe;
pub mod route;
pub mod shapes;

use crate::error::{Error, Result};
use crate::geom::{Cell, Nm, Pin, Rect};
use crate::layout::Frame;
use crate::netlist::Circuit;
use place::{compact, trails, Fanout, Plan, Placed, Rng, Row, Rows, Strip, Unit};
use route::{NetReq, Router};
use shapes::{Dr, Shape, L};

/// Faults planted on purpose, in the layout input only, to prove that LVS
/// catches them (`branchsense build --damage`).
#[derive(Debug, Clone)]
pub enum Damage {
    /// Every use of net `from` in the netlist handed to the layout renamed
    /// to `to` (two nets of the schematic become one in the layout).
    Rename { from: String, to: String },
    /// The first two strips of a row drawn as one: the second strip's first
    /// column takes the first strip's last net, so diffusion joins two nets
    /// the netlist keeps apart.
    MergeDiffusion,
}

#[derive(Debug, Clone, Default)]
pub struct Options {
    pub damage: Option<Damage>,
    /// The floorplan that routed last time (tests/cases/floorplans.toml):
    /// tried first when its key still matches.
    pub hint: Option<Floorplan>,
}

/// Which floorplan a cell took: the key of everything the search depends
/// on (netlist, row frame, rule values, engine revision), the plan's index
/// in the deterministic sample and the width in sites; `searched` when the
/// engine had to search for it (no hint, or a stale one).
#[derive(Debug, Clone, PartialEq)]
pub struct Floorplan {
    pub key: String,
    pub plan: usize,
    pub sites: i64,
    pub searched: bool,
}

/// Bumped whenever the engine changes what a floorplan index means or how
/// it routes, so recorded floorplans are searched again.
const REVISION: &str = "engine-1";

/// FNV-1a over the debug text of what the search depends on.
fn key_of(c: &Circuit, f: &Frame, dr: &Dr) -> String {
    let text = format!("{REVISION}|{c:?}|{dr:?}|{}|{}|{}|{}|{}|{}|{}", f.h, f.n_bot, f.n_top, f.p_bot, f.p_top, f.act_edge, f.t.rail_w);
    let mut h: u64 = 0xcbf29ce484222325;
    for b in text.bytes() {
        h ^= b as u64;
        h = h.wrapping_mul(0x100000001b3);
    }
    format!("{h:016x}")
}

/// How many floorplans are routed at most, and rip-ups per routing.
const TRIES: usize = 1200;
/// Floorplans tried at one width before a wider one.
const PER_WIDTH: usize = 16;
/// Floorplans sampled per cell.
const PLANS: usize = 3000;
/// Random NMOS walks drawn per cell before the best are kept.
const WALKS: usize = 400;
/// Devices per piece when long strips are cut into short ones.
const CHUNK: usize = 8;

pub fn realise(c: &Circuit, f: &Frame, opt: &Options) -> Result<Cell> {
    let dr = Dr::new(f);
    let rows = Rows::new(f, &dr);
    let mut lc = c.clone();
    if let Some(Damage::Rename { from, to }) = &opt.damage {
        for m in lc.devices.iter_mut() {
            for n in [&mut m.d, &mut m.g, &mut m.s] {
                if n == from {
                    *n = to.clone();
                }
            }
        }
    }
    let names = lc.nets();
    let id = |n: &str| names.binary_search_by(|x| x.as_str().cmp(n)).unwrap() as u32;
    let units: Vec<Unit> = lc
        .devices
        .iter()
        .map(|m| Unit { kind: m.kind, g: id(&m.g), s: id(&m.s), d: id(&m.d), w: dr.up(m.w), l: m.l })
        .collect();
    for (u, m) in units.iter().zip(&lc.devices) {
        if u.w != m.w || m.l % dr.g != 0 && (m.l / 2) % (dr.g / 2) != 0 {
            return Err(Error::msg(format!("{}: device width {} nm is off the {} nm engine grid", c.name, m.w, dr.g)));
        }
    }
    let external: Vec<bool> = names.iter().map(|n| c.port_names().contains(n)).collect();
    let mut fan = Fanout::new(&units, names.len(), external);
    fan.rail = names.iter().map(|n| n == "VDD" || n == "VSS").collect();
    let vss = id("VSS");
    let vdd = id("VDD");

    let mut plans = candidates(&units, &rows, &dr, &fan, &c.name);
    if matches!(opt.damage, Some(Damage::MergeDiffusion)) {
        for p in plans.iter_mut() {
            merge_first_two(p, &units);
        }
    }
    let edge = dr.up(f.act_edge);
    let mut scored: Vec<(Nm, i64, usize, Placed)> = Vec::new();
    for (k, p) in plans.iter().enumerate() {
        if let Some(pl) = compact(p, &units, &fan, &dr, &rows, edge) {
            let w = f.sites_for(pl.right + f.act_edge);
            scored.push((w, wirelength(&pl), k, pl));
        }
    }
    scored.sort_by_key(|(w, wl, k, _)| (*w, *wl, *k));
    scored.dedup_by_key(|(w, wl, _, _)| (*w, *wl));
    let mut tried = Vec::new();
    let trace = std::env::var("BRANCHSENSE_TRACE").map(|v| v == c.name).unwrap_or(false);
    if trace {
        let many = |k: usize| plans[k].strips.iter().filter(|s| s.row != Row::P).count() >= 6;
        eprintln!(
            "{}: {} plans ({} with 6+ NMOS strips), {} placed ({} with 6+, narrowest {:?} sites)",
            c.name,
            plans.len(),
            (0..plans.len()).filter(|&k| many(k)).count(),
            scored.len(),
            scored.iter().filter(|(_, _, k, _)| many(*k)).count(),
            scored.iter().filter(|(_, _, k, _)| many(*k)).map(|(w, _, _, _)| w / f.t.site_w).min()
        );
        for (w, wl, k, _) in scored.iter().take(8) {
            eprintln!("  plan {k}: {} sites, wirelength {wl}", w / f.t.site_w);
        }
    }
    // Narrowest first, a few floorplans per width, wider until one routes.
    let mut per_width: std::collections::HashMap<Nm, usize> = std::collections::HashMap::new();
    let order: Vec<&(Nm, i64, usize, Placed)> = scored
        .iter()
        .filter(|(w, _, _, _)| {
            let n = per_width.entry(*w).or_insert(0);
            *n += 1;
            *n <= PER_WIDTH
        })
        .collect();
    let key = key_of(c, f, &dr);
    let hinted = opt.hint.as_ref().filter(|h| h.key == key && opt.damage.is_none()).map(|h| (h.plan, h.sites));
    let only: Option<usize> = std::env::var("BS_PLAN").ok().and_then(|v| v.parse().ok());
    if let Some((plan, sites)) = hinted {
        // The recorded floorplan first: it routed when the key was made.
        if let Some((w, _, k, pl)) = scored.iter().find(|(w, _, k, _)| *k == plan && w / f.t.site_w <= sites) {
            let width = sites * f.t.site_w;
            if let Ok(mut cell) = attempt(c, f, &dr, pl, width.max(*w), &names, vss, vdd, *k) {
                cell.floorplan = Some(Floorplan { key, plan, sites, searched: false });
                return Ok(cell);
            }
        }
    }
    let order: Vec<&(Nm, i64, usize, Placed)> = match only {
        Some(p) => scored.iter().filter(|(_, _, k, _)| *k == p).collect(),
        None => order,
    };
    // Floorplans are routed in batches on every core; the first that
    // routes, in the order above, is the cell (the same for any core count).
    let order: Vec<&(Nm, i64, usize, Placed)> = order.into_iter().take(TRIES).collect();
    let par = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1).max(1);
    for batch in order.chunks(par) {
        let results: Vec<(usize, Nm, std::result::Result<Cell, String>)> = std::thread::scope(|sc| {
            let hs: Vec<_> = batch
                .iter()
                .map(|(w, _, k, pl)| {
                    let (names, dr, plans) = (&names, &dr, &plans);
                    sc.spawn(move || {
                        let t0 = std::time::Instant::now();
                        let res = attempt(c, f, dr, pl, *w, names, vss, vdd, *k);
                        if trace {
                            let p = &plans[*k];
                            let rows: Vec<String> = p.strips.iter().map(|s| format!("{:?}{}+{}", s.row, s.units.len(), s.shift)).collect();
                            eprintln!("  plan {k} ({} align {} pitch {} slack {}) at {} sites: {} in {:.2} s", rows.join(" "), p.align, p.pitch, p.slack.first().unwrap_or(&0), w / f.t.site_w, res.as_ref().err().map(String::as_str).unwrap_or("ok"), t0.elapsed().as_secs_f64());
                        }
                        (*k, *w, res)
                    })
                })
                .collect();
            hs.into_iter().map(|h| h.join().expect("routing thread panicked")).collect()
        });
        for (k, w, res) in results {
            match res {
                Ok(mut cell) => {
                    cell.floorplan = Some(Floorplan { key: key.clone(), plan: k, sites: w / f.t.site_w, searched: true });
                    return Ok(cell);
                }
                Err(e) => tried.push(format!("plan {k} at {} sites: {e}", w / f.t.site_w)),
            }
        }
    }
    let last = tried.last().cloned().unwrap_or_else(|| "no floorplan".into());
    Err(Error::msg(format!("{}: no floorplan routed ({} tried; last: {last})", c.name, tried.len())))
}

/// Sum over nets of the x-span of their terminals: a routing estimate.
fn wirelength(pl: &Placed) -> i64 {
    let mut span: std::collections::HashMap<u32, (Nm, Nm)> = std::collections::HashMap::new();
    for s in &pl.strips {
        let pts = s.cols.iter().filter(|c| c.contacted).map(|c| (c.net, c.x)).chain(s.gates.iter().map(|g| (g.net, g.x)));
        for (n, x) in pts {
            let e = span.entry(n).or_insert((x, x));
            e.0 = e.0.min(x);
            e.1 = e.1.max(x);
        }
    }
    span.values().map(|(a, b)| b - a).sum()
}

fn merge_first_two(p: &mut Plan, units: &[Unit]) {
    for row in [Row::P, Row::N1, Row::N2] {
        let idx: Vec<usize> = (0..p.strips.len()).filter(|&k| p.strips[k].row == row).collect();
        if idx.len() >= 2 {
            let b = p.strips.remove(idx[1]);
            p.strips[idx[0]].units.extend(b.units);
            let _ = units;
            return;
        }
    }
}

/// Route one placed floorplan at one width and finish it.
#[allow(clippy::too_many_arguments)]
fn attempt(c: &Circuit, f: &Frame, dr: &Dr, pl: &Placed, width: Nm, names: &[String], vss: u32, vdd: u32, plan: usize) -> std::result::Result<Cell, String> {
    let h = f.h;
    let fixed = pl.shapes(dr, &|_, _| (0, 0));
    let sites = pl.sites(dr);
    let mut r = Router::new(dr, grid_for(dr, f, pl, &fixed, &sites, width), names.len());
    for s in fixed {
        r.add(s);
    }
    for s in &sites {
        r.add_site(*s);
    }
    let half = f.t.rail_w / 2;
    for (net, y) in [(vss, 0), (vdd, h)] {
        let mut s = Shape::new(L::M1, Rect::new(0, y - half, width, y + half), net, true);
        s.wide = true;
        r.add(s);
    }
    // Requests: the rails' straps first, then signal nets, shortest first.
    let port = |n: &str| c.ports.iter().any(|p| p.name == n);
    let span = |id: u32| -> Nm {
        let ss = r.net_shapes(id);
        if ss.is_empty() {
            return 0;
        }
        let b = ss.iter().skip(1).fold(ss[0].r, |a, s| a.union(&s.r));
        b.w() + b.h()
    };
    let mut keyed: Vec<(i64, NetReq)> = names
        .iter()
        .enumerate()
        .map(|(k, n)| NetReq { id: k as u32, name: n.clone(), pin: port(n) })
        .map(|q| (if q.id == vss || q.id == vdd { -1 } else { span(q.id) }, q))
        .collect();
    keyed.sort_by_key(|(k, q)| (*k, q.id));
    let reqs: Vec<NetReq> = keyed.into_iter().map(|(_, q)| q).collect();
    let failed = r.route_all(&reqs, route::ROUNDS);
    let trace = std::env::var("BRANCHSENSE_TRACE").map(|v| v == c.name).unwrap_or(false);
    if trace {
        eprintln!("    {} searches, {} states expanded, {} rounds", r.stats.0, r.stats.1, r.log.iter().filter(|l| l.starts_with("round")).count());
        for l in r.log.iter().rev().take(6) {
            eprintln!("    {l}");
        }
    }
    if !failed.is_empty() {
        let shapes: Vec<Shape> = r.shapes.iter().flatten().copied().collect();
        trace_dump(c, names, &shapes, width, h, &format!("p{plan}_failed"));
        let n: Vec<&str> = failed.iter().map(|k| names[*k as usize].as_str()).collect();
        return Err(format!("unrouted {}", n.join(" ")));
    }
    let pins: Vec<(u32, Rect)> = reqs
        .iter()
        .filter(|q| q.pin)
        .map(|q| (q.id, r.shapes[r.pins[q.id as usize].unwrap()].unwrap().r))
        .collect();
    let mut shapes: Vec<Shape> = r.shapes.iter().flatten().copied().collect();
    finish::grow_straps(dr, &mut shapes, &sites, width, h);
    trace_dump(c, names, &shapes, width, h, &format!("p{plan}_routed"));
    if trace {
        for e in finish::check(dr, &shapes, width, h).iter().take(3) {
            eprintln!("    routed: {e}");
        }
    }
    finish::fill_gaps(dr, &mut shapes, width, h)?;
    if trace {
        for e in finish::check(dr, &shapes, width, h).iter().take(3) {
            eprintln!("    filled: {e}");
        }
    }
    finish::min_area(dr, &mut shapes, width, h)?;
    trace_dump(c, names, &shapes, width, h, &format!("p{plan}_final"));
    let errs = finish::check(dr, &shapes, width, h);
    if !errs.is_empty() {
        return Err(format!("{} rule errors, first: {}", errs.len(), errs[0]));
    }
    // Pin bars are as wide as a Via1 landing (at least the template's pin
    // width), so the block router lands anywhere on them.
    let mut cell = Cell::new(&c.name, c.class, width, h);
    for s in &shapes {
        if s.wide {
            continue; // the rails come with the row frame
        }
        cell.add(s.layer.geom(), s.r);
    }
    for p in &c.ports {
        let (_, r) = pins.iter().find(|(k, _)| names[*k as usize] == p.name).unwrap();
        cell.pins.push(Pin { name: p.name.clone(), dir: p.dir, use_: p.use_, rects: vec![*r] });
    }
    // Inner nets named at the first Metal1 shape of each, on a point of it
    // that is on the kit grid.
    for (k, n) in names.iter().enumerate() {
        if c.port_names().contains(n) {
            continue;
        }
        if let Some(s) = shapes.iter().find(|s| s.layer == L::M1 && s.net == k as u32 && !s.wide) {
            let g = f.r.grid;
            let (x, y) = (s.r.cx().div_euclid(g) * g, s.r.cy().div_euclid(g) * g);
            cell.labels.push((n.clone(), Rect::new(x, y, x, y)));
        }
    }
    f.draw_row(&mut cell, true);
    cell.ports = c.port_names();
    cell.devices = c.devices.clone();
    cell.logic = c.logic.clone();
    cell.seq = c.seq.clone();
    Ok(cell)
}

/// The routing grid of a floorplan: a background finer than the narrowest
/// wire, plus the placement's own lines: gate and contact columns, pin
/// tracks, and beside every strip the rows where a poly wire or a poly
/// contact first clears its Activ; beside the rails, the first Metal1 row.
fn grid_for(dr: &Dr, f: &Frame, pl: &Placed, fixed: &[Shape], sites: &[place::Site], width: Nm) -> probe::Grid {
    let mut fx: Vec<Nm> = Vec::new();
    let mut fy: Vec<Nm> = Vec::new();
    for s in &pl.strips {
        fx.extend(s.gates.iter().map(|g| g.x));
        fx.extend(s.cols.iter().map(|c| c.x));
        for g in &s.gates {
            for d in [dr.gat_d + dr.gat_a / 2, dr.cnt_e + dr.cnt_a / 2] {
                fy.push(dr.up(g.y1 + d));
                fy.push(g.y0 - dr.up(d));
            }
        }
    }
    for s in sites {
        fy.extend([s.y0, s.y1, dr.up((s.y0 + s.y1) / 2)]);
    }
    for s in fixed.iter().filter(|s| s.layer == L::M1) {
        fy.push(s.r.y0 + dr.m1_a / 2);
        fy.push(s.r.y1 - dr.m1_a / 2);
    }
    let mut k = 0;
    while k * f.t.site_w + f.t.site_w / 2 < width {
        fx.push(k * f.t.site_w + f.t.site_w / 2);
        k += 1;
    }
    let rail = f.t.rail_w / 2 + dr.m1_wide_s + dr.m1_a / 2;
    fy.push(dr.up(rail));
    fy.push(f.h - dr.up(rail));
    fx.retain(|x| x % dr.g == 0);
    fy.retain(|y| y % dr.g == 0);
    // Background pitch: the largest engine-grid step below the narrowest
    // wire (GatPoly, Gat.a), so consecutive nodes of a path overlap.
    let step = (dr.gat_a - 1) / dr.g * dr.g;
    probe::Grid::new(step, width, f.h, &fx, &fy)
}

/// Floorplans to try, from the netlist alone: strips from several Euler
/// walks of each kind; NMOS strips all in N1, or shared between N1 and N2
/// (long strips cut in two); each row's strips in netlist order or a
/// shuffle, each strip either way round; rows level with their reference
/// edge or moved to free room for gate contacts (P up from the gap, N1
/// down from it, N2 up from the rail); P/N1 gate alignment on and off; the
/// gate pitch of series stacks; extra room between strips. A deterministic
/// sample of that product (seeded by the cell name).
fn candidates(units: &[Unit], rows: &Rows, dr: &Dr, fan: &Fanout, name: &str) -> Vec<Plan> {
    let mut rng = Rng::from_name(name);
    let of = |k: crate::geom::MosKind| (0..units.len()).filter(|&u| units[u].kind == k).collect::<Vec<_>>();
    let (pu, nu) = (of(crate::geom::MosKind::P), of(crate::geom::MosKind::N));
    let mut walks_p: Vec<Vec<Vec<(usize, bool)>>> = vec![trails(&pu, units, &mut None)];
    let mut walks_n: Vec<Vec<Vec<(usize, bool)>>> = vec![trails(&nu, units, &mut None)];
    for _ in 0..3 {
        let mut r = Some(Rng(rng.next() | 1));
        walks_p.push(trails(&pu, units, &mut r));
    }
    // NMOS walks: many drawn, the three whose nets stay closest together
    // when the longest strip is folded into two rows kept (a walk down a
    // tree and back up it meets each node twice, one above the other).
    let mut drawn: Vec<(i64, Vec<Vec<(usize, bool)>>)> = (0..WALKS)
        .map(|_| {
            let mut r = Some(Rng(rng.next() | 1));
            let w = trails(&nu, units, &mut r);
            (fold_span(&w, units), w)
        })
        .collect();
    drawn.sort_by_key(|(k, _)| *k);
    walks_n.extend(drawn.into_iter().take(3).map(|(_, w)| w));
    // And walks level by level: devices grouped by how far (in diffusion
    // steps) their nearer terminal lies from the ports, each group walked
    // on its own, groups in order; a tree becomes one short strip per
    // level, each next to the levels it shares nodes with.
    for k in 0..2 {
        let mut r = if k == 0 { None } else { Some(Rng(rng.next() | 1)) };
        walks_n.push(level_trails(&nu, units, fan, &mut r));
    }
    // Room for a row of poly contacts beside a strip: Cnt.e, the contact,
    // and the Metal1 pad's end cap clear of the rail (N2 up from VSS), or
    // a neighbour's end cap, poly space, the pad and Gat.d (N1 down from
    // the gap).
    let pad = dr.cnt_a / 2 + dr.cnt_d;
    let n1_low = dr.up((dr.gat_c + dr.gat_b + 2 * pad + dr.gat_d) - (rows.p_bot - rows.n_top)).max(0);
    let rail_edge = rows.rail_m1;
    let n2_low = dr.up(rail_edge + dr.m1_b + dr.cnt_a + dr.m1_c1 + dr.cnt_e - rows.n_bot).max(0);
    // Gate pitch across an uncontacted column: the rule minimum (poly
    // contacts on alternate sides, pushed out past the neighbours' end
    // caps), a poly pad clear of its neighbour's gate (alternate sides,
    // beside the strip), or two pads side by side (one side).
    let pitches = [0, dr.up(pad + dr.gat_b + dr.gat_a / 2), dr.up(2 * pad + dr.gat_b)];
    let p_max = pu.iter().map(|&u| units[u].w).max().unwrap_or(0);
    let p_up = (rows.p_top - rows.p_bot - p_max).max(0) / dr.g * dr.g;
    let mut plans = Vec::new();
    let mut seen = std::collections::HashSet::new();
    let total = walks_p.len() * walks_n.len() * 4 * 4 * 2 * 2 * 2 * 2 * 2 * pitches.len() * 2;
    let want = total.min(PLANS);
    let mut guard = 0;
    while plans.len() < want && guard < 20 * want {
        guard += 1;
        // The first plans are the plain ones; then a sample, half of it
        // level-by-level walks dealt to the two NMOS rows in turn (the
        // arrangement that keeps a deep tree's nodes together).
        let radix = [walks_p.len(), walks_n.len(), 4, 4, 2, 2, 2, 2, 2, pitches.len(), 2];
        let k = if plans.len() < 4 {
            plans.len()
        } else {
            let mut d: Vec<usize> = radix.iter().map(|&n| rng.below(n)).collect();
            if rng.below(2) == 0 {
                d[1] = walks_n.len() - 1 - rng.below(2);
                d[2] = 3;
            }
            d.iter().zip(radix.iter()).rev().fold(0, |acc, (&v, &n)| acc * n + v)
        };
        if !seen.insert(k) {
            continue;
        }
        let mut r = k;
        let mut pick = |n: usize| {
            let v = r % n;
            r /= n;
            v
        };
        let (wp, wn, split, order) = (pick(walks_p.len()), pick(walks_n.len()), pick(4), pick(4));
        let (p_shift, n1_shift, n2_shift, align, align_n) = (pick(2), pick(2), pick(2), pick(2) == 0, pick(2) == 0);
        let (pitch, slack) = (pitches[pick(pitches.len())], pick(2));
        let mut ns: Vec<Strip> = walks_n[wn].iter().map(|t| Strip { units: t.clone(), row: Row::N1, shift: 0 }).collect();
        if split == 3 {
            ns = chunk_rows(ns, units, fan, rows);
        } else if split > 0 {
            ns = split_rows(ns, units, fan, rows, split == 1);
        }
        let mut ps: Vec<Strip> = walks_p[wp].iter().map(|t| Strip { units: t.clone(), row: Row::P, shift: 0 }).collect();
        if order > 0 {
            let mut o = Rng(k as u64 * 2654435761 + 1);
            o.shuffle(&mut ps);
            o.shuffle(&mut ns);
            for s in ps.iter_mut().chain(ns.iter_mut()) {
                if o.below(2) == 1 {
                    *s = s.reversed();
                }
            }
        }
        let mut strips = ps;
        strips.extend(ns);
        for s in strips.iter_mut() {
            s.shift = match s.row {
                Row::P => p_shift as Nm * p_up,
                Row::N1 => n1_shift as Nm * n1_low,
                Row::N2 => n2_shift as Nm * n2_low,
            };
        }
        let slack = vec![slack as Nm * dr.site; strips.len()];
        plans.push(Plan { strips, align, align_n, slack, pitch });
    }
    plans
}

/// How far apart the columns of each net lie when the longest strip of a
/// walk is cut at its middle and its second half folded back under the
/// first (other strips count as they are): the sum over nets of the
/// column distance between their first and last appearance.
fn fold_span(walk: &[Vec<(usize, bool)>], units: &[Unit]) -> i64 {
    let mut pos: std::collections::HashMap<u32, (i64, i64)> = std::collections::HashMap::new();
    let mut note = |n: u32, p: i64| {
        let e = pos.entry(n).or_insert((p, p));
        e.0 = e.0.min(p);
        e.1 = e.1.max(p);
    };
    let longest = (0..walk.len()).max_by_key(|&k| walk[k].len()).unwrap_or(0);
    let mut base = 0i64;
    for (k, t) in walk.iter().enumerate() {
        let s = Strip { units: t.clone(), row: Row::N1, shift: 0 };
        let nets = s.nets(units);
        let m = nets.len() as i64;
        for (i, &n) in nets.iter().enumerate() {
            let i = i as i64;
            let p = if k == longest { base + i.min(m - 1 - i) } else { base + i };
            note(n, p);
        }
        base += if k == longest { m / 2 + 1 } else { m } + 1;
    }
    pos.values().map(|(a, b)| b - a).sum()
}

/// Euler trails of `set` level by level: each unit's level is the smaller
/// diffusion distance of its two nets from a port (breadth first over the
/// units of `set`); the units of one level are walked together.
fn level_trails(set: &[usize], units: &[Unit], fan: &Fanout, rng: &mut Option<Rng>) -> Vec<Vec<(usize, bool)>> {
    let n = fan.external.len();
    let mut depth = vec![usize::MAX; n];
    let mut queue: std::collections::VecDeque<u32> = std::collections::VecDeque::new();
    for &u in set {
        for net in [units[u].s, units[u].d] {
            if fan.external[net as usize] && depth[net as usize] == usize::MAX && !fan.rail[net as usize] {
                depth[net as usize] = 0;
                queue.push_back(net);
            }
        }
    }
    while let Some(a) = queue.pop_front() {
        for &u in set {
            let (s, d) = (units[u].s, units[u].d);
            for (x, y) in [(s, d), (d, s)] {
                if x == a && depth[y as usize] == usize::MAX && !fan.rail[y as usize] {
                    depth[y as usize] = depth[a as usize] + 1;
                    queue.push_back(y);
                }
            }
        }
    }
    let level = |u: usize| depth[units[u].s as usize].min(depth[units[u].d as usize]);
    let mut levels: Vec<usize> = set.iter().map(|&u| level(u)).collect();
    levels.sort_unstable();
    levels.dedup();
    let mut out = Vec::new();
    for l in levels {
        let group: Vec<usize> = set.iter().copied().filter(|&u| level(u) == l).collect();
        out.extend(trails(&group, units, rng));
    }
    out
}

/// Long NMOS strips cut into pieces of about `CHUNK` devices at contacted
/// columns, dealt to N1 and N2 in turn (those in N2 turned round), so a
/// long tree becomes short strips with room to route between them.
fn chunk_rows(ns: Vec<Strip>, units: &[Unit], fan: &Fanout, rows: &Rows) -> Vec<Strip> {
    let height = |s: &Strip| s.units.iter().map(|&(u, _)| units[u].w).max().unwrap_or(0);
    let mut out: Vec<Strip> = Vec::new();
    let mut n2 = false;
    for s in ns {
        let stacks = 2 * height(&s) + rows.chan <= rows.n_top - rows.n_bot;
        if !stacks {
            out.push(Strip { row: Row::N1, ..s });
            continue;
        }
        let nets = s.nets(units);
        let mut start = 0;
        while start < s.units.len() {
            let want = (start + CHUNK).min(s.units.len());
            // The nearest contacted column at or before `want` (past start).
            let end = if want == s.units.len() {
                want
            } else {
                (start + 1..=want).rev().find(|&i| !fan.internal(nets[i])).unwrap_or(want)
            };
            let piece = Strip { units: s.units[start..end].to_vec(), row: if n2 { Row::N2 } else { Row::N1 }, shift: 0 };
            out.push(if n2 { piece.reversed() } else { piece });
            n2 = !n2;
            start = end;
        }
    }
    out
}

/// NMOS strips shared between N1 and N2. A strip may go to N2 only if it
/// and a strip like it fit one above the other in the NMOS band; `cut`
/// first cuts the longest such strip at its middle contacted column (one
/// half a row). The rest go, longest first, to the row with less length.
fn split_rows(ns: Vec<Strip>, units: &[Unit], fan: &Fanout, rows: &Rows, cut: bool) -> Vec<Strip> {
    let height = |s: &Strip| s.units.iter().map(|&(u, _)| units[u].w).max().unwrap_or(0);
    let stacks = |s: &Strip| 2 * height(s) + rows.chan <= rows.n_top - rows.n_bot;
    let mut ns = ns;
    ns.sort_by_key(|s| std::cmp::Reverse(s.units.len()));
    let mut out: Vec<Strip> = Vec::new();
    if cut {
        if let Some(pos) = ns.iter().position(|s| stacks(s)) {
            let first = ns[pos].clone();
            let nets = first.nets(units);
            let k = first.units.len();
            let at = (1..k).filter(|&i| !fan.internal(nets[i])).min_by_key(|&i| (2 * i as i64 - k as i64).abs());
            if let Some(i) = at {
                out.push(Strip { units: first.units[..i].to_vec(), row: Row::N1, shift: 0 });
                // Folded back under the first half.
                out.push(Strip { units: first.units[i..].to_vec(), row: Row::N2, shift: 0 }.reversed());
                ns.remove(pos);
            }
        }
    }
    let len = |r: Row, v: &[Strip]| v.iter().filter(|s| s.row == r && stacks(s)).map(|s| s.units.len()).sum::<usize>();
    for mut s in ns {
        s.row = if stacks(&s) && len(Row::N2, &out) < len(Row::N1, &out) { Row::N2 } else { Row::N1 };
        out.push(s);
    }
    out
}

/// With BRANCHSENSE_TRACE=CELL, the shapes of each attempt as text
/// (layer net x0 y0 x1 y1) into $BRANCHSENSE_TRACE_DIR (default /tmp).
fn trace_dump(c: &Circuit, names: &[String], shapes: &[Shape], w: Nm, h: Nm, tag: &str) {
    if std::env::var("BRANCHSENSE_TRACE").map(|v| v != c.name).unwrap_or(true) {
        return;
    }
    let dir = std::env::var("BRANCHSENSE_TRACE_DIR").unwrap_or_else(|_| "/tmp".into());
    let mut s = format!("Bound - 0 0 {w} {h}\n");
    for sh in shapes {
        let net = names.get(sh.net as usize).map(String::as_str).unwrap_or("-");
        let l = match sh.layer {
            L::Activ => "Activ",
            L::Poly => "Poly",
            L::Cont => "Cont",
            L::M1 => "M1",
            L::V1 => "V1",
            L::M2 => "M2",
        };
        s.push_str(&format!("{l} {net} {} {} {} {} label\n", sh.r.x0, sh.r.y0, sh.r.x1, sh.r.y1));
    }
    let _ = std::fs::write(format!("{dir}/{}_{}_{}.txt", c.name, w, tag), s);
}
