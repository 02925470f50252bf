# Conventional dynamic DCVS XOR-n / XNOR-n (no sense amplifier), for the
# area and delay record beside the PreH-Diff-1 cells: same tree, foot,
# precharge and cross-coupled PMOS sizes as tests/cases/phd1.toml.
# route_w_um: the empty band where PreH-Diff-1 has its NMOS pair (the H
# gate contact and the HB route sit as there).

[[cell]]
name = "XOR3_DCVS"
family = "dcvs"
inputs = 3
kit_equivalent = ["2*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
p_w_um = 0.50
route_w_um = 0.40

[[cell]]
name = "XOR5_DCVS"
family = "dcvs"
inputs = 5
kit_equivalent = ["4*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
p_w_um = 0.50
route_w_um = 0.40

[[cell]]
name = "XOR7_DCVS"
family = "dcvs"
inputs = 7
kit_equivalent = ["6*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
p_w_um = 0.50
route_w_um = 0.40

[[cell]]
name = "XOR9_DCVS"
family = "dcvs"
inputs = 9
kit_equivalent = ["8*sg13g2_xor2_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
p_w_um = 0.50
route_w_um = 0.40

# DCVS NAND-n / AND-n: series stack on HB, parallel complements on H (the
# tree widths as tests/cases/phs1.toml).
[[cell]]
name = "NAND3_DCVS"
family = "dcvs"
function = "and"
inputs = 3
kit_equivalent = ["sg13g2_nand3_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
p_w_um = 0.50
route_w_um = 0.40

[[cell]]
name = "NAND5_DCVS"
family = "dcvs"
function = "and"
inputs = 5
kit_equivalent = ["sg13g2_and3_1", "sg13g2_nand3_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.4
p_w_um = 0.50
route_w_um = 0.40

[[cell]]
name = "NAND7_DCVS"
family = "dcvs"
function = "and"
inputs = 7
kit_equivalent = ["sg13g2_and4_1", "sg13g2_nand4_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.8
p_w_um = 0.50
route_w_um = 0.40

[[cell]]
name = "NAND9_DCVS"
family = "dcvs"
function = "and"
inputs = 9
kit_equivalent = ["sg13g2_and4_1", "sg13g2_and3_1", "sg13g2_nand4_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 2.0
p_w_um = 0.50
route_w_um = 0.40
