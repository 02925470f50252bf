<!-- Part of the branchsense documentation; start at ../README.md. -->

# Verilog models

`branchsense char` writes `branchsense.v` after the Liberty files (and
`branchsense verilog` rewrites it from the Liberty in `--out`): every
number in it is read back from `branchsense_typ_1p20V_25C.lib` (the first
corner of `tests/cases/char.toml`) at the nominal point, 0.08 ns CLK / data
/ input transition and 3 fF per output, interpolated in the tables.
`make test` reads every number back and compares it, edge by edge, with
the Liberty value the rules below name, at that point, to the writer's
rounding (`flows/verilog_vs_lib.py`, which reads the point from this
sentence; check `verilog_vs_lib`, its planted cases in
[Checks](checks.md)).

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
