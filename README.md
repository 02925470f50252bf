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
```

Both need `PDK_ROOT` holding `ihp-sg13g2` (default `/opt/pdk`), KLayout with the
EDA Python in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), OpenROAD and
cargo (crates come from crates.io, pinned by `Cargo.lock`). `PDK` is set to
`ihp-sg13g2` by the Makefile.

## What is here

| path | what |
|---|---|
| `template/branchsense.toml` | the one row template: height in 0.42 um tracks (11–15), SITE, rails, pin tracks, NWell/pSD edges, tap policy |
| `src/` | the crate: `geom.rs` (integer-nm rectangles, kit layer names), `rules.rs` (rule table read from the kit's `sg13g2_tech_mod.json`), `tech.rs` (kit location, GDS numbers read from the kit's `sg13g2.lyp`), `template.rs`, `layout.rs` (row frame, contacts, poly contacts, transistor strips), `cells/` (one family per file), `views/` (GDS via gds21, LEF via lef21, CDL from intent), `checks.rs` (check layouts) |
| `tests/cases/` | the cells to build and their parameters (widths, fingers, sites) |
| `flows/` | kit DRC/LVS wrappers, damage mutator (KLayout Python), OpenROAD LEF read-back, the test runner |
| `lib/` | committed library LEF (`branchsense.lef`, with our SITE) |

## Targets

| target | does |
|---|---|
| `make` / `make lib` | `branchsense build`: every cell's GDS, LEF, CDL into `build/`, the library GDS/LEF/CDL, the DRC and LVS check layouts; copies the LEF to `lib/` |
| `make test` | every check below, in parallel jobs (`JOBS=n` to limit) |
| `make drc`, `make lvs` | the kit DRC / LVS alone |
| `make list` | the cells the case files define |

The CLI: `branchsense build [--template F] [--cases DIR] [--out DIR] [CELL...]`
and `branchsense list`. A bad template (height outside 11–15 tracks or off the
track grid, a length off the 5 nm grid), a case naming an unknown cell family,
or a missing `PDK_ROOT`/kit file stops it with one line on stderr and exit 1;
output is staged and moved into place only when every cell built, so a failed
run overwrites nothing.

## Checks (`make test`)

- Rust unit tests (template limits, lef21 repair, all-pairs abutment sequence).
- Kit DRC, full deck, zero markers: every cell between TAP cells, plus an
  abutment array in which every cell stands next to every other cell (and
  itself) in rows of all four orientations (N, FS, FN, S) sharing rails — at the
  default height and at 11, 12, 14 and 15 tracks.
- Kit LVS of every cell against its intent CDL (the wrapper reads the log,
  since `run_lvs.py` exits 0 on mismatch). Cells are tapless, so each is checked
  between TAP cells; a cell with no devices (TAP, FILL) is checked ahead of a
  probe inverter that gets its bulk ties only through the cell's rails.
- Damage, on copies in `build/test/damage/`, each must be caught: INV_1's pin
  Metal1 moved to M1.b − 5 nm from its neighbour (DRC must report M1.b); the
  contacts of INV_1's output NMOS drain removed (LVS must fail); FILL1's VSS
  rail cut (LVS must fail).
- OpenROAD reads the kit tech LEF then ours without error or warning; the
  committed `lib/branchsense.lef` equals the regenerated one.
- Bad inputs (10 and 16 tracks, 12.5 tracks, a pin width off grid, no
  `PDK_ROOT`, a `PDK_ROOT` without the kit, an unknown cell family, an unknown
  cell name): one-line error, non-zero exit, `build/` unchanged.
- Benchmark: `branchsense build` of all cells prints its time (about 0.01 s).

## The template and why 13 tracks

Rails are Metal1, 0.44 um, centred on the cell edges so flipped rows share them.
Signal pins are vertical Metal1 bars centred on x = (k + 0.5) · 0.48 um. NWell
and pSD run edge to edge from 1.89 um below the top edge, so abutting cells
share one implant region; the NWell continues 0.31 um past the top edge. Cells
carry no ties: the TAP cell (3 sites) ties NWell and substrate and is placed at
most 20 um apart (LU.a/LU.b).

The default height is **13 tracks (5.46 um)**: the TADL cells stack long NMOS
trees (NAND9, XOR9) in few columns, and 13 tracks leaves about 2.7 um of NMOS
region beside a 1.89 um PMOS region that holds only precharge and sense-amplifier
devices. Every cell is built and DRC-checked at all heights 11–15 in `make test`.

All distances inside cells come from the kit's rule table (`drc_rules` in
`sg13g2_tech_mod.json`) or from the template; rule values are never typed into
the code.

## Using the library in OpenROAD

Read the kit's `sg13g2_tech.lef`, then `lib/branchsense.lef`; floorplan with
`-site branchsense_site`; make tracks aligned to the site grid
(`make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42`,
likewise for the other layers); `tapcell` with `TAP` as tap and end cap at
most 20 um apart; fill with `FILL1/2/4`; Metal1 followpins for VDD/VSS.
