# PreH-Diff-1 XOR-n / XNOR-n (differential-input TADL, shared DCVS tree,
# clocked NMOS foot N4, balanced sense amplifier N1 = N2, P1 = P2).
# Beyond the TADL paper: the sense amplifier reaches the foot through N3, gated
# by EN = NAND(H, HB) (en_wn/en_wp), so it engages once the tree has pulled
# one output down (see src/cells/phd1.rs). Clock: 4 ns.
# kit_equivalent: the static XOR of n inputs on the kit's 2-input cells
# ((n-1) x xor2) plus the flip-flop a pipeline stage needs; our side adds the
# SDL_N latch that holds the result.

# Printed in each cell's datasheet (measured post-extraction, 4 ns clock).
beyond_paper = """
Added to PreH-Diff-1 as the TADL paper describes it (section 2, Fig. 2(a)):
N3, between the sense amplifier's NMOS (node S) and the tree's clocked foot F,
gated by EN = NAND(H, HB) — five transistors (NAND2 PMOS/NMOS 0.3 um, N3 1.0
um) and 2.55 um of width (13.9 um²). The amplifier engages only once the tree
has pulled one output down. In the TADL paper's form (the amplifier started by
CLK) XOR3 already fails the every-vector bench: the output that should stay
high dips to 0.58 V (tt) / 0.51 V (slow) in the first evaluation from the DC
operating point; at XOR9 with a shared foot, a separate clocked foot or CLK
delayed through four inverters it fell to 0.02–0.43 V (schematic level), and
precharging the tree's inner nodes did not help. Cost, measured on XOR3
against the same layout with N3 gated by CLK: worst CLK→output 139 ps against
127 ps (tt), 220 against 200 ps (slow); energy per cycle 45.6 against 45.2 fJ
(tt). With the self-timed enable the NMOS pair adds no measurable speed (XOR5
without N1/N2: −2 % delay at tt); see reports/area.md for the conventional
DCVS versions beside these.
"""

[[cell]]
name = "XOR3_PHD1"
family = "phd1"
inputs = 3
kit_equivalent = ["2*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
sa_w_um = 0.40
sa_l_um = 0.13
p_w_um = 0.50
n3_w_um = 1.0
en_wn_um = 0.30
en_wp_um = 0.30

[[cell]]
name = "XOR5_PHD1"
family = "phd1"
inputs = 5
kit_equivalent = ["4*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
sa_w_um = 0.40
sa_l_um = 0.13
p_w_um = 0.50
n3_w_um = 1.0
en_wn_um = 0.30
en_wp_um = 0.30

[[cell]]
name = "XOR7_PHD1"
family = "phd1"
inputs = 7
kit_equivalent = ["6*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
sa_w_um = 0.40
sa_l_um = 0.13
p_w_um = 0.50
n3_w_um = 1.0
en_wn_um = 0.30
en_wp_um = 0.30

[[cell]]
name = "XOR9_PHD1"
family = "phd1"
inputs = 9
kit_equivalent = ["8*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
sa_w_um = 0.40
sa_l_um = 0.13
p_w_um = 0.50
n3_w_um = 1.0
en_wn_um = 0.30
en_wp_um = 0.30
