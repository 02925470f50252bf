# PreH-Diff-1 XOR-n / XNOR-n (differential-input TADL, shared DCVS tree,
# clocked NMOS foot N4, balanced sense amplifier N1 = N2, P1 = P2).
# Beyond the paper: the sense amplifier reaches the foot through N3, gated
# by EN = NAND(H, HB) (en_wn/en_wp), so it engages once the tree has pulled
# one output down (see src/cells/phd1.rs). Clock: 4 ns.
# kit_equivalent: the static XOR of n inputs on the kit's 2-input cells
# ((n-1) x xor2) plus the flip-flop a pipeline stage needs; our side adds the
# SDL_N latch that holds the result.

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
