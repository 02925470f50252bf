#!/usr/bin/env bash
# Magic + netgen LVS of a routed block against its (flattened) intent CDL.
# Usage: lvs_netgen.sh LAYOUT.gds TOPCELL NETLIST.cdl RUN_DIR  -> exit 0 on match only
#   LAYOUT_NETLIST=layout.spice skips the extraction and uses that netlist
#   (the damage checks compare mutated schematics against one extraction).
#
# Why not the kit KLayout deck here: the block holds DCVS XOR trees, whose
# twin nodes u(i,0)/u(i,1) the deck's matcher pairs by guess once the cells
# are flattened (measured: 24 devices mismatched, 60 nets "match with
# warning"), and whose cells are symmetric under A1<->A1_N, H<->HB, so a
# cell-by-cell compare assigns their pins by guess. Netgen refines the whole
# graph from the named block ports and resolves symmetries by pin name.
# Every cell is still compared alone by the kit deck (flows/test.sh).
#
# Layout side: Magic reads the GDS, makes the top cell's labels ports and
# writes one flat netlist (ext2spice hierarchy off; subcell nets are named
# inst/net). Schematic side: the CDL's M devices become X calls of the same
# device subcircuits Magic writes. The kit's netgen setup merges parallel
# devices and compares W and L. Verdict: netgen's final result must be
# exactly "Circuits match uniquely." (no property errors, no pin failure).
set -euo pipefail
gds=$(realpath "$1"); top=$2; cdl=$(realpath "$3"); run=$4
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
for f in "$rc" "$setup"; do
  [ -f "$f" ] || { echo "lvs_netgen: kit file missing: $f" >&2; exit 2; }
done
rm -rf "$run"; mkdir -p "$run"; run=$(realpath "$run")
if [ -n "${LAYOUT_NETLIST:-}" ]; then
  cp "$LAYOUT_NETLIST" "$run/layout.spice"
else
cat > "$run/extract.tcl" <<TCL
gds read $gds
load $top
select top cell
port makeall
extract path $run
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o $run/layout.spice
quit -noprompt
TCL
(cd "$run" && magic -dnull -noconsole -rcfile "$rc" extract.tcl > extract.log 2>&1) || true
fi
[ -s "$run/layout.spice" ] || { echo "lvs_netgen: Magic wrote no netlist (see $run/extract.log)" >&2; exit 2; }
sed 's/^M/XM/' "$cdl" > "$run/schematic.spice"
(cd "$run" && netgen -batch lvs "layout.spice $top" "schematic.spice $top" "$setup" comp.out \
  > netgen.log 2>&1) || true
[ -f "$run/comp.out" ] || { echo "lvs_netgen: netgen wrote no report (see $run/netgen.log)" >&2; exit 2; }
ndev() { grep -c '^X' "$1"; }
verdict=$(awk '/^Final result:/ { on = 1; sub(/^Final result: */, ""); if ($0 != "") print; next }
               on && $0 == "." { exit } on && NF { print }' "$run/comp.out")
if [ "$verdict" = "Circuits match uniquely." ]; then
  echo "  $top: netlists match ($(ndev "$run/layout.spice") layout devices, $(ndev "$run/schematic.spice") schematic devices; Magic + netgen)"
  exit 0
fi
echo "  $top: netlists DO NOT match: $(echo "$verdict" | tr '\n' ' ')(see $run/comp.out)"
exit 1
