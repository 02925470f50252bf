#!/usr/bin/env bash
# Magic C-only extraction of every cell of a library GDS, ports renumbered in
# the order of the intent CDL. Usage: extract.sh LIB.gds LIB.cdl OUT_DIR
# Writes OUT_DIR/CELL.spice (ngspice format, coupling caps down to 0 fF).
set -euo pipefail
gds=$(realpath "$1"); cdl=$(realpath "$2"); out=$3
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
[ -f "$rc" ] || { echo "extract: kit magicrc missing: $rc" >&2; exit 2; }
mkdir -p "$out"; out=$(realpath "$out")
tcl=$out/extract.tcl
{
  echo "gds read $gds"
  # .SUBCKT NAME PORTS... -> cell name and port order
  awk 'toupper($1)==".SUBCKT" && NF>2 { printf "set cells(%s) {", $2; for (i=3;i<=NF;i++) printf "%s ", $i; print "}" }' "$cdl"
  cat <<TCL
foreach cell [lsort [array names cells]] {
  load \$cell
  select top cell
  port makeall
  set i 1
  foreach p \$cells(\$cell) { port \$p index \$i; incr i }
  extract path $out
  extract all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice subcircuit top on
  ext2spice format ngspice
  ext2spice -o $out/\$cell.spice
}
quit -noprompt
TCL
} > "$tcl"
(cd "$out" && magic -dnull -noconsole -rcfile "$rc" "$tcl" > extract.log 2>&1)
n=$(ls "$out"/*.spice 2>/dev/null | wc -l)
want=$(awk 'toupper($1)==".SUBCKT" && NF>2' "$cdl" | wc -l)
[ "$n" -ge "$want" ] || { echo "extract: $n netlists for $want cells (see $out/extract.log)" >&2; exit 1; }
echo "extracted $n cells into $out"
