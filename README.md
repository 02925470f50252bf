# branchsense

A Rust generator of clocked dynamic-logic cells — true-single-phase all-N-logic
differential (TADL) gates and the row cells around them — for the IHP SG13G2
open process kit. Every cell is drawn by the generator (no kit cell is copied),
checked with the kit's own KLayout DRC (full deck, `--no_density`) and LVS, and
written in every view the flow needs.

## Set-up on a fresh chip machine

```
make        # build the whole library into build/ (and refresh lib/)
make test   # run every check; ends with "N passed, N failed"
make block NETLIST=my.v TOP=name   # place, route and sign off a netlist of our cells
```

They need `PDK_ROOT` holding `ihp-sg13g2` (default `/opt/pdk`), KLayout with the
EDA Python in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), Magic, ngspice
(39 or newer: the kit's models are OSDI), OpenROAD, OpenSTA, netgen, Icarus,
Yosys and cargo (crates come from crates.io, pinned by `Cargo.lock`); `make
test` also runs OpenROAD-flow-scripts from `$FLOW_HOME`. `PDK` is set to
`ihp-sg13g2` by the Makefile. Where `RUSTUP_HOME`, `CARGO_HOME` or
`FLOW_HOME` is unset, the Makefile takes this machine's (`/root/.rustup`,
`/root/.cargo`, `/opt/orfs/flow`), so `make` works with an empty `HOME`
(without them rustup finds no toolchain: "rustup could not choose a
version of cargo to run").

`make` builds, extracts and characterizes the 37 cells in about 7 minutes on
8 cores (`make lib` at commit 6614f5d on this 8-core machine: 6 min 27 s,
most of it ngspice, the evaluation histories of the clocked cells the
largest part); `make test` takes about 18 to 26 minutes on 8 cores (`.ci/run`
on a clean clone of commit c497cb1 with an empty `HOME`, this 8-core machine:
1055 s, 195 passed, 0 failed; the characterization 395 s beside the
every-vector benches, 376 s; earlier, commit 3c5fbbf: 1572 s, 186 passed)
and about 57 on two (`taskset -c 0,1`, a clean clone of commit fec7f44 with
an empty `HOME`, same machine: 3432 s, 195 passed, 0 failed; the
characterization 1568 s beside the every-vector benches, 1138 s; earlier,
commit ef14554: 3735 s, 186 passed). CI runs `.ci/run`: it sets the same defaults, checks
every tool the checks call (the klayout module in `$PYTHON_EXE`, KLayout,
Magic, netgen, ngspice, Icarus, Yosys, OpenROAD, OpenSTA, ORFS, the kit),
installs with `apt-get` what a Debian package provides and is missing,
stops with one line naming a tool it cannot have, then runs `make test`.

## What is here

| path | what |
|---|---|
| `template/branchsense.toml` | the one row template: height in 0.42 um tracks (11–15), SITE, rails, pin tracks, NWell/pSD edges, tap policy |
| `src/` | the crate: `geom.rs` (integer-nm rectangles, kit layer names), `rules.rs` (rule table read from the kit's `sg13g2_tech_mod.json`), `tech.rs` (kit location, GDS numbers read from the kit's `sg13g2.lyp`), `template.rs`, `layout.rs` (row frame, contacts, poly contacts, transistor strips, which record no device), `cells/` (one family per file: each writes its transistor netlist, the cell's CDL, before any drawing), `netlist.rs` (the netlist type), `engine/` (the netlist-first layout engine that draws the row cells, the SDL latches and the PreH-Sing-1 cells; the PreH-Diff-1, DCVS and domino cells are placed by their family's own drawing code, which reads the case's sizes and records no device), `views/` (GDS via gds21, LEF via lef21 with antenna data per pin, CDL from each family's netlist), `checks.rs` (check layouts) |
| `tests/cases/` | the cells to build and their parameters (widths, fingers, sites) |
| `flows/` | kit DRC/LVS wrappers, the damage tools that make faulty copies (`damage.py` GDS in KLayout Python, `damage_views.py` LEF/Liberty/Verilog/CDL, `damage_src.py` the generator's source), the other heights (`heights.py`), OpenROAD LEF read-back, the test runner |
| `lib/` | committed views: `branchsense.lef` (with our SITE), `branchsense.v` (Verilog models: specify delays and timing checks from the tt Liberty, see "Verilog models"), `branchsense_typ_1p20V_25C.lib` and `branchsense_slow_1p08V_125C.lib` (NLDM Liberty, named like the kit's, clocked arcs for the dynamic cells) |
| `reports/` | `area.md` / `area.csv` (the area and delay record against the kit), `unmet.md` (every target not yet met), `datasheets/` (one per clocked cell) |
| `flows/tadl/` | every-vector benches (`vectors.py` TADL and DCVS, `domino.py`), the SDL hold bench (`hold.py`), netlist mutations (`mutate.py`: sense amplifier, tree, latch feedback) |
| `flows/report/` | the kit compositions (`kit.py`) and the record (`report.py`) |
| `flows/block/` | `make block`: the netlist check (`check_netlist.py`), OpenROAD P&R with CTS (`pnr.tcl`), DEF-to-GDS merge (`def2gds.py`), routed netlist to CDL (`v2cdl.py`), the antenna check on real pin data (`antenna.py`), OpenSTA (`sta.tcl`), the routed netlist with the timed models (`models.sh`), the flow and its summary (`run.sh`); the CI pipeline generator (`gen_pipeline.py`), netlist faults (`damage_netlist.py`), the ORFS run and its checks (`orfs_ci.sh`, `orfs_check.tcl`, `orfs_damage.tcl`) |
| `flows/pnr/` | the block of every library cell (`gen_block.py`), one client of `make block`, with its gate-level simulation with the models' delays and timing checks (`sim.sh`, test benches in `tests/cases/block/`) |
| `platforms/branchsense/` | the OpenROAD-flow-scripts platform: `config.mk`, `make_tracks.tcl`, `tapcell.tcl`, `pdn.tcl`, `setRC.tcl`, `keep_netlist.tcl` (`make block` sources the first three, so both flows build the same floorplan) |

## Targets

| target | does |
|---|---|
| `make` / `make lib` | `branchsense build` (every cell's GDS, LEF, CDL, the library GDS/LEF/CDL, the DRC and LVS check layouts into `build/`), Magic C-only extraction (`flows/extract.sh`), `branchsense char` (Liberty at tt and slow from ngspice, then the Verilog models with their timing from the tt Liberty; prints the characterization time), `branchsense datasheet` (`reports/datasheets/`, pictures into `build/datasheets/`), and copies LEF, Verilog and Liberty to `lib/` |
| `make report` | the every-vector benches, the kit compositions and `reports/area.md` / `area.csv` |
| `make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns]` | place, route and sign off a structural netlist of library cells; outputs in `build/block/<name>/` (see "Place and route a block") |
| `make views` | only the cell views P&R needs (`branchsense build`: GDS, LEF, CDL; no characterization) |
| `make pnr` | `flows/pnr/run.sh`: the block of every library cell through `make block`'s flow (antennas included), every cell placed, gate-level simulation with the timed models and the X cases (`flows/pnr/sim.sh`) |
| `make test` | every check below, in parallel jobs (`JOBS=n` to limit) |
| `make drc`, `make lvs` | the kit DRC / LVS alone |
| `make list` | the cells the case files define |

The CLI: `branchsense build [--template F] [--cases DIR] [--out DIR] [CELL...]`,
`branchsense list`, `branchsense char [--corner NAME]... [--jobs N]`,
`branchsense verilog [--out DIR]` (the Verilog models again from the tt
Liberty in OUT, without characterizing),
`branchsense verify-arc --lib F --corner NAME [--seed N]`, `branchsense prep
CELL...` (extracted netlists ready for the benches) and `branchsense datasheet
[--reports DIR] [--no-images]`. A bad template (height outside 11–15 tracks or off the
track grid, a length off the 5 nm grid), a case naming an unknown cell family,
or a missing `PDK_ROOT`/kit file stops it with one line on stderr and exit 1;
output is staged and moved into place only when every cell built, so a failed
run overwrites nothing.

## Checks (`make test`)

- Rust unit tests (template limits, lef21 repair, all-pairs abutment sequence).
- Kit DRC, full deck, zero markers: every cell between TAP cells, plus an
  abutment array in which every cell stands next to every other cell (and
  itself) in rows of all four orientations (N, FS, FN, S) sharing rails, at
  the default 13 tracks.
- The other heights the template accepts (11, 12, 14, 15 tracks): every cell
  is built alone there (`flows/heights.py`); the cells that build are kit
  DRC checked the same way (between TAPs and in their abutment array) and
  each is kit LVS checked between TAPs; the cells that do not build, with
  the generator's reason, are rows of `reports/unmet.md`. Today 23 of 37
  build at 11 tracks, 19 at 12, 20 at 14 and all 37 at 15 (see "The
  template and why 13 tracks").
- Kit LVS of every cell against its intent CDL (the wrapper reads the log,
  since `run_lvs.py` exits 0 on mismatch). Cells are tapless, so each is checked
  between TAP cells; a cell with no devices (TAP, FILL) is checked ahead of a
  probe inverter that gets its bulk ties only through the cell's rails. The
  intent CDL of every cell with devices is its family's netlist
  (`cells::netlist`), written from the case entry before and apart from the
  drawing; the drawing records no device (the engine draws the netlist it
  is given; the PreH-Diff-1, DCVS and domino drawing code places devices from
  the same case sizes), and a drawn cell takes its ports, devices, logic and
  clocking from the netlist, every port checked against a drawn pin. A unit
  test walks every tree netlist switch by switch over all input vectors
  (PreH-Sing-1, PreH-Diff-1, DCVS, domino: the pulled-down node is the one
  the cell's function says).
- The case `c-intent-cdl` (`tests/fixtures/c-intent-cdl/`, from the shared
  cases folder): kit LVS of the built XOR3_PHD1 (TAP | cell | TAP) against
  `XOR3_PHD1.ref.cdl`, a subcircuit not made by the generator (its header:
  written from this README and `tests/cases/phd1.toml`) (`flows/intent_ref.py`, the
  verdict read from the kit's log): must match. The same check fails on a
  copy of the case without its reference, with the reference cut mid-line
  (no verdict: exit 2) and with N3 at 0.8 um in the reference (mismatch).
- Damage, on copies in `build/test/damage/`, each must be caught: INV_1's pin
  Metal1 moved to M1.b − 5 nm from its neighbour (DRC must report M1.b); the
  contacts of INV_1's output NMOS drain removed (LVS must fail); FILL1's VSS
  rail cut (LVS must fail).
- OpenROAD reads the kit tech LEF then ours without error or warning; the
  committed `lib/branchsense.lef` equals the regenerated one.
- LEF antenna data (see "Antenna data"): `flows/lef_antenna.py` recomputes
  every signal pin's gate and diffusion area from the library GDS (KLayout
  net extraction from the pin label) and compares them with the LEF's
  ANTENNAGATEAREA / ANTENNADIFFAREA; a signal pin that reaches neither, a
  missing or extra statement, or a difference above 1e-4 um² fails it.
- Bad inputs (10 and 16 tracks, 12.5 tracks, a pin width off grid, no
  `PDK_ROOT`, a `PDK_ROOT` without the kit, an unknown cell family, an unknown
  cell name): one-line error, non-zero exit, `build/` unchanged.
- Liberty: the committed LEF, Verilog and both Liberty files equal the ones
  regenerated from source (characterization is deterministic: extracted
  netlists are put in a canonical order, ngspice runs with fixed options,
  values are rounded to 3 significant digits); Yosys `read_liberty -lib` reads
  both; one arc per cell is re-simulated alone at a random table point (seed
  1 unless `--seed`, printed) and must land within 10 % of the table read
  back from the file; CLKBUF rise and fall agree within 10 % over its whole
  tt table. For a clocked gate that re-simulation replays the evaluation
  history the Liberty names for the arc (`verify_tt`, `verify_slow`): it
  finds a table that is not what that stimulus gives (damaged, stale, read
  from another file), not a stimulus that misses the slowest case. Two
  checks use stimuli that are not the characterizer's:
  - `arrival_case`: the case `c-hb-arrival` (`tests/fixtures/`, a running
    4 ns clock, the inputs 1 ns before each CLK rise, eight cycles of the
    vector that makes H fall, then all ones), with eight cycles of every
    representative vector before all ones (each from the DC point with it
    applied), all again with the inputs at the Liberty's set-up
    (`flows/tadl/arrival.py --histories --setup-arrival`): NAND5/7/9_PHS1's
    CLK→HB in the tt Liberty within 10 % of the slowest evaluation. Its
    planted copies: NAND9_PHS1's table at 1.101 and 0.899 × that slowest
    value, the other cells untouched, each fails naming NAND9_PHS1 alone;
    at 1.099 and 0.901 it passes; a case file missing or garbled, a
    Liberty file missing or with that table `nan`, the netlists missing:
    each fails.
  - `arcs_bench_tt`, `arcs_bench_slow`: every TADL, DCVS and domino
    output's CLK→output evaluation in the Liberty at least 0.9 × and at
    most 1.5 × the slowest evaluation of the every-vector benches (every
    vector, the inputs a quarter into the low phase, the TADL gates
    driving an SDL_N; the first cycle, from the DC point, left out), at the
    bench's CLK transition and load (`flows/tadl/arcs_vs_bench.py`). The
    tables hold histories and arrivals the benches do not apply, hence the
    wider upper side. Planted: one output at 0.899 × (NAND9_PHS1 HB,
    NAND9_DOM Y) and one at 1.501 × (XOR9_PHD1 H), the rest untouched, each
    fails naming it alone; 0.901 × and 1.499 × pass; a bench run without
    its cycle list, a cycle list with a `nan` delay, a Liberty file missing
    or with a table `nan`: each fails.
- Damage on views: a LEF pin moved 0.5 um off its Metal1 (caught by the
  LEF-vs-GDS check), INV_1 A's ANTENNAGATEAREA halved (caught by the
  antenna recomputation from the GDS), a Liberty `cell_rise` table halved
  (caught by re-simulation).
- A block that uses every one of the 37 library cells (477 netlist
  instances: buffer trees, inverter chains, ties, a CLKBUF clock tree, and a
  clocked section: NAND3..9_PHS1, XOR3..9_PHD1, XOR3..9_DCVS and
  NAND3..9_DCVS each into an SDL_N, their H/HB out through BUF_1,
  NAND3..9_DOM, an SDL_P on the inverted outputs of NAND9_PHS1, every gate
  on inputs of its own, the complement rails of the dual-rail gates made by
  INV_1) through `make block`'s flow (`flows/pnr/run.sh`, constraints
  from `tests/cases/spec.toml` by `flows/spec.py`): CTS adds CLKBUFs on pclk, signals and
  clocks routed on Metal2–Metal4 with zero detailed-route violations, the
  merged GDS passes the kit DRC, OpenROAD `check_antennas` on the routed
  block reads our pins' antenna data (every instance signal pin carries it;
  the count is checked) and finds 0 violations, and the kit's KLayout
  antenna deck finds 0 markers on the merged GDS (see "Antenna data"), LVS
  against the routed netlist matches uniquely (3924 devices), OpenSTA
  with the SPEF meets set-up and hold at tt and slow with no slew,
  capacitance (max, and min where the Liberty gives one) or fan-out
  violation. The run fails if any library cell is
  missing from the routed DEF; the routed netlist simulates equal to its
  RTL in Icarus with the models' specify delays and timing checks
  (`iverilog -gspecify`, `flows/pnr/sim.sh`: 4000 fixed-seed vectors, one
  5 ns step per pclk phase, the clocked data changing a quarter period
  after pclk falls; no iverilog warning, no timing violation, outputs
  lagging their inputs) and shows the X cases (`tests/cases/block/tb_x.v`,
  see "Verilog models").
- The specification check (`spec_check`, `flows/spec.py check`): every SDC
  this run's flows wrote (the every-cell block, make block on the CI
  pipeline, ORFS, the two-stage STA, make block's default for a netlist
  without a clock), both Liberty files' limits (max_capacitance and
  max_fanout recomputed from each file's own tables and input
  capacitances, a clocked output's max_capacitance and min_capacitance
  against the load range its cell notes, default_max_transition, default_fanout_load, every CLK pin's
  and clock driver's max_transition, each table covering the limit, the
  corner's VDD, temperature and models), the ORFS platform's `config.mk`
  (as make reads it) and `setRC.tcl`, each block corner's RC set-up and CTS
  Liberty, the template and the generator's height limits and the README
  constraint table equal `tests/cases/spec.toml` within its tolerance; and
  no source file types an SDC number of its own. `damage_spec_values`
  plants each compared value in a copy of the one file that holds it, 1.5
  tolerances off on each side (integers one off, names and paths changed),
  the rest untouched: each copy fails the check naming that value (171
  copies at commit 3c5fbbf, among them a `min_capacitance` on an output
  without a noted load range, and the noted `min_capacitance` and
  `max_capacitance` of a clocked output past its load range on each
  side). The block STA's limits are each planted on the pin the intact
  run reports worst (`damage_block_slew`, `_cap`, `_fanout`: just
  below its value, exactly one violation; `block_*_above`: just above,
  none).
- `make block` on a netlist CI writes on the fly
  (`flows/block/gen_pipeline.py`, three lanes of a two-section pipeline: a
  NAND3_PHS1, an XOR3_DCVS with INV_1 complements and a NAND3_DOM on CLK,
  an XOR3_PHD1 and a NAND3_PHS1 on CLK through an inverter, SDL_N latches,
  buffers, ties; 71 instances) ends clean with its default constraints:
  the same sign-off as above, antennas included, and its routed netlist
  elaborates with the timed models (`iverilog -gspecify`, no warning;
  `flows/block/models.sh`). Damage: the models' `__ICARUS__` guards
  removed in a copy, the same stage fails on that routed netlist.
- Bad input to `make block`, each in a copy of that netlist and each with
  one line on stderr naming it (make adds its own `make: *** ... Error`
  line), a non-zero exit and nothing under `build/block/` changed: an
  unknown cell, an input pin left unconnected, a net driven twice, the
  clock port removed, `CLOCK=` naming no port. A run that fails after the
  check (an SDC OpenROAD refuses) leaves the last good `build/block/<name>/`
  as it was. The netlist checker refuses 12 faults, each with one line
  naming it (the four above plus a constant on a pin, `assign`, a tie on
  CLK, two clock ports, an undriven net, an undriven output, a TAP
  instance, an unknown pin).
- OpenROAD-flow-scripts with `platforms/branchsense` on a one-lane pipeline
  (25 cells) through detailed route, signals on Metal2–Metal4 as in `make
  block`: zero violations, every instance of the netlist outside the clock
  network kept with its own cell, every routing layer's tracks on the site
  grid, TAP gaps within 36 um, every net routed, VDD/VSS grid and pins, and
  `make block`'s antenna check (`flows/block/antenna.py` on the routed
  block with the platform's LEF: every signal pin with antenna data, 0
  `check_antennas` violations). Damaged copies, each caught: Metal2 tracks
  as the kit platform of ORFS makes them (0.42 um pitch), an SDL_N gone, a
  net's wires removed, the route metrics reporting 3 violations, the block
  read with a LEF copy without SDL_N HB's antenna data. ORFS's own LVS
  step is not run (it fails as installed).
- Kit DRC: a KLayout crash (no report written) is run again, three runs at most, and said
  (`flows/drc.sh`); no check is limited by seconds.
- A layout that does not realise its netlist is caught by kit LVS: copies
  of the generator's source (`flows/damage_src.py`, built in
  `build/test/damage/`) whose engine draws a cell wrongly while its CDL
  stays the intact one: SDL_N from a circuit with net m1 renamed m2 (the
  two NMOS stacks' inner nodes joined), NAND5_PHS1 from one with the delay
  chain's net d1 renamed d0 (two stage outputs joined), and SDL_N and
  NAND3_PHS1 each with the channel of its leftmost NMOS gate drawn as
  diffusion (one diffusion joins two nets). Likewise copies whose drawing
  code (PreH-Diff-1, DCVS, domino) has one changed argument in a strip call:
  N3 drawn at four fifths of `n3_w_um` (XOR3_PHD1; also a mismatch against
  the case `c-intent-cdl`'s reference), one column of each two-level XOR
  tree strip named u(i,0) for u(i,1) (XOR5_PHD1), the DCVS AND's parallel
  devices at four fifths of `tree_w_um` (NAND3_DCVS), the domino keeper's
  gate at four fifths of `keeper_l_um` (NAND3_DOM). In each the copy's CDL
  must come out byte for byte the intact one (a CDL recorded by the drawing
  would follow it) and kit LVS must report a mismatch in its log (a crash
  is not a catch). The product has no fault switch; every
  planted fault is an edit a damage tool (`flows/damage*.py`,
  `flows/tadl/mutate.py`, `flows/block/damage_netlist.py`) makes to a
  copy.
- The block's LVS is Magic + netgen with the kit's netgen setup
  (`flows/lvs_netgen.sh`: Magic flat extraction of the merged GDS, top labels
  as ports; the flattened intent CDL; parallel devices merged, W and L
  compared; the verdict must be exactly "Circuits match uniquely."). Why not
  the kit KLayout deck, measured: with the XOR cells in the block it reports
  "Netlists don't match" on a DRC-clean, correctly wired block. Flattened, it
  pairs the twin tree nodes u(i,0)/u(i,1) by guess (60 nets "match with
  warning", 24 PreH-Diff-1 tree devices mismatched); cell by cell, the XOR
  cells are symmetric under A1<->A1_N with H<->HB, so their pins get assigned
  by guess and one or two XOR instances fail, a different pair on each run.
  Netgen refines the whole graph from the named block ports and resolves
  symmetries by pin name. Every cell alone is still compared by the kit
  KLayout deck. Damage on the block, each caught: the nets on XOR9_DCVS's A1
  and A1_N exchanged (the half of the cell's symmetry that changes the
  function), and one XOR9_PHD1 tree device 1.2 um wide instead of 1 um.
- Dynamic cells, post-extraction, every input vector at tt and slow against
  their Verilog models (see "TADL cells"): PreH-Sing-1 NANDs, PreH-Diff-1
  XORs, DCVS XORs and NANDs (with an SDL_N load), domino NANDs; the SDL_N and
  SDL_P latches hold both values through a precharge phase at slow.
- Static row cells, post-extraction (`flows/row_vectors.py`): INV, BUF and
  CLKBUF every input vector at tt and slow against their Verilog models;
  TIEHI/TIELO at their rail (DC); TAP and FILL draw no DC current between the
  rails. A copy of INV_1 with its NMOS gate on VSS and a copy of FILL1 with a
  rail short fail it.
- A KLayout XOR of Activ, GatPoly and Metal1 of every cell against every
  sg13g2_stdcell cell (origins aligned, four orientations) finds no equal
  pair (`flows/kit_xor.py`); a kit inverter planted in a copy
  (`flows/damage.py kit_plant`, as drawn and mirrored) is found.
- Clocked Liberty: OpenSTA reports a register-to-register path NAND3_PHS1 →
  SDL_N → NAND3_PHS1 with set-up and hold checks met at both corners;
  verify-arc re-simulates the clocked arcs too. The same block with an
  8 ns clock (`sta_hold_falling_tt`, `_slow`): u1's inputs changing
  2.1 ns into the 4 ns high phase (input delay −1.9 ns from the CLK fall)
  violate its falling-edge hold (tt: slack −1.71 ns; without the
  `hold_falling` groups OpenSTA reports the hold met by +0.34 ns: the case
  this check exists for), and changing 0.3 ns after the fall meet every check.
  Damage, each caught: every `hold_falling` group removed from a copy of
  the tt Liberty (the mid-high-phase change is no longer flagged);
  NAND3_PHS1's falling-edge holds 1 ns larger (the low-phase change is
  flagged).
- Verilog models against the routed block (after it is built; each a
  damaged copy of `build/branchsense.v` that `flows/pnr/sim.sh` must
  fail, for its own reason): every specify path delay 0 (no output lags
  its inputs); the `__ICARUS__` guards of the specify timing checks
  removed (iverilog warns of checks it ignores); the notifier no longer
  driving X (the late change leaves H/HB known); SDL_N keeping its state
  on an unknown input, as the old model did (the X does not reach Q);
  NAND3_PHS1 evaluating an unknown input as Verilog operators do (X on A2
  with A3 = 0 gives known H/HB).
- Datasheets and `reports/area.md` / `area.csv` must equal the ones
  regenerated in the run (the record from this run's benches; a number
  changed in a copy is caught).
- Antenna damage on the every-cell block's `make block` outputs
  (`build/block/block/`), each caught: a LEF copy without SDL_N HB's
  antenna data (the pin count fails: 1182 of 1198 pins), a LEF copy with
  SDL_N H's gate area divided by 100 (`check_antennas` reports 16
  violations: it reads the pin values), and a GDS copy with a 50 x 50 um
  plate on the first `xa` input port whose wire reaches its gates through
  the plate's metal and those below (the kit antenna deck reports Ant.b;
  `xa[0]`, the port it used to be, now reaches its gates only through
  Metal4, and a Metal3 plate there is no antenna while Metal3 is etched:
  the kit deck rightly passes it, and `flows/damage.py` refuses such a
  port).
- The damage campaign prints a table at the end of the run; every mutant
  must be caught.
- Benchmarks: `branchsense build` of all cells (3.8 s with the layout
  engine; 0.13 s CPU with the antenna areas before it), the characterization (about 90 s on 8 idle
  cores, longer while the benches run beside it) and the every-vector bench
  are printed at the end of the run.

### Stage times

With the evaluation histories (commit 3c5fbbf, `.ci/run` on a clean clone
with an empty `HOME`, this 8-core machine): 1572 s in all, 186 passed, 0
failed; characterization 610 s and the every-vector benches 572 s side by
side, the arrival check 102 s, `verify_tt` and `verify_slow` 43 and 42 s,
the every-cell block 115 s. The kit DRC of the 11- and 12-track layouts
crashed once each in KLayout and ran clean the second time
(`flows/drc.sh`). The runs below are older.

`make test` prints each check's time and the total. Two runs of `.ci/run` on
clean clones on this 8-core machine, one with all cores and one held to two
(`taskset -c 0,1`, so `JOBS=2`); checks run in parallel, one ngspice job per
core per bench, so the longest checks overlap; times are wall seconds of each
check:

| stage | 8 cores | 2 cores |
|---|---:|---:|
| build, unit tests, Magic extraction of every cell | 6 | 10 |
| characterization, both corners (beside the benches) | 300 | 779 |
| every-vector benches, TADL + DCVS (32 cell/corner runs) | 690 | 1597 |
| domino benches / kit compositions | 127 / 101 | 96 / 205 |
| kit DRC: library check layout / each of 4 other heights | 286 / 118–127 | 290 / 43–87 |
| kit LVS, 37 cells (each) | 5–20 | 5–8 |
| row cells against their models, tt and slow | 16 | 11 |
| damage campaign (21 mutants, each) | 1–71 | 1–58 |
| routed block of every cell: P&R, DRC, Magic + netgen LVS, simulation, STA | 175 | 166 |
| area record regenerated and compared | 2 | 5 |
| **total of the run** (`.ci/run` adds about 1 min of cargo build) | **702** | **1983** |

Whole `.ci/run` on a clean clone: 12 min 24 s with 8 cores, 34 min 17 s with
two; both 98 passed, 0 failed.

`make block` and the ORFS platform changed the block row and added checks
(113 now). Measured alone, each held to two cores (`taskset -c 0,1`) on a
quiet machine, and inside one whole `make test` with 8 jobs while the
machine ran other jobs (load 25–45 on 8 cores; that run took
2581 s, every check slower, the every-vector bench 2480 s instead of 690):

| check | 2 cores, alone | 8 jobs, busy machine |
|---|---:|---:|
| every-cell block through `make block`'s flow (P&R 30 s with CTS; DRC, LVS and STA at both corners side by side 64 s) + simulation | 95 | 426 |
| `make block` on the CI pipeline (71 cells; P&R 10 s, sign-off 30 s) | 41 | 276 |
| ORFS `route` on the one-lane pipeline (25 cells) and its checks | 49 | 272 |
| netlist checker, 12 faults / bad input through `make block` (5) / late failure / ORFS damage (4) | 6 / under 1 each / 1 / under 1 each | 35 / 1 each / 1 / under 1 each |

So on two cores the run grows by about the CI pipeline and the ORFS run
(some 90 s of two-core work, the every-cell block itself now shorter than
the 166 s above, DRC and LVS running side by side), well inside the hour.

The antenna checks came after these runs. Measured in a full `make test`
on this machine while it was shared (load 25–50 on 8 cores, so every stage
ran slower than in the table): `lef_antenna` 4.5 s, its damage 9 s, the
block's OpenROAD antenna check 2 s and kit antenna deck 21 s (inside the
routed-block stage), the three block antenna damages 2, 2 and 18 s; that run
ended 104 passed, 0 failed. `branchsense build` spends about 0.07 s more CPU
on the antenna areas (0.13 s against 0.06 s).

The table predates the falling-edge hold searches and the timed models.
With them, one `make test` in the worktree on the same 8 cores while other
engineers loaded them (load average 30–42): 2323 s wall, characterization
1605 s, TADL vector bench 2224 s, the new checks 1–4 s each (the block's
simulation stage 4 s), 107 passed, 0 failed — not comparable with the
table's runs. The added work is the characterization's: the hold
searches are 43 % of its ngspice job-time, about three quarters of the time of the rest,
so on two cores (where characterization and benches share the CPU) the
run should grow by roughly 6–8 minutes, to about 41 minutes; not
measured on two idle cores.

The merge of `main` (antenna data, falling-edge holds and timed models,
the layout engine's row cells and SDL latches) into `make block`: one
`make test` in the worktree on these 8 cores while other jobs ran (load
7–13): 841 s wall, 136 passed, 0 failed (the Rust unit tests included).
Characterization 440 s, TADL vector bench 743 s, kit DRC of the library
277 s; the every-cell block through `make block`'s flow 164 s (P&R 83 s,
75 s of it the detailed route on Metal2–Metal4 of a die grown for its 260
ports; DRC, antennas, LVS, STA and the models side by side 74 s;
simulation a few s), the CI pipeline 89 s, ORFS `route` 85 s; the
antenna, model and simulation damage checks 0.3–8 s each. `branchsense
build` of all cells now takes 3.8 s with the layout engine. The
every-cell block's worst set-up slack at slow is 0.017 ns (XOR9_PHD1's
precharge to its `xhb[3]` port through BUF_1 in the 2 ns low phase,
4 ns clock): met, but thin.

## TADL cells

`NAND3_PHS1` … `NAND9_PHS1` (PreH-Sing-1: precharge-high, single-input TADL
with an unbalanced sense amplifier) and `SDL_N` (the self-timed N-latch that
loads every TADL bench) are generated, kit DRC and LVS clean, abut with every
other cell, and have LEF and Verilog models (precharge modelled: both outputs
high while CLK is low; from the CLK rising edge H = AND, HB = NAND of the
inputs). Topologies are derived from the TADL paper, section 2 and Table I
(its figures are lost): precharge PMOS on H and HB; sense amplifier P1 = P2 and N1
weaker than N2 (same width, longer channel); the series tree from HB to its
own clocked foot; the latch a cross-coupled NAND pair on the precharged-high
inputs. Sizes: `tests/cases/phs1.toml`, `tests/cases/sdl.toml`.

The PreH-Sing-1 cells are netlist first, like the row cells and latches:
`src/cells/phs1.rs` writes the circuit (pieces in `src/cells/tadl.rs`, each
naming its group: `sa` the precharge and sense amplifier, `tree`, `n3` the
amplifier's foot, `delay` the sense-enable chain), and the layout engine
draws it from the case entry's `floorplan` (rows, and the groups' order in
each). The engine chains each group into diffusion strips (P and N of one
group on shared gate lines, the inverter chain stage beside stage), places
them in the one N row under the NWell edge (the amplifier's and the delay
chain's wires stay short; a row lifted off the VSS rail is the fallback,
and was 20-35 % slower), with the group order that measured fastest at its
width (the tree beside the amplifier keeps HB short; with them apart,
NAND9's HB won the tree-off race), contacts the series tree's inputs at the series pitch,
staggered below the tree or alternately above and below it, with short pin
bars beside their contacts, drops rail columns into the rails, and routes
the rest. Widths 16/16/18/20 sites for NAND3/5/7/9 (the hand-drawn cells
were 24/26/28/30); the tree is not yet folded into two NMOS rows (tried: such
placements are 12-15 sites but do not route yet).

Beyond the TADL paper: the sense amplifier's foot is clocked by CLK delayed through
four small inverters, so an on tree pulls HB down before the sense amplifier
starts. Without it, the all-ones vector of NAND5..9 let H dip below VDD/2
(to 0.02 V for NAND9) before the tree won, and NAND3 failed tree-off vectors
by charge sharing at tt (measured post-extraction). Cost: 8 transistors (two
CMOS strips, about 2.9 um of width), and the delay is part of CLK→output.

`make test` applies every input vector (2^n, 683 cycles for NAND9 with
long-idle and alternating histories, inputs changing in the precharge phase,
4 ns clock) to each extracted cell loaded by the extracted SDL_N, at tt and
slow, and compares each cycle with the Verilog model in Icarus
(`flows/tadl/vectors.py`); it also fails if the output that should stay high
dips below VDD/2 during evaluation, if either output ends the evaluation
more than 10 % from its rail (a ratioed fight), if precharge is incomplete or
if the latch does not hold. Measured: worst CLK→output 249 ps (tt) / 412 ps (slow),
smallest output swing 1.199 / 1.078 V, lowest stay-high output 0.771 V (tt,
limit 0.60) / 0.689 V (slow, limit 0.54). Against the hand-drawn cells at
tt: NAND3 228 ps / 54.5 fJ (were 223 / 49.8), NAND5 234 / 59.9 (232 / 54.9),
NAND7 249 / 63.1 (223 / 56.8), NAND9 217 / 58.4 (235 / 57.0); NAND7, more
than 10 % above, is a row of `reports/unmet.md`. Damaged copies — N1/N2 sizes exchanged, the tree moved
to H (`flows/tadl/mutate.py`) — fail it at both corners. `branchsense build`
prints each TADL cell's area (with its SDL_N) beside the nearest
sg13g2_stdcell composition plus a dfrbp_1: 0.93x (NAND3) down to 0.75x
(NAND9) today. Clocked Liberty (set-up and hold included) and
datasheets: see "Characterization" and `reports/datasheets/`. Not yet:
Monte-Carlo.

### SDL latches

`SDL_N` (cross-coupled NAND pair on precharged-high inputs H/HB) and `SDL_P`
(its mirror: a cross-coupled NOR pair on precharged-low inputs L/LB, which
loads P-section gates) are tapless, kit DRC and LVS clean. `flows/tadl/hold.py`
stores Q = 1 and Q = 0 in each extracted latch at slow (mos_ss, 1.08 V,
125 C), inputs driven through kit-device inverters, and holds through a 2 ns
precharge phase: margin 0.54 V (0.5 VDD, the outputs within 30 uV of the
rails; the latch is static). A copy with the Q feedback gates cut (left
floating) loses its stored value and fails.

### PreH-Diff-1 XOR/XNOR

`XOR3_PHD1` … `XOR9_PHD1` (precharge-high, differential-input TADL): inputs
`A1 A1_N … An An_N` (true and complement, as a DCVS gate takes them), `CLK`,
outputs `H` = A1 ^ … ^ An and `HB` its complement, both precharged high while
CLK is low. Derived from the TADL paper's text, section 2 (its Fig. 2(a) is
lost): precharge PMOS
on H and HB; a balanced sense amplifier (P1 = P2 cross-coupled PMOS, N1 = N2
cross-coupled NMOS to a node S); one shared DCVS tree from H and HB down to
the clocked NMOS foot N4. Tree node u(i,b) is pulled down when
A(i+1) ^ … ^ An = b; level i joins u(i-1,b) to u(i,b) through Ai_N and to
u(i,1-b) through Ai, so a level is a ring of four devices; the rings of two
consecutive levels are drawn as one contacted strip sharing a column (level
i's from its lower node u(i,0), level i+1's from that same node), in each
ring two gates bridged in poly above the strip and two below; the
last level and the two-finger foot share one strip, tree nodes are joined
on Metal2 tracks above the CLK trunk, inputs are contacted below the tree
on pin bars. Sizes: `tests/cases/phd1.toml` (tree 1.0 um, N1 = N2 =
0.4/0.13 um, P 0.5 um). The circuit is written first (`phd1::netlist`, the
CDL); the placement above is the family's own drawing code
(`phd1::draw`), not the engine, reading the same sizes and recording no
device; kit LVS compares the two. The DCVS and domino cells are built the
same way (`dcvs.rs`, `domino.rs`).

Beyond the TADL paper: N1/N2 reach the foot through N3 (S → F), gated by
EN = NAND(H, HB), so the sense amplifier engages only once the tree has
pulled one output down. Measured post-extraction, the paper's form (the
amplifier started by CLK: N3's gate on CLK) fails the bench already for
XOR3 (the output that should stay high dips to 0.58 V at tt, 0.51 V at
slow, in the first cycle from the DC operating point), and at schematic level
for XOR9 with one shared foot, a clocked separate foot, or CLK delayed through
four inverters (stay-high output down to 0.02–0.43 V; the deep tree builds its
difference in 300–400 ps, after the balanced amplifier has already pulled
both outputs down; internal tree nodes precharged by PMOS did not help for the
same reason). Cost of the fix: five transistors and 2.55 um of width (NAND2 and N3
with their Activ breaks, 13.9 um²); for XOR3 CLK→output 139 ps against 127 ps
(tt), 220 against 200 ps (slow); energy per cycle 45.6 against 45.2 fJ. Also
measured (on the earlier one-level-per-strip layout): removing N1/N2
altogether changes XOR5's worst CLK→output by −2 % (tt), with or without an
extra 20 fF per output, so in this process the amplifier's worth lies in the
TADL paper's topology, not in speed (the conventional DCVS versions of the area
record will show it side by side).

All four pass every vector post-extraction at tt and slow with an SDL_N load
(150 cycles for XOR3 up to 734 for XOR9: 8 idle cycles before every output
flip, complementary alternation, long idle before single-bit vectors, a Gray
walk over all 2^n, a seeded permutation of all 2^n (a sample of 64 above
128 vectors, to keep CI inside its budget on two cores), a random tail of
vector/complement pairs; the deck starts from the DC operating point).
Worst CLK→output 139 / 265 / 429 / 629 ps (XOR3/5/7/9, tt) and
219 / 423 / 685 / 1016 ps (slow), always the first evaluation after the DC
operating point; lowest stay-high output 0.89 V (XOR9, tt) and 0.71 V (XOR9,
slow; limit 0.54 V). Area with the SDL_N beside the kit's (n−1) x xor2_1 plus
dfrbp_1, as `branchsense build` prints it: 1.06x (XOR3) to 0.96x (XOR9:
162.5 against 168.7 um²); the conventional DCVS versions without the sense
amplifier and detector: 0.90x to 0.87x.

Damage, each on a copy and each caught: N1/N2 exchanged (for the balanced
amplifier equal sizes make a size exchange the identity, so the devices
exchange places: each takes the other's gate and the cross-coupling is lost;
the outputs then end near 0.95 / 0.02 V at tt, a ratioed fight, which the
bench's full-swing check rejects), the tree moved to H, the clocked foot's only VSS
contacts removed in the GDS (kit LVS fails, and the Magic extraction of the
damaged layout fails the bench: no output ever falls), and inputs A1 and A2
exchanged in the port list of a copy of XOR9's intent CDL (kit LVS fails).
The bench also reports the gate's own supply energy per cycle (the latch has
a supply of its own).

## Target figures not yet met

`reports/unmet.md` is the one list of every target figure the library does
not reach yet (figure, target, measured now, where measured), regenerated by
`flows/report/unmet.py` from the run's LEF, tt Liberty and the record, with
the specification's targets in `tests/cases/targets.toml` (stage area
against the kit composition, every dynamic cell a third narrower than before
the layout engine, row cells no wider and no more than 10 % slower than the
kit's, TADL delay and energy no worse than before, every cell built at every
height the template accepts; the last measured by `flows/heights.py`). `make test` fails if the
committed list differs from the regenerated one, and prints the list at the
end of its run. `reports/rowcells.md` gives the row cells beside the kit's.
The list's second table holds every deliverable of the specification
(`tests/cases/spec.toml`: the cell families, the views of every cell, the
Liberty corners, the checks and the fault classes) that this run does not
have, each with where it was looked for: a cell in the LEF, a view's cell
in its file, a corner's Liberty file, a check or fault class by the name of
its check in the run (`build/test/NAME.desc`), a report file, a make
target. It lists the P-section cells, the mode-2 option, the flip-flops,
the static cells, the fast corner, the benches at the other corners, the
mismatch bench, the pipeline demonstrator, the sweeps and the synthesis
flow until they are built (a planted copy of spec.toml naming one more
cell adds exactly one row: `damage_unmet_spec`).
No release is tagged while the list holds a row.

## The area and delay record

`reports/area.md` (and `area.csv`) sets each function beside its nearest
sg13g2_stdcell composition (Yosys + ABC on the kit Liberty, netlists recorded
in `tests/cases/kit/`, plus the dfrbp_1 a pipeline stage needs), all
post-extraction at tt and slow: stage area, transistors, delay, energy per
cycle, leakage, and the ratio to the kit. Headlines at tt (ratio to the kit
composition; TADL and DCVS with their SDL_N, whose own 0.08 ns is not added
to their delay; the kit's delay is the flop's CLK→Q plus the logic):

| function | TADL area / delay / energy | DCVS | domino (gate alone) |
|---|---|---|---|
| NAND3 | 0.94 / 0.79 / 1.42 | 0.94 / 0.28 / 0.58 | 0.43 / 0.57 / 0.35 |
| NAND9 | 0.75 / 0.44 / 1.79 | 1.01 / 0.41 / 1.91 | 0.46 / 0.66 / 0.17 |
| XOR3 | 1.06 / 0.31 / 0.77 | 0.90 / 0.25 / 0.48 | – |
| XOR9 | 0.96 / 0.98 / 0.75 | 0.87 / 0.88 / 0.55 | – |

The conventional DCVS XOR beats the PreH-Diff-1 cell on every count in this
process (see "PreH-Diff-1 XOR/XNOR" for why its sense amplifier cannot be
started early), and the TADL NANDs buy speed with energy. The conventional
DCVS NANDs (`NANDn_DCVS`: the series stack on HB, the complements in
parallel on H) are in the record too. There is no domino XOR: a single-rail
domino gate cannot compute XOR (not monotone), and a dual-rail domino XOR is
the DCVS gate; the record says so in its place. The TADL paper's 0.6 um
figures (section 3, Tables II and III) are context only.

## Characterization

`branchsense char` drives ngspice (kit models, `.lib cornerMOSlv.lib mos_tt`
or `mos_ss`) on the Magic C-only extraction of each cell, with the tapless
bulks tied to the rails. One transient per output load holds every input slew
rising and falling, so a 7x7 arc costs seven transients in one ngspice run;
cells run in parallel, one ngspice job per core. Each ngspice is held to one
thread (`set num_threads=1` in the deck folder's copy of the kit's
`.spiceinit`): its default second thread spin-waits, and with parallel jobs on
few cores that made every run about 50 times slower. Tables: input transition 0.01–1.2 ns (20–80 %) by load
1 fF–0.2 pF; thresholds 50 % delay, 20/80 % transition. Internal energy is the
supply energy over an output transition less C·V² on a rising output. Leakage
is given per input state. Set-up: `tests/cases/char.toml` (the corners
characterized; their models, VDD and temperature in `tests/cases/spec.toml`).

Clocked cells (TADL gates, DCVS gates, domino gates, SDL latches;
`src/charz/clocked.rs`, `domino.rs`, `history.rs`): CLK→H/HB (domino
CLK→Y) `rising_edge` arcs (evaluation, the slowest evaluation history, see
below) and `falling_edge` arcs (precharge) over CLK slew × load (5×5),
`setup_rising` (see below) and `hold_rising` of every data input by
bisection to 10 ps (criterion in the Liberty header), `min_pulse_width` high
and low, energy per evaluation as `internal_power` on CLK, leakage per state;
the latches get H/HB → Q/QB arcs. OpenSTA treats a TADL gate as a rising-edge
register.

**Evaluation histories** (`src/charz/history.rs`). A gate's tree has inner
nodes that float between evaluations, so the delay of an evaluation depends
on the vector evaluated before it (which nodes it discharged through the
foot, which it left floating), on when the new inputs came (how long the
precharge charged the nodes they connect to the output) and on the input
edges themselves (their gate overlap kicks floating nodes up or down).
NAND9_PHS1's CLK→HB at tt, inputs 1 ns before each rise, 3 fF, is 186 ps
when all ones follow all ones, 222 ps after a run of all zeros, 231 ps after
a run of 100000000 and 200 ps after a single 100000000 cycle that followed
all ones (`flows/tadl/arrival.py --histories` on the case `c-hb-arrival`:
check `arrival_case` of `make test`, its report `build/test/arrival.json`,
commit 6614f5d, this 8-core chip machine). Each output's
arc is therefore the slowest of the evaluation histories screened at the
nominal point (0.08 ns, 3 fF, the 4 ns clock): every representative vector
that makes the output switch (all zeros, all ones, each input alone high,
each alone low), after every representative vector (itself too), with the
inputs arriving at the CLK fall or settled `late_arrival_ns` (0.5 ns) before
the CLK rise begins: up to 741 histories per output (NAND9_PHS1's H). Each
history is a transient from the DC operating point in precharge with the
previous vector applied, which is evaluated once, then the measured
evaluation. The DC point stands for a long run of the previous vector (the
nodes it leaves floating settle by leakage): with 1 or 24 cycles of it
(`arrival.py --histories --idle 1`, `--idle 24`, same commit and machine)
CLK→HB of NAND5/7/9_PHS1 after its slowest history differs by 2.4 ps at
most (1.6 %). The
history is named in the Liberty (`/* CLK->HB: ... = 111111111 after
100000000, arriving ... */`) and measured at every table point. Not
covered: the first evaluation after the clock has been held low for long
(the DC point itself), which is slower on the XOR gates (XOR9_PHD1 at tt in
the every-vector bench: 634 ps in its first cycle, at most 516 ps after,
both at 0.03 ns and an SDL_N load; `make test` at commit c470bfe, this
machine).

**Set-up** is a table over CLK and data transition (`setup_template`): the
data edge's 50 % point at least `late_arrival_ns` plus half of each edge
before the CLK rise's 50 % point (0.633 ns at 0.08 / 0.08 ns), so no input
arrives later than the histories screened; an input's own search (it alone
toggling after the DC point) raises it where larger (the Liberty notes the
searches' range: −0.20 to −0.04 ns on NAND9_PHS1 at tt, below the floor).
Later arrivals are not safe: with `late_arrival_ns = 0.25` in a copy of
`tests/cases/char.toml` (`branchsense char --cases COPY --corner tt
NAND7_PHS1 NAND9_PHS1`, commit 6614f5d, this machine) NAND7_PHS1 evaluates wrong under 3
screened histories at tt, the first 1111110 after 0111111: HB shares its
charge with the tree's discharged nodes and loses the race.

**Where the slowest history evaluates wrong** (the other output past VDD/2
while CLK is high, or the output short of 20 % of the rails by the CLK
fall) the characterizer says so rather than write a value: at the nominal
point, a cell note `EVALUATES WRONG` and a row of `reports/unmet.md`; at
other table loads, the output's load range stops before them
(`min_capacitance` / `max_capacitance`, noted in the cell, checked by
`spec_check`, and by the block STA) and the table holds values extrapolated
from the loads inside. In the committed Liberty files (commit 6614f5d):
at slow, NAND7_PHS1 and NAND9_PHS1 H up to 8 fF (their slowest history,
111..10 after a vector with one input low, falls short or lets HB fall
with 20 fF), XOR7_DCVS H, XOR9_DCVS HB and XOR9_PHD1 H from 3 fF (the
other output dips below VDD/2 with 1 fF); at tt, XOR9_DCVS H from 3 fF;
and XOR9_DCVS H at slow evaluates 000000000 after 000000001 wrong at the
nominal point (two rows of `reports/unmet.md`). The every-cell block
feeds the SDL_P's inverters from NAND9_PHS1's buffered outputs so that H
keeps to its slow-corner limit.

**Inputs must stay stable while CLK is high**: an input that turns
the tree on after the outputs have resolved still flips the sense amplifier
(measured: `hold_rising` about 1.5–1.9 ns with the 2 ns high phase of the 4 ns
characterization clock; with a longer high phase the real hold is longer),
as the TADL paper says of differential logic with a sense amplifier
(section 1: "input signals … have to be stable before the logic circuits
turn into the evaluation phase"). So a gate must not take data from
a latch of its own clock phase: the STA check clocks the second gate through
an inverter, as the next pipeline section would be.

**Falling-edge hold** (`hold_falling` of every data input of the TADL, DCVS
and domino gates, `clocked::hold_falling`): the end of the window in which
the inputs must stay stable, measured from the CLK fall rather than
assumed at it. The gate stops evaluating only once the CLK fall has turned
its foot off; until then an input that turns on the tree of the output that
must stay high still pulls it down. Bench: the old vector evaluated over a
2 ns high phase (the characterization clock), CLK falls with the table's
CLK transition, one input toggles with the table's data transition at an
offset from the CLK fall (50 % to 50 %; negative: before it); a point
passes if the output the old vector makes fall is below VDD/2 at the CLK
fall and the other never went below VDD/2 from the CLK rise to the end of
the low phase (the set-up/hold criterion); domino gates: an output the old
vector makes rise is above VDD/2 at the CLK fall, one it leaves low stays
below 10 % VDD. The boundary is searched to 10 ps in −1…+1 ns by a
margin-guided search (the probes follow the zero of the measured margin;
a point passing at −1 ns gets −1 ns, "at most"). Tables over CLK
transition {0.01, 1.2} × data transition {0.08, 1.2} ns (2×2 to keep CI
short: the hold falls steeply with both slews, measured on NAND3_PHS1 A1
at tt over 0.01 / 0.08 / 1.2 ns: −0.15 / −0.21 / −0.81 ns along the CLK
axis, −0.18 / −0.21 / −0.93 ns along the data axis); every input is also searched at the nominal slews (0.08 /
0.08 ns) and its table raised where it would be lower there (by at most
25 ps, NAND9_DOM at slow; the Liberty notes each raise). Measured at the
nominal slews, tt (slow): TADL NANDs, input rising −0.43…−0.17 ns
(−0.74…−0.28); DCVS NANDs −0.61…−0.15 (−1…−0.39), input falling
−0.10…−0.04 (−0.12…−0.07); XOR PHD1 −1…−0.08 (−1…−0.09); XOR DCVS −1…−0.04
(−1…−0.05); domino NANDs, input rising −0.23…−0.04 (−0.37…−0.07). A
falling input of a TADL or domino NAND cannot flip an evaluated gate
(−1 ns). With a slow CLK fall the hold turns positive: up to +0.37 ns
(NAND9_DOM) and +0.29 ns (XOR DCVS) at a 1.2 ns CLK transition. Cost:
the falling-edge hold searches are 43 % of the characterization's
ngspice time (2570 of 6020 job-seconds in one `make` on the shared
8-core machine), about three quarters of the rest; their tables (4 points and the
nominal point per input and data edge, about 3.3 probes a search with
the margin-guided search) are the smallest that resolve the slew
dependence.

OpenSTA pairs a hold check with the latest capture edge at or before the
edge that launches the data, so `hold_falling` is checked for data
launched at (or referenced to) the CLK fall: the outputs of the next
section, whose gates evaluate on the inverted clock, and inputs given
relative to the fall — with an 8 ns clock, an input delay of −1.9 ns from
the fall (a change 2.1 ns into the high phase) is a violation
(`sta_hold_falling_*`). Data launched at the CLK rise of the same clock (a
same-phase cascade, or an input delay of +2.1 ns referenced to the rise)
is checked against the rise only, by `hold_rising`, whose value belongs to
the 2 ns high phase of the characterization: OpenSTA reports such a change
2.1 ns into a 4 ns high phase as met (+0.34 ns), with or without
`hold_falling`. The Liberty construct for "stable while CLK is high",
`nochange_high_high`, is read by OpenSTA without making a check. With a
high phase above 2 ns, keep data launched at the rise off the gate (the
pipeline rule above) or constrain it in the SDC.

## Verilog models

`branchsense char` writes `branchsense.v` after the Liberty files (and
`branchsense verilog` rewrites it from the Liberty in `--out`): every
number in it is read back from `branchsense_typ_1p20V_25C.lib` (the first
corner of `tests/cases/char.toml`) at the nominal point, 0.08 ns CLK / data
/ input transition and 3 fF per output, interpolated in the tables.

- Specify path delays: static cells `(A => Y) = (cell_rise, cell_fall)`;
  precharged-high gates `(CLK => H) = (precharge, evaluation)` from the
  `falling_edge` `cell_rise` and the `rising_edge` `cell_fall`; domino
  gates `(CLK => Y) = (evaluation, precharge)`; latches one delay per
  input→output arc (the active edge's).
- Timing checks of every data input of the clocked gates, with a notifier:
  `$setup(edge D, posedge CLK)` (`setup_rising`), `$hold(posedge CLK, edge D)`
  (`hold_rising`) and `$nochange(posedge CLK, edge D, 0, hold_falling)`:
  the input must not change from the CLK rise until `hold_falling` after
  the CLK fall, for each data edge its own limit. Verilog checks take no
  negative limits: a negative Liberty value is written as 0, a stricter
  window (so a change anywhere in the high phase is flagged, including the
  harmless ones the Liberty allows). A violation toggles the notifier,
  which drives H/HB (Y) to X until the next precharge.
- Icarus Verilog performs no specify timing checks: it warns "Timing
  checks are not supported" and ignores them. The checks therefore sit
  under `` `ifndef __ICARUS__ `` for simulators that do them (and SDF), and
  under `` `ifdef __ICARUS__ `` the same windows are checked by behavioural
  code that prints `TIMING VIOLATION <instance> at <t> ns: <check>` and
  toggles the same notifier. `iverilog -gspecify` on the block prints no
  warning.
- X handling: an X/Z on CLK, an X/Z data input at the CLK 0→1 edge, or a
  differential pair X / X_N that is not complementary there gives X on
  both outputs, even where the other inputs would decide the function (a
  floating input may pull a tree node half way). The SDL latches are the
  cross-coupled NAND (SDL_N) / NOR (SDL_P) pair solved gate by gate, so an
  X on H/HB reaches Q/QB wherever the gates pass it (the old model kept
  its state), and a pair that does not settle gives X.

`tests/cases/block/tb_x.v` on the routed block (`flows/pnr/sim.sh`): A1 of
NAND3_PHS1 and of NAND3_DOM falls 2.5 ns into the high phase → both
models print a violation (`$nochange`), H/HB and Y go X, the X reaches the
SDL_N's Q/QB and stays there through the precharge, and a legal cycle
recovers; A2 of NAND3_PHS1 X at the edge while A3 = 0 → H/HB X, Q/QB X; an
unknown `xa[0]` (A1 and, through its INV_1, A1_N of XOR3_PHD1) → H/HB and Q
X. The vector benches (`flows/tadl/vectors.py`) run the same models, checks
active, on their legal stimulus.

## The template and why 13 tracks

Rails are Metal1, 0.44 um, centred on the cell edges so flipped rows share them.
Signal pins are vertical Metal1 bars centred on x = (k + 0.5) · 0.48 um. NWell
and pSD run edge to edge from 1.89 um below the top edge, so abutting cells
share one implant region; the NWell continues 0.31 um past the top edge. Cells
carry no ties: the TAP cell (3 sites) ties NWell and substrate and is placed at
most 36 um apart centre to centre (`max_tap_spacing_um`), so no diffusion is
more than 18 um from a tie (LU.a/LU.b allow 20) and the widest cell (XOR9,
about 27 um) fits between two TAPs; the kit DRC checks LU.a/LU.b on every
check layout and on the routed block.

The default height is **13 tracks (5.46 um)**: the TADL cells stack long NMOS
trees (NAND9, XOR9) in few columns, and 13 tracks leaves about 2.7 um of NMOS
region beside a 1.89 um PMOS region that holds only precharge and sense-amplifier
devices. Every cell is built, kit DRC and LVS checked at 13 tracks. At 11, 12,
14 and 15 tracks `make test` builds every cell alone and checks (DRC and
LVS) those that build: all 37 at 15 tracks, 36 at 14 (NAND5_PHS1 finds no
routed placement there), 32 at 12 (NAND3/5/9_PHS1 find none; NAND9_DCVS's
input pins would be below the Metal1 minimum area; NAND9_DOM's tree does not
fit), 22 at 11 (the XOR trees, the NAND7/9 domino trees and the NAND7/9
DCVS stacks do not fit; NAND5/7/9_PHS1 find no routed placement). A case's
floorplan is laid out for 13 tracks. Each of these is a row of
`reports/unmet.md`.

All distances inside cells come from the kit's rule table (`drc_rules` in
`sg13g2_tech_mod.json`) or from the template; rule values are never typed into
the code.

## Antenna data

Every signal pin (USE SIGNAL or CLOCK) of the LEF carries the areas its net
reaches inside the cell, in the kit's form (`sg13g2_stdcell.lef`):
`ANTENNAMODEL OXIDE1 ; ANTENNAGATEAREA a LAYER Metal1 ;` when it reaches
gates, `ANTENNADIFFAREA d LAYER Metal1 ;` when it reaches source/drain
diffusion, in um². Inputs carry a gate area, outputs a diffusion area;
outputs that also drive gates inside the cell (SDL Q/QB, TADL and DCVS H/HB
on their sense amplifier or keeper, domino Y on its keeper) carry both, as
the kit's `sg13g2_sighold` SH does. Power pins carry none.

`src/views/lef.rs` computes them from the cell's own shapes, whatever they
are: on the grid of every shape edge it joins GatPoly, source/drain Activ
(Activ NOT GatPoly), Cont, Metal1, Via1 and Metal2 where they overlap
(across layers) or touch (within a layer), then sums GatPoly AND Activ and
Activ NOT GatPoly on each pin's net, exactly in nm². No area is typed per
cell. Measured: INV_1's A 0.2418 um² (the kit's inv_1 has the same widths
and the same value), gate areas from 0.065 um² (an output's share) to
1.93 um² (INV_8 A); all 276 signal pins of the 37 cells carry data.
`flows/lef_antenna.py` is the independent check (KLayout net extraction
from each pin label, see "Checks"). Run on the kit's own LEF and GDS, the
same script agrees with the kit's numbers on 282 of its 283 signal pins (the
one left, sdfbbp_1 D, has its label on Metal2, which the script does not
read): the areas mean what the kit's mean.

Routing, measured on the every-cell block (before `make block`, with the
cells of that time): with signals on Metal2–Metal5 OpenROAD's
`check_antennas` found 2 violations: the nets into SDL_N HB of NAND9_DCVS
and XOR7_DCVS ran ~140 um on Metal4 and reached their driver through a
Metal5 jog next to the driver, so while Metal4 is etched they hung on the
latch's 0.13 um² input gate alone (cumulative ratio 250.8 and 217.2 against
the tech LEF's 200). The kit's KLayout antenna deck was clean on that
block: it decides "has a diode" on the whole net, not layer by layer.
`repair_antennas` needs a CORE ANTENNACELL diode, which the library does not
have (GRT-0246, also with `-jumper_only`). With Metal4 as the top signal
layer no run waits for a higher layer to reach its driver: 0 violations,
the worst gate then at 0.79 of its limit. So every block is routed with
signals and clocks on Metal2–Metal4: `make block` (`flows/block/pnr.tcl`,
`set_routing_layers -signal Metal2-Metal4 -clock Metal2-Metal4`) and the
ORFS platform (`MAX_ROUTING_LAYER ?= Metal4` in `config.mk`; a design
config that raises it should read ORFS's own `check_antennas` report after
detailed route, `reports/.../drt_antennas.log`, or run `antenna.py`).

The antenna check is a stage of `make block`, for every block it runs
(`flows/block/run.sh`, beside DRC, LVS and STA): `flows/block/antenna.py`
(OpenROAD Python) runs `check_antennas` on the routed DEF with our LEF,
requires 0 violations and every instance signal pin with antenna data (a
pin without data would make `check_antennas` find no gate and report 0
whatever the routing), and prints the worst ratio; the kit's antenna deck
(`run_drc.py --antenna_only`, through `flows/drc.sh BLOCK.gds TOP DIR
--antenna_only`) must report 0 markers on the merged GDS. `summary.txt`
has a line for each. The ORFS CI run applies `antenna.py` to its routed
block too (`flows/block/orfs_ci.sh`, with the platform's LEF). Measured
with the engine's row cells and SDL latches, Metal2–Metal4: the
every-cell block 1198 of 1198 instance signal pins with antenna data, 0
violations, the worst gate at 0.65 of its limit (SDL_N HB of NAND9_DCVS,
Metal3, 129.7 of 200), the kit antenna deck 0 markers; the CI pipeline 261
of 261, 0 violations, worst 0.15 (a NAND3_DOM input, Metal3), deck 0
markers; the ORFS one-lane pipeline 89 of 89, 0 violations, worst 0.12 (a
BUF_1 input, Metal4), and its `finish` GDS 0 markers in the kit antenna
deck. Costs: `lef_antenna.py` about 2 s, `antenna.py` about
2 s, the kit antenna deck on the every-cell block 10–21 s (8 cores, beside
the DRC, LVS and STA).

Not yet: an antenna diode cell, so `repair_antennas` could fix a violation
where placement makes one; ANTENNAPARTIAL* statements for the cells' own
Metal1 (the kit writes them on 9 pins only).

## Place and route a block

```
make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns] [SDC=my.sdc] [UTIL=0.45]
```

`my.v` is a structural Verilog netlist of library cells (module `name`:
port and wire declarations and cell instances with pins connected by
name). The library has no static logic gates, so there is no synthesis:
the netlist is written by hand or by a generator
(`flows/block/gen_pipeline.py` and `flows/pnr/gen_block.py` are two).
Paths are from the repository root. What happens, in order:

1. **Netlist check** (`flows/block/check_netlist.py`, reading the Liberty
   for cells, pin directions, clock pins and which cells are buffers or
   inverters). Refused, with one line on stderr naming the problem and the
   file:line, exit 1, before anything is built or written: an unknown cell,
   TAP/FILL in the netlist (the flow places them), a pin the cell lacks, an
   unconnected input ("missing port"), a net driven twice, a net or output
   with no driver, a constant or `assign` (use TIEHI/TIELO, BUF), nets
   named VDD/VSS, and "no clock net": a clock pin that does not trace back
   through buffers and inverters to an input port, clock pins on two ports,
   or `CLOCK=` naming no input port. Unconnected outputs are allowed.
   `CLOCK` defaults to the port the clock pins trace to; a block without
   clocked cells is timed against a virtual clock.
2. **OpenROAD** (`flows/block/pnr.tcl`): a square-ish floorplan on the
   site grid (`SITE branchsense_site` from the LEF; core origin on the
   site and row grid; the core holds the netlist at `UTIL`, or more room
   when the ports need a longer die edge: they go at least 2 um apart on
   tracks, and the core grows until the edges hold them with 10 % to
   spare; the every-cell block, 260 ports on 8370 um² of cells, needs
   this since the engine's smaller row cells), routing
   tracks on the site grid, TAP cells as taps and end caps at most 36 um
   apart in every row (checked), a power grid of Metal1 followpin rails and
   Metal4 straps every 40 sites joined by stacked vias, the straps being
   the block's VDD/VSS pins; placement without the pins, pin placement
   (Metal2/Metal3), placement again; **CTS** (TritonCTS on every clock net,
   including the nets after the netlist's own clock buffers and inverters,
   with `CLKBUF`, the buffer whose rise and fall match, as root, tree and
   sink buffer; `CTS_BUFS="CLKBUF BUF_8 ..."` adds BUF cells, at a cost:
   with all five, CTS on the CI pipeline took 24 s instead of 1.7 s on two
   cores and still chose 12 CLKBUFs, the same tree), FILL4/2/1, global and detailed route,
   signals and clocks on Metal2–Metal4 (see "Antenna data" for why not
   Metal5; zero violations required), then parasitics (OpenRCX with the
   kit's rules) into a SPEF. The platform's `make_tracks.tcl`,
   `tapcell.tcl` and `pdn.tcl` are the ones ORFS uses (below). The
   netlist itself is not resized or rebuffered.
3. **GDS**: the routed DEF merged with the cells' GDS (KLayout,
   `flows/block/def2gds.py`; block pins labelled on the metal text layers).
4. **Sign-off**, side by side: the kit DRC (full deck, `--no_density`,
   zero markers); antennas (`flows/block/antenna.py`: OpenROAD
   `check_antennas` on the routed DEF with our LEF's pin data, every
   instance signal pin carrying it, zero violations; the kit's KLayout
   antenna deck on the merged GDS, zero markers; see "Antenna data"); LVS
   with Magic + netgen against the routed netlist (`flows/lvs_netgen.sh`;
   see "Checks" for why not the kit KLayout deck); OpenSTA with the SPEF
   at every corner (every `branchsense_*.lib` in `lib/`): no negative
   set-up or hold slack and no slew, capacitance or fan-out violation;
   and the routed netlist with the timed Verilog models
   (`flows/block/models.sh`, `MODELS=`, default `branchsense.v` beside
   the Liberty): `iverilog -gspecify` elaborates it without a single
   line of output, so every cell and pin resolves and no specify check
   is one Icarus would ignore (see "Verilog models"). A netlist has no
   test bench here; the every-cell block's simulation
   (`flows/pnr/sim.sh`) runs on the routed netlist `make block` writes.

Default constraints (`build/block/<name>/constraints.sdc`; `SDC=` replaces
them) are written by `flows/spec.py sdc` from the one specification file,
`tests/cases/spec.toml`; every flow's SDC (make block, the every-cell
block, ORFS, the two-stage STA of `make test`) comes from there, and the
Liberty limits and the corners too. `PERIOD=` replaces the clock period
only. Data inputs change after the clock falls, while the gates precharge
(a TADL or domino gate needs its inputs stable while CLK is high, so an
input that changes at the falling edge itself breaks hold once the clock
tree delays CLK); outputs are captured at the rising edge. A gate on the
inverted clock (the next pipeline section) must take its data from latches
of the section before, not from block inputs. The Liberty's hold times are
those of a 2 ns high phase; a longer high phase holds longer. The check
`spec_check` of `make test` compares every SDC the flows wrote, both
Liberty files' limits, the ORFS platform's values and each corner's STA
RC set-up with the file, and finds no SDC number typed anywhere else.

<!-- spec:begin (flows/spec.py readme writes this table from tests/cases/spec.toml) -->
| constraint | value | applies to |
|---|---|---|
| clock period | 4 ns | every clock of the default constraints |
| clock transition | 0.08 ns |  |
| data input delay | 1 ns (0.25 of the period) after the clock fall | inputs of a gate on the inverted clock: after the other edge |
| output delay | 0 ns at the clock rise |  |
| input transition | 0.08 ns | every input |
| output load | 5 fF | every output |
| parts without a clock | virtual clock of the period, 0 ns in, 0 ns out |  |
| derate | early 1, late 1 | set_timing_derate in every SDC |
| routing layers | Metal2-Metal4 | signals and clocks |
| max_transition | 1.2 ns (CLK pins and the outputs of CLKBUF: 0.3 ns) | Liberty default_max_transition; max_transition on every CLK pin and clock driver output |
| max_capacitance | per output: the load at which its worst transition reaches its max_transition; a clocked output no more than the load range its cell notes (min_capacitance its lower end) | Liberty, each output; checked by the block STA |
| clock tree | sized with the slow corner's Liberty | make block's CTS |
| max_fanout | per output: max_capacitance over the median input capacitance, rounded down | Liberty, each output; checked by the block STA |

| corner | models | VDD | temperature | RC set-up | Liberty |
|---|---|---|---|---|---|
| tt | mos_tt | 1.2 V | 25 C | nominal (IHP_rcx_patterns.rules) | branchsense_typ_1p20V_25C.lib |
| slow | mos_ss | 1.08 V | 125 C | nominal (IHP_rcx_patterns.rules) | branchsense_slow_1p08V_125C.lib |
| fast | mos_ff | 1.32 V | -40 C | nominal (IHP_rcx_patterns.rules) | branchsense_fast_1p32V_m40C.lib |
| fs | mos_fs | 1.2 V | 25 C | nominal (IHP_rcx_patterns.rules) | bench only |
| sf | mos_sf | 1.2 V | 25 C | nominal (IHP_rcx_patterns.rules) | bench only |
| coldslow | mos_ss | 1.08 V | -40 C | nominal (IHP_rcx_patterns.rules) | bench only |
<!-- spec:end -->

Every corner's block STA reads the same SPEF: the kit ships one OpenRCX
rules file. max_fanout counts each load pin once (OpenSTA's default
fanout load); OpenSTA checks it, max_capacitance and max_transition on the
routed block at every corner, and the block fails on any violation.

Outputs go to `build/block/<name>/`: `<name>.gds` (merged), `.def`,
`.odb`, `_routed.v` and `_routed_pg.v`, `.spef`, `.cdl` (the flattened
LVS schematic), `constraints.sdc`, the logs (`pnr.log`, `drc/`,
`antenna.log` with `antenna.rpt`, `antdrc/`, `lvs/`, `sta_<corner>.log`,
`models.log`) and `summary.txt`, which is also printed:

```
== block ci_pipe: clean
   netlist      build/test/block_ci/ci_pipe.v: check_netlist: ci_pipe: 71 instances of 11 cells, 8 ports, clock clk (15 clocked cells)
   constraints  clock clk, period 4 ns (constraints.sdc)
   floorplan    core 57.60 x 60.06 um (11 rows x 120 sites), die 67.20 x 70.98 um
   area         netlist 1480.75 um2; placed 2023.26 um2 with TAPs and clock buffers; core utilisation 58.5 %
   taps         41 TAP cells, largest TAP-to-TAP gap 36.00 um (limit 36.0)
   power        Metal1 rails, Metal4 straps; VDD/VSS pins 9/9 Metal4 shapes
   cts          12 clock buffers added on the clock nets of clk (CLKBUF 12; from CLKBUF)
   route        0 detailed-route violations (signals and clocks on Metal2-Metal4)
   drc          0 marker(s) (kit deck, full, --no_density)
   antenna      pins with antenna data 261 = signal pins 261; violations 0; worst 0.15 of limit (OpenROAD check_antennas)
   antenna deck 0 marker(s) (kit antenna deck)
   lvs          netlists match (639 layout devices, 639 schematic devices; Magic + netgen)
   sta slow_1p08V_125C worst setup slack 0.2877 ns, worst hold slack 0.2740 ns: met
   sta typ_1p20V_25C worst setup slack 0.9278 ns, worst hold slack 0.3094 ns: met
   models       ci_pipe elaborates with branchsense.v (iverilog -gspecify), no warning
   time         pnr 31.9 s, gds 0.3 s, cdl 0.6 s, drc+antenna+lvs+sta 52.6 s, total 85.6 s
BLOCK ci_pipe CLEAN: outputs in build/block/ci_pipe/ (...)
```

A run works in `build/block/<name>.work/` and replaces `build/block/<name>/`
only when every stage passed: a failed run (a stage that fails, DRC
markers, an antenna violation or a pin without antenna data, an LVS
mismatch, a timing violation, a line from Icarus on the models) says which, exits 1 and
leaves the last good outputs as they were, its own files in `.work/` to
read. `make block` needs the cell views (`make views`, run by the target
when they are older than the generator) and the committed Liberty in
`lib/` (`LIBERTY_DIR=` elsewhere); `make test` uses the freshly
characterized files in `build/`.

### OpenROAD-flow-scripts

`platforms/branchsense/` is a platform for ORFS (`$FLOW_HOME`):

```
make views        # the GDS and CDL the platform names (for ORFS's final stage)
make -C $FLOW_HOME PLATFORM=branchsense PLATFORM_DIR=$PWD/platforms/branchsense \
     DESIGN_CONFIG=my/config.mk WORK_HOME=$PWD/build/orfs-work route   # or finish
```

with a design config such as (what `flows/block/orfs_ci.sh` writes):

```
export DESIGN_NAME = orfs_pipe
export PLATFORM = branchsense
export SYNTH_NETLIST_FILES = /path/to/orfs_pipe.v    # the structural netlist
export SDC_FILE = /path/to/constraint.sdc
export CORE_UTILIZATION = 40
```

The platform uses the repository's views where they lie (`lib/`
LEF and Liberty, `build/branchsense.gds` and `.cdl`), the kit's tech LEF,
KLayout technology and OpenRCX rules, and ORFS's ihp-sg13g2 RC table
(`setRC.tcl` sources it). Tracks on the site grid (`make_tracks.tcl`: the
kit platform's own tracks drift against our 0.48 um site, a 7-site
period, measured), TAP cells at most the template's
`max_tap_spacing_um` apart (`tapcell.tcl`, checked), the same power grid
as `make block` (`pdn.tcl`), CTS with CLKBUF and no dummy loads. Its
defaults keep the netlist as written: every instance outside the clock
network is `dont_touch` (`keep_netlist.tcl`, before the floorplan; VDD/VSS
are connected first, since `global_connect` passes over `dont_touch`
instances), and tie fan-out repair, port buffering, timing-driven buffer
removal, repair after CTS and global route, and antenna repair (there is
no diode cell) are off; each is a `?=`, so a design config can turn it on.
Signals route on Metal2–Metal4 (`MAX_ROUTING_LAYER ?= Metal4`), as in
`make block`, for the same antenna reason. CTS still clones the netlist's
own clock inverters next to their loads. `flows/block/orfs_ci.sh` checks
the routed block with `orfs_check.tcl` and then `make block`'s antenna
check (`antenna.py` with `lib/branchsense.lef`; ORFS's own
`check_antennas` after detailed route agrees: 0 violations, but it cannot
tell a pin without antenna data). Measured on the one-lane pipeline:
`route` in 49 s on two quiet cores with signals up to Metal5 (most of it
ORFS's own start-up of each stage; 2 to 4.5 minutes while the machine was
busy), 98 s with the Metal4 limit while other jobs loaded the machine
(load 8–10 on 8 cores), zero violations; with the Metal4 limit `finish`
writes `6_final.gds`, which passes the kit DRC and the kit antenna deck
(0 markers each) and matches its routed netlist in Magic + netgen LVS
(211 devices). ORFS's own LVS step (`make lvs`) fails as installed: LVS
stays Magic + netgen.

### In your own OpenROAD script

`flows/block/pnr.tcl` is a complete example. In short:

- `read_lef` the kit's `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`, then
  `lib/branchsense.lef`; `read_liberty lib/branchsense_typ_1p20V_25C.lib`
  (CTS needs it).
- `initialize_floorplan -site branchsense_site` with the core origin on the
  site grid (x a multiple of 0.48 um, y of the row height, 5.46 um at 13
  tracks).
- Tracks, TAP cells and the power grid: `source` the platform's
  `make_tracks.tcl` (every routing layer at `(k + 1/2) * 0.48` um in x and
  `k * 0.42` um in y), `tapcell.tcl` (with `BRANCHSENSE_MAX_TAP` set to
  the template's 36 um: `tapcell -tapcell_master TAP -endcap_master TAP
  -distance 18`, then every row's gap checked; cells have no ties of their
  own) and `pdn.tcl` (with `BRANCHSENSE_RAIL_WIDTH` 0.44 um: Metal1
  followpins, Metal4 straps, VDD/VSS pins on Metal4), then `pdngen`.
- `clock_tree_synthesis -root_buf CLKBUF -buf_list CLKBUF
  -sink_clustering_enable -dont_use_dummy_load` after placement, then
  `detailed_placement`.
- `filler_placement {FILL4 FILL2 FILL1}` and `global_connect` again.
- Route signals and clocks on Metal2–Metal4 (`set_routing_layers -signal
  Metal2-Metal4 -clock Metal2-Metal4`): see "Antenna data" for why not
  Metal5.
- Write the DEF before `extract_parasitics`: measured, it drops the
  detailed router's min-area patches from the database it works on (111 in
  a DEF written before, none after, and the kit DRC then finds M2.d/M3.d
  on stacked vias).
- GDS: `flows/block/def2gds.py` (KLayout) merges the DEF with
  `build/branchsense.gds`.
- `check_antennas` after routing: our LEF carries ANTENNAGATEAREA /
  ANTENNADIFFAREA on every signal pin, so it checks against real gate areas
  (`flows/block/antenna.py` also counts the pins with data). The library
  has no antenna diode (CORE ANTENNACELL) yet, so `repair_antennas` cannot
  fix a violation (GRT-0246, even with `-jumper_only`).
