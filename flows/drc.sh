#!/usr/bin/env bash
# Kit DRC, full deck (no rule disabled), density excluded as cells are not
# a chip. Usage: drc.sh LAYOUT.gds TOPCELL RUN_DIR [--antenna_only]
# With --antenna_only the kit's antenna deck (rule_decks/antenna.drc,
# Ant.a..Ant.i) runs instead of the main and maximal decks.
# Prints the violated rules; exits 0 only on zero markers.
set -euo pipefail
gds=$1; top=$2; run=$3; mode=${4:-}
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$deck" ] || { echo "drc: kit DRC script missing: $deck" >&2; exit 2; }
case $mode in
  "") flags=(--no_density); report='*_full.lyrdb' ;;
  --antenna_only) flags=(--antenna_only); report='*_antenna.lyrdb' ;;
  *) echo "drc: unknown mode $mode" >&2; exit 2 ;;
esac
# KLayout 0.30.8 sometimes dies (SIGSEGV in a worker thread of the deep
# engine, measured once in the block's sg13g2_maximal deck; the same GDS ran
# clean next time; measured twice in a row once on a loaded machine, and
# three times in a row on the 12-track check layout in one .ci/run while the
# characterization and the benches ran beside it). A crash leaves no report;
# the deck is run again, at most five runs in all, and said.
for attempt in 1 2 3 4 5; do
  rm -rf "$run"; mkdir -p "$run"
  "${PYTHON_EXE:-python3}" "$deck" --path="$gds" --topcell="$top" --run_dir="$run" "${flags[@]}" > "$run/run.log" 2>&1 || true
  db=$(ls "$run"/$report 2>/dev/null | head -1 || true)  # (without "|| true", set -e ended the script here: no retry)
  [ -z "$db" ] && [ $attempt -lt 5 ] && grep -q "returned non-zero exit status" "$run/run.log" &&
    { echo "drc: KLayout exited abnormally ($(grep -o 'exit status [0-9-]*' "$run/run.log" | head -1)); running the deck again"; continue; }
  break
done
[ -n "$db" ] || { echo "drc: no report from the kit deck (see $run/run.log)" >&2; exit 2; }
python3 "$here/drc_report.py" "$db"
