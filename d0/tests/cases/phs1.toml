# PreH-Sing-1 NAND-n (single-input TADL, unbalanced sense amplifier).
# N1 < N2 by channel length at equal width. The tree has its own clocked
# foot; the sense amplifier's foot takes CLK through `delay_stages`
# inverters (beyond the TADL paper: without it the all-ones vector of NAND5..9
# lets H dip below VDD/2 before the tree wins, measured post-extraction).
# Tree devices and both feet share the tree width. Clock: 4 ns period.
#
# The layout engine draws each cell from its `floorplan`: rows top to bottom,
# each with the circuit's groups left to right (sa: precharge and sense
# amplifier, P and N; tree: the series tree and its clocked foot; n3: the
# amplifier's foot; delay: the sense-enable chain, P and N). "N" is one N
# row, tried first under the NWell edge (short amplifier and chain wires),
# then lifted off the VSS rail; "N2" is the lifted row only. The orders are
# the measured best at each width (delay and energy of the every-vector
# bench): the tree beside the amplifier keeps HB short; with the amplifier
# far from the tree (NAND9 "tree n3 sa delay") HB won the tree-off race.

# Printed in each cell's datasheet.
beyond_paper = """
Added to PreH-Sing-1 as the TADL paper gives it (section 2, Table I): the tree
has its own clocked foot, and the sense amplifier's foot N3 is clocked by CLK
delayed through four small inverters, so an on tree pulls HB down before the
amplifier starts. Without it the all-ones vector of NAND5..9 let H dip below
VDD/2 (to 0.02 V for NAND9) before the tree won, and NAND3 failed tree-off
vectors by charge sharing at tt (measured post-extraction). Cost: 8
transistors (two CMOS strips, about 2.9 um of width), and the chain's delay
is part of CLK→output.
"""

[[cell]]
name = "NAND3_PHS1"
family = "phs1"
inputs = 3
# Nearest static composition of the kit plus the flip-flop a stage needs;
# our side adds the SDL_N latch that holds the result.
kit_equivalent = ["sg13g2_nand3_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.0
sa_w_um = 0.40
n1_l_um = 0.45
n2_l_um = 0.26
p_w_um = 0.50
delay_stages = 4
delay_wn_um = 0.30
delay_wp_um = 0.60
floorplan = ["P: sa delay", "N: n3 tree sa delay"]

[[cell]]
name = "NAND5_PHS1"
family = "phs1"
inputs = 5
# Nearest static composition of the kit plus the flip-flop a stage needs;
# our side adds the SDL_N latch that holds the result.
kit_equivalent = ["sg13g2_and3_1", "sg13g2_nand3_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.4
sa_w_um = 0.40
n1_l_um = 0.45
n2_l_um = 0.26
p_w_um = 0.50
delay_stages = 4
delay_wn_um = 0.30
delay_wp_um = 0.60
floorplan = ["P: sa delay", "N: sa tree n3 delay"]

[[cell]]
name = "NAND7_PHS1"
family = "phs1"
inputs = 7
# Nearest static composition of the kit plus the flip-flop a stage needs;
# our side adds the SDL_N latch that holds the result.
kit_equivalent = ["sg13g2_and4_1", "sg13g2_nand4_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 1.8
sa_w_um = 0.40
n1_l_um = 0.45
n2_l_um = 0.26
p_w_um = 0.50
delay_stages = 4
delay_wn_um = 0.30
delay_wp_um = 0.60
floorplan = ["P: delay sa", "N: delay n3 tree sa"]

[[cell]]
name = "NAND9_PHS1"
family = "phs1"
inputs = 9
# Nearest static composition of the kit plus the flip-flop a stage needs;
# our side adds the SDL_N latch that holds the result.
kit_equivalent = ["sg13g2_and4_1", "sg13g2_and3_1", "sg13g2_nand4_1", "sg13g2_dfrbp_1"]
load = "SDL_N"
tree_w_um = 2.0
sa_w_um = 0.40
n1_l_um = 0.45
n2_l_um = 0.26
p_w_um = 0.50
delay_stages = 4
delay_wn_um = 0.30
delay_wp_um = 0.60
floorplan = ["P: sa delay", "N: tree sa n3 delay"]
