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

[[cell]]
name = "INV_2"
family = "inv"
fingers = 2
wn_um = 0.74
wp_um = 1.12

[[cell]]
name = "INV_4"
family = "inv"
fingers = 4
wn_um = 0.74
wp_um = 1.12

[[cell]]
name = "INV_8"
family = "inv"
fingers = 8
wn_um = 0.74
wp_um = 1.12

# Buffers: a small first stage, the drive in the second.
[[cell]]
name = "BUF_1"
family = "buf"
fingers = [1, 1]
wn_um = [0.50, 0.74]
wp_um = [0.74, 1.12]

[[cell]]
name = "BUF_2"
family = "buf"
fingers = [1, 2]
wn_um = [0.50, 0.74]
wp_um = [0.74, 1.12]

[[cell]]
name = "BUF_4"
family = "buf"
fingers = [1, 4]
wn_um = [0.74, 0.74]
wp_um = [1.12, 1.12]

[[cell]]
name = "BUF_8"
family = "buf"
fingers = [2, 8]
wn_um = [0.74, 0.74]
wp_um = [1.12, 1.12]

# Clock buffer: widths chosen by a sweep at tt for equal rise and fall:
# worst mismatch over the whole 7x7 table 8.5 % in delay, 6.9 % in
# transition (flows/clkbuf_balance.py checks <= 10 %).
[[cell]]
name = "CLKBUF"
family = "buf"
clock = true
fingers = [1, 4]
wn_um = [0.65, 0.65]
wp_um = [1.20, 1.20]
