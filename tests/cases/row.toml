# Row cells of the foundation: tie, fill and inverter sizes.
# Widths in micrometres; every number the generator needs for these cells.

[[cell]]
name = "TAP"
family = "tap"
sites = 3
tie_h_um = 0.40

[[cell]]
name = "FILL1"
family = "fill"
sites = 1

[[cell]]
name = "FILL2"
family = "fill"
sites = 2

[[cell]]
name = "FILL4"
family = "fill"
sites = 4

[[cell]]
name = "INV_1"
family = "inv"
fingers = 1
wn_um = 0.74
wp_um = 1.12

[[cell]]
name = "TIEHI"
family = "tie"
polarity = "high"
wn_um = 0.50
wp_um = 0.50

[[cell]]
name = "TIELO"
family = "tie"
polarity = "low"
wn_um = 0.50
wp_um = 0.50
