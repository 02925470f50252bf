<!-- Part of the branchsense documentation; start at ../README.md. -->

# The template and why 13 tracks

Rails are Metal1, 0.44 um, centred on the cell edges so flipped rows share them.
Signal pins are vertical Metal1 bars centred on x = (k + 0.5) · 0.48 um. NWell
and pSD run edge to edge from 1.89 um below the top edge, so abutting cells
share one implant region; the NWell continues 0.31 um past the top edge. Cells
carry no ties: the TAP cell (3 sites) ties NWell and substrate and is placed at
most 36 um apart centre to centre (`max_tap_spacing_um`), so no diffusion is
more than 18 um from a tie (LU.a/LU.b allow 20) and the widest cell (XOR9,
about 27 um) fits between two TAPs; the kit DRC checks LU.a/LU.b on every
check layout and on the routed block.

The default height is **13 tracks (5.46 um)**: the TADL cells stack long NMOS
trees (NAND9, XOR9) in few columns, and 13 tracks leaves about 2.7 um of NMOS
region beside a 1.89 um PMOS region that holds only precharge and sense-amplifier
devices. Every cell is built, kit DRC and LVS checked at 13 tracks. At 11, 12,
14 and 15 tracks `make test` builds every cell alone and checks (DRC and
LVS) those that build. How many build at each height is in the README's
[Figures of the last run](../README.md#figures-of-the-last-run), which
`make test` compares with what it printed; each cell that does not build,
with the generator's reason (a tree or sizes that do not fit the
template, input pins below the Metal1 minimum area, no routed placement),
is a row of `reports/unmet.md`, which `make test` regenerates and
compares. A case's floorplan is laid out for 13 tracks.

All distances inside cells come from the kit's rule table (`drc_rules` in
`sg13g2_tech_mod.json`) or from the template; rule values are never typed into
the code.
