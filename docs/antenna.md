<!-- Part of the branchsense documentation; start at ../README.md. -->

# Antenna data

Every signal pin (USE SIGNAL or CLOCK) of the LEF carries the areas its net
reaches inside the cell, in the kit's form (`sg13g2_stdcell.lef`):
`ANTENNAMODEL OXIDE1 ; ANTENNAGATEAREA a LAYER Metal1 ;` when it reaches
gates, `ANTENNADIFFAREA d LAYER Metal1 ;` when it reaches source/drain
diffusion, in um². Inputs carry a gate area, outputs a diffusion area;
outputs that also drive gates inside the cell (SDL Q/QB, TADL and DCVS H/HB
on their sense amplifier or keeper, domino Y on its keeper) carry both, as
the kit's `sg13g2_sighold` SH does. Power pins carry none.

`src/views/lef.rs` computes them from the cell's own shapes, whatever they
are: on the grid of every shape edge it joins GatPoly, source/drain Activ
(Activ NOT GatPoly), Cont, Metal1, Via1 and Metal2 where they overlap
(across layers) or touch (within a layer), then sums GatPoly AND Activ and
Activ NOT GatPoly on each pin's net, exactly in nm². No area is typed per
cell. Measured: INV_1's A 0.2418 um² (the kit's inv_1 has the same widths
and the same value), gate areas from 0.065 um² (an output's share) to
1.93 um² (INV_8 A); all 276 signal pins of the 37 cells carry data.
`flows/lef_antenna.py` is the independent check (KLayout net extraction
from each pin label, see [Checks](checks.md)). Run on the kit's own LEF and GDS
(`$PYTHON_EXE flows/lef_antenna.py $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`, this
machine, 2026-12-18, with the strict LEF reader), the same script agrees
with the kit's numbers on 282 of its 283 signal pins and names the one left,
sdfbbp_1 D, twice (its label is on Metal2, which the script does not read:
"LEF pin without a Metal1 label", "no labelled Metal1 net"): the areas
mean what the kit's mean.

Routing, measured on the every-cell block (before `make block`, with the
cells of that time): with signals on Metal2–Metal5 OpenROAD's
`check_antennas` found 2 violations: the nets into SDL_N HB of NAND9_DCVS
and XOR7_DCVS ran ~140 um on Metal4 and reached their driver through a
Metal5 jog next to the driver, so while Metal4 is etched they hung on the
latch's 0.13 um² input gate alone (cumulative ratio 250.8 and 217.2 against
the tech LEF's 200). The kit's KLayout antenna deck was clean on that
block: it decides "has a diode" on the whole net, not layer by layer.
`repair_antennas` needs a CORE ANTENNACELL diode, which the library does not
have (GRT-0246, also with `-jumper_only`). With Metal4 as the top signal
layer no run waits for a higher layer to reach its driver: 0 violations,
the worst gate then at 0.79 of its limit. So every block is routed with
signals and clocks on Metal2–Metal4: `make block` (`flows/block/pnr.tcl`,
`set_routing_layers -signal Metal2-Metal4 -clock Metal2-Metal4`) and the
ORFS platform (`MAX_ROUTING_LAYER ?= Metal4` in `config.mk`; a design
config that raises it should read ORFS's own `check_antennas` report after
detailed route, `reports/.../drt_antennas.log`, or run `antenna.py`).

The antenna check is a stage of `make block`, for every block it runs
(`flows/block/run.sh`, beside DRC, LVS and STA): `flows/block/antenna.py`
(OpenROAD Python) runs `check_antennas` on the routed DEF with our LEF,
requires 0 violations and every instance signal pin with antenna data (a
pin without data would make `check_antennas` find no gate and report 0
whatever the routing), and prints the worst ratio; the kit's antenna deck
(`run_drc.py --antenna_only`, through `flows/drc.sh BLOCK.gds TOP DIR
--antenna_only`) must report 0 markers on the merged GDS. `summary.txt`
has a line for each. The ORFS CI run applies `antenna.py` to its routed
block too (`flows/block/orfs_ci.sh`, with the platform's LEF). Measured
with the engine's row cells and SDL latches, Metal2–Metal4: the
every-cell block 1198 of 1198 instance signal pins with antenna data, 0
violations, the worst gate at 0.65 of its limit (SDL_N HB of NAND9_DCVS,
Metal3, 129.7 of 200), the kit antenna deck 0 markers; the CI pipeline 261
of 261, 0 violations, worst 0.15 (a NAND3_DOM input, Metal3), deck 0
markers; the ORFS one-lane pipeline 89 of 89, 0 violations, worst 0.12 (a
BUF_1 input, Metal4), and its `finish` GDS 0 markers in the kit antenna
deck. Costs: `lef_antenna.py` about 2 s, `antenna.py` about
2 s, the kit antenna deck on the every-cell block 10–21 s (8 cores, beside
the DRC, LVS and STA).

Not yet: an antenna diode cell, so `repair_antennas` could fix a violation
where placement makes one; ANTENNAPARTIAL* statements for the cells' own
Metal1 (the kit writes them on 9 pins only).
