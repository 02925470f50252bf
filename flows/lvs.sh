#!/usr/bin/env bash
# Kit LVS (KLayout deck) of LAYOUT against NETLIST. run_lvs.py exits 0 even
# on mismatch, so the verdict is read from its log.
# Usage: lvs.sh LAYOUT.gds NETLIST.cdl TOPCELL RUN_DIR [RUN_MODE]  -> exit 0 on match only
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
if [ -f "$log" ] && grep -q "Congratulations! Netlists match." "$log" && ! grep -q "Netlists don't match" "$log"; then
  echo "  $top: netlists match"
  exit 0
fi
echo "  $top: netlists DO NOT match (see $run)"
exit 1
