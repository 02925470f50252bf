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
cell. In the LEF of commit 2a9422a: INV_1's A 0.2418 um² (the kit's inv_1
has the same widths and the same value), gate areas from 0.065 um² (an
output's share) to 1.93 um² (INV_8 A); `lef_antenna` in that commit's
`.ci/run` (clean clone, empty `HOME`, this 8-core machine) printed "37
macros, 276 signal pins, 276 with antenna data".
`flows/lef_antenna.py` is the independent check (KLayout net extraction
from each pin label, see [Checks](checks.md)). Run on the kit's own LEF and GDS
(`$PYTHON_EXE flows/lef_antenna.py $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`, the
script of commit 2a9422a, this 8-core machine, 2026-12-18), it agrees
with the kit's numbers on 282 of its 283 signal pins and names the one left,
sdfbbp_1 D, twice (its label is on Metal2, which the script does not read:
"LEF pin without a Metal1 label", "no labelled Metal1 net"): the areas
mean what the kit's mean.

Routing the every-cell block of that time with signals on Metal2–Metal5
(before `make block`; written down with commit 384c814, the command and
machine of that run not recorded), OpenROAD's
`check_antennas` found 2 violations: the nets into SDL_N HB of NAND9_DCVS
and XOR7_DCVS ran ~140 um on Metal4 and reached their driver through a
Metal5 jog next to the driver, so while Metal4 is etched they hung on the
latch's 0.13 um² input gate alone (cumulative ratio 250.8 and 217.2 against
the tech LEF's 200). The kit's KLayout antenna deck was clean on that
block: it decides "has a diode" on the whole net, not layer by layer.
`repair_antennas` needs a CORE ANTENNACELL diode, which the library does not
have (GRT-0246, also with `-jumper_only`). With Metal4 as the top signal
layer no run waits for a higher layer to reach its driver (that run: 0
violations, the worst gate at 0.79 of its limit). So every block is routed with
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
has a line for each: the pin counts, the violations and the worst ratio
with its pin, layer and ratio against the limit. The ORFS CI run applies
`antenna.py` to its routed block too (`flows/block/orfs_ci.sh`, with the
platform's LEF; `make test` stops ORFS after `route`, so no check runs the
kit antenna deck on an ORFS `finish` GDS). What the last run printed for
the every-cell block, the CI pipeline and the ORFS one-lane pipeline is in
the README's [Figures of the last run](../README.md#figures-of-the-last-run),
which `make test` compares with what its checks print. Costs in
`.ci/run` on a clean clone of commit 2a9422a (empty `HOME`, this 8-core
machine): `lef_antenna` 0.7 s, the kit antenna deck on the every-cell
block 8.2 s (beside the DRC, LVS and STA).

Not yet: an antenna diode cell, so `repair_antennas` could fix a violation
where placement makes one; ANTENNAPARTIAL* statements for the cells' own
Metal1 (the kit writes them on 9 pins only).
