# Characterization set-up: corners and NLDM table indexes.
# Corner names follow the kit's Liberty files (sg13g2_stdcell_<suffix>.lib).

[[corner]]
name = "tt"
suffix = "typ_1p20V_25C"
model = "mos_tt"
vdd = 1.2
temp = 25.0

[[corner]]
name = "slow"
suffix = "slow_1p08V_125C"
model = "mos_ss"
vdd = 1.08
temp = 125.0

[tables]
# Input transition (20-80 %, ns) and output load (pF), 7 x 7.
slews_ns = [0.01, 0.03, 0.08, 0.15, 0.3, 0.6, 1.2]
loads_pf = [0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2]
# Values are written with this many significant digits, so a re-run gives
# the same file.
digits = 3
