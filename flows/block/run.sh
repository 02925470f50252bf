#!/usr/bin/env bash
# make block: place, route and sign off a structural netlist of branchsense cells.
#
#   flows/block/run.sh [--check-only | --sdc-only] NETLIST TOP [CLOCK] [PERIOD]
#   (--sdc-only: the netlist checked, the default constraints it would get
#   printed, nothing written)
#   (make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns] [SDC=f] [UTIL=u])
#
# Stages: netlist check (check_netlist.py: library cells only, every input
# connected, one driver a net, the clock traced to an input port), OpenROAD
# (pnr.tcl: floorplan on the site grid, tracks on the site grid, TAP cells,
# PDN with Metal1 rails, Metal4 straps and VDD/VSS pins, placement, CTS with
# the library's CLKBUF, fill, global and detailed route on Metal2-Metal4
# with zero violations, OpenRCX parasitics with the kit's rules), the route
# verdict read again from its files (route_check.py), GDS merge
# (def2gds.py), then side by side: kit DRC (full deck), antennas (antenna.py:
# OpenROAD check_antennas on the routed DEF with our LEF's pin data, every
# signal pin carrying it, zero violations; the kit's KLayout antenna deck
# on the merged GDS, zero markers), Magic + netgen LVS against the routed
# netlist (v2cdl.py, flows/lvs_netgen.sh), OpenSTA with every Liberty corner
# (sta.tcl, the SPEF), the routed netlist elaborated with the timed Verilog
# models (iverilog -gspecify, no warning); and a one-screen summary (also
# summary.txt).
#
# Outputs: build/block/TOP/. A run works in build/block/TOP.work/ and moves
# it to build/block/TOP/ only when every stage passed, so a failed run leaves
# the last good outputs as they were (its own are kept in TOP.work/ to read).
# Bad input (the netlist check, the arguments) stops before anything is
# written: one line on stderr, exit 1.
#
# Environment: SDC (constraints replacing the defaults below), UTIL (core
# utilisation, default 0.45), LIBERTY_DIR (default lib: every
# branchsense_*.lib there is a corner), MODELS (the timed Verilog models,
# default LIBERTY_DIR/branchsense.v), CTS_BUFS (CTS buffer list, default
# CLKBUF), VIEWS (prefix of the LEF/GDS/CDL, default build/branchsense).
#
# Default constraints (flows/spec.py sdc, from tests/cases/spec.toml
# [block]; PERIOD defaults to its clock period, the characterization
# clock): a clock of PERIOD on CLOCK; data inputs change while the clock is
# low (the TADL and domino gates precharge then and need their inputs stable
# while CLK is high), a fraction of the period after its fall; outputs are
# captured at the rising edge; the spec's input transition, output load and
# derates. A block without clocked cells is timed input to output against a
# virtual clock of PERIOD. Each corner's STA reads the SPEF of the RC set-up
# the spec pairs it with (every corner: the kit's one OpenRCX rules file).
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cd "$root"
export PDK=ihp-sg13g2   # this flow is for this kit only (the machine default may be another)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}

die() { echo "block: $*" >&2; exit 1; }
check_only=0 sdc_only=0
if [ "${1:-}" = "--check-only" ]; then check_only=1; shift; fi
if [ "${1:-}" = "--sdc-only" ]; then sdc_only=1; shift; fi
NETLIST=${1:-}; TOP=${2:-}; CLOCK=${3:-}; PERIOD=${4:-}
[ -n "$NETLIST" ] || die "NETLIST is not set (make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns])"
[ -n "$TOP" ] || die "TOP is not set (make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns])"
[[ $TOP =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || die "TOP=$TOP is not a Verilog module name"
[ -f "$NETLIST" ] || die "NETLIST=$NETLIST: no such file"
[ -z "$CLOCK" ] || [[ $CLOCK =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || die "CLOCK=$CLOCK is not a port name"
SPEC="python3 $root/flows/spec.py"
PERIOD=${PERIOD:-$($SPEC get block.clock_period_ns)} || die "no clock period in tests/cases/spec.toml"
[[ $PERIOD =~ ^[0-9]*\.?[0-9]+$ ]] && awk -v p="$PERIOD" 'BEGIN { exit !(p > 0) }' ||
  die "PERIOD=$PERIOD is not a positive number of ns"
UTIL=${UTIL:-0.45}
[[ $UTIL =~ ^0?\.[0-9]+$ ]] && awk -v u="$UTIL" 'BEGIN { exit !(u > 0.05 && u < 0.9) }' ||
  die "UTIL=$UTIL is not a utilisation between 0.05 and 0.9"
[ -z "${SDC:-}" ] || [ -f "$SDC" ] || die "SDC=$SDC: no such file"
LIBERTY_DIR=${LIBERTY_DIR:-lib}
corners=$(ls "$LIBERTY_DIR"/branchsense_*.lib 2>/dev/null)
[ -n "$corners" ] || die "no branchsense_*.lib in $LIBERTY_DIR"
# the corner CTS sizes the clock tree with (spec.toml block.cts_corner)
cts_lib=$LIBERTY_DIR/branchsense_$($SPEC get "corner.$($SPEC get block.cts_corner).suffix").lib
[ -f "$cts_lib" ] || die "no $cts_lib (the CTS corner of tests/cases/spec.toml)"
MODELS=${MODELS:-$LIBERTY_DIR/branchsense.v}
[ -f "$MODELS" ] || die "MODELS=$MODELS: no such file (the timed Verilog models)"

# ---- the netlist check: writes nothing (its notes go to a temporary file)
info=$(mktemp); trap 'rm -f "$info"' EXIT
python3 "$here/check_netlist.py" --liberty "$cts_lib" ${CLOCK:+--clock "$CLOCK"} --info "$info" \
  "$NETLIST" "$TOP" > "$info.out" || { rm -f "$info.out"; exit 1; }
check_line=$(cat "$info.out"); rm -f "$info.out"
[ $check_only = 1 ] && { echo "$check_line"; exit 0; }
CLOCK=$(sed -n 's/^clock=//p' "$info")
nclocked=$(sed -n 's/^clocked=//p' "$info")
default_sdc() {  # FILE: the default constraints of this netlist
  if [ -n "$CLOCK" ]; then $SPEC sdc --clock "$CLOCK" --period "$PERIOD" --out "$1"
  else $SPEC sdc --period "$PERIOD" --out "$1"; fi
}
if [ $sdc_only = 1 ]; then default_sdc /dev/stdout; exit; fi

VIEWS=${VIEWS:-build/branchsense}
TECH_LEF=$PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# The RC set-up of every Liberty corner (spec.toml): make block extracts one SPEF, so all must share it.
rcs=$(for lib in $corners; do c=$(basename "$lib" .lib); $SPEC corner "${c#branchsense_}" rc; done | sort -u)
[ "$(echo "$rcs" | wc -w)" = 1 ] || die "the Liberty corners in $LIBERTY_DIR name RC set-ups '$(echo $rcs)' in tests/cases/spec.toml; make block extracts one"
RC=$rcs
RCX_RULES=$PDK_ROOT/$PDK/$($SPEC get "rc.$RC.rules")
for f in "$VIEWS.lef" "$VIEWS.gds" "$VIEWS.cdl" "$TECH_LEF" "$RCX_RULES"; do
  [ -f "$f" ] || die "missing $f (run 'make' first; the kit at PDK_ROOT=$PDK_ROOT)"
done
for t in openroad sta magic netgen iverilog; do
  command -v "$t" > /dev/null || die "$t not on PATH"
done

OUT=build/block/$TOP
W=build/block/$TOP.work
rm -rf "$W"; mkdir -p "$W"
cp "$NETLIST" "$W/$TOP.v"
if [ -n "${SDC:-}" ]; then
  cp "$SDC" "$W/constraints.sdc"
  sdc_note="SDC=$SDC"
else
  default_sdc "$W/constraints.sdc" || die "spec.py sdc failed"
  if [ -n "$CLOCK" ]; then sdc_note="clock $CLOCK, period $PERIOD ns (flows/spec.py)"
  else sdc_note="no clocked cells: virtual clock, period $PERIOD ns (flows/spec.py)"; fi
fi

t_start=$(date +%s.%N)
now() { date +%s.%N; }
secs() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.1f", b - a }'; }
times=()
fail_stage() {  # NAME LOG: print the log's tail, say where things are, exit 1
  echo "   $1 FAILED, log $2:"
  grep -E "FAIL|ERROR|Error|block:" "$2" | tail -8 | sed 's/^/   | /'
  tail -6 "$2" | sed 's/^/   | /'
  echo "BLOCK $TOP FAILED at $1 (total $(secs "$t_start" "$(now)") s); this run's files are in $W/,"
  echo "  $OUT/ is as it was"
  exit 1
}
stage() {  # NAME LOG CMD...
  local name=$1 log=$2; shift 2
  local t0; t0=$(now)
  echo "== $name ..."
  "$@" > "$log" 2>&1 || fail_stage "$name" "$log"
  times+=("$name $(secs "$t0" "$(now)")")
}

echo "== check: $check_line"
# the row template's numbers the platform scripts need (as platforms/branchsense/config.mk reads them)
MAX_TAP=$(sed -n 's/^max_tap_spacing_um *= *//p' template/branchsense.toml)
RAIL_WIDTH=$(awk '/^\[/ { s = $0 } s == "[rails]" && $1 == "width_um" { print $3 }' template/branchsense.toml)
CTS_CLOCK=$CLOCK; [ "${nclocked:-0}" -gt 0 ] || CTS_CLOCK=""
pnr() {
  PLATFORM=$root/platforms/branchsense BRANCHSENSE_MAX_TAP=$MAX_TAP BRANCHSENSE_RAIL_WIDTH=$RAIL_WIDTH \
    TECH_LEF=$TECH_LEF CELL_LEF=$VIEWS.lef LIBERTY=$cts_lib NETLIST=$W/$TOP.v \
    TOP=$TOP OUT=$W SDC=$W/constraints.sdc CLOCK=$CTS_CLOCK CTS_BUFS="${CTS_BUFS:-CLKBUF}" \
    CTS_ROOT_BUF=CLKBUF RCX_RULES=$RCX_RULES UTIL=$UTIL \
    openroad -no_init -no_splash -threads 2 -exit "$here/pnr.tcl"
}
stage pnr "$W/pnr.log" pnr
grep -E "^== pnr:" "$W/pnr.log" | grep -v total | awk '{ printf "   %s %s s\n", $3, $4 }' | paste -sd' ' | sed 's/^/  /'
# the detailed-route verdict read again from pnr.tcl's files (route_check.py:
# drt_violations 0 in pnr_stats.txt and no violation listed in drt.rpt)
stage route "$W/route.log" python3 "$here/route_check.py" "$W/pnr_stats.txt" "$W/drt.rpt"
stage gds "$W/def2gds.log" "$PYTHON_EXE" "$here/def2gds.py" --def "$W/$TOP.def" \
  --lef "$TECH_LEF" --lef "$VIEWS.lef" --gds "$VIEWS.gds" --top "$TOP" --out "$W/$TOP.gds"
stage cdl "$W/v2cdl.log" python3 "$here/v2cdl.py" "$W/${TOP}_routed_pg.v" "$VIEWS.cdl" "$TOP" \
  "$W/$TOP.cdl" --flatten --liberty "$cts_lib"

# kit DRC, antennas, LVS, STA and the models are independent: run them side by side
t0=$(now)
echo "== drc, antenna, lvs, sta, models ..."
"$root/flows/drc.sh" "$W/$TOP.gds" "$TOP" "$W/drc" > "$W/drc.log" 2>&1 & drc_pid=$!
"$root/flows/lvs_netgen.sh" "$W/$TOP.gds" "$TOP" "$W/$TOP.cdl" "$W/lvs" > "$W/lvs.log" 2>&1 & lvs_pid=$!
# Antennas: OpenROAD's check_antennas on the routed DEF with our LEF's pin
# data (every signal pin must carry it; 0 violations), and the kit's
# KLayout antenna deck (Ant.a..Ant.i) on the merged GDS (zero markers).
TECH_LEF=$TECH_LEF CELL_LEF=$VIEWS.lef DEF=$W/$TOP.def REPORT=$W/antenna.rpt \
  openroad -python -no_init -no_splash -exit "$here/antenna.py" > "$W/antenna.log" 2>&1 & ant_pid=$!
"$root/flows/drc.sh" "$W/$TOP.gds" "$TOP" "$W/antdrc" --antenna_only > "$W/antdrc.log" 2>&1 & antdrc_pid=$!
# The routed netlist with the timed models (models.sh): every instance and
# pin resolves, and Icarus sees no specify check it would ignore.
"$here/models.sh" "$W/${TOP}_routed.v" "$MODELS" "$TOP" "$W/models" > "$W/models.log" 2>&1 & models_pid=$!
sta_rc=0
for lib in $corners; do
  c=$(basename "$lib" .lib); c=${c#branchsense_}
  LIB=$lib NETLIST=$W/${TOP}_routed.v TOP=$TOP SDC=$W/constraints.sdc SPEF=$W/$TOP.spef CORNER=$c RC=$RC \
    sta -no_init -exit "$here/sta.tcl" > "$W/sta_$c.log" 2>&1 || sta_rc=1
done
wait $drc_pid; drc_rc=$?
wait $lvs_pid; lvs_rc=$?
wait $ant_pid; ant_rc=$?
wait $antdrc_pid; antdrc_rc=$?
wait $models_pid; models_rc=$?
times+=("drc+antenna+lvs+sta $(secs "$t0" "$(now)")")

# ---- verdicts and the summary
bad=()
drc_line=$(grep -E '^ *[0-9]+ marker' "$W/drc.log" | tail -1 | sed 's/^ *//')
[ -n "$drc_line" ] || drc_line="no result: $(tail -1 "$W/drc.log") (see $W/drc.log)"
[ $drc_rc = 0 ] && [[ $drc_line == "0 marker"* ]] || bad+=("DRC")
ant_line=$(sed -n 's/^antenna: pins with antenna data/pins with antenna data/p' "$W/antenna.log" | tail -1)
[ -n "$ant_line" ] || ant_line="$(grep -m1 'FAIL' "$W/antenna.log" | sed 's/^antenna: //') (see $W/antenna.log)"
[ $ant_rc = 0 ] || bad+=("antenna")
antdrc_line=$(grep -E '^ *[0-9]+ marker' "$W/antdrc.log" | tail -1 | sed 's/^ *//')
[ -n "$antdrc_line" ] || antdrc_line="no result: $(tail -1 "$W/antdrc.log") (see $W/antdrc.log)"
[ $antdrc_rc = 0 ] && [[ $antdrc_line == "0 marker"* ]] || bad+=("antenna deck")
models_line=$(grep -m1 '^models: ' "$W/models.log" | sed 's/^models: //')
[ $models_rc = 0 ] || { models_line="$models_line (see $W/models.log)"; bad+=("models"); }
lvs_line=$(tail -1 "$W/lvs.log" | sed "s/^ *$TOP: //")
[ -n "$lvs_line" ] || lvs_line="no result (see $W/lvs.log)"
[ $lvs_rc = 0 ] || bad+=("LVS")
sta_lines=()
for lib in $corners; do
  c=$(basename "$lib" .lib); c=${c#branchsense_}
  log=$W/sta_$c.log
  # sta_verdict.py: the summary line, then "bad: ..." per failed term (a
  # negative slack, a DRV violation, "none" with clocked cells, an error)
  v=$(python3 "$here/sta_verdict.py" "$log" "$c" "${nclocked:-0}"); v_rc=$?
  line=$(sed -n 1p <<< "$v"); [ -n "$line" ] || line=$(printf '%-12s error: sta_verdict.py gave no verdict (see %s)' "sta $c" "$log")
  sta_lines+=("$line")
  mapfile -t vbad < <(sed -n 's/^bad: //p' <<< "$v")
  bad+=("${vbad[@]}")
  { [ $v_rc = 0 ] && [ ${#vbad[@]} = 0 ]; } || { [ $v_rc != 0 ] && [ ${#vbad[@]} != 0 ]; } ||
    bad+=("STA $c verdict (exit $v_rc)")
done
[ $sta_rc = 0 ] || bad+=("STA run")

st() { awk -v k="$1" '$1 == k { $1 = ""; sub(/^ /, ""); print }' "$W/pnr_stats.txt"; }
read -r cw ch <<< "$(st core_um)"; read -r dw dh <<< "$(st die_um)"; read -r nrow nsite <<< "$(st rows)"
read -r ntap tgap <<< "$(st taps)"; cts=$(st cts_buffers)
util=$(awk -v u="$(st utilisation)" 'BEGIN { printf "%.1f", 100 * u }')
total=$(secs "$t_start" "$(now)")
{
  echo "block $TOP: $([ ${#bad[@]} = 0 ] && echo clean || echo "NOT CLEAN (${bad[*]})")"
  printf '%-12s %s\n' netlist "$NETLIST: $check_line"
  printf '%-12s %s\n' constraints "$sdc_note (constraints.sdc)"
  printf '%-12s %s\n' floorplan "core $cw x $ch um ($nrow rows x $nsite sites), die $dw x $dh um"
  printf '%-12s %s\n' area "netlist $(st netlist_area_um2) um2; placed $(st placed_area_um2) um2 with TAPs and clock buffers; core utilisation $util %"
  printf '%-12s %s\n' taps "$ntap TAP cells, largest TAP-to-TAP gap $tgap um (limit $MAX_TAP)"
  printf '%-12s %s\n' power "Metal1 rails, Metal4 straps; VDD/VSS pins $(st power_pins_VDD)/$(st power_pins_VSS) Metal4 shapes"
  if [ -n "$CTS_CLOCK" ]; then
    read -r ncts cts_cells <<< "$cts"
    printf '%-12s %s\n' cts "$ncts clock buffers added on the clock nets of $CTS_CLOCK (${cts_cells:-none}; from ${CTS_BUFS:-CLKBUF})"
  else
    printf '%-12s %s\n' cts "none (no clocked cells)"
  fi
  printf '%-12s %s\n' route "$(st drt_violations) detailed-route violations (signals and clocks on $(st route_layers))"
  printf '%-12s %s\n' drc "$drc_line (kit deck, full, --no_density)"
  printf '%-12s %s\n' antenna "$ant_line (OpenROAD check_antennas)"
  printf '%-12s %s\n' "antenna deck" "$antdrc_line (kit antenna deck)"
  printf '%-12s %s\n' lvs "$lvs_line"
  printf '%s\n' "${sta_lines[@]}"
  printf '%-12s %s\n' models "$models_line"
  printf '%-12s %s\n' time "$(printf '%s s, ' "${times[@]}")total $total s"
} > "$W/summary.txt"
echo
sed 's/^/   /' "$W/summary.txt" | sed '1s/^   /== /'
if [ ${#bad[@]} != 0 ]; then
  echo "BLOCK $TOP FAILED (${bad[*]}); this run's files are in $W/, $OUT/ is as it was"
  exit 1
fi
# every stage passed: the new outputs replace the old ones
rm -rf "$OUT.old"
[ -d "$OUT" ] && mv "$OUT" "$OUT.old"
mv "$W" "$OUT" && rm -rf "$OUT.old"
echo "BLOCK $TOP CLEAN: outputs in $OUT/ ($TOP.gds, $TOP.def, ${TOP}_routed.v, $TOP.spef, $TOP.odb, summary.txt)"
