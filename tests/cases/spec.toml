# The specification of branchsense in one place. Every value a flow, a view
# or a list of the project uses is typed here once and read from here:
# flows/spec.py writes the SDC of every flow and hands values to the shell
# and Python flows, the generator reads the corners and the Liberty limits,
# flows/report/unmet.py lists every deliverable not yet present, and
# `flows/spec.py check` compares what the flows wrote with this file.
#
# Each value has a one-line source: "spec:" quotes the specification (the
# developers' guide, or the issue that asked for it, by its title), and
# "choice:" is the project's own stated choice.

[tolerance]
# choice: a value a flow wrote differs from this file by at most this
# (relative, or absolute for values that are 0): the SDC and Liberty
# writers print at most 4 significant digits of what they read here.
rel = 1e-3
abs = 1e-6

# ---- the row template ----------------------------------------------------
[template]
tracks_min = 11           # spec "Netlist-first dense layout": "DRC at 11-15 tracks"
tracks_max = 15           # spec "Netlist-first dense layout": "DRC at 11-15 tracks"
tracks_default = 13       # choice: template/branchsense.toml, the NMOS room for NAND9 / XOR9 trees
track_um = 0.42           # choice: the kit's Metal1/Metal2 routing pitch (sg13g2_tech.lef)
site_um = 0.48            # choice: the kit's site width (sg13g2_tech.lef CoreSite)
max_tap_spacing_um = 36.0 # choice: LU.a / LU.b of the kit (20 um from a tie) less a 2 um margin, centre to centre

# ---- corners --------------------------------------------------------------
# name: the project's; suffix: the Liberty file name, as the kit names its
# own (sg13g2_stdcell_<suffix>.lib); model: section of the kit's
# cornerMOSlv.lib; rc: the RC set-up its block STA reads (a [rc.*] table);
# liberty: a Liberty file of every cell is a deliverable at this corner.
[[corner]]
name = "tt"               # spec "Row cells and characterization": typical Liberty beside the kit's
suffix = "typ_1p20V_25C"
model = "mos_tt"
vdd = 1.2
temp = 25.0
rc = "nominal"
liberty = true

[[corner]]
name = "slow"             # spec "Row cells and characterization": slow Liberty beside the kit's
suffix = "slow_1p08V_125C"
model = "mos_ss"
vdd = 1.08
temp = 125.0
rc = "nominal"
liberty = true

[[corner]]
name = "fast"             # spec "Corners and mismatch": "a Liberty file for fast_1p32V_m40C (mos_ff) beside typ and slow"
suffix = "fast_1p32V_m40C"
model = "mos_ff"
vdd = 1.32
temp = -40.0
rc = "nominal"
liberty = true

[[corner]]
name = "fs"               # spec "Corners and mismatch": every-vector bench at "fs and sf (1.2 V, 25 C)"
suffix = "fs_1p20V_25C"
model = "mos_fs"
vdd = 1.2
temp = 25.0
rc = "nominal"
liberty = false

[[corner]]
name = "sf"               # spec "Corners and mismatch": every-vector bench at "fs and sf (1.2 V, 25 C)"
suffix = "sf_1p20V_25C"
model = "mos_sf"
vdd = 1.2
temp = 25.0
rc = "nominal"
liberty = false

[[corner]]
name = "coldslow"         # spec "Corners and mismatch": "cold slow (1.08 V, -40 C)"
suffix = "slow_1p08V_m40C"
model = "mos_ss"
vdd = 1.08
temp = -40.0
rc = "nominal"
liberty = false

# RC set-ups, paths under PDK_ROOT/ihp-sg13g2 (rules) and FLOW_HOME
# (estimate). choice: the kit ships one OpenRCX rules file, so every corner
# reads the same SPEF of the routed block (its Magic rules have min/nom/max,
# but Magic writes no SPEF); placement, CTS and global-route estimates use
# the layer RC of ORFS's ihp-sg13g2 platform.
[rc.nominal]
rules = "libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"
estimate = "platforms/ihp-sg13g2/setRC.tcl"

# ---- block constraints (every SDC the flows write) -----------------------
[block]
clock_period_ns = 4.0          # choice: the characterization clock (2 ns phases), docs/characterization.md
clock_transition_ns = 0.08     # choice: the characterization's nominal slew ([clocked] nominal_slew_ns)
# Data inputs of a gate change while its clock is low (it precharges) and
# must hold while it is high: spec "Views that carry the clocking rules" "inputs stay stable while CLK is
# high". choice: a quarter period after the fall of the clock of the gate
# they feed.
input_delay_fraction = 0.25
input_delay_edge = "fall"
output_delay_ns = 0.0          # choice: outputs captured at the rising edge, no external margin
output_delay_edge = "rise"
input_transition_ns = 0.08     # choice: as the clock transition
output_load_pf = 0.005         # choice: about two SDL_N inputs (3 fF each) less wire
unclocked_input_delay_ns = 0.0 # choice: a block part without clocked cells: input to output on a virtual clock of the period
unclocked_output_delay_ns = 0.0
# choice: CTS sizes the clock tree with this corner's Liberty, where
# CLKBUF is weakest, so CLK pins stay within their max_transition at every corner
cts_corner = "slow"
routing_layers = ["Metal2", "Metal4"]  # choice: docs/antenna.md: with Metal5 a long Metal4 run hangs on its load's gate alone

[derate]
# choice: no on-chip-variation derate: each corner's Liberty is our own
# ngspice sweep of the extracted cells at that corner, and the block STA
# reads the SPEF of its routed wires. Written into every SDC as
# set_timing_derate so that the choice is visible to the tools.
early = 1.0
late = 1.0

# ---- Liberty limits, per pin class ----------------------------------------
[liberty]
# choice: the largest input slew of every table (1.2 ns): no cell's input
# slew is ever extrapolated, and a 1.2 ns 20-80 % edge (about 2 ns rail to
# rail) still ends within a 2 ns phase of the 4 ns clock. Written as
# default_max_transition.
max_transition_ns = 1.2
# choice: every clock pin (CLK of the TADL, DCVS and domino gates) at most
# 0.3 ns, a 0.5 ns edge rail to rail. Measured 2026-12-17 on the extracted
# cells (flows/tadl/vectors.py and domino.py --edge 500, every vector, tt and
# slow): every clocked cell passes, but for XOR9_PHD1 at slow, whose first
# evaluation from the DC point is 0.208 V at the sample (10 % is 0.108 V);
# "Corners and mismatch" measured NAND9_PHS1 failing from a 0.2 ns CLK rise at cold slow. The
# bench at this edge is a deliverable not yet built (tadl_vectors_slow_clk).
# Written on each clock pin, and on the outputs of the clock drivers below,
# whose max_capacitance is found at it.
clock_max_transition_ns = 0.3
clock_drivers = ["CLKBUF"]     # choice: the cell CTS builds clock trees from
# Output pins (static: INV, BUF, CLKBUF; clocked: H/HB, Y, Q/QB; the ties
# carry no arc and no limit). choice: max_capacitance is the load at which
# the output's worst transition (rise or fall, over the table's input slews
# up to max_transition_ns) reaches max_transition_ns (a clock driver's:
# clock_max_transition_ns), linear between table loads, at most the largest
# table load, and for a clocked output no more than the largest load (and,
# as min_capacitance, no less than the smallest) around the nominal one at
# which its slowest evaluation history evaluates right with the inputs at
# the latest arrival the set-up allows (the characterization notes that
# range in the cell's Liberty group); max_fanout is max_capacitance over the median input-pin
# capacitance of the same Liberty file, rounded down (that many typical
# loads before wire), at least 1.
# choice: each input pin is one fan-out load (default_fanout_load), so
# OpenSTA's max_fanout check counts load pins; without it every pin
# counts 0 and the check passes whatever the net.
fanout_load = 1.0
max_capacitance_rule = "transition"
max_fanout_rule = "median_input"

# ---- deliverables ---------------------------------------------------------
# Every cell, view, corner, check and fault class the specification names,
# each with how its presence is detected (flows/report/unmet.py lists each
# one not present as a row of reports/unmet.md):
#   cells: a MACRO of build/branchsense.lef;
#   views ([views]): for every cell of the LEF, the view's file holds it
#     (gds: a structure of build/branchsense.gds; cdl: a .SUBCKT of
#     build/branchsense.cdl; verilog: a module of build/branchsense.v;
#     liberty: a cell of build/branchsense_<suffix>.lib for every corner
#     with liberty = true; datasheet: reports/datasheets/<cell>.md; record:
#     the cell's name in its deliverable's record file);
#   corners with liberty = true: build/branchsense_<suffix>.lib;
#   checks and fault classes: a check of that name in this run of make test
#     (build/test/<name>.desc); file: the file in the repository; make: a
#     target of the Makefile.

[[deliverable]]
what = "PreH-Sing-1 NAND/AND 3/5/7/9"     # spec "PreH-Sing-1 NAND3/5/7/9"
cells = ["NAND3_PHS1", "NAND5_PHS1", "NAND7_PHS1", "NAND9_PHS1"]

[[deliverable]]
what = "PreH-Diff-1 XOR/XNOR 3/5/7/9"     # spec "PreH-Diff-1 XOR/XNOR 3/5/7/9"
cells = ["XOR3_PHD1", "XOR5_PHD1", "XOR7_PHD1", "XOR9_PHD1"]

[[deliverable]]
what = "PreL-Sing-1 NAND/AND 3/5/7/9"     # spec "P-section cells and a TSPC pipeline that runs" item 2
cells = ["NAND3_PLS1", "NAND5_PLS1", "NAND7_PLS1", "NAND9_PLS1"]

[[deliverable]]
what = "PreL-Diff-1 XOR/XNOR 3/5/7/9"     # spec "P-section cells and a TSPC pipeline that runs" item 1
cells = ["XOR3_PLD1", "XOR5_PLD1", "XOR7_PLD1", "XOR9_PLD1"]

[[deliverable]]
what = "PreH-Sing-2 NAND 3/5/7/9 (mode-2 option)"   # spec "PreH-Sing-2 and PreL-Sing-2 as an option" item 1
cells = ["NAND3_PHS2", "NAND5_PHS2", "NAND7_PHS2", "NAND9_PHS2"]

[[deliverable]]
what = "PreL-Sing-2 NAND 3/5/7/9 (mode-2 option)"   # spec "PreH-Sing-2 and PreL-Sing-2 as an option" item 1
cells = ["NAND3_PLS2", "NAND5_PLS2", "NAND7_PLS2", "NAND9_PLS2"]

[[deliverable]]
what = "DCVS XOR and NAND 3/5/7/9 (the record's N-section comparison)"   # spec "Area and delay report against sg13g2_stdcell compositions"
cells = ["XOR3_DCVS", "XOR5_DCVS", "XOR7_DCVS", "XOR9_DCVS", "NAND3_DCVS", "NAND5_DCVS", "NAND7_DCVS", "NAND9_DCVS"]

[[deliverable]]
what = "domino NAND 3/5/7/9 (the record's N-section comparison)"   # spec "Area and delay report against sg13g2_stdcell compositions"
cells = ["NAND3_DOM", "NAND5_DOM", "NAND7_DOM", "NAND9_DOM"]

[[deliverable]]
what = "p-type DCVS XOR and p-type domino NAND 3/5/7/9 (the record's P-section comparison)"   # spec "P-section cells and a TSPC pipeline that runs" item 3
cells = ["XOR3_PDCVS", "XOR5_PDCVS", "XOR7_PDCVS", "XOR9_PDCVS", "NAND3_PDOM", "NAND5_PDOM", "NAND7_PDOM", "NAND9_PDOM"]

[[deliverable]]
what = "SDL N-latch and P-latch"           # spec "SDL N-latch and P-latch"
cells = ["SDL_N", "SDL_P"]

[[deliverable]]
what = "row cells: TAP, fillers, INV and BUF 1x-8x, clock buffer, ties"   # spec "Row cells and characterization"
cells = ["TAP", "FILL1", "FILL2", "FILL4", "INV_1", "INV_2", "INV_4", "INV_8", "BUF_1", "BUF_2", "BUF_4", "BUF_8", "CLKBUF", "TIEHI", "TIELO"]
record = "reports/rowcells.md"

[[deliverable]]
what = "single-phase D flip-flops: TSPC 9T, folded 7T, E-TSPC 8T, static-feedback TSPC"   # spec "Single-phase flip-flops from the E-TSPC review" item 1
cells = ["DFF_TSPC9", "DFF_TSPC7", "DFF_ETSPC8", "DFF_TSPCS"]

[[deliverable]]
what = "static cells for synthesis (1x; NAND2, NOR2 also 2x)"   # spec "Single-phase flip-flops from the E-TSPC review" item 2
cells = ["NAND2_1", "NAND3_1", "NAND4_1", "NOR2_1", "NOR3_1", "AND2_1", "OR2_1", "XOR2_1", "XNOR2_1", "AOI21_1", "OAI21_1", "MUX2_1", "NAND2_2", "NOR2_2"]
record = "reports/rowcells.md"

[views]
# spec (guide): "Every cell gets every view: GDS, LEF, CDL from the
# circuit, Verilog with specify and a precharge model, Liberty from our own
# ngspice sweeps, a datasheet; the area record sets each beside the kit's
# composition." The LEF is the list of cells itself. choice: TAP and the
# fillers (physical only: no function, no timing) get no datasheet and no
# record entry.
every_cell = ["gds", "cdl", "verilog", "liberty", "datasheet", "record"]
no_datasheet = ["TAP", "FILL1", "FILL2", "FILL4"]
no_record = ["TAP", "FILL1", "FILL2", "FILL4"]
# Where each cell's record entry is (a deliverable may name its own with
# record = "..."): its name in that file.
record = "reports/area.csv"

# Checks, by the name of their check in make test (flows/test.sh), or a
# file or make target.
[[check]]
what = "every vector on the extracted clocked cells, tt and slow"   # spec "PreH-Sing-1 NAND3/5/7/9"
test = "tadl_vectors"
[[check]]
what = "every vector of the static row cells, extracted, tt and slow"   # spec "Row cells and characterization"
test = "row_vectors"
[[check]]
what = "SDL latches hold through a precharge phase at slow"   # spec "SDL N-latch and P-latch"
test = "sdl_hold"
[[check]]
what = "kit DRC of every cell and the abutment array, every height"   # spec (guide), "Netlist-first dense layout"
test = ["drc_lib", "drc_h11", "drc_h12", "drc_h14", "drc_h15"]
[[check]]
what = "kit LVS of every cell, every height"   # spec (guide)
test = ["lvs_INV_1", "lvs_NAND9_PHS1", "lvs_XOR9_PHD1", "lvs_h11", "lvs_h12", "lvs_h14", "lvs_h15"]
[[check]]
what = "no cell equal to a kit cell (XOR)"   # spec (guide): "no kit cell is copied or renamed"
test = "kit_xor"
[[check]]
what = "Liberty re-simulated at a seeded table point, tt and slow"   # spec (guide)
test = ["verify_tt", "verify_slow"]
[[check]]
what = "routed block of every cell: DRC, LVS, antennas, STA, gate-level simulation"   # spec "Sign-off CI"
test = "pnr_block"
[[check]]
what = "make block on a netlist written on the fly; ORFS through detailed route"   # spec "Views that carry the clocking rules"
test = ["block_ci", "orfs_route"]
[[check]]
what = "the specification check: every SDC, Liberty limit, platform RC and STA corner-to-RC pair against this file"   # spec "One specification file, every flow held to it"
test = "spec_check"
[[check]]
what = "every-vector bench of every clocked cell at fast, fs, sf and cold slow, after a 1 us clock stop and at the slowest CLK edge"   # spec "Corners and mismatch" item 1
test = ["tadl_vectors_fast", "tadl_vectors_fs", "tadl_vectors_sf", "tadl_vectors_coldslow", "tadl_vectors_clock_stop", "tadl_vectors_slow_clk"]
[[check]]
what = "Monte-Carlo mismatch bench of every sense-amplifier cell and latch (CI subset; make mc, reports/mc.md)"   # spec "Corners and mismatch" item 2
test = "mc_subset"
make = "mc"
file = "reports/mc.md"
[[check]]
what = "extraction cross-check against klayout-pex (reports/pex.md)"   # spec "Corners and mismatch" item 4
test = "pex_compare"
file = "reports/pex.md"
[[check]]
what = "TSPC pipeline demonstrator: routed, extracted ngspice run = RTL every cycle at tt and slow, maximum clock reported"   # spec "P-section cells and a TSPC pipeline that runs" item 4
test = "pipeline_spice"
file = "reports/pipeline.md"
[[check]]
what = "design-space sweeps: fan-in and N1/N2 (P1/P2) ratio (make sweep, reports/sweep.md)"   # spec "PreH-Sing-2 and PreL-Sing-2 as an option" item 2
test = "sweep_reduced"
make = "sweep"
file = "reports/sweep.md"
[[check]]
what = "synthesis flow: make synth of a 16-bit counter, an 8-bit ALU and a CRC-32, routed and simulated against their RTL"   # spec "Single-phase flip-flops from the E-TSPC review" item 3
test = ["synth_counter", "synth_alu", "synth_crc32"]
make = "synth"
[[check]]
what = "flip-flops capture and hold over random data at their maximum and minimum frequency, tt and slow"   # spec "Single-phase flip-flops from the E-TSPC review"
test = "flop_capture"

[[check]]
what = "every Liberty entry type and every reported figure re-measured by an independent simulation (a factor of 2, a swapped edge or sense, min for max caught)"   # spec (guide), "Every Liberty entry type and every reported figure re-measured by an independent simulation"
test = "remeasure_liberty"
[[check]]
what = "every bench limit proven at its edge (a planted case just past each limit, each side), every worst value tested in both orders"   # spec (guide), "Every bench limit proven at its edge, every worst value tested both ways"
test = ["damage_tadl_stay_high", "damage_tadl_full_swing", "damage_tadl_precharge", "damage_tadl_latch_hold", "tadl_planted_inside",
        "damage_domino_precharge", "damage_domino_evaluation", "damage_domino_glitch", "domino_planted_inside",
        "damage_hold_margin_high", "damage_hold_margin_low", "damage_hold_cross", "hold_planted_inside",
        "damage_row_rail_high", "damage_row_rail_low", "row_rail_inside", "damage_row_supply", "row_supply_inside",
        "damage_kit_y", "kit_y_inside", "damage_kit_q", "kit_q_inside", "reductions_py"]

# Fault classes: each a planted case in make test that must be caught.
[[fault]]
what = "PreH-Sing-1: N1/N2 sizes exchanged; the tree on the other output"   # spec "PreH-Sing-1 NAND3/5/7/9"
test = ["damage_tadl_swap-n1n2", "damage_tadl_tree-to-h"]
[[fault]]
what = "PreH-Diff-1: N1/N2 exchanged; tree on the other output; clocked foot's contacts removed; inputs swapped in the CDL"   # spec "PreH-Diff-1 XOR/XNOR 3/5/7/9"
test = ["damage_xor_swap-n1n2", "damage_xor_tree-to-h", "damage_xor_foot", "damage_xor_pin_swap"]
[[fault]]
what = "layout that does not realise its netlist: a net renamed, a diffusion joining two nets"   # spec "Netlist-first dense layout" item 3
test = ["damage_engine_rename", "damage_engine_merge", "damage_engine_rename_phs1", "damage_engine_merge_phs1"]
[[fault]]
what = "DRC and LVS of a cell: Metal1 spacing cut, a contact dropped, a rail cut, a kit cell planted"   # spec "Sign-off CI"
test = ["damage_m1_space", "damage_drop_cont", "damage_fill_rail", "damage_kit_plant", "damage_kit_mirror"]
[[fault]]
what = "LVS alone: one device's W or L just past the LVS set-up's tolerance; two ports swapped in the .SUBCKT line"   # spec (guide)
test = ["lvs_size_kit_row", "lvs_size_kit_tadl", "lvs_size_netgen", "damage_xor_pin_swap"]
[[fault]]
what = "DRC: one shape one grid step short of its rule"   # spec "Sign-off at its limits"
test = ["drc_rules_at", "damage_drc_width_space", "damage_drc_enclosure", "damage_drc_size"]
[[fault]]
what = "views: a LEF pin moved, antenna data halved, a Liberty arc halved, the falling-edge hold removed or shifted"   # spec "Views that carry the clocking rules", "Sign-off CI"
test = ["damage_lef_pin", "damage_lef_antenna", "damage_lib_halved", "damage_lib_tadl", "damage_sta_hf_drop", "damage_sta_hf_shift"]
[[fault]]
what = "SDL latches: feedback cut; domino: a strong keeper; row cells: a stuck input, a rail short"   # spec "SDL N-latch and P-latch", "Area and delay report against sg13g2_stdcell compositions"
test = ["damage_hold_cut_SDL_N", "damage_hold_cut_SDL_P", "damage_domino_keeper", "damage_row"]
[[fault]]
what = "PreL-Sing-1: P1/P2 sizes exchanged; the tree on the other output. PreL-Diff-1: clocked PMOS P4's only contact removed"   # spec "P-section cells and a TSPC pipeline that runs"
test = ["damage_pls1_swap-p1p2", "damage_pls1_tree-to-l", "damage_pld1_p4"]
[[fault]]
what = "pipeline demonstrator with one stage's clock inverted fails its extracted run"   # spec "P-section cells and a TSPC pipeline that runs"
test = "damage_pipeline_clock"
[[fault]]
what = "flip-flop with its clocked transistor's gate tied to VDD; a Liberty function changed in a copy"   # spec "Single-phase flip-flops from the E-TSPC review"
test = ["damage_flop_clk_vdd", "damage_lib_function"]
[[fault]]
what = "NAND9_PHS1 with N1/N2 lengths within 5 % fails the mismatch subset"   # spec "Corners and mismatch"
test = "damage_mc_n1n2"
[[fault]]
what = "mode-2 cells: N1/N2 (PreH-Sing-2) or P1/P2 (PreL-Sing-2) sizes exchanged"   # spec "PreH-Sing-2 and PreL-Sing-2 as an option"
test = ["damage_phs2_swap-n1n2", "damage_pls2_swap-p1p2"]
[[fault]]
what = "the specification check: one value of each compared item just past its tolerance, each side"   # spec "One specification file, every flow held to it"
test = "damage_spec_values"
