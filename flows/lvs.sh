#!/usr/bin/env bash
# Kit LVS (KLayout deck) of LAYOUT against NETLIST. run_lvs.py exits 0 even
# on mismatch, so the verdict is read from its log, here only: exit 0 when
# it says "Congratulations! Netlists match.", 1 when it says "Netlists don't
# match", 2 when it says neither or both, or is not there (a crash: no verdict).
# Usage: lvs.sh LAYOUT.gds NETLIST.cdl TOPCELL RUN_DIR [RUN_MODE]
# RUN_MODE: flat (default, single cells) or deep (routed blocks).
set -euo pipefail
gds=$1; cdl=$2; top=$3; run=$4; mode=${5:-flat}
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
[ -f "$deck" ] || { echo "lvs: kit LVS script missing: $deck" >&2; exit 2; }
rm -rf "$run"; mkdir -p "$run"
"${PYTHON_EXE:-python3}" "$deck" --layout="$gds" --netlist="$cdl" --topcell="$top" --run_dir="$run" \
  --run_mode="$mode" > "$run/run.log" 2>&1 || true
log=$run/$(basename "${gds%.*}").log
match=0 differ=0
[ -f "$log" ] && grep -q "Congratulations! Netlists match." "$log" && match=1
[ -f "$log" ] && grep -q "Netlists don't match" "$log" && differ=1
case $match$differ in
  10) echo "  $top: netlists match"; exit 0 ;;
  01) echo "  $top: netlists DO NOT match (see $run)"; exit 1 ;;
esac
echo "  $top: kit LVS gave no verdict (log $log)" >&2
exit 2
