<!-- Part of the branchsense documentation; start at ../README.md. -->

# TADL cells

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
and was 20-35 % slower, written down with commit c3c6c9a), with the group order that measured fastest at its
width (the tree beside the amplifier keeps HB short; with them apart,
NAND9's HB won the tree-off race), contacts the series tree's inputs at the series pitch,
staggered below the tree or alternately above and below it, with short pin
bars beside their contacts, drops rail columns into the rails, and routes
the rest. Widths 16/16/18/20 sites for NAND3/5/7/9 (the hand-drawn cells
were 24/26/28/30); the tree is not yet folded into two NMOS rows (tried: such
placements are 12-15 sites but do not route yet; written down with commit
d6f1e56).

Beyond the TADL paper: the sense amplifier's foot is clocked by CLK delayed through
four small inverters, so an on tree pulls HB down before the sense amplifier
starts. Without it, the all-ones vector of NAND5..9 let H dip below VDD/2
(to 0.02 V for NAND9) before the tree won, and NAND3 failed tree-off vectors
by charge sharing at tt (post-extraction; written down with commit 71ca0f9,
the run's command and machine not recorded). Cost: 8 transistors (two
CMOS strips, about 2.9 um of width), and the delay is part of CLK→output.

`make test` applies every input vector (2^n, 683 cycles for NAND9 with
long-idle and alternating histories, inputs changing in the precharge phase,
4 ns clock) to each extracted cell loaded by the extracted SDL_N, at tt and
slow, and compares each cycle with the Verilog model in Icarus
(`flows/tadl/vectors.py`); it also fails if the output that should stay high
dips below VDD/2 during evaluation, if either output ends the evaluation
more than 10 % from its rail (a ratioed fight), if precharge is incomplete or
if the latch does not hold. Measured (`tadl_vectors` in `.ci/run` on a clean clone of commit 2a9422a, this 8-core machine): worst CLK→output 249 ps (tt) / 412 ps (slow),
smallest output swing 1.199 / 1.078 V, lowest stay-high output 0.771 V (tt,
limit 0.60) / 0.689 V (slow, limit 0.54). Against the record before the
engine (`tests/cases/targets.toml`, section `tadl_before`) at tt: NAND3
228 ps / 54.5 fJ (record 223 / 49.8), NAND5 234 / 59.9 (224 / 54.9), NAND7
249 / 63.1 (223 / 56.8), NAND9 217 / 58.4 (235 / 57.0); NAND7, more than
10 % above, is a row of `reports/unmet.md`. Damaged copies — N1/N2 sizes exchanged, the tree moved
to H (`flows/tadl/mutate.py`) — fail it at both corners. `branchsense build`
prints each TADL cell's area (with its SDL_N) beside the nearest
sg13g2_stdcell composition plus a dfrbp_1: 0.93x (NAND3) down to 0.75x
(NAND9) at commit 2a9422a. Clocked Liberty (set-up and hold included) and
datasheets: see [Characterization](characterization.md) and `reports/datasheets/`. Not yet:
Monte-Carlo.

## SDL latches

`SDL_N` (cross-coupled NAND pair on precharged-high inputs H/HB) and `SDL_P`
(its mirror: a cross-coupled NOR pair on precharged-low inputs L/LB, which
loads P-section gates) are tapless, kit DRC and LVS clean. `flows/tadl/hold.py`
stores Q = 1 and Q = 0 in each extracted latch at slow (mos_ss, 1.08 V,
125 C), inputs driven through kit-device inverters, and holds through a 2 ns
precharge phase: margin 0.54 V (0.5 VDD, the outputs within 30 uV of the
rails; the latch is static). A copy with the Q feedback gates cut (left
floating) loses its stored value and fails.

## PreH-Diff-1 XOR/XNOR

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
pulled one output down. Measured post-extraction (written down with commit
71b1199, the runs' command and machine not recorded), the paper's form (the
amplifier started by CLK: N3's gate on CLK) fails the bench already for
XOR3 (the output that should stay high dips to 0.58 V at tt, 0.51 V at
slow, in the first cycle from the DC operating point), and at schematic level
for XOR9 with one shared foot, a clocked separate foot, or CLK delayed through
four inverters (stay-high output down to 0.02–0.43 V; the deep tree builds its
difference in 300–400 ps, after the balanced amplifier has already pulled
both outputs down; internal tree nodes precharged by PMOS did not help for the
same reason). Cost of the fix: five transistors and 2.55 um of width (NAND2 and N3
with their Activ breaks, 13.9 um²); for XOR3 CLK→output 140 ps (`tadl_vectors` in `.ci/run` on a clean clone of commit 2a9422a, this 8-core machine)
against 127 ps for the paper's form (tt; written down with commit e003201),
221 against 200 ps (slow); energy per cycle 45.9 against 45.2 fJ. Also
measured (on the earlier one-level-per-strip layout, commit 71b1199): removing N1/N2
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
In `tadl_vectors` in `.ci/run` on a clean clone of commit 2a9422a, this 8-core machine: worst CLK→output 140 / 268 / 433 / 634 ps (XOR3/5/7/9, tt) and
221 / 427 / 691 / 1023 ps (slow), always the first evaluation after the DC
operating point; lowest stay-high output 0.89 V (XOR9, tt) and 0.72 V (XOR9,
slow; limit 0.54 V). Area with the SDL_N beside the kit's (n−1) x xor2_1 plus
dfrbp_1, as `branchsense build` prints it: 1.06x (XOR3) to 0.96x (XOR9:
162.5 against 168.7 um²); the conventional DCVS versions without the sense
amplifier and detector: 0.90x to 0.87x.

Damage, each on a copy and each caught: N1/N2 exchanged (for the balanced
amplifier equal sizes make a size exchange the identity, so the devices
exchange places: each takes the other's gate and the cross-coupling is lost;
the outputs then end near 0.95 / 0.02 V at tt (its check's log in the run
named above), a ratioed fight, which the
bench's full-swing check rejects), the tree moved to H, the clocked foot's only VSS
contacts removed in the GDS (kit LVS fails, and the Magic extraction of the
damaged layout fails the bench: no output ever falls), and inputs A1 and A2
exchanged in the port list of a copy of XOR9's intent CDL (kit LVS fails).
The bench also reports the gate's own supply energy per cycle (the latch has
a supply of its own).
