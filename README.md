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

`make` builds, extracts and characterizes the library's cells in about 7
minutes on 8 cores (`make lib` at commit 6614f5d on this 8-core machine:
6 min 27 s, most of it ngspice, the evaluation histories of the clocked
cells the largest part). `make test` took 50 minutes on this 8-core
machine at commit 670af14 (2974 s, 2026-12-19; the characterization 1110 s
beside the every-vector benches, 1074 s; the whole run used about 20,000
CPU seconds, read from /proc/stat before and after it; the checks' own
CPU seconds, 12,895, and the costliest of them are printed at its end).
Earlier runs, of fewer checks (whether the machine was as fast then is
not known): 18 to 26 minutes on 8 cores (`.ci/run` on clean clones with
an empty `HOME`: commit c497cb1 1055 s) and 57 minutes held to two cores
(commit fec7f44, `taskset -c 0,1`, 3432 s). Two cores were not tried at
commit 670af14; by its CPU time a run there needs at least 10,000 s (2 h 47 min), so on this machine today
`.ci/run` does **not** fit the two-hour limit for two cores (the
every-vector benches alone take 3159 CPU seconds; the rest outside the
checks' own seconds is the characterization, the build and the other
heights' builds, not measured apart); the eight-core limit of one hour is
met (stage by stage: [Stage times](docs/checks.md#stage-times)). The
figures its checks print, and the run that printed them: [Figures of the last run](#figures-of-the-last-run).
CI runs `.ci/run`: it sets the same defaults, checks
every tool the checks call (the klayout module in `$PYTHON_EXE`, KLayout,
Magic, netgen, ngspice, Icarus, Yosys, OpenROAD, OpenSTA, ORFS, the kit),
installs with `apt-get` what a Debian package provides and is missing,
stops with one line naming a tool it cannot have, then runs `make test`.

## Figures of the last run

What the checks of one `make test` printed: the number of checks, the
cells built at each height the template allows, the two blocks `make
test` places and routes through `make block` (the every-cell block and the
CI pipeline) and the antenna check of the ORFS run. `flows/figures.py
write --made-by TEXT` writes this section from a run's `build/test`; the
check `readme_figures` of every `make test` fails when a figure here, or
in the CI pipeline's summary in [docs/block.md](docs/block.md), is not the
one its check printed in that same run. The first line names the run that
wrote the section.

<!-- figures:begin (flows/figures.py write makes this section from a make test run; the check readme_figures fails when a figure here is not the one its check printed in the same run) -->
Printed by `make test` at commit 670af14, this 8-core machine, 2026-12-19 (2974 s).

| figure | value | printed by |
|---|---|---|
| checks of make test | 376 (42 Rust unit tests, 334 checks of flows/test.sh) | `make test`: its last line, N passed + N failed |
| cells built at 11 tracks | 22 of 37 | `flows/heights.py --tracks 11` |
| cells built at 12 tracks | 32 of 37 | `flows/heights.py --tracks 12` |
| cells built at 13 tracks | 37 of 37 | `branchsense build` |
| cells built at 14 tracks | 36 of 37 | `flows/heights.py --tracks 14` |
| cells built at 15 tracks | 37 of 37 | `flows/heights.py --tracks 15` |
| every-cell block: netlist | 477 instances of 33 cells, 24 ports, clock pclk (20 clocked cells) | `pnr_block`: the summary of `make block` |
| every-cell block: floorplan | core 156.00 x 158.34 um (29 rows x 325 sites), die 165.60 x 169.26 um | `pnr_block`: the summary of `make block` |
| every-cell block: area | netlist 8273.87 um2; placed 9759.86 um2 with TAPs and clock buffers; core utilisation 39.5 % | `pnr_block`: the summary of `make block` |
| every-cell block: antenna | pins with antenna data 1198 = signal pins 1198; violations 0; worst 0.64 of limit at ob_xhb11/A (BUF_1) Metal2 127.1 / 200 (OpenROAD check_antennas) | `pnr_block`: the summary of `make block` |
| every-cell block: antenna deck | 0 marker(s) (kit antenna deck) | `pnr_block`: the summary of `make block` |
| every-cell block: lvs | netlists match (3924 layout devices, 3924 schematic devices; Magic + netgen) | `pnr_block`: the summary of `make block` |
| every-cell block: sta slow_1p08V_125C | worst setup slack 0.1230 ns, worst hold slack 0.3313 ns: met | `pnr_block`: the summary of `make block` |
| every-cell block: sta typ_1p20V_25C | worst setup slack 0.6855 ns, worst hold slack 0.2867 ns: met | `pnr_block`: the summary of `make block` |
| CI pipeline: netlist | 71 instances of 11 cells, 8 ports, clock clk (15 clocked cells) | `block_ci`: the summary of `make block` |
| CI pipeline: floorplan | core 55.20 x 60.06 um (11 rows x 115 sites), die 64.80 x 70.98 um | `block_ci`: the summary of `make block` |
| CI pipeline: area | netlist 1354.95 um2; placed 1829.32 um2 with TAPs and clock buffers; core utilisation 55.2 % | `block_ci`: the summary of `make block` |
| CI pipeline: antenna | pins with antenna data 257 = signal pins 257; violations 0; worst 0.18 of limit at clkbuf_0_clk/A (CLKBUF) Metal3 36.7 / 200 (OpenROAD check_antennas) | `block_ci`: the summary of `make block` |
| CI pipeline: antenna deck | 0 marker(s) (kit antenna deck) | `block_ci`: the summary of `make block` |
| CI pipeline: lvs | netlists match (619 layout devices, 619 schematic devices; Magic + netgen) | `block_ci`: the summary of `make block` |
| CI pipeline: sta slow_1p08V_125C | worst setup slack 0.2414 ns, worst hold slack 0.4122 ns: met | `block_ci`: the summary of `make block` |
| CI pipeline: sta typ_1p20V_25C | worst setup slack 0.7515 ns, worst hold slack 0.2395 ns: met | `block_ci`: the summary of `make block` |
| ORFS one-lane pipeline: antenna | pins with antenna data 89 = signal pins 89; violations 0; worst 0.08 of limit at ib_a0_1/A (BUF_1) Metal3 15.2 / 200 | `orfs_route`: `flows/block/antenna.py` |
<!-- figures:end -->

## The cells

37 cells on one row template (13 tracks, 5.46 um high, 0.48 um sites;
the cells are tapless, TAP ties the wells; `branchsense list` names them
from `tests/cases/`). Widths from `lib/branchsense.lef`. The clocked cells precharge while CLK is low and
evaluate while it is high.

| cells | kind | ports and function | width (um) |
|---|---|---|---|
| `NAND3_PHS1` `NAND5_PHS1` `NAND7_PHS1` `NAND9_PHS1` | PreH-Sing-1 TADL gate (single-input, sense amplifier) | `A1..An`, `CLK`; `H` = AND, `HB` = NAND, both high in precharge | 7.68, 7.68, 8.64, 9.60 |
| `XOR3_PHD1` `XOR5_PHD1` `XOR7_PHD1` `XOR9_PHD1` | PreH-Diff-1 TADL gate (differential inputs, sense amplifier) | `A1 A1_N .. An An_N`, `CLK`; `H` = XOR, `HB` = XNOR | 12.96, 17.76, 22.08, 26.88 |
| `XOR3_DCVS` .. `XOR9_DCVS` | conventional DCVS XOR (for the record) | as PreH-Diff-1 | 10.56, 14.88, 19.68, 24.00 |
| `NAND3_DCVS` .. `NAND9_DCVS` | conventional DCVS AND/NAND (for the record) | `A1 A1_N .. An An_N`, `CLK`; `H` = AND, `HB` = NAND | 7.68, 9.60, 12.00, 13.92 |
| `NAND3_DOM` .. `NAND9_DOM` | footed domino with output inverter (for the record) | `A1..An`, `CLK`; `Y` = AND, low in precharge | 4.80, 5.76, 6.72, 7.68 |
| `SDL_N`, `SDL_P` | SDL latches: cross-coupled NAND pair on precharged-high inputs, NOR pair on precharged-low inputs | `H HB` or `L LB` in; `Q`, `QB` | 2.88, 2.88 |
| `INV_1` `INV_2` `INV_4` `INV_8` | inverter | `A`; `Y` = !A | 1.44, 1.92, 2.88, 4.80 |
| `BUF_1` `BUF_2` `BUF_4` `BUF_8`, `CLKBUF` | buffer; `CLKBUF` with matched rise and fall, for clock trees | `A`; `X` = A | 1.92, 2.40, 3.36, 5.76; 3.36 |
| `TIEHI`, `TIELO` | tie cells | `Y` = 1 / 0 | 1.44 |
| `TAP` | well and substrate tie (every row needs one at most 36 um apart) | none | 1.44 |
| `FILL1` `FILL2` `FILL4` | fillers | none | 0.48, 0.96, 1.92 |

Circuits, sizes and what each was measured to do: [docs/cells.md](docs/cells.md);
one datasheet per clocked cell in `reports/datasheets/`; each set beside
the kit's nearest composition in [docs/record.md](docs/record.md).

## Place and route a block

```
make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns] [SDC=my.sdc] [UTIL=0.45]
```

`my.v` is a structural Verilog netlist of library cells (module `name`;
no synthesis: the library has no static logic gates yet). The netlist is
checked first (bad input: one line on stderr, exit 1, nothing built); then
OpenROAD places it with TAPs, a power grid and CTS, routes it on
Metal2-Metal4, and it is signed off with the kit DRC, the antenna checks,
Magic + netgen LVS, OpenSTA at every corner and the timed Verilog models.
Outputs and `summary.txt` go to `build/block/<name>/`, replaced only when
every stage passed. The steps, the outputs, the ORFS platform and how to
use the library in your own OpenROAD script: [docs/block.md](docs/block.md).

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

## Targets

| target | does |
|---|---|
| `make` / `make lib` | `branchsense build` (every cell's GDS, LEF, CDL, the library GDS/LEF/CDL, the DRC and LVS check layouts into `build/`), Magic C-only extraction (`flows/extract.sh`), `branchsense char` (Liberty at tt and slow from ngspice, then the Verilog models with their timing from the tt Liberty; prints the characterization time), `branchsense datasheet` (`reports/datasheets/`, pictures into `build/datasheets/`), and copies LEF, Verilog and Liberty to `lib/` |
| `make report` | the every-vector benches, the kit compositions and `reports/area.md` / `area.csv` |
| `make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns]` | place, route and sign off a structural netlist of library cells; outputs in `build/block/<name>/` (see [Place and route a block](#place-and-route-a-block)) |
| `make views` | only the cell views P&R needs (`branchsense build`: GDS, LEF, CDL; no characterization) |
| `make pnr` | `flows/pnr/run.sh`: the block of every library cell through `make block`'s flow (antennas included), every cell placed, gate-level simulation with the timed models and the X cases (`flows/pnr/sim.sh`) |
| `make test` | every check of [docs/checks.md](docs/checks.md), in parallel jobs (`JOBS=n` to limit) |
| `make drc`, `make lvs` | the kit DRC / LVS alone |
| `make list` | the cells the case files define |

The CLI: `branchsense build [--template F] [--cases DIR] [--out DIR] [CELL...]`,
`branchsense list`, `branchsense char [--corner NAME]... [--jobs N]`,
`branchsense verilog [--out DIR]` (the Verilog models again from the tt
Liberty in OUT, without characterizing),
`branchsense verify-arc --lib F --corner NAME [--seed N] [--report F.json]` (each
cell's table point drawn from the seed and the cell's name; the report holds
each arc's point, table values and simulation at full precision), `branchsense prep
CELL...` (extracted netlists ready for the benches) and `branchsense datasheet
[--reports DIR] [--no-images]`. A bad template (height outside 11–15 tracks or off the
track grid, a length off the 5 nm grid), a case naming an unknown cell family,
or a missing `PDK_ROOT`/kit file stops it with one line on stderr and exit 1;
output is staged and moved into place only when every cell built, so a failed
run overwrites nothing.

## What is here

| path | what |
|---|---|
| `template/branchsense.toml` | the one row template: height in 0.42 um tracks (11–15), SITE, rails, pin tracks, NWell/pSD edges, tap policy |
| `src/` | the crate: `geom.rs` (integer-nm rectangles, kit layer names), `rules.rs` (rule table read from the kit's `sg13g2_tech_mod.json`), `tech.rs` (kit location, GDS numbers read from the kit's `sg13g2.lyp`), `template.rs`, `layout.rs` (row frame, contacts, poly contacts, transistor strips, which record no device), `cells/` (one family per file: each writes its transistor netlist, the cell's CDL, before any drawing), `netlist.rs` (the netlist type), `engine/` (the netlist-first layout engine that draws the row cells, the SDL latches and the PreH-Sing-1 cells; the PreH-Diff-1, DCVS and domino cells are placed by their family's own drawing code, which reads the case's sizes and records no device), `views/` (GDS via gds21, LEF via lef21 with antenna data per pin, CDL from each family's netlist), `checks.rs` (check layouts) |
| `tests/cases/` | the cells to build and their parameters (widths, fingers, sites) |
| `flows/` | kit DRC/LVS wrappers, the W/L cases at each LVS set-up's tolerance (`lvs_size.py`), the damage tools that make faulty copies (`damage.py` GDS in KLayout Python, `damage_views.py` LEF/Liberty/Verilog/CDL, `damage_src.py` the generator's source, `damage_setup.py` the LVS wrappers with another tolerance), the drivers of the cases at each gate's limits (`view_limits.py` the LEF and clock-buffer gates, `verify_planted.py` verify-arc, `sta_planted.py` the two-stage and block STA, `row_planted.py` the row cells, `verilog_near.py` the models' interpolated limits; see [Checks at their limits](#checks-at-their-limits)), the machinery the planted-run drivers share (`planted_runs.py`: the case folders, the planted copies, the judge run and its verdict, the case loop), the Liberty value guard the OpenSTA scripts source (`liberty_guard.tcl`), the other heights (`heights.py`), OpenROAD LEF read-back, the test runner |
| `lib/` | committed views: `branchsense.lef` (with our SITE), `branchsense.v` (Verilog models: specify delays and timing checks from the tt Liberty, each number read back and compared with it in `make test`, see [Verilog models](docs/verilog.md)), `branchsense_typ_1p20V_25C.lib` and `branchsense_slow_1p08V_125C.lib` (NLDM Liberty, named like the kit's, clocked arcs for the dynamic cells) |
| `reports/` | `area.md` / `area.csv` (the area and delay record against the kit), `unmet.md` (every target not yet met), `datasheets/` (one per clocked cell) |
| `flows/tadl/` | every-vector benches (`vectors.py` TADL and DCVS, `domino.py`), the SDL hold bench (`hold.py`): each run simulates into its run folder and is then judged from that folder alone (`judge RUNDIR...` judges saved runs); netlist mutations (`mutate.py`: sense amplifier, tree, latch feedback); planted waveform copies (`plant_wave.py`) and the benches' cases at their limits (`bench_planted.py`, `hold_planted.py`) |
| `flows/report/` | the kit compositions (`kit.py`, judged from its run folders like the benches) and the record (`report.py`); their cases at their limits and those of the list of unmet figures (`kit_planted.py`, `report_planted.py`, `unmet_planted.py`) |
| `flows/block/` | `make block`: the netlist check (`check_netlist.py`), OpenROAD P&R with CTS (`pnr.tcl`), DEF-to-GDS merge (`def2gds.py`), routed netlist to CDL (`v2cdl.py`), the detailed-route verdict read again from pnr.tcl's files (`route_check.py`), the antenna check on real pin data (`antenna.py`), OpenSTA (`sta.tcl`) and its verdict (`sta_verdict.py`), the routed netlist with the timed models (`models.sh`), the flow and its summary (`run.sh`); the TAP check on a DEF (`tap_check.tcl`), the planted copies of the block's outputs (`block_planted.py`); the CI pipeline generator (`gen_pipeline.py`), netlist faults (`damage_netlist.py`), the ORFS run and its checks (`orfs_ci.sh`, `orfs_check.tcl`, `orfs_damage.tcl`) |
| `flows/pnr/` | the block of every library cell (`gen_block.py`), one client of `make block`, every cell placed (`cells_placed.py`), with its gate-level simulation with the models' delays and timing checks (`sim.sh`, test benches in `tests/cases/block/`) |
| `platforms/branchsense/` | the OpenROAD-flow-scripts platform: `config.mk`, `make_tracks.tcl`, `tapcell.tcl`, `pdn.tcl`, `setRC.tcl`, `keep_netlist.tcl` (`make block` sources the first three, so both flows build the same floorplan) |

## Target figures not yet met

`reports/unmet.md` is the one list of every target figure the library does
not reach yet and every cell, corner, check and fault class of the
specification that is not built; `make test` prints it at the end and fails
if the committed list differs from the regenerated one. No release is
tagged while it holds a row. Details: [docs/record.md](docs/record.md).

## Checks at their limits

Every gate of `make test` that judges a number against a limit is also
given planted copies of its input at that limit: one just past it on each
side and of each kind, which must fail naming the one item planted while
every other cell, corner, pin or cycle of the same run passes, and one just
inside it, which must pass; each gate also fails, or gives no verdict, on
its input removed or garbled. The copies are made from this run's own
outputs under `build/test/damage/`, each saying on its first line that it
is a deliberate test bug; the limits the drivers plant against are stated
in the drivers, not read from the gates, so a gate whose limit or
comparison drifts fails its cases. Which values and how close:
[docs/checks.md](docs/checks.md). They cover the benches (every-vector,
domino, SDL hold, row cells, kit compositions: one waveform sample 1 % of
the limit past or inside), verify-arc (1.101 / 0.899 x the simulation),
the Liberty's evaluation arcs against the benches, the clock buffer's
balance, the LEF pins, SIZE and antenna data, OpenROAD's LEF read-back (one
warning), the kit XOR (1 nm off the kit's cell), kit DRC, LVS W/L, the
two-stage and block STA (1 ps past and inside a slack of 0; the Liberty
limits two units of the report's last digit), the block's antennas,
detailed route, TAP gaps, tracks, placement and UTIL, its gate-level
simulation's counts, the Verilog models' numbers, the specification check, the list of unmet figures and the
record.

Not probed at its limit, and why:
- the block's gate-level simulation: its verdict on the saved logs is
  probed at each count (one warning, one violation one line outside its
  window, a lag count of 0 and 1), but the test bench's own lag test runs
  inside the simulation and is reached only at 0 lagging steps (every delay
  zero); no models copy lags in exactly one step;
- `lvs_size` on the routed block plants at 1.2 and 0.8 times the kit
  netgen set-up's tolerance, not closer;
- the TAP count of two per row has no case just inside: a row with two TAPs
  fails the 36 um gap first;
- make block's detailed-route count is judged again from `pnr.tcl`'s files
  (`route_check.py`), which the planted copies reach; the count OpenROAD
  holds in memory during `pnr.tcl` is not reached by any copy;
- OpenROAD's timing in `pnr.tcl` and in the ORFS flow reads a `nan` in a
  Liberty table without a word (OpenSTA 3.1.0 does); only the two sign-off
  STA scripts refuse it.
- kit DRC is planted at and past twelve rules of six kinds (width, space,
  enclosure, extension, area, exact size: M1.a, Gat.a, M1.b, Gat.b, Cnt.b,
  Cnt.c, Cnt.d, NW.c, Gat.c, M1.d, V1.a, Cnt.a), not at every rule of the
  deck: not the Activ rules (every source/drain extension has a contact
  whose enclosure breaks first), the Metal2 rules (every Metal2 wire is too
  tight around its vias to narrow), the Metal1 and Via1 end-cap enclosures
  or the pSD rules (left out to keep the DRC runs few); and Cnt.a only below
  its exact size (a larger contact is judged as a contact bar by the kit's
  deck, under other rules).

## Documentation

| file | what |
|---|---|
| [docs/checks.md](docs/checks.md) | every check of `make test`, the planted faults each must catch, the stage times |
| [docs/cells.md](docs/cells.md) | the TADL cells, the SDL latches and the PreH-Diff-1 XOR/XNOR: circuits, sizes, benches, measured figures |
| [docs/record.md](docs/record.md) | the list of unmet figures, the area and delay record against the kit |
| [docs/characterization.md](docs/characterization.md) | how the Liberty is made from ngspice sweeps, and its checks |
| [docs/verilog.md](docs/verilog.md) | the Verilog models (precharge, specify, timing checks) |
| [docs/template.md](docs/template.md) | the row template and why 13 tracks |
| [docs/antenna.md](docs/antenna.md) | the LEF antenna data and why routing stops at Metal4 |
| [docs/block.md](docs/block.md) | `make block` step by step, ORFS, your own OpenROAD script |
| `reports/datasheets/` | one datasheet per clocked cell |
