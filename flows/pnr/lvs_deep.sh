#!/usr/bin/env bash
# Kit LVS (KLayout deck) in hierarchical (deep) mode, for a routed block of
# library cells. run_lvs.py exits 0 even on mismatch, so, as flows/lvs.sh
# does, the verdict is read from its log. No deck option is waived.
# Usage: lvs_deep.sh LAYOUT.gds NETLIST.cdl TOPCELL RUN_DIR   -> exit 0 on match only
set -euo pipefail
gds=$1; cdl=$2; top=$3; run=$4
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
[ -f "$deck" ] || { echo "lvs: kit LVS script missing: $deck" >&2; exit 2; }
rm -rf "$run"; mkdir -p "$run"
"${PYTHON_EXE:-python3}" "$deck" --layout="$gds" --netlist="$cdl" --topcell="$top" --run_dir="$run" \
  --run_mode=deep > "$run/run.log" 2>&1 || true
log=$run/$(basename "${gds%.*}").log
if [ -f "$log" ] && grep -q "Congratulations! Netlists match." "$log" && ! grep -q "Netlists don't match" "$log"; then
  echo "  $top: netlists match"
  exit 0
fi
echo "  $top: netlists DO NOT match (see $run)"
exit 1
