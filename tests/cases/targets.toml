# The specification's target figures, read by
# flows/report/unmet.py; every one not met is a row of reports/unmet.md with
# its measured value. Numbers here are targets and the figures of the
# record they are measured against, never rule values.

# Stage area (gate + SDL_N) over the kit composition, from reports/area.csv.
[stage_ratio]
NAND9 = 0.65
NAND3 = 0.85
XOR9 = 0.60
XOR3 = 0.75

# Every PHS1, PHD1, DCVS and DOM cell at least 33 % narrower than before
# the netlist-first engine: width in sites at most 0.67 x these.
[before_sites]
NAND3_PHS1 = 24
NAND5_PHS1 = 26
NAND7_PHS1 = 28
NAND9_PHS1 = 30
XOR3_PHD1 = 27
XOR5_PHD1 = 37
XOR7_PHD1 = 46
XOR9_PHD1 = 56
XOR3_DCVS = 22
XOR5_DCVS = 31
XOR7_DCVS = 41
XOR9_DCVS = 50
NAND3_DCVS = 16
NAND5_DCVS = 20
NAND7_DCVS = 25
NAND9_DCVS = 29
NAND3_DOM = 10
NAND5_DOM = 12
NAND7_DOM = 14
NAND9_DOM = 16

[shrink]
max_fraction = 0.67

# Row cells: no wider in sites than the kit counterpart, and at 0.1 ns input
# slew and 10 fF load no more than 10 % slower at tt (both Liberty files).
[row]
slew_ns = 0.1
load_pf = 0.010
max_delay_ratio = 1.10

[row.kit]
INV_1 = "sg13g2_inv_1"
INV_2 = "sg13g2_inv_2"
INV_4 = "sg13g2_inv_4"
INV_8 = "sg13g2_inv_8"
BUF_1 = "sg13g2_buf_1"
BUF_2 = "sg13g2_buf_2"
BUF_4 = "sg13g2_buf_4"
BUF_8 = "sg13g2_buf_8"

# Delay and energy of every TADL cell at tt no worse than 10 % against the
# record before the engine (reports/area.md of commit f8d1644; for the NAND
# rows, PreH-Sing-1, the lower of that and the record of commit 1698604, the
# last with the hand-drawn cells): worst CLK->output in ps, energy per
# cycle in fJ (gate + SDL_N).
[tadl_before]
max_ratio = 1.10
NAND3 = { delay_ps = 223, energy_fj = 49.8 }
NAND5 = { delay_ps = 224, energy_fj = 54.9 }
NAND7 = { delay_ps = 223, energy_fj = 56.8 }
NAND9 = { delay_ps = 235, energy_fj = 57.0 }
XOR3 = { delay_ps = 139, energy_fj = 48.2 }
XOR5 = { delay_ps = 266, energy_fj = 60.1 }
XOR7 = { delay_ps = 431, energy_fj = 71.6 }
XOR9 = { delay_ps = 631, energy_fj = 83.8 }

# The lowest output that should stay high, over every vector of the
# every-vector bench at the slow corner, of the PreH-Sing-1 cells: no lower
# than the record of the hand-drawn cells (commit 1698604).
[phs1_stay_high]
cells = ["NAND3_PHS1", "NAND5_PHS1", "NAND7_PHS1", "NAND9_PHS1"]
corner = "slow"
min_v = 0.652

# Every cell built and kit-DRC clean at each height the template accepts
# besides the default 13 tracks (measured by flows/heights.py in make test).
[heights]
tracks = [11, 12, 14, 15]

# Every clocked gate evaluates right under every evaluation history the
# characterization screens (src/charz/history.rs: every representative
# vector after every representative vector, the inputs arriving at the CLK
# fall or at the latest the set-up allows) at these Liberty corners; the
# Liberty's cell notes name each history under which one does not.
[histories]
corners = ["tt", "slow"]
