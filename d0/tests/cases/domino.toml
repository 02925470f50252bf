# Conventional footed domino NAND-n with output inverter (Y = AND of the
# inputs, low in precharge), for comparison with the PreH-Sing-1 NANDs
# (tests/cases/phs1.toml): the same tree width per input count. Precharge
# PMOS and the inverter's PMOS share p_w_um; the half keeper (VDD->X, gate
# Y) has p_w_um width and keeper_l_um length (weak). Clock: 4 ns period.

[[cell]]
name = "NAND3_DOM"
family = "domino"
inputs = 3
tree_w_um = 1.0
p_w_um = 0.50
inv_wn_um = 0.40
keeper_l_um = 0.50

[[cell]]
name = "NAND5_DOM"
family = "domino"
inputs = 5
tree_w_um = 1.4
p_w_um = 0.50
inv_wn_um = 0.40
keeper_l_um = 0.50

[[cell]]
name = "NAND7_DOM"
family = "domino"
inputs = 7
tree_w_um = 1.8
p_w_um = 0.50
inv_wn_um = 0.40
keeper_l_um = 0.50

[[cell]]
name = "NAND9_DOM"
family = "domino"
inputs = 9
tree_w_um = 2.0
p_w_um = 0.50
inv_wn_um = 0.40
keeper_l_um = 0.50
