<!-- Part of the branchsense documentation; start at ../README.md. -->

# Checks (`make test`)

- Rust unit tests (`cargo test`): template limits, lef21 repair, the
  all-pairs abutment sequence, the Liberty reader, the tree netlists, the
  drawing engine's chains and poly jogs, and every worst, least or greatest
  pick whose value reaches the Liberty, the datasheets, the Verilog timing
  checks or a verdict: the history screen's slowest right history and the
  largest pulse widths (`charz/history.rs`), the larger of set-up floor and
  search, the search's first clock rise and bracket, the falling-edge hold
  margin's worse condition and the raise to the nominal point
  (`charz/clocked.rs`), the domino judging time (`charz/domino.rs`), the
  largest bench figure (`charz::largest`), verify-arc's worse edge
  (`charz/verify.rs`), max_capacitance and its cap by the characterized
  range (`views/liberty.rs`), the timing-check limit of each edge
  (`views/verilog.rs`) and the datasheet's nearest table point
  (`views/datasheet.rs`). Each is fed unequal values in both orders (three
  or more: the extreme first, last and in the middle), so that min in
  place of max, < in place of >, or the first or last item in place of the
  extreme fails a test. Not unit-tested: the ngspice `.measure` MIN/MAX
  directions inside the decks (the every-vector benches and verify-arc
  re-simulate them), the loops that hand each bench's figures to these
  picks, and the abutment walk's `since_tap` reset in `checks.rs`.
- Python unit tests (`flows/reductions_test.py`, `reductions_py`): the same
  for the Python flows' picks: the waveform extremes (`waves.py`), the
  every-vector benches' worst CLK->output, lowest stay-high and highest
  stay-low output and smallest swing (`vectors.py`, `domino.py`), the SDL
  hold margins and the extreme a VDD/2 crossing is reported with
  (`hold.py`), the slowest bench evaluation and the largest
  Liberty set-up (`arcs_vs_bench.py`, `arrival.py`), the clock buffer's
  rise/fall mismatch, the row cells' worst delay (`report/unmet.py`), the
  kit flop's CLK->Q and worst logic toggle (`report/kit.py`), the
  specification check's capacitance cap, template cover and tolerance
  (`spec.py`), the antenna pin areas and worst ratio (`block/antenna.py`)
  and the LVS tolerance cases' widest and longest device and the value
  netgen finds a given fraction off (`lvs_size.py`).
  The scripts are imported, not run. `damage_reductions` runs the file on
  copies of `flows/` in `build/test/damage/reductions/`: without the test
  file, without `hold.py`, with the test file cut two thirds in (it then
  runs no test: the verdict needs "Ran N tests" and OK), and with
  arrival's slowest, hold's worst margin and antenna's largest area each
  turned round; each must fail, each with its own failure.
  A mutation run (`python3 flows/mutate/run.py`, a score, not part of
  `make test`; the tree of commit 7cf90a7, this 8-core machine,
  2026-12-18) turns each of these picks round, one change at a time
  (`flows/mutate/picks.py`: max for min, < for >, <= for < where the first
  of equals is kept, a skipped item let in, the first or last sample of a
  window left out): the unit tests failed on 30 of 31 Rust changes
  and 78 of 78 Python changes. The one that passes moves the margin
  search's probe from half a resolution above its zero estimate to half
  below: the result stays within the resolution of the boundary (tested);
  only the number of probes changes.
- Kit DRC, full deck, zero markers: every cell between TAP cells, plus an
  abutment array in which every cell stands next to every other cell (and
  itself) in rows of all four orientations (N, FS, FN, S) sharing rails, at
  the default 13 tracks.
- The other heights the template accepts (11, 12, 14, 15 tracks): every cell
  is built alone there (`flows/heights.py`); the cells that build are kit
  DRC checked the same way (between TAPs and in their abutment array) and
  each is kit LVS checked between TAPs; the cells that do not build, with
  the generator's reason, are rows of `reports/unmet.md`. How many build
  at each height: the README's [Figures of the last
  run](../README.md#figures-of-the-last-run), compared with what the run
  prints (see [The template and why 13 tracks](template.md)).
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
- W and L at each LVS set-up's tolerance (`flows/lvs_size.py`; every copy
  goes through the project's own wrapper, so a tolerance slipped into a
  wrapper or another set-up in the kit's place is seen). The kit KLayout
  deck sets no MOS W/L tolerance (its tolerance statements are all in its
  inductor and diode classes; KLayout's own number compare, measured with
  `flows/lvs.sh` on copies of NAND3_PHS1's CDL with its A2 device M7 off,
  at commit 8248a13 on this 8-core machine, 2026-12-18: W or L 1e-6
  relative off matched, 2e-6 mismatched), so it has no just-inside case; its just-past case is one database unit
  of the layout (1 nm, read from the GDS), the least length a layout can
  hold. `lvs_size_kit_row` (INV_8, BUF_1, CLKBUF, TIEHI, SDL_N) and
  `lvs_size_kit_tadl` (NAND3_PHS1, XOR3_PHD1, NAND3_DCVS, XOR3_DCVS,
  NAND3_DOM): the intact CDL must match, then four copies per cell, each
  read back to differ in the planted numbers only: the widest device's W
  1 nm above and 1 nm below, the longest device's L (with every finger in
  parallel with it) 1 nm above and below; each must be "Netlists don't
  match". Each copy changes a size only: its connections, and so the
  cell's logic function, are the intact ones. Planted
  cases: `damage_lvs_size_kit_loose` (a copy of `flows/lvs.sh` running a
  copy of the kit deck with a 2 nm MOS W and L tolerance, made by
  `flows/damage_setup.py`: all 4 of NAND3_PHS1's cases must come out
  matched, exit 1); `damage_lvs_size_no_cell` (a cell that is not built)
  and `damage_lvs_size_bad_cdl` (INV_1's CDL with a device line cut after
  its model): no verdict, exit 2. The block's set-up is below.
- The case `c-intent-cdl` (`tests/fixtures/c-intent-cdl/`, from the shared
  cases folder): kit LVS of the built XOR3_PHD1 (TAP | cell | TAP) against
  `XOR3_PHD1.ref.cdl`, a subcircuit not made by the generator (its header:
  written from the README and `tests/cases/phd1.toml`) (`flows/intent_ref.py`, the
  verdict read from the kit's log): must match. The same check fails on a
  copy of the case without its reference, with the reference cut mid-line
  (no verdict: exit 2) and with N3 at 0.8 um in the reference (mismatch).
- Damage, on copies in `build/test/damage/`, each must be caught: INV_1's pin
  Metal1 moved to M1.b − 5 nm from its neighbour (DRC must report M1.b alone); the
  contacts of INV_1's output NMOS drain removed (LVS must fail); FILL1's VSS
  rail cut (LVS must fail).
- Kit DRC at and just past its rules (`flows/drc_rules.py`, on copies of
  the tapped NAND3_DOM, which draws Activ, GatPoly, Cont, Metal1, Via1,
  Metal2, pSD and NWell; the copy flattened). Each rule's value is read from
  the kit's JSON (the table the generator and the kit's main deck read; the
  maximal deck, which holds NW.c, Gat.c and M1.d, writes its numbers in
  itself, and a number there other than the JSON's fails `drc_rules_at` or
  a past case), the step is its grid (5 nm). A fixed table of structures, each found in the
  cell by a search and edited in the cell's own shapes, except Gat.a:
  M1.a (width): a Metal1 wire stretch (the CLK input wire, 3.09 um of it) at
  0.16 um; Gat.a (width): an isolated GatPoly line 0.13 x 1 um 2 um right
  of the cell (a test structure: in NAND3_DOM every GatPoly stretch outside
  Activ is shorter than Gat.b, so a narrowed part is a Gat.b notch, a
  narrowed gate is also Gat.a1, and an end cap narrowed a grid step, run
  once, was flagged Gat.a, Gat.c and Act.c); M1.b, Gat.b, Cnt.b (space):
  the VSS rail and the end of the Y wire (Metal1), the A1 and A2 GatPoly
  contact pads, and two contacts of a TAP's substrate tie at 0.18 um;
  Cnt.c, Cnt.d (enclosure): N+ Activ and GatPoly around a contact at
  0.07 um; NW.c (enclosure): NWell around the P+ Activ at 0.31 um; Gat.c
  (extension): a GatPoly end cap over Activ at 0.18 um; M1.d (area): a
  Metal1 island under a via redrawn 0.30 x 0.30 um (0.09 um²); V1.a and
  Cnt.a (exact size): a Via1 at 0.19 um and a contact at 0.16 um square.
  After planting each structure is measured on the copy (KLayout checks at
  its number and one database unit beyond): one not at its number is no
  verdict (exit 2). `drc_rules_at`: one copy with every structure at its
  rule must give no marker. `damage_drc_width_space` (M1.a 0.155, Gat.a
  0.125, M1.b, Gat.b, Cnt.b 0.175 um), `damage_drc_enclosure` (Cnt.c, Cnt.d
  0.065, NW.c 0.305, Gat.c 0.175 um, M1.d 0.30 x 0.295 um = 0.0885 um²) and
  `damage_drc_size` (Via1 0.195 and 0.185 um wide, Cont 0.155 um square):
  per rule a copy with every other structure at its rule and that one a
  grid step past it; `flows/drc.sh` must exit 1 and name that rule alone
  (its report too), every marker within the rule's value (0.2 um at least)
  of the structure. A contact over its size is not a case: the kit's
  maximal deck takes a Cont larger than 0.16 um square as a ContBar
  (CntB.a and CntB.a1 flag it beside Cnt.a, measured at 0.165 um), and
  every contact of the tapped NAND3_DOM has its Metal1 endcap or its space
  to the next contact at its rule on one of any two adjacent sides. Ran once beside
  these (copies of the kit's KLayout tech in a scratch folder, not in
  `make test`): the deck with Gat.c at 0.175 um or without M1.a's output
  made `Gat.c` and `M1.a` fail (drc.sh clean on the past copy), and with
  M1.d at 0.095 um² made `at` fail. `damage_drc_missing` (no GDS) and
  `damage_drc_garbled` (NAND3_DOM's GDS cut two thirds in): `flows/drc.sh`
  writes no report and exits 2.
- OpenROAD reads the kit tech LEF then ours without error or warning; the
  committed `lib/branchsense.lef` equals the regenerated one. One warning
  fails it (`damage_lef_readback`): a LEF copy with INV_1 on a site no LEF
  defines gives OpenROAD's one warning, naming INV_1; a LEF cut in half and
  no LEF give errors: each fails.
- LEF antenna data (see [Antenna data](antenna.md)): `flows/lef_antenna.py` recomputes
  every signal pin's gate and diffusion area from the library GDS (KLayout
  net extraction from the pin label) and compares them with the LEF's
  ANTENNAGATEAREA / ANTENNADIFFAREA; a signal pin that reaches neither, a
  missing or extra statement, or a difference above 1e-4 um² fails it.
- The limits of `lef_vs_gds`, `lef_antenna` and `clkbuf_balance` at their
  edge (`flows/view_limits.py`, checks `limits_lef_pins`,
  `limits_lef_antenna`, `limits_clkbuf`). Each copy is the whole library
  file with one or two numbers changed (first line: a deliberate test
  bug), so a just-past copy fails on one item while every other cell and
  pin passes, and the gate must name that item alone. The limits are the
  driver's own statement of what this page says (10 %, 1e-4 um², 1e-6 um),
  not read from the gates; each gate must first pass the intact files.
  - pins: for each edge (left, bottom, right, top), the rect of
    NAND3_PHS1.CLK whose edge reaches furthest on the pin's Metal1 has that
    edge moved out as far as the Metal1 reaches (the driver measures it)
    and must pass; one database unit (1 nm)
    further it must fail naming NAND3_PHS1.CLK alone. XOR3_PHD1's SIZE
    width and height 1.2 x the 1e-6 um tolerance above and below the
    prBoundary fail naming XOR3_PHD1 alone; 0.8 x passes.
  - antenna: NAND3_PHS1.A2's ANTENNAGATEAREA and INV_1.Y's ANTENNADIFFAREA
    set to the area recomputed from the GDS ± 1.2e-4 um² fail naming that
    pin and statement alone; ± 0.8e-4 um² (both pins, opposite sides)
    passes.
  - clkbuf: at CLKBUF's middle table point (row 3, column 3), the rise
    value set 10.1 % above and below the fall value, in the delay and in
    the transition pair, fails naming that point alone (`clkbuf_balance`
    now prints each point past its limit); 9.9 % passes.
  - Copies of `flows/` with a gate loosened (lef_vs_gds taking the pin's
    Metal1 grown by 1 dbu and a 1.5e-6 um SIZE tolerance; lef_antenna 1.5e-4
    um²; clkbuf_balance 11 %) must make the driver name its just-past cases
    (`damage_limits_*_loose`), and tightened (SIZE 0.5e-6 um; 0.5e-4 um²;
    9.8 %) its just-inside ones (`damage_limits_*_tight`): exit 1. A
    missing GDS and a LEF cut after half its lines give no verdict (exit
    2: `damage_limits_no_gds`, `damage_limits_cut_lef`).
- Both LEF checks (`lef_vs_gds`, `lef_antenna`) read the LEF whole with one
  strict reader (`flows/lefgds.py`): a statement it does not know, a number
  that is not a finite number or a file that stops before END LIBRARY is no
  verdict (exit 2). Both then set the LEF beside the GDS both ways: a GDS
  cell without a macro, a macro without a cell, a Metal1 label without a
  LEF pin, a pin without a label or without USE, no macro or no cell fails
  them, each named. `kit_xor` gives no verdict (exit 2) when there is
  nothing to compare: no cell on either side, or a cell of ours with no
  shape on Activ, GatPoly or Metal1.
- Removed and garbled inputs (`flows/fail_open.py`): `fail_open_case` runs
  every input of the case `c-fail-open` (`tests/fixtures/`: the tt Liberty
  with INV_1's cell_rise and cell_fall all `nan` to verify-arc; an empty LEF,
  the LEF without MACRO INV_1 and without INV_1's PIN A to both LEF checks;
  a GDS of one empty cell to `kit_xor`, made in the run as the case
  describes it, since no GDS is committed); `fail_open_own` gives the same
  gates, and `clkbuf_balance`, 29 inputs of the same kinds that are not in
  the case (each file missing; the Liberty, LEF or GDS cut part-way; a `nan`
  in a table verify-arc does not sample, in another cell, in a pin
  capacitance; a value `0.0x5`; a table a row short; another macro, pin or
  USE dropped; a library GDS with one empty cell added). Each input must
  make its gate exit non-zero and name the cell, pin or "no verdict"; an
  input the script does not know how to make fails the check. The gates of
  commit 2a86228, before these readers were made strict, given the same
  inputs (`flows/fail_open.py case` and `own` on a worktree of that commit
  with this script copied in, this 8-core machine, 2026-12-18): all 8 case
  inputs and 26 of the 29 others passed or failed without naming what was
  wrong.
- Bad inputs (10 and 16 tracks, 12.5 tracks, a pin width off grid by 3 nm
  and by 1 nm on each side (0.199 and 0.201 um), the site and the rail width
  1 nm off grid, the template missing and cut in half, no `PDK_ROOT`, a
  `PDK_ROOT` without the kit, an unknown cell family, an unknown cell
  name): one-line error, non-zero exit, `build/` unchanged.
- Liberty: the committed LEF, Verilog and both Liberty files equal the ones
  regenerated from source (characterization is deterministic: extracted
  netlists are put in a canonical order, ngspice runs with fixed options,
  values are rounded to 3 significant digits); Yosys `read_liberty -lib` reads
  both; one arc per cell is re-simulated alone at a random table point (seed
  1 unless `--seed`, printed; each cell's point drawn from the seed and the
  cell's name, so a run of some cells checks the points the run of every
  cell checks: `verify_repeat` runs INV_1, NAND3_PHS1 and SDL_N, then the
  same with BUF_1, and compares) and must land within 10 % of the table read
  back from the file; CLKBUF rise and fall agree within 10 % over its whole
  tt table. verify-arc first reads the whole Liberty (`src/views/libread.rs`):
  every group closed, every statement parsed, every `index_N` and `values`
  list and every numeric attribute a finite number, every table as many
  rows and columns as its template's indexes; anything else fails it with
  the line, cell, pin and table named, before any simulation. A table or
  simulated figure that is not a finite number never passes the 10 %
  (`Outcome::passes`). The Verilog writer and the datasheets read the
  Liberty through the same check. For a clocked gate that re-simulation replays the evaluation
  history the Liberty names for the arc (`verify_tt`, `verify_slow`): it
  finds a table that is not what that stimulus gives (damaged, stale, read
  from another file), not a stimulus that misses the slowest case. Its
  limit with planted copies (`verify_planted_tt`, `verify_planted_slow`,
  `flows/verify_planted.py`): an intact run of INV_1 (static), XOR3_PHD1
  (TADL: CLK→H, CLK→HB), NAND3_DOM (domino: CLK→Y) and SDL_N (latch:
  H→QB/Q, HB→Q/QB) writes its report (`verify-arc --report F.json`: each
  arc's point, table values, where they were read and the simulation, at
  full precision); each copy of the Liberty sets the value at the drawn
  point of all twelve tables (each arc's rise and fall edge) to a factor ×
  that simulation. At tt, 16 copies hold one value at 1.101 or 0.899 ×
  (10.1 % off) and the other eleven at 1.099 / 0.901 ×: INV_1's A→Y and
  NAND3_DOM's CLK→Y at each factor on each edge, XOR3_PHD1's CLK→H and
  CLK→HB and SDL_N's two arcs each with rise at one factor and fall at the
  other (so every kind of arc has both edges on both sides; for the TADL
  gate the rising_edge evaluation and the falling_edge precharge tables).
  Each must exit 1, print FAIL on that cell and arc's line alone with
  10.1 %, and its report must hold that arc alone failing. Two copies with
  all twelve values inside (rise 1.099 and fall 0.901 ×, then rise 0.901
  and fall 1.099 ×) must pass. At slow: four past copies (INV_1 fall
  1.101 ×, XOR3_PHD1 CLK→H precharge 0.899 ×, NAND3_DOM precharge 0.899 ×,
  SDL_N HB→Q/QB rise 1.101 ×) and one all inside. Every planted run must
  draw the intact run's points and read each planted value back (its error
  within 1e-4 of the factor's); an intact run that fails or writes no
  report fails the check. Ran: 18 of 18 tt cases right in 98 s, 5 of 5
  slow in 31 s (verify-arc `--jobs 2`, on the shared 8-core machine); the
  tt list given a copy of the program with its limit at 40 % found all 16
  past copies passing it (the check failed). Two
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
    output's CLK→output evaluation in the Liberty at least 0.95 × and at
    most 1.5 × the slowest evaluation of the every-vector benches (every
    vector, the inputs a quarter into the low phase, the TADL gates
    driving an SDL_N; the first cycle, from the DC point, left out), at the
    bench's CLK transition and load (`flows/tadl/arcs_vs_bench.py`). The
    tables hold histories and arrivals the benches do not apply, hence the
    wider upper side. Planted, in a copy of the tt Liberty: one output at
    0.949 × (NAND9_PHS1 HB, NAND9_DOM Y) and one at 1.501 × (XOR9_PHD1 H,
    NAND9_DOM Y), the rest untouched, each fails naming it alone; 0.951 ×
    and 1.499 × pass (NAND9_PHS1 HB and XOR9_PHD1 H; NAND9_DOM Y at both);
    in a copy of the slow Liberty, against the slow benches: NAND9_PHS1 HB
    at 0.949 × and XOR9_PHD1 H at 1.501 × each fail naming it alone, 0.951
    × and 1.499 × pass; a bench run without
    its cycle list, a cycle list with a `nan` delay (NAND9_PHS1's TADL run
    and NAND9_DOM's domino run; the domino ones must name the run), a
    Liberty file missing or with a table `nan`: each fails.
  - `damage_screen_fastest_units`, `damage_screen_fastest`: a copy of the
    generator whose history screen keeps each output's fastest history
    instead of its slowest (`flows/damage_src.py screen-fastest`, one
    changed line in `charz/history.rs` `pick`). Its own unit tests must
    fail (the screen's pick on unequal delays); the tt Liberty it writes
    for NAND5_DCVS, NAND7_PHS1, XOR5_PHD1 and NAND9_DOM (one cell of each
    clocked family) must fail the bench comparison above, each cell named.
    Where the fastest and the slowest history lie close, no simulation
    tells them apart: a copy of commit 6d4ecd9 with the comparison in
    `slowest` turned round (the same pick) characterized every clocked
    cell (`branchsense char --corner tt --corner slow`, this 8-core
    machine), and `arcs_vs_bench.py` of commit 3ba49f8 set its Liberty
    beside the benches of `make test` at 6d4ecd9: 29 of the 36 outputs at
    tt and 28 at slow fell below 0.95 ×; within 5 % of the bench stayed
    the H of NAND3/5/7/9_PHS1, NAND3_PHS1's HB and the Y of NAND3_DOM and
    NAND5_DOM at both corners, and NAND3_DCVS's HB at slow. The screen's
    own unit test pins the choice for every cell.
- Damage on views: a LEF pin moved 0.5 um off its Metal1 (caught by the
  LEF-vs-GDS check), INV_1 A's ANTENNAGATEAREA halved (caught by the
  antenna recomputation from the GDS), a Liberty `cell_rise` table halved
  (caught by re-simulation).
- A block that uses every one of the 37 library cells (its instance count
  is in the README's [Figures of the last
  run](../README.md#figures-of-the-last-run); buffer trees, inverter chains, ties, a CLKBUF clock tree, and a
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
  antenna deck finds 0 markers on the merged GDS (see [Antenna data](antenna.md)), LVS
  against the routed netlist matches uniquely, OpenSTA
  with the SPEF meets set-up and hold at tt and slow with no slew,
  capacitance (max, and min where the Liberty gives one) or fan-out
  violation. The run fails if any library cell is
  missing from the routed DEF; the routed netlist simulates equal to its
  RTL in Icarus with the models' specify delays and timing checks
  (`iverilog -gspecify`, `flows/pnr/sim.sh`: 4000 fixed-seed vectors, one
  5 ns step per pclk phase, the clocked data changing a quarter period
  after pclk falls; no iverilog warning, no timing violation, outputs
  lagging their inputs) and shows the X cases (`tests/cases/block/tb_x.v`,
  see [Verilog models](verilog.md)).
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
  no source file types an SDC number of its own. An input missing, an
  SDC line it does not know (or with unbalanced brackets, or without a
  number where the value goes), a Liberty whose braces do not balance, a
  `config.mk` make refuses, or a crash reading one is "spec: cannot run"
  naming the file, exit 2. `damage_spec_values` (`flows/spec_damage.py`)
  runs the check on copies of the one file that holds each value (the
  copy's first line saying it is a deliberate test bug), the rest
  untouched: each compared number 1.2 tolerances (rel 1e-3 of the value,
  at least abs 1e-6) from the specification's value, the one the check
  wants (tests/cases/spec.toml's, or its rule's for max_capacitance and
  the noted load ranges), on each side (the clock period 4.0048 and
  3.9952 ns, an output delay of 0 at +-1.2e-06 ns): the check must fail
  and every line it fails must name that item; an integer (template
  tracks, the generator's MIN_TRACKS / MAX_TRACKS, max_fanout) one off,
  the least its file holds, and a name or path changed, the same; per
  file, every number it plants at once 0.8 tolerances above, then below
  (4.0032 and 3.9968 ns): the check must pass; the first SDC, the first
  Liberty, `config.mk` and the first STA log removed, and each garbled
  (the SDC, Liberty and `config.mk` cut two thirds in mid-line, the STA
  log's RC line cut in half): no pass, naming that file (the SDC and
  Liberty "cannot run"; the cut `config.mk`, which make still reads, and
  the STA log fail the items they no longer give, naming the file). 199
  copies measured (171 just past or changed, among them a
  `min_capacitance` on an output without a noted load range and the noted
  `min_capacitance` and `max_capacitance` of a clocked output past its
  load range on each side; 20 just inside; 8 inputs): 165 s with two
  jobs on this machine (each run of the check about 1.5 s; `make test`
  runs them JOBS at a time).
- make block's STA verdict (`flows/block/sta_verdict.py`, called by
  `flows/block/run.sh` for each corner on `flows/block/sta.tcl`'s
  machine-read lines): each corner's worst setup and hold slack >= 0, with
  the endpoints of negative slack named; no max_transition,
  max_capacitance, min_capacitance or max_fanout violation, each pin named
  with its limit; a slack of `none` (no timed path) fails a block with
  clocked cells; a missing log, an Error or Warning line, a machine line
  missing, repeated or unparsed, or a count that disagrees with the pins
  named is an error. Both STA scripts stop with an error on a Liberty table
  value that is not a decimal number (OpenSTA 3.1.0 read `nan` in a
  `hold_falling` table without a word and timed the path with it). The
  planted cases (finals, on the routed every-cell block, tt and slow; each
  times the block with the intact Liberty in its own folder and plants from
  that report, `flows/sta_planted.py`): the instance holding the judged
  check is put on a copy of its cell in a Liberty copy (a netlist copy
  names it; both first lines say DELIBERATE TEST BUG), so no other check
  moves. `block_setup_past_*` / `block_hold_past_*`: the worst slack moved
  to −1 ps (the endpoint's setup or hold groups shifted by the intact slack
  + 1 ps, or, for an output port, the last cell arc's cell_rise and
  cell_fall later (setup) or earlier (hold) by it): the verdict fails
  naming that endpoint alone (ran on the build of commit 1a57692: tt setup
  g_XOR5_DCVS/A4_N, 0.6855 ns moved; tt hold r[7] through BUF_1 e7_c_s4,
  0.2867 ns; slow setup xh[11] through BUF_1 ob_xh11, 0.1230 ns; slow hold
  g_NAND9_DOM/A1, 0.3313 ns); `block_*_inside_*`: +1 ps, met with that
  slack. `block_max_slew_past_*`, `_max_capacitance_`,
  `_min_capacitance_`, `_max_fanout_`: the pin the intact run reports worst
  for that limit given a limit two units of the report's last digit
  (0.0002 ns or pF; fanout one) past its value (below a max limit, above
  min_capacitance): exactly that pin named, the only violation;
  `block_*_inside_*`: the same distance inside, met (tt: CLK of
  g_NAND5_PHS1 0.1655 ns, HB of g_XOR9_DCVS 0.0283 pF, min on H of
  g_XOR9_DCVS 0.0203 pF, fanout 2 on H of g_NAND3_DCVS; slow: 0.2489 ns,
  H of g_NAND7_PHS1 0.0079 pF, min on H of g_XOR9_PHD1 0.0084 pF, fanout 2
  on H of g_NAND7_PHS1). Removed and garbled inputs
  (`block_verdict_log_missing`, `_log_garbled`: the setup line reading
  nan, `_none`: setup `none` with 20 clocked cells, `_lib_missing`,
  `_lib_nan`: BUF_1's cell_rise nan): each fails naming it. 29 cases, each
  under 2 s on this 8-core machine.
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
- Kit DRC: a KLayout crash (no report written) is run again, five runs at most, and said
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
  the kit KLayout deck, measured (written down with commit c2d47d7, the
  run's command and machine not recorded): with the XOR cells in the block it reports
  "Netlists don't match" on a DRC-clean, correctly wired block. Flattened, it
  pairs the twin tree nodes u(i,0)/u(i,1) by guess (60 nets "match with
  warning", 24 PreH-Diff-1 tree devices mismatched); cell by cell, the XOR
  cells are symmetric under A1<->A1_N with H<->HB, so their pins get assigned
  by guess and one or two XOR instances fail, a different pair on each run.
  Netgen refines the whole graph from the named block ports and resolves
  symmetries by pin name. Every cell alone is still compared by the kit
  KLayout deck. Damage on the block, caught: the nets on XOR9_DCVS's A1
  and A1_N exchanged (the half of the cell's symmetry that changes the
  function).
- W and L at the block set-up's tolerance (`lvs_size_netgen`,
  `flows/lvs_size.py netgen`, through `flows/lvs_netgen.sh` on the block's
  one extraction). The tolerance is read from the kit's netgen setup
  (`property ... tolerance {w 0.01} {l 0.01}` for sg13_lv_nmos and
  sg13_lv_pmos); netgen merges parallel devices (W added, L equal) and
  calls a pair different when 2|a-b|/(a+b) is above it. In one instance of
  each kind of cell (g_XOR9_PHD1, g_NAND9_PHS1, g_XOR9_DCVS, g_NAND9_DOM,
  the latch l_NAND3_PHS1, the CTS root CLKBUF, xinv0, tie_hi) the widest
  device's W (in XOR9_PHD1: N3 between S and F, 1 um) and the longest
  device's L, as netgen merges them, are moved 1.2 times the tolerance
  above and below (each must be "Circuits match uniquely." with "Property
  errors were found.", the one property error on that device and
  parameter at the planted value) and 0.8 times above and below (each must
  match); the intact schematic must match first. As in the cell cases,
  only sizes change, never a connection. Planted cases:
  `damage_lvs_size_netgen_loose` and `_tight` (copies of
  `flows/lvs_netgen.sh` reading a set-up that sources the kit's and then
  sets the MOS tolerance to 0.015 and to 0.007, made by
  `flows/damage_setup.py`): g_XOR9_PHD1's 4 past cases must come out
  matched, and its 4 inside cases not matched (exit 1);
  `damage_lvs_size_no_layout` (no extraction),
  `damage_lvs_size_cut_layout` (the layout netlist cut two thirds in: the
  intact control cannot match) and `damage_lvs_size_no_tolerance`
  (PDK_ROOT at a copy of the kit whose netgen setup has no tolerance
  statement): no verdict, exit 2.
- Dynamic cells, post-extraction, every input vector at tt and slow against
  their Verilog models (see [TADL cells](cells.md)): PreH-Sing-1 NANDs, PreH-Diff-1
  XORs, DCVS XORs and NANDs (with an SDL_N load), domino NANDs; the SDL_N and
  SDL_P latches hold both values through a precharge phase at slow.
  The TADL and DCVS bench (`tadl_vectors`, `flows/tadl/vectors.py`) fails
  a cell/corner run on a mismatch with the model, on the output that stays
  high below VDD/2 anywhere from the start of the CLK rise to the start of
  the CLK fall (a stay-high dip), on H and HB not within 10 % of their
  rails at the end-of-evaluation sample (50 ps before the 50 % point of
  the CLK fall: full swing), on H or HB below 0.9 VDD at the end of the
  next precharge (50 ps before the 50 % point of the next CLK rise:
  precharge), or on Q or QB not within 10 % of their rails there (latch
  hold). The domino bench (`domino_vectors`, `flows/tadl/domino.py`)
  fails one on Y above 10 % VDD at the end of precharge (50 ps before the
  50 % point of the CLK rise), or back above it after falling below it in
  the low phase; on Y not within 10 % of its rail at the end of
  evaluation (50 ps before the 50 % point of the CLK fall); or, in a
  cycle with AND = 0, on Y above 10 % VDD anywhere from the start of the
  CLK rise to the end of the CLK fall (a stay-low glitch). Each bench's
  `run` simulates (the run folder keeps `wave.txt`, and `bench.json` with
  cell, corner, VDD, period, duty, edge, the stop time and the vector of
  each cycle; the TADL bench also `verilog.txt`, the Icarus reference of
  each cycle) and then judges that folder; `vectors.py judge RUNDIR...`
  and `domino.py judge RUNDIR...` judge saved folders alone (the same
  summaries and a closing count, exit 1 if any fails; a folder or file
  missing or garbled is an ERROR naming it). The planted cases (final
  checks on copies of this run's NAND3_PHS1 and XOR3_PHD1 run folders at
  tt and slow, the four judged together, and of NAND3_DOM's at tt and
  slow, the two judged together, in `build/test/damage/bench_planted_tadl/`
  and `bench_planted_domino/`; made by `flows/tadl/bench_planted.py`
  through `plant_wave.py` at the judge's own sample times, each bench's
  `sample_times`; δ = 1 % of VDD, 12 mV at tt and 10.8 mV at slow):
  - `damage_tadl_stay_high`: the output staying high set to VDD/2 − δ in
    the middle of the evaluation window: NAND3_PHS1 tt cycle 20 HB
    (0.588 V), then XOR3_PHD1 slow cycle 26 H (0.5292 V);
  - `damage_tadl_full_swing`: at the end-of-evaluation sample, the output
    staying high at 0.9 VDD − δ (NAND3_PHS1 slow cycle 35 H, 0.9612 V),
    then the fallen one at 0.1 VDD + δ (XOR3_PHD1 tt cycle 28 HB,
    0.132 V);
  - `damage_tadl_precharge`: at the end of the precharge after the cycle,
    H at 0.9 VDD − δ (NAND3_PHS1 tt cycle 40, 1.068 V), then HB
    (XOR3_PHD1 slow cycle 60, 0.9612 V);
  - `damage_tadl_latch_hold`: there, Q holding high at 0.9 VDD − δ
    (NAND3_PHS1 slow cycle 44, 0.9612 V), then QB holding low at
    0.1 VDD + δ (XOR3_PHD1 tt cycle 70, 0.132 V);
  - `damage_domino_precharge`: Y at 0.1 VDD + δ at the end of precharge
    (NAND3_DOM tt cycle 17, 0.132 V), then in the middle of the low phase
    of a cycle whose Y was low already (slow cycle 31, 0.1188 V);
  - `damage_domino_evaluation`: Y at the end of evaluation at
    0.9 VDD − δ in a cycle with AND = 1 (slow cycle 12, 0.9612 V), then
    at 0.1 VDD + δ in one with AND = 0 (tt cycle 27, 0.132 V); that
    sample lies in the stay-low window, so no sample fails the
    evaluation's low rail alone: this case must fail that cycle with both
    terms, evaluation and stay-low glitch;
  - `damage_domino_glitch`: Y at 0.1 VDD + δ in the middle of the
    evaluation of a cycle with AND = 0 (slow cycle 52, 0.1188 V).
  Each must fail (exit 1) with the planted run alone failing: its RESULT
  naming the case's term(s), one each, its "!" lines all on the planted
  cycle, one per term, holding the planted value (to 1 mV, as the judge
  prints it), the other runs passing and the closing count naming that
  run alone; each case first needs the intact copies to pass. The limits
  are typed in `bench_planted.py` as stated here, not read from the
  benches' code (a judge whose limit moved no longer gives these
  verdicts). `tadl_planted_inside` and `domino_planted_inside`: the same
  thirteen samples δ inside (VDD/2 + δ: 0.612 V tt, 0.5508 V slow;
  0.9 VDD + δ: 1.092 V tt, 0.9828 V slow; 0.1 VDD − δ: 0.108 V tt,
  0.0972 V slow): each passes with every run. `damage_tadl_judge_input`:
  a `wave.txt` removed, a `wave.txt` line cut to half its length, a
  `verilog.txt` removed, one cycle's line gone from a `verilog.txt`, a
  `bench.json` removed, a `bench.json` cut two thirds in, a run folder
  gone; `damage_domino_judge_input` the same without `verilog.txt`: each
  fails with that run's ERROR naming the file and its fault (missing, the
  line not 8 (domino: 4) numbers, no reference for that cycle,
  unreadable, no run folder), the others passing. Measured (these eleven,
  each run alone on copies of NAND3_PHS1, XOR3_PHD1 and NAND3_DOM runs
  at tt and slow made by this code, on this 8-core machine): each as
  expected, 1 to 12 s each. Run by hand (not a check): copies of
  `vectors.py` with the full-swing limit of the output staying high at
  0.89 VDD, with the stay-high limit 20 mV above VDD/2, and with Q's
  high-rail latch limit at 0.8 VDD, and a copy of `domino.py` with the
  glitch limit at 0.11 VDD: in each the cases on that limit came out
  "NOT as expected" (`swing_high_past`; both stay-high inside cases;
  `latch_q_high_past`; `glitch_past` and `eval_low_past`), the others as
  expected.
- SDL hold (`sdl_hold`, `flows/tadl/hold.py run`): SDL_N and SDL_P,
  extracted, at slow (1.08 V), store Q = 1, 0, 1, 0, each held through a
  2 ns precharge phase. A run passes if both latch inputs sit within
  0.05 VDD of their precharge level at the operating point and, in every
  store, Q and QB end the hold phase (50 ps before the next evaluation)
  at least 0.4 VDD (0.432 V) from VDD/2 on their own side, each within
  0.1 VDD of its rail, and neither crosses VDD/2 anywhere in the hold
  phase. Measured: margin 0.540 V (0.5 VDD) on both cells. `run` simulates
  (ngspice; the run folder keeps `wave.txt` and `run.json`: cell, corner,
  latch kind, VDD, the limit, the stop time, each store's value and hold
  window) and then judges that folder; `hold.py judge RUNDIR...` judges
  saved folders alone (same report, a closing count, exit 1 if any
  fails) and names each failing store, output and term ("FAIL store K
  (Q=V, hold ...) QB: end margin ..." or "... crossed VDD/2 ...", "FAIL
  operating point: H at ..."). `damage_hold_cut_SDL_N`, `_SDL_P`: a copy
  with the Q feedback gates cut loses a stored value (LOST).
  The planted cases (final checks on copies of this run's two run folders
  in `build/test/damage/hold_planted/`, both judged together, made by
  `flows/tadl/hold_planted.py` at the judge's own sample times through
  `hold.hold_windows`; δ = 1 % of VDD = 10.8 mV; stores 1 and 3 hold
  Q = 1, stores 2 and 4 Q = 0):
  - `damage_hold_margin_high`: an output holding high set to
    0.9 VDD − δ = 0.9612 V at its end-of-hold sample (margin 0.4212 V
    against 0.432 V): SDL_N store 1 Q, then SDL_P store 2 QB;
  - `damage_hold_margin_low`: an output holding low at
    0.1 VDD + δ = 0.1188 V: SDL_N store 3 QB, then SDL_P store 4 Q;
  - `damage_hold_cross`: one sample in the middle of the hold window
    across VDD/2 by δ, the end value intact: SDL_P store 3 Q (high) at
    0.5292 V, SDL_N store 1 QB (low) at 0.5508 V;
  - `damage_hold_op`: one input's first sample (the operating point)
    0.05 VDD + δ off its precharge level: SDL_N's H at 1.0152 V, SDL_P's
    LB at 0.0648 V (this copy is written by `hold_planted.py` in
    `plant_wave.py`'s form: `plant_wave.py` sets samples strictly inside
    a wave only).
  Each must fail (exit 1) with exactly one FAIL line in the reports, in
  the planted cell's, naming that store, output and term (or that input)
  with the planted margin, extreme or value to 0.1 mV, the table row LOW
  (margin) or LOST (crossing), the other cell passing and the closing
  count 1 of 2 naming that run alone. `hold_planted_inside` and
  `hold_op_inside`: the same eight samples δ inside (0.9828 V and
  0.0972 V at the end of hold, 0.5508 V high and 0.5292 V low mid-hold,
  H at 1.0368 V, LB at 0.0432 V): each passes, 2 of 2.
  `damage_hold_judge_input`: SDL_N's `wave.txt` removed, SDL_P's
  `wave.txt` with one line cut to half its length, SDL_P's `run.json`
  removed, SDL_N's `run.json` cut two thirds in: each fails with the
  planted folder's ERROR naming that file and its fault (missing, the
  line not 5 numbers, unreadable), the other cell passing. Measured
  (`sdl_hold`, the two cut checks and these seven, run alone in that
  order on this 8-core machine): each as expected, 0 to 2 s each.
- Static row cells, post-extraction (`row_vectors`, `flows/row_vectors.py`):
  INV, BUF and CLKBUF every input vector at tt and slow against their
  Verilog models, TIEHI/TIELO one 2 ns vector from the DC operating point
  (no source changes), each output sampled 50 ps before the next vector
  (`row_vectors.sample_times`) within 0.1 VDD of the model's rail (either
  side of it); TAP and FILL: a DC sweep of the supply from 0 to VDD in 20
  steps, the largest supply current of the sweep
  (`row_vectors.largest_current`, unit-tested in `reductions_py`) below
  1 nA. Each cell and corner is simulated into its run folder
  (`build/row/CELL_CORNER/`: `run.json` with cell, corner, VDD, kind,
  inputs and outputs; `model.txt`, the Verilog model's outputs from
  Icarus; `wave.txt` or `supply.txt`) and then judged from that folder
  alone; `row_vectors.py --judge RUNDIR...` judges saved folders (the
  same line per folder, then the count; a missing or garbled file is an
  ERROR line naming it, as is a wave ending before its last sample time
  or a sweep without its 21 points). `damage_row`: a copy of INV_1 with
  its NMOS gate on VSS and a copy of FILL1 with a 1 kOhm rail short, each
  run at tt, must give the count 0 passed, 1 failed with one FAIL line
  naming INV_1's Y in vector [1] (1.307 V, model 0) and FILL1's supply
  current (1.2 mA at VDD = 1.2 V); a crash or another failure is not a
  catch.
  The planted cases (final checks on copies of this run's folders in
  `build/test/damage/row_planted/`, made by `flows/row_planted.py` through
  `plant_wave.py` at the judge's own sample times, each copy judged with
  the other 29 intact folders; δ = 1 % of the limit: 0.001 VDD, 1.2 mV at
  tt and 1.08 mV at slow, and 0.01 nA):
  - `damage_row_rail_high`: an output the model holds high at
    0.9 VDD − δ (INV_1 tt vector [0] Y 1.0788 V; TIEHI slow Y 0.97092 V)
    and at 1.1 VDD + δ (CLKBUF tt vector [1] X 1.3212 V);
  - `damage_row_rail_low`: one held low at 0.1 VDD + δ (BUF_2 slow
    vector [0] X 0.10908 V; TIELO tt Y 0.1212 V) and at −0.1 VDD − δ
    (INV_8 slow vector [1] Y −0.10908 V);
  - `damage_row_supply`: the sweep's middle point (VDD/2) drawing
    1.01 nA (FILL2 tt) and −1.01 nA (TAP slow).
  Each must fail (exit 1) with exactly one line not PASS, a FAIL naming
  that cell, corner, vector and output (or the supply current and the
  supply it is at) with the planted value, and the count 29 passed,
  1 failed. `row_rail_inside`, `row_supply_inside`: the same samples δ
  inside (1.0812, 0.97308, 1.3188, 0.10692, 0.1188, −0.10692 V; 0.99 nA,
  −0.99 nA) pass, 30 of 30. `damage_row_judge_input`: INV_2 tt's
  `wave.txt` removed, BUF_4 slow's `wave.txt` with a line cut to half
  its length, BUF_1 tt's `wave.txt` cut before its last sample time
  (3.95 ns), FILL4 slow's `supply.txt` removed, FILL1 tt's `supply.txt`
  without its last sweep point, INV_4 tt's `model.txt` removed, TIEHI
  tt's `run.json` removed: each one ERROR line naming that cell, corner
  and file, the other 29 passing; BUF_1 tt's `wave.txt` cut just after
  its last sample time passes. Measured (the harness, this 8-core
  machine, on run folders of this code made outside `build/`): each as
  expected, 1 to 3 s each.
- Kit compositions (`kit_compositions`, `flows/report/kit.py`, the record's
  kit side): each bench (clk->Q, logic, energy, leakage) of each function
  at tt and slow is simulated into its run folder
  (`build/report/kit/runs/FUNC_CORNER_KIND/`: `run.json` with function,
  corner, kind, VDD, tstop and the stimulus; `wave.txt` or `leak.txt`) and
  then judged from it alone; `kit.py --judge RUNDIR...` judges saved
  folders (PASS, FAIL with the reason, or ERROR naming a missing or
  garbled file, then the count). Judged limits: every transient's last
  sample at tstop × (1 − 1e-6) or later; the leakage sweep ends at
  RESET_B = VDD within 1 uV with Q within 0.01 VDD of VSS and Q_N within
  0.01 VDD of VDD; in the energy bench y, sampled 0.1 ns before each
  cycle's closing CLK rise (`kit.y_sample_time`), within 0.1 VDD of the
  function's rail. The planted cases (final checks on copies in
  `build/test/damage/kit_planted/`, made by `flows/report/kit_planted.py`,
  each copy judged with the other 63 intact folders; δ = 1 % of the
  limit; the leakage sweep's last point and a transient's end are the
  last sample of their files, which `plant_wave.py` does not set, so
  those copies are written by `kit_planted.py` in its form):
  - `damage_kit_y`: y held high at 0.9 VDD − δ (NAND3 tt cycle 5,
    1.0788 V) and 1.1 VDD + δ (XOR9 slow cycle 9, 1.18908 V), held low
    at 0.1 VDD + δ (XOR5 slow cycle 6, 0.10908 V) and −0.1 VDD − δ
    (NAND7 tt cycle 11, −0.1212 V);
  - `damage_kit_q`: Q at 0.01 VDD + δ (NAND5 tt, 0.01212 V) and
    −0.01 VDD − δ (XOR3 slow, −0.010908 V), Q_N at 0.99 VDD − δ (NAND9
    slow, 1.069092 V) and 1.01 VDD + δ (XOR7 tt, 1.21212 V), RESET_B at
    VDD − 1.01 uV (XOR9 tt) and VDD + 1.01 uV (NAND3 slow);
  - `damage_kit_tstop`: the last sample at tstop × (1 − 1.01e-6) (NAND3
    tt clk->Q, 21.99997778 ns; XOR9 slow logic, 71.99992728 ns).
  Each must fail with exactly one line not PASS, a FAIL naming that
  folder and term alone with the planted value, and the count 63 passed,
  1 failed. `kit_y_inside`, `kit_q_inside`, `kit_tstop_inside`: the same
  samples δ inside (1.0812, 1.18692, 0.10692, −0.1188 V; 0.01188,
  −0.010692, 1.069308, 1.21188 V, VDD ∓ 0.99 uV; tstop × (1 − 0.99e-6))
  pass, 64 of 64. `damage_kit_judge_input`: NAND3 slow energy's
  `wave.txt` removed, XOR3 tt logic's `wave.txt` and XOR5 tt leakage's
  `leak.txt` each with a line cut to half its length, NAND7 slow
  leakage's `leak.txt` removed, NAND9 tt clk->Q's `run.json` removed,
  XOR7 slow energy's `run.json` cut two thirds in: each one ERROR line
  naming that file, the other 63 passing. Measured as the row cells'
  (harness, run folders made outside `build/`): each as expected, 1 to
  3 s each; copies of the two judges with the 0.1 VDD bands 2 % wider,
  the abs() of the output, current and Q checks dropped, the largest
  current turned into the least, and the tstop tolerance 2 % wider each
  turned the cases on that limit "NOT as expected".
- A KLayout XOR of Activ, GatPoly and Metal1 of every cell against every
  sg13g2_stdcell cell (origins aligned, four orientations) finds no equal
  pair (`flows/kit_xor.py`); a kit inverter planted in a copy
  (`flows/damage.py kit_plant`) is found in each of the four orientations
  (`damage_kit_plant`, `_mirror`, `_m0`, `_r180`: the pair named with its
  orientation), and the same inverter with one Metal1 shape clear of its
  extent moved one database unit (1 nm) is XORed and found not equal, so
  `kit_xor` passes it (`kit_xor_nudged`: the equality is exact, not a
  tolerance).
- Clocked Liberty: OpenSTA reports a register-to-register path NAND3_PHS1 →
  SDL_N → NAND3_PHS1 with set-up and hold checks met at both corners;
  verify-arc re-simulates the clocked arcs too. The same block with an
  8 ns clock (`sta_hold_falling_tt`, `_slow`): u1's inputs changing
  2.1 ns into the 4 ns high phase (input delay −1.9 ns from the CLK fall)
  violate its falling-edge hold (tt, in `.ci/run` on a clean clone of
  commit 2a9422a, this 8-core machine: slack −1.70 ns; without the
  `hold_falling` groups OpenSTA reports the hold met by +0.35 ns: the case
  this check exists for), and changing 0.3 ns after the fall meet every check.
  Damage, each caught: every `hold_falling` group removed from a copy of
  the tt Liberty (the mid-high-phase change is no longer flagged);
  NAND3_PHS1's falling-edge holds 1 ns larger (the low-phase change is
  flagged). Both verdicts are `flows/sta_planted.py tadl` / `falling` on
  `flows/sta_tadl.tcl`'s slack and violator lines: the reg-to-reg setup
  and hold slack and every endpoint of negative slack named. Planted
  cases just past and just inside each judged slack, at tt and slow (the
  slacks below from the Liberty files of commit 1a57692's build; each
  runs the gate on the intact Liberty in its own folder and reads the slack
  from that report; the instance holding the check is put on a copy of
  NAND3_PHS1 whose groups are shifted by that slack less the target, in a
  Liberty copy and a netlist copy whose first lines say DELIBERATE TEST
  BUG): `sta_tadl_setup_past_*` (u2/A1's setup groups larger by the
  slack + 1 ps, tt 1.0813 ns, slow 0.7971 ns: fails naming "setup u1->u2
  slack −0.0010 ns VIOLATED at u2/A1" alone), `sta_tadl_setup_inside_*`
  (slack + 0.0010 ns: passes), `sta_tadl_hold_past_*` /
  `_hold_inside_*` (u2/A1's hold groups, tt 0.2563 ns, slow 0.4814 ns);
  `sta_hf_low_past_*` (u1/A1's hold_falling larger by the 0.3 ns-after-the-
  fall slack + 1 ps, tt 0.5016 ns, slow 0.6289 ns: fails "NOT CLEAN: hold
  VIOLATED at u1/A1 (slack −0.0010 ns)" alone), `sta_hf_low_inside_*`;
  `sta_hf_high_past_*` (hold_falling smaller by the high-phase slack's size
  + 1 ps, tt −1.6984 ns, slow −1.5711 ns: u1/A1's hold at +0.0010 ns is
  no longer flagged, fails "NOT FLAGGED" naming u1/A1),
  `sta_hf_high_inside_*` (−0.0010 ns: still flagged, passes). Removed and
  garbled inputs (`sta_tadl_input_lib_missing`, `_lib_cut`: the tt
  Liberty cut after 9600 lines, `_lib_nan`: NAND3_PHS1 A1's hold_falling
  nan, `_log_missing`, `_log_garbled`: the setup slack line reading nan):
  each fails naming it. 21 cases, each under 2 s on this 8-core machine.
- Verilog models against the Liberty they are read from
  (`flows/verilog_vs_lib.py`, check `verilog_vs_lib`): every specify path
  delay and every timing-check limit of the regenerated models
  (`build/branchsense.v`) and of the committed ones (`lib/branchsense.v`)
  is read back and compared, edge by edge, with the tt Liberty of the same
  run (and the committed one), interpolated at the point
  [Verilog models](verilog.md) states (read from that sentence, not from
  the generator's set-up), with the script's own Liberty reader
  (`flows/tadl/libarc.py`, not the Rust one the writer uses). What each
  number must be follows from the Verilog construct, not from the writer:
  in `(I => O) = (r, f)` r is O's rising delay, so it must be the
  Liberty's `cell_rise` of O related to I, f its `cell_fall`, whichever
  timing group holds each (for a precharged-high gate the rise is the
  `falling_edge` group's, the precharge); a single delay only where the
  arc has one of the two tables; `$setup` / `$hold` / `$nochange` of a
  data edge: `setup_rising` / `hold_rising` / `hold_falling`, the
  `rise_constraint` for posedge data and `fall_constraint` for negedge, 0
  for a negative value. The Icarus blocks are read line by line too: each
  message's check, pin and edge, the number it compares with, the time it
  compares (the data edge's own for `$setup`, the CLK rise for `$hold`,
  the CLK fall for `$nochange`) and the branch it sits in. The limit is
  the writer's rounding: within half a unit of the Liberty value's third
  significant digit (0 exactly for 0). Every Liberty delay arc and
  constraint must be in the models, in the specify and the Icarus blocks,
  and nothing without one; the header must name the Liberty and the same
  point. A line it cannot read, a file it cannot open, a table it cannot
  interpolate or a crash is exit 2, never a pass. At 0.08 ns / 3 fF it
  compares 98 path delays, 1152 specify and 3456 Icarus limits (the
  Icarus blocks repeat each hold and no-change check in two branches).
  Planted cases, each run on every `make test`:
  - `damage_verilog_numbers`: copies of `build/branchsense.v`
    (`flows/damage_views.py`), one cell damaged in each, the rest intact,
    and the check must name that cell only: one number 1.2 half units
    (of its third significant digit) above and below the Liberty value in
    the rise slot and the fall slot of a clocked path (NAND3_PHS1
    `(CLK => H)` rise 0.191 -> 0.1916 and 0.1904; XOR7_DCVS `(CLK => HB)`
    fall 0.364 -> 0.3646 and 0.3634), in a latch path (SDL_P `(L => Q)`
    0.2 -> 0.2006 and 0.1994) and a static cell's path (BUF_4 `(A => X)`
    fall 0.116 -> 0.1166 and 0.1154), a `$hold` limit above (NAND7_DCVS,
    1.67 -> 1.676), an Icarus hold limit above (NAND5_PHS1, 1.7 -> 1.706)
    and one below (NAND7_PHS1, 0.137 -> 0.1364); a set-up limit in the
    specify block (XOR3_DCVS `$setup(negedge A2)`) and in the Icarus block
    (NAND9_DOM posedge A8) 1.2 half units above and below the exact
    Liberty value (0.633813 -> 0.634413 and 0.633213: the set-up at
    0.08 ns is interpolated between the table's 0.01 and 1.2 ns, so the
    written 0.634 is itself up to one half unit from it; the number is set
    by `flows/verilog_near.py`, which reads the Liberty with the check's
    own reader and moves by its own half unit); a `$nochange` limit
    1e-06 ns above and below 0 where the Liberty value is negative
    (NAND3_PHS1 negedge A2, written as 0: the limit is 0 exactly, no
    rounding to be inside of); NAND9_PHS1's
    `(CLK => HB)`, NAND5_DOM's `(CLK => Y)` and INV_2's `(A => Y)` with
    their two delays exchanged; SDL_N's `(H => Q)` with the delay of
    `(HB => Q)` (wrong arc); NAND3_DOM's path removed, a path
    `(A1 => H)` added to NAND3_PHS1, one `$nochange` removed from
    XOR5_PHD1; an Icarus no-change check timed from the CLK rise; the
    header's point at 0.03 ns; and the models checked against the slow
    Liberty.
  - `verilog_vs_lib_inside`: the same kind of copies 0.8 half units off,
    which must pass: the clocked path's rise (0.1914, 0.1906) and fall
    (0.3644, 0.3636), the latch path (0.2004, 0.1996), the static path
    (0.1164, 0.1156), the specify and the Icarus set-up limit 0.8 half
    units above and below the exact Liberty value (0.634213, 0.633413), a
    `$hold` above and one below, and an Icarus hold limit below (15
    copies). A `$nochange` limit of 0 has no inside case: its limit is 0
    exactly.
  - `damage_verilog_vs_lib_input`: no models, no Liberty, either cut two
    thirds in, a specify line and an Icarus line garbled, and
    `docs/verilog.md` without its point: exit 2 each.
  - `damage_verilog_swap`, `damage_verilog_latch_arc`,
    `damage_verilog_point`, `damage_verilog_hold_arcs`: copies of the
    generator's source (`flows/damage_src.py verilog-*`) whose Verilog
    writer gives each precharged-high gate's two delays in the other
    order; takes each latch path's delay from the arc of the latch's
    first input; reads the tables at 8 fF; reads each hold limit from the
    other hold group. Each copy is built and writes its models from this
    run's tt Liberty (`branchsense verilog`); the check must fail on
    them and name exactly the cells the fault reaches (the 16
    precharged-high gates; SDL_N and SDL_P; the header and every cell with
    a delay arc; every clocked gate).
- Verilog models against the routed block (after it is built; each a
  damaged copy of `build/branchsense.v` that `flows/pnr/sim.sh` must
  fail, for its own reason): every specify path delay 0 (no output lags
  its inputs); the `__ICARUS__` guards of the specify timing checks
  removed (iverilog warns of checks it ignores); the notifier no longer
  driving X (the late change leaves H/HB known); SDL_N keeping its state
  on an unknown input, as the old model did (the X does not reach Q);
  NAND3_PHS1 evaluating an unknown input as Verilog operators do (X on A2
  with A3 = 0 gives known H/HB).
  The simulation's verdict reads only the four logs it keeps
  (`flows/pnr/sim.sh --judge OUTDIR` gives it on a saved folder; a run
  simulates and then gives the same verdict). Its limits are counts:
  0 lines in each iverilog log; in `tb.log` a SIM PASS line, 0 SIM FAIL,
  MISMATCH and TIMING VIOLATION lines, and the lag count of its SIM DELAYS
  line at least 1 step; in `tb_x.log` an XTEST PASS line, 0 XTEST FAIL
  lines, one late-change mark followed by one recovery mark, at least one
  TIMING VIOLATION line of g_NAND3_PHS1 and one of g_NAND3_DOM between
  them and 0 outside; each vvp log ending with vvp's `$finish` line.
  `damage_sim_planted` (`flows/pnr/sim_planted.py limits`): copies of
  the logs the every-cell block's run saved (`build/pnr/sim`), one line
  added, changed or removed in each: 1 iverilog warning line for `tb.v`,
  for `tb_x.v` (fails naming that bench alone); 1 TIMING VIOLATION line,
  1 MISMATCH line, a SIM FAIL line, the SIM PASS line removed, the lag
  count 0 of 4000 steps in `tb.log`; the g_NAND3_PHS1 violation copied
  one line before the late-change mark and one line after the recovery
  mark, g_NAND3_PHS1's or g_NAND3_DOM's violation removed (fails naming
  that gate alone), the recovery mark removed, an XTEST ok line made an
  XTEST FAIL line, the XTEST PASS line removed in `tb_x.log`: each fails
  with its own reason. The lag count 1 of 4000, the violation copied one
  line after the late-change mark and one line before the recovery
  mark, and the unchanged copy pass. `damage_sim_inputs`: each of the
  four logs removed, `tb.log` and `tb_x.log` without their last line
  (the `$finish` line) and cut to half their bytes, the lag count not a
  number, the late-change mark garbled: each fails naming it. The lag
  count inside `tb.v` (it fails at 0 steps) is reached by a simulation
  only at 0 (the zero-delay copy above, the first count past its limit);
  no models copy that lags in exactly 1 step was made, so its side just
  inside is probed on the printed count alone. The 1 ps at which `tb.v`
  looks for the lag is a time in the test bench, not a count, and has no
  planted case.
- Datasheets and `reports/area.md` / `area.csv` must equal the ones
  regenerated in the run (the record from this run's benches; a number
  changed in a copy is caught). `flows/report/report.py --check` names
  each figure that differs by function, style and column with both values
  (a row in one file only, or another line, by its number); a committed
  file's leading comment lines (`#` in the CSV, `<!-- -->` in the
  Markdown: a planted copy's header) are no part of the record.
  `damage_report_digit` (`flows/report/report_planted.py`): copies of the
  record with one figure one unit of its last printed digit up and down,
  NAND3 TADL delay tt in `area.md` (228 -> 229, 227) and XOR5 DCVS
  energy_tt in `area.csv` (40.6 -> 40.7, 40.5): each fails naming that
  figure alone (exactly one difference line, with the committed and the
  regenerated value). 4 runs of the check, each re-running the leakage
  benches: 22 s measured with two cores.
- The targets of `reports/unmet.md` (`flows/report/unmet.py`, targets in
  `tests/cases/targets.toml`, read there, not typed in the test):
  `damage_unmet_targets` (`flows/report/unmet_planted.py`) runs unmet.py
  on a copy of the one input of each target kind with every item of that
  kind just inside its target (no row of that kind may appear) and with
  one item just past it (exactly one row, naming it): stage area ratio
  (`reports/area.csv`, 0.999 x each target; XOR3 at 1.001 x: 0.75075
  against 0.75), shrink (LEF SIZE widths at floor(before x 0.67) sites; XOR7_DCVS
  one site more: 28 against 27), kit width (each row cell as wide as its
  kit cell in sites; BUF_2 one site more: 6 against 5), delay ratio (the
  row cells' cell_rise/cell_fall tables in a tt Liberty copy scaled to
  0.999 x 1.10 x the kit cell's worst delay at 0.1 ns / 10 fF; INV_4 at
  1.001 x), TADL delay and energy at tt (0.999 x 1.10 x the record before
  the engine; NAND5's delay 1.001 x: 246.65 against 246.4 ps, and
  XOR7's energy 1.001 x: 78.84 against 78.76 fJ; the list prints both
  to 3 digits, so that row reads 78.8 against 78.8), and the PreH-Sing-1 cells' lowest stay-high output at
  slow (copies of the four summaries at 1.001 x 0.652 V; NAND7_PHS1 at
  0.999 x: 0.65135 V, named though it is not the first cell). A summary
  removed (NAND5_PHS1) gives the row naming it not measured; one cut two
  thirds in (NAND9_PHS1) makes unmet.py fail with one line naming that
  file. 15 runs of unmet.py: 11 s measured with two jobs.
- Antenna damage on the every-cell block's `make block` outputs
  (`build/block/block/`), each caught: a LEF copy without SDL_N HB's
  antenna data (the pin count fails), a LEF copy with SDL_N H's gate area
  divided by 100 (`check_antennas` reports violations: it reads the pin
  values), and a GDS copy with a 50 x 50 um
  plate on the first `xa` input port whose wire reaches its gates through
  the plate's metal and those below (the kit antenna deck reports Ant.b;
  `xa[0]`, the port it used to be, now reaches its gates only through
  Metal4, and a Metal3 plate there is no antenna while Metal3 is etched:
  the kit deck rightly passes it, and `flows/damage.py` refuses such a
  port).
- The routed-block gates at their limits, on copies of the outputs of
  this run's every-cell block (`build/block/block/`) and ORFS block
  (`build/test/orfs/`) made by `flows/block/block_planted.py` (each
  copy's first line says it is a deliberate test bug); only the checker
  runs again on a copy, never the flow:
  - Antennas (`antenna.py`: 0 `check_antennas` violations; it also reads
    its verbose report back whole and names every pin marked VIOLATED or
    above its required ratio). The intact report's worst pin (ob_xhb11/A,
    a BUF_1 input, 0.64 of its limit at Metal2) is put at 1.001 and 0.999
    of its limit by scaling BUF_1 A's ANTENNAGATEAREA in a LEF copy by
    the factor read from that report: at 1.001 (`damage_block_ant_limit`)
    `check_antennas` counts one violation and the check fails naming that
    pin alone; at 0.999 (`block_ant_inside`) it passes; each copy's own
    report is read back (that pin, 1.00095 and 0.99895 of the limit in
    the run here). `damage_block_ant_inputs`: the DEF removed, the DEF
    cut 60 % in, the LEF cut 50 % in, a report path it cannot write, a
    report copy with the worst pin's first ratio not a number, a report
    not there: each fails with one line naming the file or line.
  - Detailed route, `make block` (`flows/block/route_check.py`, a new
    stage after `pnr`: `drt_violations` 0 in `pnr_stats.txt` and no
    violation listed in `drt.rpt`): copies with one violation (a Metal2
    Short, in the form `detailed_route -output_drc` writes) counted and
    listed, counted alone, listed alone fail naming it
    (`damage_block_route_one`, `_counted`, `_listed`); the count not a
    number, `pnr_stats.txt` or `drt.rpt` not there, a bbox line garbled
    fail (`damage_block_route_inputs`). ORFS (`orfs_check.tcl`, which
    now also checks a DEF): the route metrics with 1 violation fail
    naming it (`damage_orfs_drv_one`); the count not a number, the
    metrics cut 50 % in or not there fail (`damage_orfs_route_json`).
  - TAP gaps (`tapcell.tcl`'s check, on a DEF by `flows/block/tap_check.tcl`;
    every row past the limit named; each row's first and last TAP centre
    now also within half the spacing, 18 um, of the row's ends, which the
    check did not look at before): the intact block's largest gap is
    exactly the limit, 36.00 um; ROW_2's TAP closing its last 36 um gap
    moved 1 nm out (36.001 um) fails naming ROW_2 alone
    (`damage_block_tap_gap`), 1 nm in (35.999 um) passes
    (`block_tap_inside`); ROW_2's first, then last TAP centre 18.001 um
    from the row's start, then end, fails naming that end of ROW_2 alone
    (`damage_block_tap_ends`), at 17.999 um passes
    (`block_tap_ends_inside`); ROW_2 left with one TAP fails naming it
    (`damage_block_tap_one`); no DEF, a DEF cut 60 % in fail
    (`damage_block_tap_inputs`). No case just inside the 2-TAP count:
    a 156 um row with two TAPs has a gap past 36 um.
  - Tracks on the site grid (`orfs_check.tcl` on copies of the ORFS
    block's DEF): Metal2's x origin and x step and Metal3's y origin and
    y step each 1 nm up and down (8 copies) fail naming that layer and
    axis (`damage_orfs_tracks_1nm`); the intact DEF passes.
  - Every library cell placed (`flows/pnr/cells_placed.py`, as
    `flows/pnr/run.sh` runs it): a DEF copy without its XOR9_PHD1 fails
    naming XOR9_PHD1 alone (`damage_pnr_cell_missing`); no DEF, a DEF cut
    10 % in, no LEF, a LEF cut 50 % in, an empty LEF fail
    (`damage_pnr_cells_inputs`).
  - `make block`'s UTIL bounds (0.05 < UTIL < 0.9), given with
    `--check-only` (nothing run or written): 0.05 and 0.0499, 0.9 and
    0.9001, and 0.4x each exit 1 with one line naming UTIL
    (`bad_block_util_low`, `_high`, `_garbled`); 0.0501 and 0.8999 pass
    (`block_util_inside`).

  22 checks, each 0 to 6 s (about 35 s in all) when run here on the build
  of commit 1a57692.
- The damage campaign prints a table at the end of the run; every mutant
  must be caught.
- Benchmarks: the times of `branchsense build` of all cells, of the
  characterization and of the every-vector bench are printed at the end of
  the run (the times of named runs: Stage times, below).
- The run figures (`readme_figures`, `flows/figures.py check`): the
  README's [Figures of the last run](../README.md#figures-of-the-last-run)
  (the number of checks, the cells built at each height, the every-cell
  block's and the CI pipeline's netlist, floorplan, area, antenna, antenna
  deck, LVS and STA lines, the ORFS run's antenna line with its worst pin)
  and the CI pipeline's summary in [Place and route a block](block.md)
  must be what this run's checks printed: the heights' first lines, the
  `branchsense build` line, the summaries `make block` printed into the
  logs of `pnr_block` and `block_ci`, `orfs_route`'s antenna line, the Rust
  unit tests in `cargo.log` and `build/test/checks.txt`, the names of
  every check of the run, which `make test` writes before its last two
  checks and compares with the checks it ran before it prints its last
  line. Each figure that differs is named with both values; a missing
  input, a line not in the form `make block` or the heights print, or a
  section without its markers is no verdict (exit 2). Its planted copies
  (`damage_readme_figures`, `flows/figures_damage.py`): each number of
  each figure, and of each line of the CI pipeline's summary, one unit of
  its last digit up and down, the rest untouched, fails naming that figure
  alone; a row dropped or added fails; the markers gone, a row garbled,
  each of the run's inputs missing or its line garbled give no verdict.
  After a change that moves a figure, `python3 flows/figures.py write
  --made-by "Printed by ..."` rewrites both sections from `build/test`
  (the line names the run: command, commit, machine).

## Stage times

`make test` prints each check's time, the total wall time and the
benchmarks at the end of every run. Times change with the machine's load
and with the code, so no check compares them; each figure here names its
run. All runs: `.ci/run` on a clean clone with an empty `HOME` on this
8-core machine.

| stage (seconds, wall) | commit 2a9422a, 8 cores | commit 3c5fbbf, 8 cores | commit 670af14, 8 cores (`make test`) |
|---|---:|---:|---:|
| **whole `.ci/run`** (`make test`'s own total line) | **1295** (1194) | **1572** | – (2974) |
| characterization, tt and slow (beside the benches) | 519 | 610 | 1110 |
| every-vector benches, TADL and DCVS (32 cell/corner runs) | 494 | 572 | 1074 |
| arrival check (`arrival_case`) | 88 | 102 | 148 |
| `verify_tt` / `verify_slow` | 31 / 32 | 43 / 42 | 70 / 71 |
| kit DRC, library check layout / 11, 12, 14, 15 tracks | 99 / 41, 139, 135, 157 | – | 263 / 106, 189, 242, 296 |
| every-cell block through `make block`'s flow + simulation (`pnr_block`) | 107 | 115 | 256 |
| CI pipeline through `make block` (`block_ci`) | 54 | – | 124 |
| ORFS one-lane pipeline to `route` (`orfs_route`) | 256 | – | 453 |
| `branchsense build` of all cells (benchmark line) | 14.5 | – | 31.6 |

The run of commit 670af14 (`make test` in the working folder, 2026-12-19)
had 376 checks against 236 at commit 876e994; its checks used 12,895 CPU
seconds (user + system, `build/test/NAME.cpu`), the every-vector benches
3159 of them, the whole run about 20,000 (read from /proc/stat before and
after it). A simple single-thread loop (`python3 -c
"sum(range(100000000))"`) took 3.3 s on this machine that day. From that
commit on (its own change), the make-block and ORFS checks start first after the
characterization, and the longest finals run beside the others.

In the run of commit 3c5fbbf the kit DRC of the 11- and 12-track layouts
crashed once each in KLayout and ran clean the second time
(`flows/drc.sh`). Held to two cores (`taskset -c 0,1`), `.ci/run` on a
clean clone of commit fec7f44 took 3432 s, the characterization 1568 s
beside the every-vector benches, 1138 s: inside the two-hour limit for
two cores.
