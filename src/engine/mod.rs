//! The layout engine: a cell's transistor netlist in, its layout out, in
//! stages as librecell's lclayout has them. `chain` strings the
//! transistors into diffusion strips (Euler trails), `place` puts the
//! strips in rows and compacts them (by its own search, or in the order a
//! case's floorplan gives the netlist's groups), `prewire` gives each input
//! that drives one poly piece its contact and pin bar (series gates
//! staggered or alternating above and below their strip), `route` joins
//! every other net on poly, Metal1 and Metal2 and places the pins, `finish`
//! grows small pieces to their minimum area. Every stage is deterministic:
//! the same netlist, template and rule table give the same cell.
//!
//! The layout never feeds back into the netlist: the cell's devices (its
//! CDL) are the circuit's. A device wider than its row is drawn as
//! parallel fingers (kit LVS combines parallel devices).

pub mod chain;
pub mod check;
pub mod dr;
pub mod finish;
pub mod place;
pub mod poly;
pub mod prewire;
pub mod route;
pub mod space;

use crate::error::{Error, Result};
use crate::geom::{Cell, Layer, MosKind, Nm, Pin, PinDir, PinUse, Rect};
use crate::layout::Frame;
use crate::netlist::Circuit;
use chain::Unit;
use dr::Dr;
use place::{Bands, Fanout, Placed, Placer, Row};
use route::{NetReq, Router};
use space::{GateLine, Kind, Shape, Space, L, NONE};

#[derive(Debug, Clone, Default)]
pub struct Options {
    /// The case file's floorplan: rows ("P", "N" for one N row, "N1"/"N2"
    /// for two) top to bottom, each with the netlist groups it holds, left
    /// to right. Without one the placer chooses rows and order itself.
    pub floorplan: Option<Vec<(String, Vec<String>)>>,
}

/// Placements routed per cell before a wider cell is tried, and the sites
/// added at most.
const CANDIDATES: usize = 2;
const WIDEN: i64 = 3;
/// Routing attempts per cell at most (placements times widths): a cell
/// that does not route within them is refused, by count, not by time.
const ATTEMPTS: usize = 8;
/// Background line spacing of the routing grid.
const STEP: Nm = 40;

pub fn realise(c: &Circuit, f: &Frame, opt: &Options) -> Result<Cell> {
    let dr = Dr::new(f);
    let names = c.nets();
    if names.len() > 128 {
        return Err(Error::msg(format!("{}: {} nets; the engine routes at most 128", c.name, names.len())));
    }
    let id = |n: &str| names.binary_search_by(|x| x.as_str().cmp(n)).unwrap() as u32;
    let bands = Bands {
        n_bot: f.n_bot,
        n_top: f.n_top,
        p_bot: f.p_bot,
        p_top: f.p_top,
        chan: 2 * dr.cnt_e + dr.cnt_a,
    };
    // Units: a device wider than its row is drawn as equal parallel fingers.
    let mut groups: Vec<String> = c.devices.iter().map(|m| m.group.clone()).collect();
    groups.sort();
    groups.dedup();
    let mut units: Vec<Unit> = Vec::new();
    for m in &c.devices {
        let room = match m.kind {
            MosKind::N => bands.n_top - bands.n_bot,
            MosKind::P => bands.p_top - bands.p_bot,
        };
        let k = (m.w + room - 1) / room;
        let w = m.w / k;
        if w * k != m.w || w % dr.grid != 0 {
            return Err(Error::msg(format!("{}: device {} {} {} of width {} nm cannot be split into {k} fingers on the {} nm grid", c.name, m.d, m.g, m.s, m.w, dr.grid)));
        }
        for _ in 0..k {
            let group = groups.binary_search(&m.group).unwrap() as u32;
            units.push(Unit { kind: m.kind, g: id(&m.g), s: id(&m.s), d: id(&m.d), w, l: m.l, group });
        }
    }
    let port: Vec<bool> = names.iter().map(|n| c.ports.iter().any(|p| &p.name == n)).collect();
    let rail: Vec<bool> = names.iter().map(|n| n == "VDD" || n == "VSS").collect();
    let fan = Fanout::new(&units, names.len(), port, rail);
    let trace = std::env::var("BRANCHSENSE_TRACE").map(|v| v == c.name).unwrap_or(false);
    if trace {
        eprintln!("{}: bands N {}..{} P {}..{} chan {}", c.name, bands.n_bot, bands.n_top, bands.p_bot, bands.p_top, bands.chan);
    }
    let placer = Placer { units: &units, fan: &fan, dr: &dr, bands, edge: f.act_edge };
    // Strips as chained (long, sharing every column they can) and cut at
    // their rail columns (free to move apart): both placed, best first.
    let mut cands: Vec<Placed> = Vec::new();
    if let Some(fp) = &opt.floorplan {
        let mut rows = Vec::new();
        for (row, names) in fp {
            let mut ids = Vec::new();
            for n in names {
                let g = groups.binary_search(n).map_err(|_| Error::msg(format!("{}: floorplan names group '{n}', which the netlist does not have", c.name)))?;
                ids.push(g as u32);
            }
            rows.push((row.clone(), ids));
        }
        for g in 0..groups.len() as u32 {
            if !rows.iter().any(|(_, ids)| ids.contains(&g)) {
                return Err(Error::msg(format!("{}: floorplan leaves group '{}' out", c.name, groups[g as usize])));
            }
        }
        cands = placer.planned(&rows, CANDIDATES)?;
    }
    for cut in if opt.floorplan.is_some() { vec![] } else { vec![false, true] } {
        let (strips, pairs) = place::pieces(&units, &fan, cut);
        cands.extend(placer.candidates(&strips, &pairs, CANDIDATES));
    }
    if opt.floorplan.is_none() {
        cands.sort_by_key(|p| p.right);
    }
    if cands.is_empty() {
        return Err(Error::msg(format!("{}: no placement fits the template's rows", c.name)));
    }
    let mut why = Vec::new();
    // The placer's own candidates are tried narrowest first, each width in
    // turn; a floorplan's come in the order of its row variants (the N row
    // under the NWell edge first: short amplifier and delay-chain wires),
    // each widened before the next is tried.
    let order: Vec<(i64, usize)> = if opt.floorplan.is_some() {
        (0..cands.len()).flat_map(|k| (0..=WIDEN).map(move |e| (e, k))).collect()
    } else {
        (0..=WIDEN).flat_map(|e| (0..cands.len()).map(move |k| (e, k))).collect()
    };
    for (extra, k) in order {
        let p = &cands[k];
        if trace && std::env::var("BRANCHSENSE_CAND").is_ok_and(|v| v != k.to_string()) {
            continue;
        }
        if why.len() >= ATTEMPTS {
            break;
        }
        let w = f.sites_for(p.right) + extra * f.t.site_w;
        if trace {
            eprintln!("{}: candidate {k} ({} rows, wire {}) at {} sites", c.name, p.rows_used, p.wire, w / f.t.site_w);
            for s in &p.strips {
                eprintln!("  {}", place::describe(s));
            }
        }
        match attempt(c, f, &dr, p, w, &names, opt.floorplan.is_some(), trace) {
            Ok(cell) => return Ok(cell),
            Err(e) => {
                if trace {
                    eprintln!("  -> {e}");
                }
                why.push(format!("{} sites: {e}", w / f.t.site_w));
            }
        }
    }
    Err(Error::msg(format!("{}: no placement routed ({})", c.name, why.last().cloned().unwrap_or_default())))
}

/// The placement's own shapes: Activ, gates, bridges, contacts and their
/// straps, and the rails. Contacted columns at one x in one row (two
/// strips sharing a column) are drawn once, over the range both allow.
struct Fixed {
    shapes: Vec<Shape>,
    gates: Vec<GateLine>,
    /// Per net, the pieces routing must join: strap rectangles (Metal1)
    /// and gate poly pieces (gate rectangles joined by bridges).
    straps: Vec<(u32, Rect)>,
    polys: Vec<(u32, Vec<Rect>)>,
}

fn fixed(p: &Placed, dr: &Dr, w: Nm, vss: u32, vdd: u32) -> Fixed {
    let mut shapes = Vec::new();
    let mut gates = Vec::new();
    for a in &p.activ {
        shapes.push(Shape { layer: L::Activ, r: *a, net: NONE });
    }
    for s in &p.strips {
        for gt in &s.gates {
            let poly = Rect::new(gt.x - gt.l / 2, gt.y0 - dr.gat_c, gt.x - gt.l / 2 + gt.l, gt.y1 + dr.gat_c);
            shapes.push(Shape { layer: L::Poly, r: poly, net: gt.net });
            // The Activ rectangle the gate crosses.
            let activ = *p.activ.iter().find(|a| a.y0 == gt.y0 && a.y1 == gt.y1 && a.x0 <= gt.x && gt.x <= a.x1).unwrap();
            gates.push(GateLine { poly, activ, net: gt.net });
        }
    }
    for b in &p.bridges {
        shapes.push(Shape { layer: L::Poly, r: b.r, net: b.net });
    }
    // Contact columns, merged where two strips share one.
    let mut cols: Vec<(Row, Nm, u32, Nm, Nm)> = Vec::new();
    for s in &p.strips {
        for c in s.cols.iter().filter(|c| c.contacted) {
            if let Some(k) = cols.iter().position(|q| q.0 == s.row && q.1 == c.x) {
                cols[k].3 = cols[k].3.max(c.y0);
                cols[k].4 = cols[k].4.min(c.y1);
            } else {
                cols.push((s.row, c.x, c.net, c.y0, c.y1));
            }
        }
    }
    let mut straps = Vec::new();
    let (a, b) = (dr.cnt_a, dr.cnt_b);
    for &(_, x, net, y0, y1) in &cols {
        let n = ((y1 - y0 + b) / (a + b)).max(1);
        let span = n * a + (n - 1) * b;
        let first = dr.up((y0 + y1 - span) / 2);
        for k in 0..n {
            let y = first + k * (a + b);
            shapes.push(Shape { layer: L::Cont, r: Rect::new(x - a / 2, y, x + a / 2, y + a), net });
        }
        let strap = Rect::new(x - a / 2, first - dr.m1_c1, x + a / 2, first + span + dr.m1_c1);
        shapes.push(Shape { layer: L::M1, r: strap, net });
        straps.push((net, strap));
    }
    // Gate poly pieces: gates joined by bridges are one piece.
    let mut polys: Vec<(u32, Vec<Rect>)> = Vec::new();
    for sh in shapes.iter().filter(|s| s.layer == L::Poly) {
        let hit: Vec<usize> = (0..polys.len()).filter(|&k| polys[k].0 == sh.net && polys[k].1.iter().any(|r| space::touches(r, &sh.r) || space::overlaps(r, &sh.r))).collect();
        match hit.as_slice() {
            [] => polys.push((sh.net, vec![sh.r])),
            [k, rest @ ..] => {
                let k = *k;
                let mut merged = vec![sh.r];
                for &q in rest.iter().rev() {
                    merged.extend(polys.remove(q).1);
                }
                polys[k].1.extend(merged);
            }
        }
    }
    // Rails.
    shapes.push(Shape { layer: L::M1, r: Rect::new(0, -dr.rail_half, w, dr.rail_half), net: vss });
    shapes.push(Shape { layer: L::M1, r: Rect::new(0, dr.h - dr.rail_half, w, dr.h + dr.rail_half), net: vdd });
    Fixed { shapes, gates, straps, polys }
}

/// Rail columns dropped straight into their rail where nothing of another
/// net stands in the way; their straps leave the list the router joins.
fn drop_rail_columns(dr: &Dr, fx: &mut Fixed, w: Nm, vss: u32, vdd: u32) {
    let rails: Vec<Shape> = fx.shapes.iter().filter(|s| s.layer == L::M1 && (s.net == vss || s.net == vdd) && s.r.w() == w).copied().collect();
    let mut dropped: Vec<Rect> = Vec::new();
    for &(net, r) in &fx.straps {
        let Some(rail) = rails.iter().find(|s| s.net == net) else { continue };
        let ext = if net == vss { Rect::new(r.x0, rail.r.y1, r.x1, r.y0) } else { Rect::new(r.x0, r.y1, r.x1, rail.r.y0) };
        // A row on its rail is joined by the router in one step; only a row
        // lifted off it (room for a wire between) gets its columns dropped.
        if ext.h() < 2 * dr.m1_b + dr.m1_a {
            continue;
        }
        let sh = Shape { layer: L::M1, r: ext, net };
        if fx.shapes.iter().any(|o| check::pair_bad(dr, &sh, o, &fx.gates) || check::pair_bad(dr, o, &sh, &fx.gates)) {
            continue;
        }
        fx.shapes.push(sh);
        dropped.push(r);
    }
    // Those straps are joined to the rail already.
    fx.straps.retain(|(_, r)| !dropped.contains(r));
}

fn attempt(c: &Circuit, f: &Frame, dr: &Dr, p: &Placed, w: Nm, names: &[String], drop_rails: bool, trace: bool) -> std::result::Result<Cell, String> {
    let id = |n: &str| names.binary_search_by(|x| x.as_str().cmp(n)).unwrap() as u32;
    let (vss, vdd) = (id("VSS"), id("VDD"));
    let mut fx = fixed(p, dr, w, vss, vdd);
    // In a floorplanned cell (rows lifted off the rail for the inputs'
    // contacts), rail columns drop straight into their rail where nothing
    // of another net stands in the way: drawn before routing, they are no
    // work for the router. (The placer's own small cells keep the room
    // under a lifted row for their wires.)
    if drop_rails {
        drop_rail_columns(dr, &mut fx, w, vss, vdd);
    }
    // Inputs that reach one poly piece get their contact and pin first.
    let mut inputs: Vec<prewire::Input> = Vec::new();
    let below_room = |g: &place::PGate| g.y0 - f.m1_lo();
    for port in c.ports.iter().filter(|p| p.dir == PinDir::Input) {
        let net = id(&port.name);
        let pieces: Vec<&(u32, Vec<Rect>)> = fx.polys.iter().filter(|(n, _)| *n == net).collect();
        if pieces.len() != 1 || fx.straps.iter().any(|(n, _)| *n == net) {
            continue;
        }
        let gs: Vec<(&place::PGate, usize)> = p.strips.iter().flat_map(|s| s.gates.iter().enumerate().map(|(k, g)| (g, k))).filter(|(g, _)| g.net == net).collect();
        let Some(&(g0, k0)) = gs.first() else { continue };
        inputs.push(prewire::Input {
            net,
            poly: pieces[0].1.clone(),
            bands: gs.iter().map(|(g, _)| (g.y0, g.y1)).collect(),
            x: g0.x,
            // A row with more room below than up to the PMOS takes all its
            // contacts below (staggered: the gate line to the other side
            // stays free for the amplifier and the clock); else they
            // alternate above and below.
            prefer: if below_room(g0) > f.p_bot - g0.y1 { -1 } else if k0 % 2 == 0 { 1 } else { -1 },
        });
    }
    inputs.sort_by_key(|i| i.x);
    let pre = prewire::place(dr, &fx.shapes, &fx.gates, &inputs, w, dr.h);
    if trace {
        let done: Vec<&str> = pre.iter().map(|d| names[d.net as usize].as_str()).collect();
        let left: Vec<&str> = inputs.iter().filter(|i| !pre.iter().any(|d| d.net == i.net)).map(|i| names[i.net as usize].as_str()).collect();
        eprintln!("  prewired {done:?}, left to the router {left:?}");
    }
    let mut pre_pins: Vec<(u32, Rect)> = Vec::new();
    let mut pre_done: Vec<u32> = Vec::new();
    for d in &pre {
        fx.shapes.extend(d.shapes.iter().copied());
        pre_pins.push((d.net, d.pin));
        pre_done.push(d.net);
    }
    // Grid lines: the placement's coordinates and the pin tracks.
    let mut xs: Vec<Nm> = Vec::new();
    let mut ys: Vec<Nm> = vec![0, dr.h];
    for s in &p.strips {
        xs.extend(s.gates.iter().map(|g| g.x));
        xs.extend(s.cols.iter().map(|c| c.x));
        for g in &s.gates {
            let pc = dr.cnt_e + dr.cnt_a / 2;
            ys.extend([g.y1 + dr.gat_c / 2, g.y0 - dr.gat_c / 2, g.y1 + pc, g.y0 - pc]);
        }
    }
    for (_, r) in &fx.straps {
        ys.extend([r.y0 + dr.m1_a / 2, r.y1 - dr.m1_a / 2]);
    }
    let mut k = 0;
    while k * dr.site + dr.site / 2 < w {
        xs.push(k * dr.site + dr.site / 2);
        k += 1;
    }
    let xs: Vec<Nm> = xs.into_iter().map(|x| x - x.rem_euclid(dr.grid)).collect();
    let ys: Vec<Nm> = ys.into_iter().map(|y| y - y.rem_euclid(dr.grid)).collect();
    let mut sp = Space::new(dr, w, dr.h, &xs, &ys, STEP, fx.gates.clone());
    for s in &fx.shapes {
        sp.stamp_fixed(s);
    }
    // What each net must join.
    let n = sp.nodes();
    let node_in = |sp: &Space, l: usize, r: &Rect, half: Nm| -> Vec<usize> {
        let mut out = Vec::new();
        let i0 = sp.xs.partition_point(|&x| x < r.x0 + half);
        let i1 = sp.xs.partition_point(|&x| x <= r.x1 - half);
        let j0 = sp.ys.partition_point(|&y| y < r.y0 + half);
        let j1 = sp.ys.partition_point(|&y| y <= r.y1 - half);
        for j in j0..j1 {
            for i in i0..i1 {
                out.push(l * sp.nodes() + j * sp.nx + i);
            }
        }
        out
    };
    let mut reqs: Vec<NetReq> = Vec::new();
    for (net, name) in names.iter().enumerate() {
        let net = net as u32;
        let mut groups: Vec<Vec<usize>> = Vec::new();
        for (sn, r) in &fx.straps {
            if *sn == net {
                groups.push(node_in(&sp, 1, r, dr.m1_a / 2));
            }
        }
        for (pn, rs) in &fx.polys {
            if *pn == net {
                let mut g: Vec<usize> = rs.iter().flat_map(|r| node_in(&sp, 0, r, dr.gat_a / 2)).collect();
                g.sort_unstable();
                g.dedup();
                // Not over Activ.
                g.retain(|&s| {
                    let node = s % n;
                    let (x, y) = (sp.xs[node % sp.nx], sp.ys[node / sp.nx]);
                    !fx.shapes.iter().any(|a| a.layer == L::Activ && a.r.x0 <= x && x <= a.r.x1 && a.r.y0 <= y && y <= a.r.y1)
                });
                groups.push(g);
            }
        }
        if net == vss || net == vdd {
            let rail = fx.shapes.iter().rev().find(|s| s.layer == L::M1 && s.net == net).unwrap().r;
            groups.push(node_in(&sp, 1, &rail, dr.m1_a / 2));
        }
        if pre_done.contains(&net) {
            continue;
        }
        let pin = c.ports.iter().any(|p| &p.name == name);
        if groups.len() <= 1 && !pin {
            continue;
        }
        if groups.iter().any(|g| g.is_empty()) {
            return Err(format!("net {name}: a terminal has no grid node on it"));
        }
        reqs.push(NetReq { id: net, name: name.clone(), groups, pin });
    }
    // Nets with more parts first, then by name: a fixed order.
    reqs.sort_by(|a, b| (b.groups.len() + b.pin as usize).cmp(&(a.groups.len() + a.pin as usize)).then(a.name.cmp(&b.name)));
    if let (Ok(v), true) = (std::env::var("BRANCHSENSE_PROBE"), trace) {
        // x,y,net: the masks of the elements at a node.
        let q: Vec<i64> = v.split(',').filter_map(|t| t.parse().ok()).collect();
        if q.len() == 3 {
            let i = sp.xs.partition_point(|&x| x < q[0]);
            let j0 = sp.ys.partition_point(|&y| y < q[1]);
            for j in (j0..sp.ny).take(24) {
                let mut line = format!("probe ({}, {}):", sp.xs[i], sp.ys[j]);
                for k in [Kind::Node(1), Kind::SegY(1), Kind::SegX(1), Kind::Via(0)] {
                    let e = sp.id(k, i, j);
                    line.push_str(&format!(" {k:?}={}", if sp.blk[e] & space::bit(q[2] as u32) != 0 { "X" } else { "." }));
                    if k == Kind::Node(1) && sp.blk[e] & space::bit(q[2] as u32) != 0 {
                        let rs = sp.rects(e);
                        for s in &fx.shapes {
                            let (m, _) = sp.block_mask(s, &rs);
                            if m & space::bit(q[2] as u32) != 0 {
                                line.push_str(&format!(" [by {:?} {:?} net {}]", s.layer, s.r, s.net));
                            }
                        }
                    }
                }
                eprintln!("{line}");
            }
        }
    }
    let mut router = Router::new(&mut sp, names.len());
    router.set_fixed(&fx.shapes);
    router.trace = trace;
    let res = router.run(&reqs, &fx.shapes, &fx.gates);
    if trace {
        for l in &router.log {
            eprintln!("  {l}");
        }
    }
    if let (Some((path, shapes)), true) = (router.dump.take(), trace) {
        if !std::path::Path::new(&path).exists() {
            dump(f, &c.name, w, &shapes, &path);
        }
    }
    let fills = res?;
    let used = router.used.clone();
    drop(router);
    // Drawn shapes: the placement's and every route's.
    let mut shapes: Vec<Shape> = fx.shapes.clone();
    let mut pins: Vec<(u32, Rect)> = pre_pins;
    for (net, els) in used.iter().enumerate() {
        for &e in els {
            let (k, _, _) = sp.decode(e);
            for (l, r) in sp.drawn(e) {
                shapes.push(Shape { layer: l, r, net: net as u32 });
                if k == Kind::Pin && l == L::M1 {
                    pins.push((net as u32, r));
                }
            }
        }
    }
    shapes.extend(fills);
    // Merge runs of one net on one layer (fewer, longer rectangles).
    let mut shapes = merge_runs(shapes);
    finish::min_area(dr, &mut shapes, &fx.gates, w, dr.h)?;
    let v = check::violations(dr, &shapes, &fx.gates);
    if let Some(x) = v.first() {
        return Err(format!("{} rule breaks after finishing, first {:?} at {:?} nets {:?}", v.len(), x.layer, x.region, x.nets));
    }
    // The cell.
    let mut cell = Cell::new(&c.name, c.class, w, dr.h);
    for s in &shapes {
        // The rails are drawn by the row frame.
        if s.layer == L::M1 && (s.net == vss || s.net == vdd) && s.r.w() == w && s.r.h() == 2 * f.rail_half {
            continue;
        }
        let layer = match s.layer {
            L::Activ => Layer::Activ,
            L::Poly => Layer::GatPoly,
            L::Cont => Layer::Cont,
            L::M1 => Layer::Metal1,
            L::V1 => Layer::Via1,
            L::M2 => Layer::Metal2,
            L::M1Keep | L::M2Keep => continue,
        };
        cell.add(layer, s.r);
    }
    for port in &c.ports {
        let net = id(&port.name);
        let rects: Vec<Rect> = pins.iter().filter(|(n, _)| *n == net).map(|(_, r)| *r).collect();
        if rects.is_empty() {
            return Err(format!("port {} got no pin", port.name));
        }
        cell.pins.push(Pin { name: port.name.clone(), dir: port.dir, use_: port.use_, rects });
    }
    f.draw_row(&mut cell, true);
    cell.ports = c.port_names();
    cell.devices = c.devices.clone();
    cell.logic = c.logic.clone();
    cell.seq = c.seq.clone();
    let _ = (PinDir::Input, PinUse::Signal);
    Ok(cell)
}

/// A picture of a failed attempt (BRANCHSENSE_DUMP=file.gds): every shape,
/// keep-outs on Metal1.pin / Metal2 text layers' numbers of the kit.
fn dump(f: &Frame, name: &str, w: Nm, shapes: &[Shape], path: &str) {
    let Ok(kit) = crate::tech::Kit::open() else { return };
    let mut cell = Cell::new(name, crate::geom::CellClass::Core, w, f.h);
    for s in shapes {
        let layer = match s.layer {
            L::Activ => Layer::Activ,
            L::Poly => Layer::GatPoly,
            L::Cont => Layer::Cont,
            L::M1 => Layer::Metal1,
            L::V1 => Layer::Via1,
            L::M2 => Layer::Metal2,
            L::M1Keep | L::M2Keep => Layer::Metal1Pin,
        };
        cell.add(layer, s.r);
    }
    f.draw_row(&mut cell, true);
    let _ = crate::views::gds::write(std::path::Path::new(path), name, vec![crate::views::gds::cell_struct(&kit, &cell)]);
}

/// Rectangles of one net and layer that continue each other (same span
/// across, touching along) joined into one.
pub fn merge_runs(mut shapes: Vec<Shape>) -> Vec<Shape> {
    shapes.sort_by_key(|s| (s.layer, s.net, s.r.y0, s.r.y1, s.r.x0, s.r.x1));
    shapes.dedup();
    let mut changed = true;
    while changed {
        changed = false;
        let mut out: Vec<Shape> = Vec::with_capacity(shapes.len());
        for s in shapes.drain(..) {
            if matches!(s.layer, L::Cont | L::V1 | L::Activ | L::M1Keep | L::M2Keep) {
                out.push(s);
                continue;
            }
            if let Some(o) = out.iter_mut().rev().take(64).find(|o| {
                o.layer == s.layer
                    && o.net == s.net
                    && ((o.r.y0 == s.r.y0 && o.r.y1 == s.r.y1 && s.r.x0 <= o.r.x1 && o.r.x0 <= s.r.x1)
                        || (o.r.x0 == s.r.x0 && o.r.x1 == s.r.x1 && s.r.y0 <= o.r.y1 && o.r.y0 <= s.r.y1)
                        || (o.r.x0 <= s.r.x0 && s.r.x1 <= o.r.x1 && o.r.y0 <= s.r.y0 && s.r.y1 <= o.r.y1))
            }) {
                o.r = o.r.union(&s.r);
                changed = true;
            } else {
                out.push(s);
            }
        }
        out.sort_by_key(|s| (s.layer, s.net, s.r.x0, s.r.x1, s.r.y0, s.r.y1));
        shapes = out;
    }
    shapes
}
