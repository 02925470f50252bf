# PreH-Sing-1 NAND-n (single-input TADL, unbalanced sense amplifier).
# N1 < N2 by channel length at equal width; tree devices and the clocked foot
# share the tree width. Sizes from a schematic sweep at tt and slow with a
# 4 ns clock: NAND9 needs the wide tree (1.6 um fails the all-on vector).

[[cell]]
name = "NAND3_PHS1"
family = "phs1"
inputs = 3
tree_w_um = 1.0
sa_w_um = 0.40
n1_l_um = 0.35
n2_l_um = 0.26
p_w_um = 0.50

[[cell]]
name = "NAND5_PHS1"
family = "phs1"
inputs = 5
tree_w_um = 1.4
sa_w_um = 0.40
n1_l_um = 0.35
n2_l_um = 0.26
p_w_um = 0.50

[[cell]]
name = "NAND7_PHS1"
family = "phs1"
inputs = 7
tree_w_um = 1.8
sa_w_um = 0.40
n1_l_um = 0.35
n2_l_um = 0.26
p_w_um = 0.50

[[cell]]
name = "NAND9_PHS1"
family = "phs1"
inputs = 9
tree_w_um = 2.0
sa_w_um = 0.40
n1_l_um = 0.35
n2_l_um = 0.26
p_w_um = 0.50
