<!-- Part of the branchsense documentation; start at ../README.md. -->

# Place and route a block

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
   spare; the every-cell block, with its wide buses, needs this since the
   engine's smaller row cells: its ports and area are in the README's
   [Figures of the last run](../README.md#figures-of-the-last-run)), routing
   tracks on the site grid, TAP cells as taps and end caps at most 36 um
   apart in every row (checked), a power grid of Metal1 followpin rails and
   Metal4 straps every 40 sites joined by stacked vias, the straps being
   the block's VDD/VSS pins; placement without the pins, pin placement
   (Metal2/Metal3), placement again; **CTS** (TritonCTS on every clock net,
   including the nets after the netlist's own clock buffers and inverters,
   with `CLKBUF`, the buffer whose rise and fall match, as root, tree and
   sink buffer; `CTS_BUFS="CLKBUF BUF_8 ..."` adds BUF cells, at a cost in
   CTS time (written down with commit 8d4ca40, the run's command and
   machine not recorded: with all five, CTS on the CI pipeline of that
   time took 24 s instead of 1.7 s on two cores and chose the same
   CLKBUF-only tree; `make test` runs CLKBUF alone), FILL4/2/1, global and detailed route,
   signals and clocks on Metal2–Metal4 (see [Antenna data](antenna.md) for why not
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
   antenna deck on the merged GDS, zero markers; see [Antenna data](antenna.md)); LVS
   with Magic + netgen against the routed netlist (`flows/lvs_netgen.sh`;
   see [Checks](checks.md) for why not the kit KLayout deck); OpenSTA with the SPEF
   at every corner (every `branchsense_*.lib` in `lib/`): no negative
   set-up or hold slack and no slew, capacitance or fan-out violation;
   and the routed netlist with the timed Verilog models
   (`flows/block/models.sh`, `MODELS=`, default `branchsense.v` beside
   the Liberty): `iverilog -gspecify` elaborates it without a single
   line of output, so every cell and pin resolves and no specify check
   is one Icarus would ignore (see [Verilog models](verilog.md)). A netlist has no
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

The default constraints and corners, written from `tests/cases/spec.toml`:
the table in [the README](../README.md#place-and-route-a-block) (the one
copy; `spec_check` compares it with the file).

Every corner's block STA reads the same SPEF: the kit ships one OpenRCX
rules file. max_fanout counts each load pin once (OpenSTA's default
fanout load); OpenSTA checks it, max_capacitance and max_transition on the
routed block at every corner, and the block fails on any violation.

Outputs go to `build/block/<name>/`: `<name>.gds` (merged), `.def`,
`.odb`, `_routed.v` and `_routed_pg.v`, `.spef`, `.cdl` (the flattened
LVS schematic), `constraints.sdc`, the logs (`pnr.log`, `drc/`,
`antenna.log` with `antenna.rpt`, `antdrc/`, `lvs/`, `sta_<corner>.log`,
`models.log`) and `summary.txt`, which is also printed:

<!-- summary:begin (flows/figures.py write copies this from the CI pipeline's summary in a make test run; the check readme_figures compares it) -->
```
== block ci_pipe: clean
   netlist      build/test/block_ci/ci_pipe.v: check_netlist: ci_pipe: 71 instances of 11 cells, 8 ports, clock clk (15 clocked cells)
   constraints  clock clk, period 4.0 ns (flows/spec.py) (constraints.sdc)
   floorplan    core 55.20 x 60.06 um (11 rows x 115 sites), die 64.80 x 70.98 um
   area         netlist 1354.95 um2; placed 1829.32 um2 with TAPs and clock buffers; core utilisation 55.2 %
   taps         37 TAP cells, largest TAP-to-TAP gap 36.00 um (limit 36.0)
   power        Metal1 rails, Metal4 straps; VDD/VSS pins 9/9 Metal4 shapes
   cts          10 clock buffers added on the clock nets of clk (CLKBUF 10; from CLKBUF)
   route        0 detailed-route violations (signals and clocks on Metal2-Metal4)
   drc          0 marker(s) (kit deck, full, --no_density)
   antenna      pins with antenna data 257 = signal pins 257; violations 0; worst 0.18 of limit at clkbuf_0_clk/A (CLKBUF) Metal3 36.7 / 200 (OpenROAD check_antennas)
   antenna deck 0 marker(s) (kit antenna deck)
   lvs          netlists match (619 layout devices, 619 schematic devices; Magic + netgen)
   sta slow_1p08V_125C worst setup slack 0.2414 ns, worst hold slack 0.4122 ns: met
   sta typ_1p20V_25C worst setup slack 0.7515 ns, worst hold slack 0.2395 ns: met
   models       ci_pipe elaborates with branchsense.v (iverilog -gspecify), no warning
```
<!-- summary:end -->
(This is the CI pipeline of `make test`, check `block_ci`, in the run the
README's [Figures of the last run](../README.md#figures-of-the-last-run) names; its `time` line, which
differs from run to run, and the last line, `BLOCK ci_pipe CLEAN: outputs
in build/block/ci_pipe/ (...)`, are left out.)

A run works in `build/block/<name>.work/` and replaces `build/block/<name>/`
only when every stage passed: a failed run (a stage that fails, DRC
markers, an antenna violation or a pin without antenna data, an LVS
mismatch, a timing violation, a line from Icarus on the models) says which, exits 1 and
leaves the last good outputs as they were, its own files in `.work/` to
read. `make block` needs the cell views (`make views`, run by the target
when they are older than the generator) and the committed Liberty in
`lib/` (`LIBERTY_DIR=` elsewhere); `make test` uses the freshly
characterized files in `build/`.

## OpenROAD-flow-scripts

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
tell a pin without antenna data). `make test` runs the one-lane pipeline
through `route` (check `orfs_route`, with `ORFS_CORES` 2; in `.ci/run` on
a clean clone of commit 2a9422a, this 8-core machine, it took 256 s,
most of it ORFS's own start-up of each stage, beside the other checks)
and not `finish`: no check here runs the kit DRC, the antenna deck or LVS
on an ORFS `6_final.gds`. ORFS's own LVS step (`make lvs`) fails as
installed: LVS stays Magic + netgen.

## In your own OpenROAD script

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
  Metal2-Metal4 -clock Metal2-Metal4`): see [Antenna data](antenna.md) for why not
  Metal5.
- Write the DEF before `extract_parasitics`: it drops the detailed
  router's min-area patches from the database it works on (written down
  with commit 8d4ca40, the run's command and machine not recorded: 111
  patches in a DEF written before, none after, and the kit DRC then found
  M2.d/M3.d on stacked vias).
- GDS: `flows/block/def2gds.py` (KLayout) merges the DEF with
  `build/branchsense.gds`.
- `check_antennas` after routing: our LEF carries ANTENNAGATEAREA /
  ANTENNADIFFAREA on every signal pin, so it checks against real gate areas
  (`flows/block/antenna.py` also counts the pins with data). The library
  has no antenna diode (CORE ANTENNACELL) yet, so `repair_antennas` cannot
  fix a violation (GRT-0246, even with `-jumper_only`).
