#!/usr/bin/env bash
# The routed netlist with the timed Verilog models (make block's "models"
# stage): Icarus elaborates TOP from ROUTED.v and MODELS.v with the specify
# blocks on (-gspecify), so every instance's cell and pin must resolve, and
# it must print nothing: Icarus warns "Timing checks are not supported" for
# every specify check it would ignore (the models check their windows in
# behavioural code under __ICARUS__ instead), so any line is a failure.
#
#   flows/block/models.sh ROUTED.v MODELS.v TOP OUTDIR
#
# A block without a test bench gets no simulation here; the every-cell
# block simulates with these models too (flows/pnr/sim.sh).
set -uo pipefail
net=$1 model=$2 top=$3 out=$4
mkdir -p "$out"
[ -f "$net" ] && [ -f "$model" ] || { echo "models: missing $net or $model"; exit 1; }
iverilog -g2012 -gspecify -s "$top" -o "$out/models.vvp" "$net" "$model" > "$out/models.iverilog.log" 2>&1
rc=$?
if [ $rc != 0 ] || [ -s "$out/models.iverilog.log" ]; then
  sort "$out/models.iverilog.log" | uniq -c | sort -rn | head -5
  echo "models: FAIL: iverilog -gspecify exit $rc, $(grep -c . "$out/models.iverilog.log") line(s) on $top with $model"
  exit 1
fi
echo "models: $top elaborates with $(basename "$model") (iverilog -gspecify), no warning"
