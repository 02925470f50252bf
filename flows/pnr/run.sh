#!/usr/bin/env bash
# branchsense block: place and route with OpenROAD, merge to GDS, sign off.
#
#   flows/pnr/run.sh            (from anywhere; needs `make lib` done first)
#
# Stages: generate the structural netlist (gen_block.py), OpenROAD (pnr.tcl: floorplan, tracks, taps, PDN, place,
# fill, route; zero detailed-route violations required), DEF -> GDS merge
# (def2gds.py), kit DRC (zero markers), antennas (antenna.py: OpenROAD
# check_antennas on our LEF's pin data, every signal pin carrying it, zero
# violations; the kit's KLayout antenna deck on the merged GDS, zero
# markers), LVS against the routed netlist
# (v2cdl.py, then Magic extraction + netgen with the kit's setup,
# flows/lvs_netgen.sh; must match uniquely), gate-level Icarus simulation of the
# routed netlist with the models' specify delays and timing checks
# (flows/pnr/sim.sh: tb.v against tests/cases/block/block_rtl.v, the X cases
# of tb_x.v; no iverilog warning).
# Every output goes to build/pnr/. Exits non-zero at the first failure.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cd "$root"
export PDK=ihp-sg13g2   # this flow is for this kit only (the machine default may be another)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
OUT=build/pnr
TOP=block
TECH_LEF=$PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LIB=build/branchsense
CASE=tests/cases/block

t_start=$(date +%s.%N)
summary=()
now() { date +%s.%N; }
secs() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.1f", b - a }'; }

# run NAME LOG CMD... : one stage; its output goes to LOG, its tail on failure.
run() {
  local name=$1 log=$2; shift 2
  local t0; t0=$(now)
  echo "== $name ..."
  if "$@" > "$log" 2>&1; then
    local dt; dt=$(secs "$t0" "$(now)")
    echo "   $name ok (${dt} s)"
    last_dt=$dt
    summary+=("$(printf '%-10s %6s s  ok' "$name" "$dt")")
  else
    local dt; dt=$(secs "$t0" "$(now)")
    echo "   $name FAILED (${dt} s), log $log:"
    tail -25 "$log" | sed 's/^/   | /'
    summary+=("$(printf '%-10s %6s s  FAILED' "$name" "$dt")")
    finish 1
  fi
}

# note_last NAME TEXT : replace the last summary line's "ok" with TEXT.
note_last() { summary[-1]="$(printf '%-10s %6s s  %s' "$1" "$last_dt" "$2")"; }

finish() {
  echo
  echo "== summary (total $(secs "$t_start" "$(now)") s)"
  printf '   %s\n' "${summary[@]}"
  [ "$1" = 0 ] && echo "PNR FLOW PASSED" || echo "PNR FLOW FAILED"
  exit "$1"
}

for f in "$LIB.lef" "$LIB.gds" "$LIB.cdl" "$LIB.v" "$TECH_LEF"; do
  [ -f "$f" ] || { echo "run.sh: missing $f (run 'make lib' first)" >&2; exit 1; }
done
for t in openroad iverilog vvp; do
  command -v "$t" > /dev/null || { echo "run.sh: $t not on PATH" >&2; exit 1; }
done
mkdir -p "$OUT"
rm -f "$OUT"/*.def "$OUT"/*.odb "$OUT"/*.gds "$OUT"/${TOP}_routed*.v "$OUT"/$TOP.cdl "$OUT"/drt*.{rpt,txt} "$OUT"/antenna.rpt

run gen "$OUT/gen.log" python3 "$here/gen_block.py" "$OUT/$TOP.v"
note_last gen "$(head -1 "$OUT/gen.log" | sed 's/ ->.*//; s/^gen_block: //')"

MAX_TAP=$(sed -n 's/^max_tap_spacing_um *= *//p' template/branchsense.toml)
pnr() {
  MAX_TAP=$MAX_TAP TECH_LEF=$TECH_LEF CELL_LEF=$LIB.lef NETLIST=$OUT/$TOP.v TOP=$TOP OUT=$OUT \
    openroad -no_init -no_splash -threads 2 -exit "$here/pnr.tcl"
}
t0=$(now)
echo "== pnr ..."
if pnr > "$OUT/pnr.log" 2>&1; then
  grep -E "^== pnr:" "$OUT/pnr.log" | sed 's/^/   /'
  drvs=$(cat "$OUT/drt_count.txt")
  summary+=("$(printf '%-10s %6s s  %s' pnr "$(secs "$t0" "$(now)")" \
    "$(grep -m1 '^cell area' "$OUT/pnr.log" | sed 's/,.*die/, die/'); $(grep -m1 '^tapcell:' "$OUT/pnr.log" | sed 's/tapcell: largest TAP-to-TAP gap in a row/TAP gap/'); DRT violations $drvs")")
else
  grep -E "^== pnr:|FAIL|ERROR|Error" "$OUT/pnr.log" | sed 's/^/   | /' | tail -25
  summary+=("$(printf '%-10s %6s s  FAILED (see %s)' pnr "$(secs "$t0" "$(now)")" "$OUT/pnr.log")")
  finish 1
fi

# Every cell of the library must be placed in the routed block (the issue's
# "a block that uses EVERY cell"): MACROs of our LEF against DEF COMPONENTS.
every_cell() {
  local missing=() c cells
  cells=$(awk '$1 == "MACRO" { print $2 }' "$LIB.lef")
  for c in $cells; do
    grep -Eq "^ *- [^ ]+ $c( |;)" "$OUT/$TOP.def" || missing+=("$c")
  done
  local n; n=$(echo "$cells" | wc -w)
  echo "$n library cells, $(( n - ${#missing[@]} )) placed"
  [ ${#missing[@]} = 0 ] || { echo "not in the block: ${missing[*]}"; return 1; }
}
run cells "$OUT/cells.log" every_cell
note_last cells "$(head -1 "$OUT/cells.log")"

run gds "$OUT/def2gds.log" "$PYTHON_EXE" "$here/def2gds.py" --def "$OUT/$TOP.def" \
  --lef "$TECH_LEF" --lef "$LIB.lef" --gds "$LIB.gds" --top "$TOP" --out "$OUT/$TOP.gds"
note_last gds "$(grep -o '[0-9]* instances, [0-9]* block pins labelled' "$OUT/def2gds.log")"

run drc "$OUT/drc.log" "$root/flows/drc.sh" "$OUT/$TOP.gds" "$TOP" "$OUT/drc"
note_last drc "$(tail -1 "$OUT/drc.log" | sed 's/^ *//') (kit deck, full, --no_density)"

# Antennas: OpenROAD's check_antennas on the routed DEF with our LEF's pin
# data (every signal pin must carry it; 0 violations), then the kit's KLayout
# antenna deck (Ant.a..Ant.i) on the merged GDS (zero markers).
antenna() {
  TECH_LEF=$TECH_LEF CELL_LEF=$LIB.lef DEF=$OUT/$TOP.def REPORT=$OUT/antenna.rpt \
    openroad -python -no_init -no_splash -exit "$here/antenna.py"
}
run antenna "$OUT/antenna.log" antenna
note_last antenna "$(grep '^antenna: pins' "$OUT/antenna.log" | sed 's/^antenna: //') (OpenROAD)"
run antdrc "$OUT/antdrc.log" "$root/flows/drc.sh" "$OUT/$TOP.gds" "$TOP" "$OUT/antdrc" --antenna_only
note_last antdrc "$(tail -1 "$OUT/antdrc.log" | sed 's/^ *//') (kit antenna deck)"

run cdl "$OUT/v2cdl.log" python3 "$here/v2cdl.py" "$OUT/${TOP}_routed_pg.v" "$LIB.cdl" "$TOP" \
  "$OUT/$TOP.cdl" --flatten
note_last cdl "$(sed 's/^v2cdl: [^:]*: //' "$OUT/v2cdl.log")"
run lvs "$OUT/lvs.log" "$root/flows/lvs_netgen.sh" "$OUT/$TOP.gds" "$TOP" "$OUT/$TOP.cdl" "$OUT/lvs"
note_last lvs "$(tail -1 "$OUT/lvs.log" | sed 's/^ *//')"

run sim "$OUT/sim.log" "$here/sim.sh" "$LIB.v" "$OUT/sim" "$OUT/${TOP}_routed.v"
note_last sim "$(grep -m1 '^SIM PASS' "$OUT/sim.log" | sed 's/ at the end.*//'); $(grep -m1 '^XTEST PASS' "$OUT/sim.log" | sed 's/: .*//')"

finish 0
