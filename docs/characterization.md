<!-- Part of the branchsense documentation; start at ../README.md. -->

# Characterization

`branchsense char` drives ngspice (kit models, `.lib cornerMOSlv.lib mos_tt`
or `mos_ss`) on the Magic C-only extraction of each cell, with the tapless
bulks tied to the rails. One transient per output load holds every input slew
rising and falling, so a 7x7 arc costs seven transients in one ngspice run;
cells run in parallel, one ngspice job per core. Each ngspice is held to one
thread (`set num_threads=1` in the deck folder's copy of the kit's
`.spiceinit`): its default second thread spin-waits, and with parallel jobs on
few cores that made every run about 50 times slower (written down with
commit 82704ea, the run's command and machine not recorded). Tables: input transition 0.01–1.2 ns (20–80 %) by load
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
ngspice time (2570 of 6020 job-seconds in one `make`), about three quarters of the rest; their tables (4 points and the
nominal point per input and data edge, about 3.3 probes a search with
the margin-guided search) are the smallest that resolve the slew
dependence. (The figures of this paragraph were written down with commit
da65742 from the characterization of that commit, on the shared 8-core
machine; the exact command was not recorded.)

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
2.1 ns into a 4 ns high phase as met (+0.35 ns in `.ci/run` on a clean
clone of commit 2a9422a, this 8-core machine), with or without
`hold_falling`. The Liberty construct for "stable while CLK is high",
`nochange_high_high`, is read by OpenSTA without making a check. With a
high phase above 2 ns, keep data launched at the rise off the gate (the
pipeline rule of [Place and route a block](../README.md#place-and-route-a-block))
or constrain it in the SDC.
