#!/usr/bin/env bash
# Every check of `make test`. Checks run as parallel jobs (kit DRC/LVS are
# single-threaded); each writes build/test/<name>.{log,rc,sec}. Ends with a
# stage table and the line "N passed, N failed".
set -uo pipefail
cd "$(dirname "$0")/.."
here=$PWD
export PDK=ihp-sg13g2
export PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
BIN=$here/target/release/branchsense
T=$here/build/test
JOBS=${JOBS:-$(nproc)}
rm -rf "$T"; mkdir -p "$T"
declare -a NAMES=()
t_start=$(date +%s)

log() { printf '[%s] %s\n' "$(date +%H:%M:%S)" "$*"; }

# cpu_seconds FILE: FILE holds the CPU seconds (user + system) of the
# finished children of this shell: bash's times, run without a fork (in a
# pipe or $(...) it would count a new process's children: none), second
# line ("0m1.250s 0m0.031s").
cpu_seconds() {
  times > "$1.times"
  awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%.1f\n", s }' "$1.times" > "$1"
  rm -f "$1.times"
}

# check NAME DESCRIPTION CMD...   run CMD as a background job (bounded by JOBS)
check() {
  local name=$1 desc=$2; shift 2
  NAMES+=("$name")
  echo "$desc" > "$T/$name.desc"
  while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n; done
  log "start $name"
  ( s=$(date +%s%N); "$@" > "$T/$name.log" 2>&1; rc=$?
    echo $rc > "$T/$name.rc"; echo $(( ($(date +%s%N) - s) / 1000000 )) > "$T/$name.ms"
    cpu_seconds "$T/$name.cpu"
    if [ $rc = 0 ]; then log "pass  $name"; else log "FAIL  $name (see $T/$name.log)"; fi ) &
}

expect_fail() { if "$@"; then echo "expected a failure, got success"; return 1; else return 0; fi; }
# lvs_mismatch GDS CDL TOP RUN_DIR: kit LVS must run and report a mismatch
# (flows/lvs.sh exit 1); a crash or a log without a verdict (exit 2) is not
# a caught damage.
lvs_mismatch() {
  flows/lvs.sh "$@"; local rc=$?
  [ $rc = 1 ] && return 0
  echo "kit LVS gave no mismatch verdict (exit $rc, see $4)"; return 1
}

# ---- stage 1: unit tests and build ---------------------------------------
log "cargo build --release"
cargo build --release --locked -q || { echo "build failed"; echo "0 passed, 1 failed"; exit 1; }
log "cargo test"
cargo test --release --locked -q > "$T/cargo.log" 2>&1
cargo_rc=$?
cargo_pass=$(grep -Eo '[0-9]+ passed' "$T/cargo.log" | awk '{s+=$1} END {print s+0}')
cargo_fail=$(grep -Eo '[0-9]+ failed' "$T/cargo.log" | awk '{s+=$1} END {print s+0}')
[ $cargo_rc = 0 ] || [ "$cargo_fail" -gt 0 ] || cargo_fail=1
log "cargo test: $cargo_pass passed, $cargo_fail failed"

log "benchmark: branchsense build (all cells)"
"$BIN" build --out build | tee "$T/bench.txt" | tail -1
log "extraction (Magic, C only)"
flows/extract.sh build/branchsense.gds build/branchsense.cdl build/ext | tail -1
TADL=$(ls tests/cases/vectors/*.txt 2>/dev/null | xargs -n1 basename 2>/dev/null | sed 's/\.txt$//' | tr '\n' ' ')
DOM="NAND3_DOM NAND5_DOM NAND7_DOM NAND9_DOM"
ROW="TAP FILL1 FILL2 FILL4 INV_1 INV_2 INV_4 INV_8 BUF_1 BUF_2 BUF_4 BUF_8 CLKBUF TIEHI TIELO"
"$BIN" prep --out build $TADL $DOM $ROW SDL_N SDL_P > /dev/null || echo "prep of the extracted netlists failed"
TT=build/branchsense_typ_1p20V_25C.lib
SS=build/branchsense_slow_1p08V_125C.lib

# ---- stage 1b: the Python flows' worst, least and greatest picks -----------
# flows/reductions_test.py feeds each pick unequal values in both orders.
# Its damage cases run it on a copy of flows/ in build/: without the test
# file, without one module it imports, with the test file cut two thirds in
# (mid-line), and with three picks turned round (each a patch on the copy
# whose first line says it is a deliberate test bug); each run must fail.
# reductions_verdict DIR OUT: DIR/reductions_test.py (output to OUT) runs,
# exits 0, says it ran one test or more, and ends OK (a copy cut before its
# unittest.main() runs nothing and exits 0: that is not a pass).
reductions_verdict() {
  local rc out=$2
  python3 "$1/reductions_test.py" > "$out" 2>&1; rc=$?
  local ran; ran=$(grep -Eo '^Ran [0-9]+ tests?' "$out" | grep -Eo '[0-9]+')
  if [ $rc = 0 ] && [ "${ran:-0}" -ge 1 ] && [ "$(tail -1 "$out")" = OK ]; then echo "$1: ran $ran, OK"; return 0; fi
  echo "$1: no pass (exit $rc, ran ${ran:-none}): $(grep -E '^(FAILED|FAIL:|[A-Za-z]*Error)' "$out" | head -1)"; return 1
}
check reductions_py "Python unit tests: every worst/least/greatest pick of the bench, hold, set-up, clock buffer, row-cell, kit, specification, antenna and LVS tolerance flows on unequal inputs in both orders (flows/reductions_test.py)" \
  reductions_verdict "$here/flows" "$T/reductions_py.out"
# reductions_run DIR PATTERN: a damaged copy must not pass, and its output
# must hold PATTERN (the failure the damage should give, not another one).
reductions_run() {
  local msg; msg=$(reductions_verdict "$1" "$1.out") && { echo "$msg"; echo "expected a failure, got success"; return 1; }
  echo "$msg"
  # no pipe into grep -q: under pipefail its early exit fails the writer (SIGPIPE)
  { grep -Eq "$2" "$1.out" || grep -Eq "$2" <<< "$msg"; } || { tail -5 "$1.out"; echo "$1: failed, but not with /$2/"; return 1; }
  echo "   ... with $(cat "$1.out" - <<< "$msg" | grep -Eo "$2" | head -1)"
}
reductions_copy() {  # NAME: a fresh copy of flows/ (beside the tests/ it reads) under build/test/damage/reductions
  local d=$T/damage/reductions/$1; rm -rf "$d"; mkdir -p "$d/flows" && cp -a flows/. "$d/flows/" && ln -s "$here/tests" "$d/tests" \
    && find "$d" -name __pycache__ -prune -exec rm -rf {} + && echo "$d/flows"
}
reductions_flip() {  # NAME FILE OLD NEW CLASS: turn one pick round in a copy; a test of CLASS must fail
  local d; d=$(reductions_copy "$1") || return 1
  grep -qF -- "$3" "$d/$2" || { echo "$2: '$3' not found"; return 1; }
  python3 - "$d/$2" "$3" "$4" <<'PY' || return 1
import sys
p, old, new = sys.argv[1:]
s = open(p).read()
open(p, "w").write("# DELIBERATE TEST BUG (flows/test.sh reductions_damage): one pick below is turned round.\n" + s.replace(old, new, 1))
PY
  reductions_run "$d" "FAIL: test_[a-z_]+ \\(__main__\\.$5\\."
}
reductions_damage() {
  local d n
  d=$(reductions_copy removed) && rm "$d/reductions_test.py" && reductions_run "$d" "can't open file" || return 1
  d=$(reductions_copy module) && rm "$d/tadl/hold.py" && reductions_run "$d" "No module named 'hold'" || return 1
  d=$(reductions_copy garbled) || return 1
  n=$(wc -c < "$d/reductions_test.py"); head -c $((n * 2 / 3)) flows/reductions_test.py > "$d/reductions_test.py"
  reductions_run "$d" "SyntaxError|ran none" || return 1
  reductions_flip slowest tadl/arrival.py 'return max(cycles, key=lambda x: x["delay_ps"])' 'return min(cycles, key=lambda x: x["delay_ps"])' Arrival || return 1
  reductions_flip worst_margin tadl/hold.py 'if worst is None or m < worst[0]:' 'if worst is None or m > worst[0]:' Hold || return 1
  reductions_flip largest_area block/antenna.py 'return max(pairs, key=lambda p: p[0], default=(0.0, None))' 'return min(pairs, key=lambda p: p[0], default=(0.0, None))' Antenna || return 1
}
check damage_reductions "damage: flows/reductions_test.py without its file, without hold.py, cut two thirds in, and with arrival's slowest, hold's worst margin and antenna's largest area each turned round: every run fails" reductions_damage

# ---- stage 2a: TADL cells, every vector on the extracted netlists (longest) --
# The committed models (the regenerated ones are written by the
# characterization, which runs beside this bench; check current_.v compares them).
tadl_vectors() {
  python3 flows/tadl/vectors.py run --corner tt --corner slow --jobs "$JOBS" \
    --netlist-dir build/prep --model lib/branchsense.v $TADL
}
check tadl_vectors "TADL PreH-Sing-1 NAND3/5/7/9, PreH-Diff-1 XOR3/5/7/9, DCVS XOR and NAND 3/5/7/9 + SDL_N load, extracted, every vector at tt and slow = Verilog model; no stay-high dip below VDD/2; full swing" tadl_vectors
check domino_vectors "domino NAND3/5/7/9_DOM, extracted, every vector at tt and slow: Y low at the end of precharge, Y = AND at the end of evaluation (within 10 % of the rails), no stay-low glitch above 10 % VDD" \
  python3 flows/tadl/domino.py --corner tt --corner slow --jobs "$JOBS" --netlist-dir build/prep $DOM
domino_damage() {  # keeper made strong (3u/0.13u) in a copy of the extracted NAND3_DOM: the bench must fail
  sed 's/w=0.5u l=0.5u/w=3u l=0.13u/' build/prep/NAND3_DOM.sp > "$T/damage/NAND3_DOM.keeper.sp"
  grep -q 'w=3u l=0.13u' "$T/damage/NAND3_DOM.keeper.sp" || return 1
  expect_fail python3 flows/tadl/domino.py --corner tt --tag keeper --netlist "$T/damage/NAND3_DOM.keeper.sp" NAND3_DOM
}
check kit_compositions "sg13g2_stdcell compositions (Yosys+ABC = recorded netlists) + dfrbp_1, Magic-extracted, measured at tt and slow (each bench simulated into its run folder, then judged from it)" \
  python3 flows/report/kit.py --out build/report/kit.json --jobs "$JOBS"
# The characterization runs while those benches do (its ngspice jobs and
# theirs share the cores); the checks below need its Liberty.
log "characterization (ngspice, tt + slow)"
"$BIN" char --out build 2> "$T/char.err" | tee "$T/char.txt" | tail -1 || { cat "$T/char.err"; echo "characterization failed"; }
# ---- stage 2b: make block, on the block of every library cell and on a -----
# netlist written here; ORFS with the branchsense platform. They need the
# Liberty of this run and nothing else of the checks; started first of those
# that wait for the characterization, as they are the longest single jobs
# (their planted copies are judged in stage 7).
export LIBERTY_DIR=build   # the Liberty of this run (equal to lib/: checked in stage 5b)
check pnr_block "make block's flow on the block of every library cell (TADL/DCVS/domino gates with SDL latches, INV/BUF, CLKBUF, ties; TAP, FILL placed): CTS, signals on Metal2-Metal4, 0 DRT violations, merged GDS kit DRC 0, check_antennas 0 with antenna data on every signal pin, kit antenna deck 0, Magic+netgen LVS match, OpenSTA met at tt and slow with SPEF; every cell placed; gate-level sim with specify delays and timing checks (iverilog -gspecify, no warning) = RTL, late input change and X input give X up to Q" \
  flows/pnr/run.sh
block_ci() {  # a two-section TADL pipeline written on the fly, through `make block`; must end clean
  mkdir -p "$T/block_ci"
  python3 flows/block/gen_pipeline.py "$T/block_ci/ci_pipe.v" --top ci_pipe --lanes 3 || return 1
  make -s --no-print-directory block NETLIST="$T/block_ci/ci_pipe.v" TOP=ci_pipe || return 1
  grep -q "^block ci_pipe: clean" build/block/ci_pipe/summary.txt
}
check block_ci "make block on a netlist written on the fly (flows/block/gen_pipeline.py, 3 lanes: NAND3_PHS1, XOR3_DCVS, NAND3_DOM on CLK; XOR3_PHD1, NAND3_PHS1 on CLK inverted; SDL_N latches, buffers, ties): ends clean (0 DRT, DRC 0, check_antennas 0 with data on every signal pin, kit antenna deck 0, LVS match, STA met at every corner, routed netlist elaborates with the timed models)" block_ci
check orfs_route "OpenROAD-flow-scripts with platforms/branchsense on a one-lane pipeline (25 cells) through detailed route (signals on Metal2-Metal4): 0 violations, netlist kept, tracks on the site grid, TAP gaps, every net routed, VDD/VSS pins, check_antennas 0 with antenna data on every signal pin" \
  flows/block/orfs_ci.sh "$T/orfs"
bench_fails() {  # NAME CELL NETLIST TAG: a damaged copy must fail the vector bench at tt and slow
  expect_fail python3 flows/tadl/vectors.py run --corner tt --corner slow --jobs 2 --tag "$4" \
    --netlist "$3" --netlist build/prep/SDL_N.sp --model build/branchsense.v "$2" || return 1
  grep -c "RESULT: FAIL" "$T/$1.log" | grep -qx 2 || { echo "not caught at both corners"; return 1; }
}
tadl_damage() {  # NAME CELL KIND: mutate.py KIND on the extracted CELL, then the bench must fail
  python3 flows/tadl/mutate.py "$3" "build/prep/$2.sp" "$T/damage/$2.$3.sp" || return 1
  bench_fails "$1" "$2" "$T/damage/$2.$3.sp" "$3"
}
foot_damage() {  # NAME CELL: the clocked foot's VSS contacts removed in a GDS copy: kit LVS and the extracted bench fail
  local d=$T/damage/foot_$2 top=$2_TAPPED
  mkdir -p "$d"
  "$PYTHON_EXE" flows/damage.py drop_foot_cont "build/check/lvs/$top.gds" "$d/foot.gds" "$2" CLK || return 1
  lvs_mismatch "$d/foot.gds" "build/check/lvs/$top.cdl" "$top" "$d/lvs" || return 1
  flows/extract.sh "$d/foot.gds" "build/check/lvs/$top.cdl" "$d/ext" && "$BIN" prep --ext "$d/ext" --out "$d" "$2" || return 1
  bench_fails "$1" "$2" "$d/prep/$2.sp" foot
}
pin_swap() {  # CELL P1,P2: two inputs of the asymmetric tree exchanged in a copy of the intent CDL: kit LVS fails
  python3 flows/damage_views.py cdl_swap_pins "build/check/lvs/$1_TAPPED.cdl" "$T/damage/$1.swap.cdl" "$1" "$2" || return 1
  lvs_mismatch "build/check/lvs/$1_TAPPED.gds" "$T/damage/$1.swap.cdl" "$1_TAPPED" "$T/damage/lvs_swap_$1"
}
mkdir -p "$T/damage"
check row_vectors "static row cells, extracted, every vector at tt and slow = Verilog model within 10 % of VDD; TIEHI/TIELO at their rail (one 2 ns vector from the DC operating point); TAP/FILL largest supply current of a DC sweep 0..VDD below 1 nA (run = simulate, then judge the run folder)" \
  python3 flows/row_vectors.py $ROW
# row_named CELL PATTERN: the damaged copy of CELL, run at tt, must give one
# FAIL line for CELL matching PATTERN and the count 0 passed, 1 failed (a
# crash, an ERROR or another failure is not a caught damage).
row_named() {
  local out rc
  out=$(python3 flows/row_vectors.py --prep "$T/damage/row" --runs "$T/damage/row/runs" --corner tt "$1" 2>&1); rc=$?
  echo "$out"
  [ $rc = 1 ] && [ "$(grep -c ' \(PASS\|FAIL\|ERROR\)  ' <<< "$out")" = 1 ] && grep -Eq "^$1 +tt +FAIL  $2\$" <<< "$out" \
    && [ "$(tail -n 1 <<< "$out")" = "row_vectors: 0 passed, 1 failed" ] && return 0
  echo "$1: not caught as /$2/ (exit $rc)"; return 1
}
row_damage() {  # two copies: INV_1 with its NMOS gate on VSS (output stuck high), FILL1 with a 1 kOhm rail short
  mkdir -p "$T/damage/row"
  sed '/^X.* sg13_lv_nmos/s/^\(X[0-9]* [^ ]* \)A /\1VSS /' build/prep/INV_1.sp > "$T/damage/row/INV_1.sp"
  sed '/^\.ends/i Rshort VDD VSS 1k' build/prep/FILL1.sp > "$T/damage/row/FILL1.sp"
  cmp -s build/prep/INV_1.sp "$T/damage/row/INV_1.sp" && { echo "INV_1 damage not applied"; return 1; }
  row_named INV_1 'vector \[1\] Y = [0-9.]+ V, model 0' || return 1
  row_named FILL1 'DC supply current [0-9.e+-]+ A at VDD = [0-9.]+ V \(limit 1 nA\)'
}
check sdl_hold "SDL_N + SDL_P, extracted, store Q=1 and Q=0, hold through a 2 ns precharge phase at slow: Q, QB end margin >= 0.4 VDD, no VDD/2 crossing in the hold phase, inputs within 0.05 VDD of their precharge level at the operating point (run = simulate, then judge the run folder)" \
  python3 flows/tadl/hold.py run --corner slow --netlist-dir build/prep SDL_N SDL_P
sdl_cut() {  # CELL: a copy with the Q feedback gates cut (floating) must lose a stored value at slow
  python3 flows/tadl/mutate.py cut-feedback "build/prep/$1.sp" "$T/damage/$1.cut.sp" || return 1
  expect_fail python3 flows/tadl/hold.py run --corner slow --tag cut --netlist "$T/damage/$1.cut.sp" "$1" || return 1
  grep -q "LOST" "$T/damage_hold_cut_$1.log" || { echo "not caught as a lost value"; return 1; }
}
check damage_hold_cut_SDL_N "damage: SDL_N with its Q feedback gates cut (floating) loses a stored value at slow" sdl_cut SDL_N
check damage_hold_cut_SDL_P "damage: SDL_P with its Q feedback gates cut (floating) loses a stored value at slow" sdl_cut SDL_P
check damage_row "damage: INV_1 with its NMOS gate tied to VSS and FILL1 with its rails shorted (1 kOhm), in netlist copies, each fail the row-cell check with the verdict naming INV_1's output Y in vector [1] and FILL1's supply current" row_damage
check damage_tadl_swap-n1n2 "damage: NAND3_PHS1 with N1/N2 sizes exchanged fails the vector bench at tt and slow" tadl_damage damage_tadl_swap-n1n2 NAND3_PHS1 swap-n1n2
check damage_tadl_tree-to-h "damage: NAND3_PHS1 with the tree moved to the other output fails the vector bench at tt and slow" tadl_damage damage_tadl_tree-to-h NAND3_PHS1 tree-to-h
check damage_domino_keeper "damage: NAND3_DOM with a strong keeper (3u/0.13u) fails the domino bench" domino_damage
check damage_xor_swap-n1n2 "damage: XOR3_PHD1 with N1/N2 exchanged (balanced: each takes the other's gate) fails the vector bench at tt and slow" tadl_damage damage_xor_swap-n1n2 XOR3_PHD1 swap-n1n2
check damage_xor_tree-to-h "damage: XOR3_PHD1 with the tree moved to the other output fails the vector bench at tt and slow" tadl_damage damage_xor_tree-to-h XOR3_PHD1 tree-to-h
check damage_xor_foot "damage: XOR3_PHD1 with the clocked foot's only (VSS) contacts removed fails kit LVS, and its extraction fails the bench at tt and slow" foot_damage damage_xor_foot XOR3_PHD1
check damage_xor_pin_swap "damage: XOR9_PHD1 with inputs A1 and A2 exchanged in the intent CDL's port list is caught by kit LVS" pin_swap XOR9_PHD1 A1,A2

# ---- stage 2: kit DRC ------------------------------------------------------
check drc_lib "kit DRC: every cell between TAPs + abutment array (13 tracks)" \
  flows/drc.sh build/check/drc_top.gds DRC_TOP "$T/drc_lib"
# The other heights the template allows (11, 12, 14, 15 tracks): every cell
# built alone there (flows/heights.py; what does not build, and why, goes to
# build/test/heights.tsv and from there to reports/unmet.md); all that built
# kit-DRC-checked between TAPs and in the abutment array, and each kit-LVS-
# checked between TAPs (DRC alone passed an input contact merged into the
# VSS rail).
lvs_all() {  # DIR: kit LVS of every DIR/check/lvs/*_TAPPED cell, one after the other
  local cdl top bad=0
  for cdl in "$1"/check/lvs/*_TAPPED.cdl; do
    top=$(basename "$cdl" .cdl)
    flows/lvs.sh "$1/check/lvs/$top.gds" "$cdl" "$top" "$1/lvs/$top" || bad=1
  done
  return $bad
}
for n in 11 12 14 15; do
  python3 flows/heights.py --tracks $n --out "$T/h$n" --jobs "$JOBS" > "$T/h$n.txt" 2>&1 || echo "heights.py at $n tracks failed" >> "$T/h$n.txt"
  head -1 "$T/h$n.txt"
  built=$(grep -o '[0-9]* of [0-9]* cells built' "$T/h$n.txt" | head -1)
  check "drc_h$n" "kit DRC at $n tracks: every cell that builds there (${built:-none}; the rest in reports/unmet.md) between TAPs + abutment array" \
    flows/drc.sh "$T/h$n/out/check/drc_top.gds" DRC_TOP "$T/h$n/drc"
  check "lvs_h$n" "kit LVS at $n tracks: every cell that builds there (${built:-none}) between TAPs vs its intent CDL" \
    lvs_all "$T/h$n/out"
done
cat "$T"/h1[1245]/heights.tsv > "$T/heights.tsv" 2>/dev/null

# ---- stage 3: kit LVS per cell ---------------------------------------------
for cdl in build/check/lvs/*_TAPPED.cdl; do
  top=$(basename "$cdl" .cdl); cell=${top%_TAPPED}
  check "lvs_$cell" "kit LVS: $cell between TAPs vs intent CDL" \
    flows/lvs.sh "build/check/lvs/$top.gds" "$cdl" "$top" "$T/lvs_$cell"
done
# W and L at the kit deck's tolerance (it sets none for MOS W/L): copies of
# the intent CDL with one device one database unit off, above and below,
# in a cell of each family (flows/lvs_size.py); each must be a mismatch.
check lvs_size_kit_row "kit LVS at its W/L tolerance (none): INV_8, BUF_1, CLKBUF, TIEHI and SDL_N, each with its widest device's W and its longest device's L 1 nm (one database unit) above and below in copies of the intent CDL, the intact CDL matching first: each copy a mismatch" \
  "$PYTHON_EXE" flows/lvs_size.py kit --out "$T/damage/lvs_size_row" INV_8 BUF_1 CLKBUF TIEHI SDL_N
check lvs_size_kit_tadl "kit LVS at its W/L tolerance (none): NAND3_PHS1, XOR3_PHD1, NAND3_DCVS, XOR3_DCVS and NAND3_DOM, each with its widest device's W and its longest device's L 1 nm (one database unit) above and below in copies of the intent CDL, the intact CDL matching first: each copy a mismatch" \
  "$PYTHON_EXE" flows/lvs_size.py kit --out "$T/damage/lvs_size_tadl" NAND3_PHS1 XOR3_PHD1 NAND3_DCVS XOR3_DCVS NAND3_DOM
# lvs_setup_damage KIND VALUE N SETUP ARGS...: flows/lvs_size.py of a copy of
# the wrappers whose set-up's tolerance is changed (flows/damage_setup.py)
# must end with exit 1 and N cases not as expected.
lvs_setup_damage() {
  local d=$T/damage/setup_$1_$2 out rc
  python3 flows/damage_setup.py "$1" "$d" "$2" || return 1
  out=$("$PYTHON_EXE" "$d/flows/lvs_size.py" "$4" --out "$d/out" "${@:5}" 2>&1); rc=$?
  echo "$out"
  [ $rc = 1 ] || { echo "expected exit 1 (cases not as expected), got $rc"; return 1; }
  [ "$(grep -c '^FAIL ' <<< "$out")" = "$3" ] || { echo "expected $3 cases not as expected"; return 1; }
}
check damage_lvs_size_kit_loose "damage: a copy of flows/lvs.sh running a copy of the kit deck with a 2 nm MOS W and L tolerance: lvs_size finds all 4 of NAND3_PHS1's 1 nm cases matched" \
  lvs_setup_damage kit-tolerance 2 4 kit NAND3_PHS1
# The checker without its input or with it garbled: no verdict (exit 2).
lvs_size_input() {  # KIND
  local d=$T/damage/lvs_size_$1 out rc
  rm -rf "$d"; mkdir -p "$d"
  case $1 in
    no_cell) out=$("$PYTHON_EXE" flows/lvs_size.py kit --out "$d/out" NOCELL 2>&1); rc=$? ;;
    bad_cdl)  # a copy of the checker and its wrapper beside a build/ whose INV_1 CDL has a device line cut
      mkdir -p "$d/flows" "$d/build/check/lvs" && cp flows/lvs_size.py flows/lvs.sh "$d/flows/" || return 1
      ln -s "$PWD/build/check/lvs/INV_1_TAPPED.gds" "$d/build/check/lvs/" || return 1
      { echo "* DELIBERATE TEST BUG (flows/test.sh lvs_size_input): M0's line cut after its model"
        sed '/^M0 /s/ sg13_lv_nmos .*/ sg13_lv_nmos/' build/check/lvs/INV_1_TAPPED.cdl; } > "$d/build/check/lvs/INV_1_TAPPED.cdl"
      cmp -s <(tail -n +2 "$d/build/check/lvs/INV_1_TAPPED.cdl") build/check/lvs/INV_1_TAPPED.cdl && { echo "damage not applied"; return 1; }
      out=$("$PYTHON_EXE" "$d/flows/lvs_size.py" kit --out "$d/out" INV_1 2>&1); rc=$? ;;
    no_layout)  # the last --layout-netlist is the one taken
      out=$("$PYTHON_EXE" flows/lvs_size.py netgen --out "$d/out" "${NG_ARGS[@]}" --layout-netlist "$d/none.spice" \
        --instance g_XOR9_PHD1 2>&1); rc=$? ;;
    cut_layout)  # the block's layout netlist cut two thirds in: the control compare cannot match
      { echo "* DELIBERATE TEST BUG (flows/test.sh lvs_size_input): the block's layout netlist cut two thirds in"
        head -c $(( $(wc -c < "$BLK/lvs/layout.spice") * 2 / 3 )) "$BLK/lvs/layout.spice"; } > "$d/cut.spice"
      out=$("$PYTHON_EXE" flows/lvs_size.py netgen --out "$d/out" "${NG_ARGS[@]}" --layout-netlist "$d/cut.spice" \
        --instance g_XOR9_PHD1 2>&1); rc=$? ;;
    no_tolerance)  # PDK_ROOT at a copy of the kit's netgen and Magic set-up, the netgen one without tolerances
      local kit=$PDK_ROOT/ihp-sg13g2/libs.tech
      mkdir -p "$d/pdk/ihp-sg13g2/libs.tech/netgen" && ln -s "$kit/magic" "$d/pdk/ihp-sg13g2/libs.tech/magic" || return 1
      { echo "# DELIBERATE TEST BUG (flows/test.sh lvs_size_input): the kit's netgen setup without its tolerance statements"
        grep -v ' tolerance ' "$kit/netgen/ihp-sg13g2_setup.tcl"; } > "$d/pdk/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
      out=$(PDK_ROOT=$d/pdk "$PYTHON_EXE" flows/lvs_size.py netgen --out "$d/out" "${NG_ARGS[@]}" --instance g_XOR9_PHD1 2>&1); rc=$? ;;
  esac
  echo "$out"
  [ $rc = 2 ] || { echo "expected exit 2 (no verdict), got $rc"; return 1; }
}
check damage_lvs_size_no_cell "damage: lvs_size on a cell that is not built (NOCELL): no verdict (exit 2)" lvs_size_input no_cell
check damage_lvs_size_bad_cdl "damage: lvs_size on a copy of INV_1's intent CDL with a device line cut after its model: no verdict (exit 2)" lvs_size_input bad_cdl

# ---- stage 4: damage (each must be caught) --------------------------------
damage_m1() {
  "$PYTHON_EXE" flows/damage.py m1_space build/check/lvs/INV_1_TAPPED.gds "$T/damage/m1.gds" INV_1 A || return 1
  local out; out=$(flows/drc.sh "$T/damage/m1.gds" INV_1_TAPPED "$T/damage/drc_m1"); local rc=$?
  echo "$out"
  [ $rc = 1 ] || { echo "DRC did not flag the damaged copy"; return 1; }
  grep -q " M1.b " <<< "$out" || { echo "M1.b not among the violations"; return 1; }
  [ "$(grep -c ' first in ' <<< "$out")" = 1 ] || { echo "rules other than M1.b named"; return 1; }
}
damage_cont() {
  "$PYTHON_EXE" flows/damage.py drop_cont build/check/lvs/INV_1_TAPPED.gds "$T/damage/cont.gds" INV_1 Y || return 1
  lvs_mismatch "$T/damage/cont.gds" build/check/lvs/INV_1_TAPPED.cdl INV_1_TAPPED "$T/damage/lvs_cont"
}
damage_rail() {
  "$PYTHON_EXE" flows/damage.py cut_rail build/check/lvs/FILL1_TAPPED.gds "$T/damage/rail.gds" FILL1 VSS || return 1
  lvs_mismatch "$T/damage/rail.gds" build/check/lvs/FILL1_TAPPED.cdl FILL1_TAPPED "$T/damage/lvs_rail"
}
# A layout that does not realise its netlist: a copy of the generator's
# source with the engine's input edited (flows/damage_src.py), built in
# build/; the cell's CDL stays the intact one, and kit LVS must fail.
# src_copy KIND CELL DIR [ARGS]: flows/damage_src.py's copy in DIR/src,
# built into DIR/target (the compiled crates of this tree reused).
src_copy() {
  python3 flows/damage_src.py "$1" "$2" "$3/src" "${@:4}" || return 1
  mkdir -p "$3/target" && cp -a target/release "$3/target/" || return 1
  (cd "$3/src" && CARGO_TARGET_DIR=$3/target cargo build --release --locked -q 2> "$3/cargo.txt") || { cat "$3/cargo.txt"; return 1; }
}
damage_engine() {  # KIND CELL [ARGS]
  local d=$T/damage/engine_$1_$2 cell=$2 top=$2_TAPPED
  src_copy "$1" "$cell" "$d" "${@:3}" || return 1
  (cd "$d/src" && "$d/target/release/branchsense" build --out "$d/out" "$cell") > "$d/build.txt" 2>&1 || { cat "$d/build.txt"; return 1; }
  cmp -s "$d/out/check/lvs/$top.cdl" "build/check/lvs/$top.cdl" || { echo "the CDL changed: the damage must be in the layout input only"; return 1; }
  cmp -s "$d/out/gds/$cell.gds" "build/gds/$cell.gds" && { echo "the layout did not change: damage not applied"; return 1; }
  lvs_mismatch "$d/out/check/lvs/$top.gds" "build/check/lvs/$top.cdl" "$top" "$d/lvs"
}
# The same for the families whose own drawing code places their devices
# (PreH-Diff-1, DCVS, domino): one changed argument of a strip call in a
# copy; the CDL (the family's netlist) must stay as it is and kit LVS fail.
# The PreH-Diff-1 one is also compared with the case c-intent-cdl's
# hand-written reference.
damage_draw() {  # KIND CELL [ref]
  damage_engine "$1" "$2" || return 1
  [ "${3:-}" = ref ] || return 0
  python3 flows/intent_ref.py tests/fixtures/c-intent-cdl "$T/damage/engine_$1_$2/ref" \
    --gds "$T/damage/engine_$1_$2/out/check/lvs/$2_TAPPED.gds" --expect mismatch
}
check damage_draw_phd1_w "damage: a copy of the generator whose PreH-Diff-1 drawing code draws N3 at four fifths of n3_w_um (0.8 um): XOR3_PHD1's CDL unchanged; kit LVS fails against it and against the case c-intent-cdl's reference" damage_draw draw-n3-width XOR3_PHD1 ref
check damage_draw_tree_net "damage: a copy whose XOR-tree drawing code (PreH-Diff-1 and DCVS XOR) names one column of each two-level strip u(i,0) for u(i,1): XOR5_PHD1's CDL unchanged, kit LVS fails" damage_draw draw-tree-net XOR5_PHD1
check damage_draw_dcvs_w "damage: a copy whose DCVS AND drawing code draws the parallel devices at four fifths of tree_w_um: NAND3_DCVS's CDL unchanged, kit LVS fails" damage_draw draw-parallel-width NAND3_DCVS
check damage_draw_domino_l "damage: a copy whose domino drawing code draws the keeper gate at four fifths of keeper_l_um: NAND3_DOM's CDL unchanged, kit LVS fails" damage_draw draw-keeper-length NAND3_DOM
# The case c-intent-cdl: the landed XOR3_PHD1 against a subcircuit its
# drawing code did not write (from the shared cases folder; its header says
# it was written from the README and the case file's sizes).
check intent_ref "case c-intent-cdl: kit LVS of XOR3_PHD1 (TAP | cell | TAP) against XOR3_PHD1.ref.cdl (from the shared cases folder, not generated here): match" \
  python3 flows/intent_ref.py tests/fixtures/c-intent-cdl "$T/intent_ref"
intent_ref_damage() {  # KIND: the case copied with its reference removed, garbled (cut mid-line) or N3 at 0.8 um
  local d=$T/damage/intent_ref_$1 want=2
  rm -rf "$d"; mkdir -p "$d/case"; cp tests/fixtures/c-intent-cdl/case.toml "$d/case/" || return 1
  local ref=tests/fixtures/c-intent-cdl/XOR3_PHD1.ref.cdl
  case $1 in
    missing) ;;
    garbled) head -c "$(( $(wc -c < "$ref") * 2 / 3 ))" "$ref" > "$d/case/XOR3_PHD1.ref.cdl" ;;
    n3w) want=1; sed 's/^\(MN3 S EN F VSS sg13_lv_nmos\) w=1u /\1 w=0.8u /' "$ref" > "$d/case/XOR3_PHD1.ref.cdl"
         grep -q "^MN3 .* w=0.8u " "$d/case/XOR3_PHD1.ref.cdl" || { echo "damage not applied"; return 1; } ;;
  esac
  python3 flows/intent_ref.py "$d/case" "$d/run"; local rc=$?
  [ $rc = $want ] || { echo "intent_ref exited $rc, expected $want"; return 1; }
}
check damage_intent_ref_missing "damage: the case c-intent-cdl without its reference CDL: intent_ref.py fails (exit 2, no verdict)" intent_ref_damage missing
check damage_intent_ref_garbled "damage: the case c-intent-cdl with its reference cut two thirds in (mid-line): intent_ref.py fails (exit 2, unparsed line)" intent_ref_damage garbled
check damage_intent_ref_n3w "damage: the case c-intent-cdl with N3 at 0.8 um in its reference: kit LVS mismatch" intent_ref_damage n3w
check damage_engine_rename "damage: SDL_N drawn by a copy of the generator whose engine gets net m1 renamed m2 (the two NMOS stacks' inner nodes joined; the CDL unchanged): caught by kit LVS" damage_engine rename SDL_N m1 m2
check damage_engine_merge "damage: SDL_N drawn by a copy of the generator whose engine draws its leftmost NMOS gate's channel as diffusion (one diffusion joins two nets the netlist keeps apart): caught by kit LVS" damage_engine merge-diffusion SDL_N
check damage_engine_rename_phs1 "damage: NAND5_PHS1 drawn by a copy of the generator whose engine gets net d1 renamed d0 (the delay chain's first two stage outputs joined; the CDL unchanged): caught by kit LVS" damage_engine rename NAND5_PHS1 d1 d0
check damage_engine_merge_phs1 "damage: NAND3_PHS1 drawn by a copy of the generator whose engine draws its leftmost NMOS gate's channel as diffusion: caught by kit LVS" damage_engine merge-diffusion NAND3_PHS1
# A characterization built on the wrong history: a copy of the generator
# whose history screen keeps each output's fastest history, not its slowest
# (flows/damage_src.py screen-fastest). Its own unit tests must fail; the
# tt Liberty it writes for one cell of each clocked family is compared with
# the every-vector benches once they are done (final damage_screen_fastest).
SF_CELLS="NAND5_DCVS NAND7_PHS1 XOR5_PHD1 NAND9_DOM"
screen_fastest_copy() {
  local d=$T/damage/screen_fastest
  src_copy screen-fastest - "$d" || return 1
  if (cd "$d/src" && CARGO_TARGET_DIR=$d/target cargo test --release --locked -q > "$d/units.txt" 2>&1); then
    echo "the copy's unit tests passed"; return 1
  fi
  grep -A3 "^failures:" "$d/units.txt" | grep -q "the_pick_is_the_slowest_right_history_in_either_order" || { cat "$d/units.txt"; echo "not failed by the screen's unit test"; return 1; }
  echo "the copy's unit tests fail: the_pick_is_the_slowest_right_history_in_either_order"
  mkdir -p "$d/out" && ln -sfn "$here/build/ext" "$d/out/ext" || return 1
  (cd "$d/src" && "$d/target/release/branchsense" char --corner tt --jobs 2 --out "$d/out" $SF_CELLS SDL_N) > "$d/char.txt" 2>&1 || { tail "$d/char.txt"; return 1; }
  tail -1 "$d/char.txt"
}
check damage_screen_fastest_units "damage: a copy of the generator whose history screen keeps each output's fastest history: its unit tests fail (the screen's pick on unequal delays); it characterizes $SF_CELLS at tt for the bench comparison" screen_fastest_copy
check damage_fill_rail "damage: FILL1 with its VSS rail cut is caught by kit LVS (probe loses its tie)" damage_rail
check damage_m1_space "damage: INV_1 Metal1 spacing cut below M1.b is caught by kit DRC (M1.b alone)" damage_m1
# Kit DRC at and just past its rules (flows/drc_rules.py): copies of the
# tapped NAND3_DOM (it draws Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD
# and NWell) with a structure of each rule of the table exactly at its rule
# (all in one copy: DRC clean), and per rule a copy with that one structure
# a grid step past it while the rest stay at theirs: flows/drc.sh must
# name that rule alone, every marker at the planted structure.
DRC_RULES=(--gds build/check/lvs/NAND3_DOM_TAPPED.gds --top NAND3_DOM_TAPPED)
check drc_rules_at "kit DRC at its rules: one copy of NAND3_DOM (TAP | cell | TAP) with M1.a, Gat.a, M1.b, Gat.b, Cnt.b, Cnt.c, Cnt.d, NW.c, Gat.c, M1.d, V1.a and Cnt.a structures each exactly at its rule: no marker (flows/drc_rules.py)" \
  "$PYTHON_EXE" flows/drc_rules.py "${DRC_RULES[@]}" --out "$T/damage/drc_rules_at" at
check damage_drc_width_space "damage: the all-at-rule NAND3_DOM copy with one structure a grid step past: a Metal1 wire 0.155 um wide (M1.a), an isolated GatPoly line 0.125 um wide (Gat.a), Metal1, GatPoly and Cont spaces 0.175 um (M1.b, Gat.b, Cnt.b): each copy flagged with its rule alone, at the structure" \
  "$PYTHON_EXE" flows/drc_rules.py "${DRC_RULES[@]}" --out "$T/damage/drc_width_space" M1.a Gat.a M1.b Gat.b Cnt.b
check damage_drc_enclosure "damage: the all-at-rule NAND3_DOM copy with one structure a grid step past: Activ and GatPoly enclosure of Cont 0.065 um (Cnt.c, Cnt.d), NWell enclosure of P+ Activ 0.305 um (NW.c), GatPoly end cap 0.175 um (Gat.c), a Metal1 island of 0.0885 um2 (M1.d): each copy flagged with its rule alone, at the structure" \
  "$PYTHON_EXE" flows/drc_rules.py "${DRC_RULES[@]}" --out "$T/damage/drc_enclosure" NW.c Cnt.c Cnt.d Gat.c M1.d
check damage_drc_size "damage: the all-at-rule NAND3_DOM copy with one cut a grid step off its exact size: a Via1 0.195 and one 0.185 um wide (V1.a), a Cont 0.155 um square (Cnt.a): each copy flagged with its rule alone, at the cut" \
  "$PYTHON_EXE" flows/drc_rules.py "${DRC_RULES[@]}" --out "$T/damage/drc_size" V1.a+ V1.a- Cnt.a-
# The DRC wrapper without its input or with it garbled: no report, exit 2.
drc_input() {  # KIND: missing (no GDS) or garbled (NAND3_DOM_TAPPED's GDS cut two thirds in)
  local d=$T/damage/drc_input_$1 gds=build/check/lvs/NAND3_DOM_TAPPED.gds
  rm -rf "$d"; mkdir -p "$d"
  if [ "$1" = garbled ]; then
    head -c "$(( $(wc -c < "$gds") * 2 / 3 ))" "$gds" > "$d/cell.gds"
    echo "DELIBERATE TEST BUG (flows/test.sh drc_input): cell.gds is $gds cut two thirds in" > "$d/cell.txt"
  fi
  local out; out=$(flows/drc.sh "$d/cell.gds" NAND3_DOM_TAPPED "$d/drc" 2>&1); local rc=$?
  echo "$out"
  [ $rc = 2 ] || { echo "expected exit 2 (no report), got $rc"; return 1; }
  grep -q "no report from the kit deck" <<< "$out" || { echo "no 'no report' line"; return 1; }
}
check damage_drc_missing "damage: kit DRC of a GDS that is not there: no report, flows/drc.sh exit 2" drc_input missing
check damage_drc_garbled "damage: kit DRC of NAND3_DOM_TAPPED's GDS cut two thirds in: no report, flows/drc.sh exit 2" drc_input garbled
check damage_drop_cont "damage: INV_1 output NMOS drain's only Cont column removed is caught by kit LVS" damage_cont

check kit_xor "no cell equals a kit sg13g2_stdcell cell: Activ/GatPoly/Metal1 XOR after origin alignment, kit cell in R0, M90, M0, R180" \
  "$PYTHON_EXE" flows/kit_xor.py build/branchsense.gds
damage_kit() {  # KIND ORIENT: INV_1 replaced by the kit's sg13g2_inv_1 in a copy (flows/damage.py KIND): the kit XOR must name the pair
  "$PYTHON_EXE" flows/damage.py "$1" build/branchsense.gds "$T/damage/$1.gds" INV_1 sg13g2_inv_1 || return 1
  local out; out=$("$PYTHON_EXE" flows/kit_xor.py "$T/damage/$1.gds"); local rc=$?
  echo "$out"
  [ $rc = 1 ] || { echo "kit XOR did not flag the planted kit cell"; return 1; }
  grep -q "^EQUAL: INV_1 == sg13g2_inv_1 ($2)" <<< "$out" || { echo "pair INV_1 == sg13g2_inv_1 ($2) not named"; return 1; }
}
check damage_kit_plant "damage: INV_1 replaced by the kit's sg13g2_inv_1 in a GDS copy is caught by the kit XOR" damage_kit kit_plant R0
check damage_kit_mirror "damage: INV_1 replaced by sg13g2_inv_1 mirrored about y in a GDS copy is caught by the kit XOR (M90)" damage_kit kit_plant_mirror M90
check damage_kit_m0 "damage: INV_1 replaced by sg13g2_inv_1 mirrored about x in a GDS copy is caught by the kit XOR (M0)" damage_kit kit_plant_m0 M0
check damage_kit_r180 "damage: INV_1 replaced by sg13g2_inv_1 turned 180 degrees in a GDS copy is caught by the kit XOR (R180)" damage_kit kit_plant_r180 R180
kit_nudged() {  # just inside: the planted kit inverter with one inner Metal1 shape 1 nm to the right is XORed and found not equal
  "$PYTHON_EXE" flows/damage.py kit_plant_nudged build/branchsense.gds "$T/damage/kit_plant_nudged.gds" INV_1 sg13g2_inv_1 || return 1
  local out; out=$("$PYTHON_EXE" flows/kit_xor.py "$T/damage/kit_plant_nudged.gds"); local rc=$?
  echo "$out"
  [ $rc = 0 ] || { echo "a cell 1 nm off the kit's was called equal"; return 1; }
  grep -Eq "; [1-9][0-9]* pairs had an equal bbox size and were XORed" <<< "$out" || { echo "no pair was XORed: the case did not reach the XOR"; return 1; }
}
check kit_xor_nudged "a GDS copy with INV_1 replaced by sg13g2_inv_1 with one Metal1 shape (clear of its extent) moved 1 nm: the pair is XORed and found not equal, kit_xor passes" kit_nudged

# ---- stage 5: LEF read back by OpenROAD -----------------------------------
lef_readback() {  # [LEF OUT]: OpenROAD reads the kit's tech LEF, then LEF (ours): no error or warning, our site read
  local lef=${1:-build/branchsense.lef} out=${2:-$T/lef_readback.out}
  TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef LIB_LEF=$lef \
    openroad -exit -no_init flows/lef_readback.tcl > "$out" 2>&1
  cat "$out"
  ! grep -Eq "ERROR|WARNING|Error" "$out" && grep -q "site branchsense_site" "$out"
}
check lef_readback "OpenROAD reads kit tech LEF then ours, no error or warning" lef_readback
# One warning is enough to fail it: INV_1 naming a site no LEF defines (the
# one warning OpenROAD gives, naming INV_1); the LEF cut in half and the
# LEF missing (errors).
lef_readback_damage() {
  local d=$T/damage/lef_readback n=0; rm -rf "$d"; mkdir -p "$d"
  { echo "# DELIBERATE TEST BUG (flows/test.sh lef_readback_damage): INV_1's SITE is one no LEF defines"
    awk '/^MACRO INV_1$/ { m = 1 } m && $1 == "SITE" { sub(/branchsense_site/, "nosuchsite"); m = 0 } { print }' build/branchsense.lef; } > "$d/site.lef"
  { echo "# DELIBERATE TEST BUG (flows/test.sh lef_readback_damage): the LEF cut in half"
    head -c $(( $(wc -c < build/branchsense.lef) / 2 )) build/branchsense.lef; } > "$d/cut.lef"
  local k
  for k in site cut none; do
    if lef_readback "$d/$k.lef" "$d/$k.out" > /dev/null; then echo "$k: passed"; n=$((n + 1)); continue; fi
    grep -E "ERROR|WARNING|Error" "$d/$k.out" | head -2
  done
  [ "$(grep -c "WARNING" "$d/site.out")" = 1 ] && grep -q "WARNING.*INV_1" "$d/site.out" || { echo "site: not one warning naming INV_1"; n=$((n + 1)); }
  [ $n = 0 ]
}
check damage_lef_readback "damage: OpenROAD reading a LEF copy with INV_1 on a site no LEF defines (one warning, naming INV_1), the LEF cut in half, or no LEF: lef_readback fails each" lef_readback_damage
for f in branchsense.lef branchsense.v "$(basename $TT)" "$(basename $SS)"; do
  check "current_${f#branchsense}" "committed lib/$f equals the regenerated one" cmp "lib/$f" "build/$f"
done
# ---- the models' numbers against the Liberty they are read from ----------
# flows/verilog_vs_lib.py reads every specify path delay and every
# timing-check limit (specify and Icarus blocks) of the models and compares
# each, edge by edge, with the tt Liberty at the point docs/verilog.md
# states: exit 0 all agree, 1 a difference (each named), 2 no verdict.
TTL=lib/$(basename "$TT")
verilog_vs_lib() {
  python3 flows/verilog_vs_lib.py build/branchsense.v "$TT" || return 1
  python3 flows/verilog_vs_lib.py lib/branchsense.v "$TTL"
}
check verilog_vs_lib "every specify path delay and timing-check limit (specify and Icarus blocks) of the regenerated and of the committed Verilog models equals, edge by edge, its tt Liberty value (same run; committed) at the point docs/verilog.md states, to the writer's rounding (flows/verilog_vs_lib.py)" verilog_vs_lib
# vvl_case NAME WANT CELL PATTERN ARGS...: verilog_vs_lib.py ARGS must exit
# WANT and print PATTERN; for WANT 1 every line it names must be CELL's
# (one item past its limit while the rest pass; CELL '*': any).
vvl_case() {
  local name=$1 want=$2 cell=$3 pat=$4 out rc; shift 4
  out=$(python3 flows/verilog_vs_lib.py "$@" 2>&1); rc=$?
  local named=""; [ "$cell" = '*' ] || named=$(grep -v '^verilog_vs_lib: ' <<< "$out" | grep -v "^$cell: " | head -3)
  if [ "$rc" = "$want" ] && grep -Eq -- "$pat" <<< "$out" && { [ "$want" != 1 ] || [ -z "$named" ]; }; then
    echo "ok   $name: exit $rc: $(grep -E -- "$pat" <<< "$out" | head -1)"; return 0
  fi
  echo "MISS $name: exit $rc (want $want, /$pat/${named:+, other lines named: $named})"; tail -3 <<< "$out"; return 1
}
# vv NAME WANT CELL PATTERN KIND ARGS...: a copy of build/branchsense.v
# damaged by flows/damage_views.py KIND ARGS, then vvl_case on it.
vv() {
  local d=$T/damage/verilog name=$1 want=$2 cell=$3 pat=$4; shift 4; mkdir -p "$d"
  python3 flows/damage_views.py "$1" build/branchsense.v "$d/$name.v" "${@:2}" > "$d/$name.txt" 2>&1 || { cat "$d/$name.txt"; echo "MISS $name: damage not applied"; return 1; }
  vvl_case "$name" "$want" "$cell" "$pat" "$d/$name.v" "$TT"
}
# Each number past the writer's rounding (half a unit of its third
# significant digit) on each side, in each kind of construct, one cell at a
# time: 1.2 half units from a value read at a table point (path delays,
# the scalar hold: the written number is the Liberty's); 1.2 half units
# from the exact value of an interpolated one (the set-up at 0.08 ns lies
# between the table's 0.01 and 1.2 ns; its written value is up to one half
# unit from the exact one, so the number is set by flows/verilog_near.py,
# which reads the Liberty); a $nochange limit (a negative Liberty value,
# written as 0: no rounding) 1e-06 ns above and below 0; a pair exchanged;
# a number from the wrong arc; a path or check missing or extra; the
# header's point or Liberty wrong.
near() { python3 flows/verilog_near.py "$TT" "$@"; }  # CELL PIN RELATED TIMING_TYPE TABLE K
verilog_numbers_damage() {
  local n=0
  vv swap_phs1 1 NAND9_PHS1 '^NAND9_PHS1: \(CLK => HB\) rise = ' v_swap_path NAND9_PHS1 CLK HB || n=$((n + 1))
  vv swap_domino 1 NAND5_DOM '^NAND5_DOM: \(CLK => Y\) fall = ' v_swap_path NAND5_DOM CLK Y || n=$((n + 1))
  vv swap_static 1 INV_2 '^INV_2: \(A => Y\) rise = ' v_swap_path INV_2 A Y || n=$((n + 1))
  vv wrong_arc 1 SDL_N '^SDL_N: \(H => Q\) both edges = ' v_copy_path SDL_N HB H Q || n=$((n + 1))
  vv rise_above 1 NAND3_PHS1 '^NAND3_PHS1: \(CLK => H\) rise = .*off by \+' v_number NAND3_PHS1 '(CLK => H) =' 0 +1.2h || n=$((n + 1))
  vv rise_below 1 NAND3_PHS1 '^NAND3_PHS1: \(CLK => H\) rise = .*off by -' v_number NAND3_PHS1 '(CLK => H) =' 0 -1.2h || n=$((n + 1))
  vv fall_above 1 XOR7_DCVS '^XOR7_DCVS: \(CLK => HB\) fall = .*off by \+' v_number XOR7_DCVS '(CLK => HB) =' 1 +1.2h || n=$((n + 1))
  vv fall_below 1 XOR7_DCVS '^XOR7_DCVS: \(CLK => HB\) fall = .*off by -' v_number XOR7_DCVS '(CLK => HB) =' 1 -1.2h || n=$((n + 1))
  vv latch_above 1 SDL_P '^SDL_P: \(L => Q\) both edges = .*off by \+' v_number SDL_P '(L => Q) =' 0 +1.2h || n=$((n + 1))
  vv latch_below 1 SDL_P '^SDL_P: \(L => Q\) both edges = .*off by -' v_number SDL_P '(L => Q) =' 0 -1.2h || n=$((n + 1))
  vv static_above 1 BUF_4 '^BUF_4: \(A => X\) fall = .*off by \+' v_number BUF_4 '(A => X) =' 1 +1.2h || n=$((n + 1))
  vv static_below 1 BUF_4 '^BUF_4: \(A => X\) fall = .*off by -' v_number BUF_4 '(A => X) =' 1 -1.2h || n=$((n + 1))
  vv setup_above 1 XOR3_DCVS '^XOR3_DCVS: specify \$setup\(negedge A2\) limit .*off by \+' v_number XOR3_DCVS '$setup(negedge A2, ...notifier' 0 "$(near XOR3_DCVS A2 CLK setup_rising fall_constraint +1.2)" || n=$((n + 1))
  vv setup_below 1 XOR3_DCVS '^XOR3_DCVS: specify \$setup\(negedge A2\) limit .*off by -' v_number XOR3_DCVS '$setup(negedge A2, ...notifier' 0 "$(near XOR3_DCVS A2 CLK setup_rising fall_constraint -1.2)" || n=$((n + 1))
  vv hold_above 1 NAND7_DCVS '^NAND7_DCVS: specify \$hold\(posedge CLK, posedge A3\) limit .*off by \+' v_number NAND7_DCVS '$hold(posedge CLK, posedge A3, ...notifier' 0 +1.2h || n=$((n + 1))
  vv nochange_above 1 NAND3_PHS1 '^NAND3_PHS1: specify \$nochange\(posedge CLK, negedge A2\) limit 1e-06; .*written as 0' v_number NAND3_PHS1 '$nochange(posedge CLK, negedge A2, ...notifier' 1 1e-06 || n=$((n + 1))
  vv nochange_below 1 NAND3_PHS1 '^NAND3_PHS1: specify \$nochange\(posedge CLK, negedge A2\) limit -1e-06; .*written as 0' v_number NAND3_PHS1 '$nochange(posedge CLK, negedge A2, ...notifier' 1 -1e-06 || n=$((n + 1))
  vv icarus_hold_above 1 NAND5_PHS1 '^NAND5_PHS1: Icarus \$hold\(posedge CLK, posedge A4\) limit .*off by \+' v_number NAND5_PHS1 "1'b0 && \$realtime - t_rise < ...posedge A4, " all +1.2h || n=$((n + 1))
  vv icarus_hold_below 1 NAND7_PHS1 '^NAND7_PHS1: Icarus \$hold\(posedge CLK, negedge A2\) limit .*off by -' v_number NAND7_PHS1 "1'b1 && \$realtime - t_rise < ...negedge A2, " all -1.2h || n=$((n + 1))
  vv icarus_setup_above 1 NAND9_DOM '^NAND9_DOM: Icarus \$setup\(posedge A8\) limit .*off by \+' v_number NAND9_DOM 't_A8_r < ' 0 "$(near NAND9_DOM A8 CLK setup_rising rise_constraint +1.2)" || n=$((n + 1))
  vv icarus_setup_below 1 NAND9_DOM '^NAND9_DOM: Icarus \$setup\(posedge A8\) limit .*off by -' v_number NAND9_DOM 't_A8_r < ' 0 "$(near NAND9_DOM A8 CLK setup_rising rise_constraint -1.2)" || n=$((n + 1))
  vv icarus_wrong_time 1 XOR5_PHD1 "^XOR5_PHD1: Icarus .*compares t_rise, not t_fall" v_edit XOR5_PHD1 "1'b0 && \$realtime - t_fall < 0) violation(\"\$nochange(posedge CLK, negedge A3_N," "1'b0 && \$realtime - t_rise < 0) violation(\"\$nochange(posedge CLK, negedge A3_N," || n=$((n + 1))
  vv path_missing 1 NAND3_DOM '^NAND3_DOM: \(CLK => Y\) missing' v_drop_line NAND3_DOM '(CLK => Y) =' || n=$((n + 1))
  vv path_extra 1 NAND3_PHS1 '^NAND3_PHS1: \(A1 => H\) = .*no cell_rise or cell_fall' v_edit NAND3_PHS1 '  specify\n' '  specify\n    (A1 => H) = (0.1, 0.1);\n' || n=$((n + 1))
  vv check_missing 1 XOR5_PHD1 '^XOR5_PHD1: specify \$nochange\(posedge CLK, posedge A3_N\) missing' v_drop_line XOR5_PHD1 '$nochange(posedge CLK, posedge A3_N, ...notifier' || n=$((n + 1))
  vv header_point 1 header '^header: the models say 0.03 ns' v_edit - 'tables read at 0.0800 ns' 'tables read at 0.0300 ns' || n=$((n + 1))
  vvl_case slow_liberty 1 '*' '^header: the models say their timing is from branchsense_typ_1p20V_25C.lib, the Liberty is branchsense_slow' build/branchsense.v "$SS" || n=$((n + 1))
  [ $n = 0 ] || { echo "$n case(s) not caught"; return 1; }
}
check damage_verilog_numbers "damage: copies of the Verilog models with one number just past the writer's rounding (1.2 half units of its third significant digit, each side; from the exact Liberty value for the interpolated set-ups) in a path's rise and fall slot, a latch, a static cell, a \$setup limit, a \$hold limit, an Icarus \$hold and \$setup limit; a \$nochange limit 1e-06 ns off its 0 each side; a pair exchanged (precharged-high, domino, static); a latch delay from the wrong arc; a path and a check missing, a path extra; the Icarus no-change timed from the CLK rise; the header's point wrong; the slow Liberty in place of tt: verilog_vs_lib names each, and only that cell" verilog_numbers_damage
verilog_numbers_inside() {  # just inside the rounding on each side: must agree
  local n=0
  vv in_rise_above 0 - ' all agree$' v_number NAND3_PHS1 '(CLK => H) =' 0 +0.8h || n=$((n + 1))
  vv in_fall_below 0 - ' all agree$' v_number XOR7_DCVS '(CLK => HB) =' 1 -0.8h || n=$((n + 1))
  vv in_hold_above 0 - ' all agree$' v_number NAND7_DCVS '$hold(posedge CLK, posedge A3, ...notifier' 0 +0.8h || n=$((n + 1))
  vv in_hold_below 0 - ' all agree$' v_number NAND7_DCVS '$hold(posedge CLK, negedge A5, ...notifier' 0 -0.8h || n=$((n + 1))
  vv in_icarus_below 0 - ' all agree$' v_number NAND5_PHS1 "1'b0 && \$realtime - t_rise < ...posedge A4, " all -0.8h || n=$((n + 1))
  vv in_rise_below 0 - ' all agree$' v_number NAND3_PHS1 '(CLK => H) =' 0 -0.8h || n=$((n + 1))
  vv in_fall_above 0 - ' all agree$' v_number XOR7_DCVS '(CLK => HB) =' 1 +0.8h || n=$((n + 1))
  vv in_latch_above 0 - ' all agree$' v_number SDL_P '(L => Q) =' 0 +0.8h || n=$((n + 1))
  vv in_latch_below 0 - ' all agree$' v_number SDL_P '(L => Q) =' 0 -0.8h || n=$((n + 1))
  vv in_static_above 0 - ' all agree$' v_number BUF_4 '(A => X) =' 1 +0.8h || n=$((n + 1))
  vv in_static_below 0 - ' all agree$' v_number BUF_4 '(A => X) =' 1 -0.8h || n=$((n + 1))
  vv in_setup_above 0 - ' all agree$' v_number XOR3_DCVS '$setup(negedge A2, ...notifier' 0 "$(near XOR3_DCVS A2 CLK setup_rising fall_constraint +0.8)" || n=$((n + 1))
  vv in_setup_below 0 - ' all agree$' v_number XOR3_DCVS '$setup(negedge A2, ...notifier' 0 "$(near XOR3_DCVS A2 CLK setup_rising fall_constraint -0.8)" || n=$((n + 1))
  vv in_icarus_setup_above 0 - ' all agree$' v_number NAND9_DOM 't_A8_r < ' 0 "$(near NAND9_DOM A8 CLK setup_rising rise_constraint +0.8)" || n=$((n + 1))
  vv in_icarus_setup_below 0 - ' all agree$' v_number NAND9_DOM 't_A8_r < ' 0 "$(near NAND9_DOM A8 CLK setup_rising rise_constraint -0.8)" || n=$((n + 1))
  [ $n = 0 ] || { echo "$n case(s) not passed"; return 1; }
}
check verilog_vs_lib_inside "copies of the Verilog models with one number 0.8 half units of its third significant digit off, each side (from the exact Liberty value for the interpolated set-ups): a path's rise and fall slot, a latch, a static cell, a \$hold limit, a \$setup limit, an Icarus \$setup limit, and an Icarus \$hold limit below: verilog_vs_lib passes each" verilog_numbers_inside
verilog_numbers_input() {  # no verdict (exit 2) without an input or with one garbled
  local n=0 d=$T/damage/verilog; mkdir -p "$d"
  vvl_case no_models 2 - 'cannot run: .*unreadable' "$d/none.v" "$TT" || n=$((n + 1))
  vvl_case no_liberty 2 - 'cannot run: .*unreadable' build/branchsense.v "$d/none.lib" || n=$((n + 1))
  { echo "// DELIBERATE TEST BUG (flows/test.sh): the models cut two thirds in"; head -c $(( $(wc -c < build/branchsense.v) * 2 / 3 )) build/branchsense.v; } > "$d/cut.v"
  vvl_case cut_models 2 - 'cannot run: .*no endmodule' "$d/cut.v" "$TT" || n=$((n + 1))
  { echo "/* DELIBERATE TEST BUG (flows/test.sh): the Liberty cut two thirds in */"; head -c $(( $(wc -c < "$TT") * 2 / 3 )) "$TT"; } > "$d/cut.lib"
  vvl_case cut_liberty 2 - 'cannot run: .*cut or garbled' build/branchsense.v "$d/cut.lib" || n=$((n + 1))
  vv garbled_path 2 - 'cannot run: NAND3_PHS1: unparsed specify line' v_edit NAND3_PHS1 '(CLK => H) = (' '(CLK => H) = ((' || n=$((n + 1))
  vv garbled_icarus 2 - 'cannot run: XOR3_PHD1: .*Icarus' v_edit XOR3_PHD1 't_A2_f < ' 't_A2_f <= ' || n=$((n + 1))
  { echo "DELIBERATE TEST BUG (flows/test.sh): docs/verilog.md without its point"; grep -v 'nominal point' docs/verilog.md; } > "$d/no_point.md"
  vvl_case no_point 2 - 'cannot run: .*no sentence' build/branchsense.v "$TT" --point "$d/no_point.md" || n=$((n + 1))
  [ $n = 0 ] || { echo "$n case(s) gave a verdict"; return 1; }
}
check damage_verilog_vs_lib_input "damage: verilog_vs_lib without the models, without the Liberty, with either cut two thirds in, with a specify and an Icarus line garbled, and with docs/verilog.md lacking its point: no verdict (exit 2) each" verilog_numbers_input
# The models written by a copy of the generator with one fault in its
# Verilog writer (flows/damage_src.py verilog-*), from this run's tt
# Liberty: verilog_vs_lib must fail on them, naming the cells.
verilog_src_damage() {  # KIND CELLS...: the copy's models must differ in each of CELLS and nowhere else
  local d=$T/damage/verilog_src_$1 k=$1; shift
  src_copy "verilog-$k" - "$d" || return 1
  mkdir -p "$d/out" && cp "$TT" "$d/out/" || return 1
  (cd "$d/src" && "$d/target/release/branchsense" verilog --out "$d/out") > "$d/verilog.txt" 2>&1 || { cat "$d/verilog.txt"; return 1; }
  cmp -s "$d/out/branchsense.v" build/branchsense.v && { echo "the models did not change: damage not applied"; return 1; }
  python3 flows/verilog_vs_lib.py "$d/out/branchsense.v" "$d/out/$(basename "$TT")" > "$d/vvl.txt"; local rc=$?
  tail -1 "$d/vvl.txt"
  [ $rc = 1 ] || { echo "verilog_vs_lib exited $rc, expected 1"; return 1; }
  local named want; named=$(grep -v '^verilog_vs_lib: ' "$d/vvl.txt" | cut -d: -f1 | sort -u | tr '\n' ' ')
  want=$(printf '%s\n' "$@" | sort -u | tr '\n' ' ')
  [ "$named" = "$want" ] || { echo "named: $named"; echo "want:  $want"; return 1; }
  echo "named: $named"
}
PH_CELLS="XOR3_DCVS XOR5_DCVS XOR7_DCVS XOR9_DCVS NAND3_DCVS NAND5_DCVS NAND7_DCVS NAND9_DCVS XOR3_PHD1 XOR5_PHD1 XOR7_PHD1 XOR9_PHD1 NAND3_PHS1 NAND5_PHS1 NAND7_PHS1 NAND9_PHS1"
DOM_CELLS="NAND3_DOM NAND5_DOM NAND7_DOM NAND9_DOM"
check damage_verilog_swap "damage: a copy of the generator whose Verilog writer gives each precharged-high gate's (CLK => H) and (CLK => HB) their delays in the other order (evaluation, precharge): verilog_vs_lib fails on its models, naming each of the 16 precharged-high gates and no other cell" \
  verilog_src_damage swap $PH_CELLS
check damage_verilog_latch_arc "damage: a copy whose Verilog writer takes every latch path's delay from the arc related to the latch's first input: verilog_vs_lib names SDL_N and SDL_P" \
  verilog_src_damage latch-arc SDL_N SDL_P
check damage_verilog_point "damage: a copy whose Verilog writer reads the tables at 8 fF, not 3 fF: verilog_vs_lib names the header and every cell with a delay arc" \
  verilog_src_damage point header $PH_CELLS $DOM_CELLS INV_1 INV_2 INV_4 INV_8 BUF_1 BUF_2 BUF_4 BUF_8 CLKBUF SDL_N SDL_P
check damage_verilog_hold_arcs "damage: a copy whose Verilog writer reads each hold limit from the other hold group (hold_rising for the no-change end, hold_falling for \$hold): verilog_vs_lib names every clocked gate" \
  verilog_src_damage hold-arcs $PH_CELLS $DOM_CELLS
check lef_vs_gds "every LEF pin rect lies on its labelled Metal1 in the GDS; SIZE = prBoundary" \
  "$PYTHON_EXE" flows/lef_vs_gds.py build/branchsense.lef build/branchsense.gds
damage_lef() {
  python3 flows/damage_views.py lef_pin_move build/branchsense.lef "$T/damage/pin.lef" INV_1 A 0.5 || return 1
  expect_fail "$PYTHON_EXE" flows/lef_vs_gds.py "$T/damage/pin.lef" build/branchsense.gds
}
check damage_lef_pin "damage: INV_1 pin A moved 0.5 um off its Metal1 in a LEF copy is caught" damage_lef
check lef_antenna "LEF antenna data (ANTENNAGATEAREA, ANTENNADIFFAREA per signal pin) equals the gate and diffusion area each pin's net reaches, recomputed from the GDS by KLayout" \
  "$PYTHON_EXE" flows/lef_antenna.py build/branchsense.lef build/branchsense.gds
damage_lef_antenna() {  # INV_1 A's gate area halved in a LEF copy: the GDS recomputation must name it
  python3 flows/damage_views.py lef_antenna_scale build/branchsense.lef "$T/damage/antenna.lef" INV_1 A ANTENNAGATEAREA 0.5 || return 1
  local out; out=$("$PYTHON_EXE" flows/lef_antenna.py "$T/damage/antenna.lef" build/branchsense.gds); local rc=$?
  echo "$out"
  [ $rc = 1 ] || { echo "the halved gate area was not caught"; return 1; }
  grep -q "^INV_1.A: ANTENNAGATEAREA" <<< "$out" || { echo "INV_1.A not named"; return 1; }
}
check damage_lef_antenna "damage: INV_1 pin A's ANTENNAGATEAREA halved in a LEF copy is caught by the recomputation from the GDS" damage_lef_antenna
# The limits of lef_vs_gds, lef_antenna and clkbuf_balance at their edge
# (flows/view_limits.py): copies of the whole library file with one
# number just past the limit (each side, each kind: the gate must fail
# naming that item alone) or just inside (it must pass).
VL_ARGS=(--lib "$TT" --lef build/branchsense.lef --gds build/branchsense.gds)
check limits_lef_pins "lef_vs_gds at its limits: NAND3_PHS1.CLK rect edges (left, bottom, right, top) moved out as far as the Metal1 reaches pass, 1 dbu further fail naming that pin alone; XOR3_PHD1 SIZE width and height 1.2 x its 1e-6 um tolerance off each side fail, 0.8 x pass" \
  "$PYTHON_EXE" flows/view_limits.py pins --out "$T/damage/limits_pins" "${VL_ARGS[@]}"
check limits_lef_antenna "lef_antenna at its limit: NAND3_PHS1.A2 ANTENNAGATEAREA and INV_1.Y ANTENNADIFFAREA 1.2 x the 1e-4 um2 tolerance above and below the GDS area fail naming that pin alone; 0.8 x pass" \
  "$PYTHON_EXE" flows/view_limits.py antenna --out "$T/damage/limits_antenna" "${VL_ARGS[@]}"
check limits_clkbuf "clkbuf_balance at its limit: CLKBUF's middle table point with rise 10.1 % above and below fall, in the delay and the transition tables, fails naming that point alone; 9.9 % passes" \
  "$PYTHON_EXE" flows/view_limits.py clkbuf --out "$T/damage/limits_clkbuf" "${VL_ARGS[@]}"
limits_gate_damage() {  # GATE KIND FILE OLD NEW [OLD NEW]: a copy of flows/ whose FILE has each OLD replaced (once) by NEW; view_limits GATE run from the copy must exit 1 with a "must fail" case not as expected (KIND loose) or a "must pass" one (tight), and no other kind
  local gate=$1 kind=$2 file=$3; shift 3
  local d=$T/damage/limits_${gate}_$kind; rm -rf "$d"; mkdir -p "$d" && cp -r flows "$d/flows" || return 1
  python3 - "$d/flows/$file" "$@" <<'PY' || return 1
import sys
path, pairs = sys.argv[1], sys.argv[2:]
text = open(path).read()
for old, new in zip(pairs[::2], pairs[1::2]):
    if text.count(old) != 1:
        sys.exit(f"limits_gate_damage: {old!r} found {text.count(old)} times in {path}")
    text = text.replace(old, new)
what = "; ".join(f"{o} -> {n}" for o, n in zip(pairs[::2], pairs[1::2]))
open(path, "w").write(f"# DELIBERATE TEST BUG (flows/test.sh limits_gate_damage): {what}\n" + text)
PY
  local out; out=$("$PYTHON_EXE" "$d/flows/view_limits.py" "$gate" --out "$d/out" "${VL_ARGS[@]}"); local rc=$?
  echo "$out"
  local want="must fail" other="must pass"; [ "$kind" = tight ] && { want="must pass"; other="must fail"; }
  [ $rc = 1 ] || { echo "expected exit 1 (a case not as expected), got $rc"; return 1; }
  grep -q "^NOT .*: $want" <<< "$out" || { echo "no '$want' case came out wrong"; return 1; }
  ! grep -q "^NOT .*: $other" <<< "$out" || { echo "a '$other' case came out wrong too"; return 1; }
}
check damage_limits_lef_pins_loose "damage: a copy of lef_vs_gds that lets a rect 1 dbu off its Metal1 and SIZE 1.5e-6 um off pass: limits_lef_pins run with it names its just-past cases as passing (exit 1)" \
  limits_gate_damage pins loose lef_vs_gds.py "(box - net).is_empty()" "(box - net.sized(1)).is_empty()" "SIZE_TOL = 1e-6" "SIZE_TOL = 1.5e-6"
check damage_limits_lef_pins_tight "damage: a copy of lef_vs_gds that wants SIZE within 0.5e-6 um of the prBoundary: limits_lef_pins run with it names its just-inside cases as failing (exit 1)" \
  limits_gate_damage pins tight lef_vs_gds.py "SIZE_TOL = 1e-6" "SIZE_TOL = 0.5e-6"
check damage_limits_lef_antenna_loose "damage: a copy of lef_antenna with a 1.5e-4 um2 tolerance: limits_lef_antenna run with it names its just-past cases as passing (exit 1)" \
  limits_gate_damage antenna loose lef_antenna.py "TOL = 1e-4" "TOL = 1.5e-4"
check damage_limits_lef_antenna_tight "damage: a copy of lef_antenna with a 0.5e-4 um2 tolerance: limits_lef_antenna run with it names its just-inside cases as failing (exit 1)" \
  limits_gate_damage antenna tight lef_antenna.py "TOL = 1e-4" "TOL = 0.5e-4"
check damage_limits_clkbuf_loose "damage: a copy of clkbuf_balance with an 11 % limit: limits_clkbuf run with it names its just-past cases as passing (exit 1)" \
  limits_gate_damage clkbuf loose clkbuf_balance.py "LIMIT = 0.10" "LIMIT = 0.11"
check damage_limits_clkbuf_tight "damage: a copy of clkbuf_balance with a 9.8 % limit: limits_clkbuf run with it names its just-inside cases as failing (exit 1)" \
  limits_gate_damage clkbuf tight clkbuf_balance.py "LIMIT = 0.10" "LIMIT = 0.098"
limits_input() {  # KIND: view_limits without its GDS (no_gds) or with the LEF cut in half (cut_lef): no verdict (exit 2)
  local d=$T/damage/limits_$1; rm -rf "$d"; mkdir -p "$d"
  local lef=build/branchsense.lef gds=build/branchsense.gds
  case $1 in
    no_gds) gds=$d/none.gds ;;
    cut_lef) lef=$d/cut.lef
      { echo "# DELIBERATE TEST BUG (flows/test.sh limits_input): the library LEF cut after half its lines"
        head -n $(( $(wc -l < build/branchsense.lef) / 2 )) build/branchsense.lef; } > "$lef" ;;
  esac
  "$PYTHON_EXE" flows/view_limits.py pins --out "$d/out" --lef "$lef" --gds "$gds"; local rc=$?
  [ $rc = 2 ] || { echo "expected exit 2 (no verdict), got $rc"; return 1; }
}
check damage_limits_no_gds "damage: view_limits pins given a GDS that does not exist: no verdict (exit 2)" limits_input no_gds
check damage_limits_cut_lef "damage: view_limits pins given the library LEF cut after half its lines: the gate fails the intact control, no verdict (exit 2)" limits_input cut_lef

# ---- stage 5b: Liberty read by the tools, checked against fresh simulation --
yosys_check() { yosys -q -p "read_liberty -lib $TT; read_liberty -lib $SS; read_verilog build/branchsense.v; hierarchy -check" ; }
check yosys_liberty "Yosys read_liberty -lib of both corners and the Verilog models" yosys_check
check clkbuf_balance "CLKBUF rise/fall within 10 % over the whole tt table (delay and transition)" \
  python3 flows/clkbuf_balance.py "$TT" CLKBUF
# verify-arc draws its table points from seed 1 unless told otherwise: every
# run checks the same points.
check verify_tt "one arc per cell re-simulated at a seeded random table point (seed 1) within 10 %: tt" \
  "$BIN" verify-arc --lib "$TT" --corner tt --ext build/ext --out "$T/verify_tt"
check verify_slow "one arc per cell re-simulated at a seeded random table point (seed 1) within 10 %: slow" \
  "$BIN" verify-arc --lib "$SS" --corner slow --ext build/ext --out "$T/verify_slow"
verify_repeat() {  # two runs with no seed, the second with BUF_1 too: the same seed printed, the same points and numbers
  local k extra=
  for k in 1 2; do
    [ $k = 2 ] && extra=BUF_1
    "$BIN" verify-arc --lib "$TT" --corner tt --ext build/ext --out "$T/verify_repeat$k" INV_1 NAND3_PHS1 SDL_N $extra > "$T/verify_repeat$k.txt" || return 1
  done
  cat "$T/verify_repeat1.txt" "$T/verify_repeat2.txt"
  grep -q "^seed 1," "$T/verify_repeat1.txt" || { echo "not seed 1"; return 1; }
  grep -q "^BUF_1 " "$T/verify_repeat2.txt" || { echo "no BUF_1 line in the second run"; return 1; }
  diff "$T/verify_repeat1.txt" <(grep -v "^BUF_1 " "$T/verify_repeat2.txt")
}
check verify_repeat "verify-arc twice with no seed (INV_1, NAND3_PHS1, SDL_N; then with BUF_1 too, which comes between INV_1 and SDL_N in case order), tt: both print seed 1 and the same table points and numbers for the three cells (a cell's point depends on the seed and its name, not on the other cells of the run)" verify_repeat
damage_lib() {
  python3 flows/damage_views.py lib_halve "$TT" "$T/damage/halved.lib" INV_1 cell_rise || return 1
  expect_fail "$BIN" verify-arc --lib "$T/damage/halved.lib" --corner tt --ext build/ext --out "$T/verify_dmg" INV_1
}
check damage_lib_halved "damage: INV_1 cell_rise halved in a Liberty copy is caught by re-simulation" damage_lib
# verify-arc's 10 % just past and just inside (flows/verify_planted.py): an
# intact run of INV_1, XOR3_PHD1 (TADL), NAND3_DOM and SDL_N writes its
# report; copies of the Liberty hold the value at each drawn point at
# 1.101 / 0.899 x its simulation (past) or 1.099 / 0.901 x (inside).
check verify_planted_tt "planted: tt Liberty copies with one edge value at verify-arc's seed-1 point at 1.101 or 0.899 x its simulation and the other 11 of INV_1, XOR3_PHD1, NAND3_DOM and SDL_N at 1.099 / 0.901 x (16 copies: each kind of arc, both edges, both sides): each fails naming that cell and arc alone; every value at 1.099 / 0.901 x (2 copies): passes" \
  python3 flows/verify_planted.py run "$T/damage/verify_planted_tt" --bin "$BIN" --lib "$TT" --corner tt --ext build/ext
check verify_planted_slow "planted: slow Liberty copies as verify_planted_tt, 4 past (INV_1 fall 1.101, XOR3_PHD1 CLK->H rise 0.899, NAND3_DOM fall 0.899, SDL_N HB->Q/QB rise 1.101 x): each fails naming that cell and arc alone; every value just inside: passes" \
  python3 flows/verify_planted.py run "$T/damage/verify_planted_slow" --bin "$BIN" --lib "$SS" --corner slow --ext build/ext
# Removed and garbled inputs: verify-arc, lef_vs_gds, lef_antenna and
# kit_xor must each fail and name what is wrong, never pass.
fail_open_args=(--bin "$BIN" --lef build/branchsense.lef --gds build/branchsense.gds --lib "$TT" --ext build/ext)
check fail_open_case "case c-fail-open (tests/fixtures): every input (tt Liberty with INV_1's delay tables nan; an empty LEF; the LEF without MACRO INV_1; without INV_1's PIN A; the three LEFs to the antenna check; a GDS of one empty cell, made as the case describes it) fails its gate, which names it" \
  "$PYTHON_EXE" flows/fail_open.py case tests/fixtures/c-fail-open "$T/fail_open_case" "${fail_open_args[@]}"
check fail_open_own "verify-arc, lef_vs_gds, lef_antenna, kit_xor and clkbuf_balance given inputs of the same kinds not in the case (each file missing, cut part-way, a value nan or garbled in another table or cell, a table a row short, another macro or pin or USE dropped, an empty cell beside the library): each fails and names it" \
  "$PYTHON_EXE" flows/fail_open.py own "$T/fail_open_own" "${fail_open_args[@]}"
# The constraints of the two-stage STA (flows/spec.py: u2 is on the
# inverted clock, its inputs b2, b3 referenced to the CLK rise); the
# falling-edge hold scenario below uses an 8 ns clock.
python3 flows/spec.py sdc --clock clk --rise-inputs 'b2 b3' --out "$T/sta_tadl.sdc"
python3 flows/spec.py sdc --clock clk --rise-inputs 'b2 b3' --period 8 --out "$T/sta_tadl_8ns.sdc"
sta_tadl_check() {  # LIB [NETLIST OUT]: u1 -> SDL_N -> u2 register-to-register path timed with a library setup and hold check, every slack >= 0, no endpoint violated, no error/warning (flows/sta_planted.py tadl names each item past its limit)
  local out=${3:-$T/sta_tadl_$(basename "$1").out}
  LIB=$1 NETLIST=${2:-tests/cases/sta_tadl.v} SDC=$T/sta_tadl.sdc sta -no_init -exit flows/sta_tadl.tcl > "$out" 2>&1
  echo "report: $out"; python3 flows/sta_planted.py tadl "$out"
}
sta_hold_falling_check() {  # LIB [NETLIST OUT]: 8 ns clock; u1's inputs change 2.1 ns into the high phase: u1/A1's falling-edge hold negative; 0.3 ns after the fall: every slack >= 0 (flows/sta_planted.py falling)
  local o=${3:-$T/sta_hf_$(basename "$1")} n=${2:-tests/cases/sta_tadl.v}
  LIB=$1 NETLIST=$n SDC=$T/sta_tadl_8ns.sdc A_DELAY=-1.9 sta -no_init -exit flows/sta_tadl.tcl > "$o.high" 2>&1
  LIB=$1 NETLIST=$n SDC=$T/sta_tadl_8ns.sdc A_DELAY=0.3 sta -no_init -exit flows/sta_tadl.tcl > "$o.low" 2>&1
  sed -n '/^== hold at u1\/A1/,/^== end hold/p' "$o.high"
  python3 flows/sta_planted.py falling "$o.high" "$o.low"
}
check sta_hold_falling_tt "OpenSTA, 8 ns clock: u1's inputs changing 2.1 ns into the high phase (1.9 ns before the fall) violate its falling-edge hold; changing 0.3 ns after the fall meet every check: tt" sta_hold_falling_check "$TT"
check sta_hold_falling_slow "OpenSTA, 8 ns clock: u1's inputs changing 2.1 ns into the high phase violate its falling-edge hold; changing while CLK is low meet every check: slow" sta_hold_falling_check "$SS"
damage_sta_hf() {  # KIND WHY: a Liberty copy without the falling-edge holds (drop), or with NAND3_PHS1's 1 ns larger (shift), fails the check with WHY
  local lib=$T/damage/hf_$1.lib
  case $1 in
    drop) python3 flows/damage_views.py lib_drop "$TT" "$lib" hold_falling ;;
    shift) python3 flows/damage_views.py lib_shift "$TT" "$lib" NAND3_PHS1 hold_falling 1.0 ;;
  esac || return 1
  local out; out=$(sta_hold_falling_check "$lib"); local rc=$?
  echo "$out" | tail -3
  [ $rc != 0 ] || { echo "the damaged Liberty passed"; return 1; }
  grep -q "^verdict: FAILED: $2" <<< "$out" || { echo "failed, but not as $2"; return 1; }
}
check damage_sta_hf_drop "damage: every hold_falling group removed from a copy of the tt Liberty: the mid-high-phase change is no longer flagged (sta_hold_falling fails)" damage_sta_hf drop "NOT FLAGGED"
check damage_sta_hf_shift "damage: NAND3_PHS1's hold_falling 1 ns larger in a copy of the tt Liberty: the change 0.3 ns after the fall is flagged (sta_hold_falling fails)" damage_sta_hf shift "NOT CLEAN"
check sta_tadl_tt "OpenSTA: NAND3_PHS1 -> SDL_N -> NAND3_PHS1 (inverted clock) reg-to-reg path with setup and hold checks, all met: tt" sta_tadl_check "$TT"
check sta_tadl_slow "OpenSTA: NAND3_PHS1 -> SDL_N -> NAND3_PHS1 (inverted clock) reg-to-reg path with setup and hold checks, all met: slow" sta_tadl_check "$SS"
# Each judged slack of the two gates above moved to 1 ps past 0 and to 1
# ps inside it (flows/sta_planted.py plant: the instance holding the check
# on a copy of its cell whose constraint is shifted by the intact run's
# slack less the target, read from this case's own intact run): past must
# fail naming that item alone, inside must pass with that slack.
sta_planted_case() {  # GATE CORNER ITEM TARGET SCENARIO WANT: GATE tadl|falling; SCENARIO out (tadl), high or low (falling: the run the intact slack is read from); WANT met or the verdict's whole failure text
  local lib=$TT; [ "$2" = slow ] && lib=$SS
  local d=$T/damage/sta_$1_$2_${3//[^A-Za-z0-9]/_}_$5_$4 out rc v
  mkdir -p "$d"
  if [ "$1" = tadl ]; then sta_tadl_check "$lib" tests/cases/sta_tadl.v "$d/intact.out" > "$d/intact.verdict"
  else sta_hold_falling_check "$lib" tests/cases/sta_tadl.v "$d/intact" > "$d/intact.verdict"; fi ||
    { echo "the intact run fails its gate:"; tail -1 "$d/intact.verdict"; return 1; }
  local intact=$d/intact.out; [ "$1" = tadl ] || intact=$d/intact.$5
  python3 flows/sta_planted.py plant "$lib" tests/cases/sta_tadl.v "$intact" "$3" "$4" "$d" || return 1
  if [ "$1" = tadl ]; then out=$(sta_tadl_check "$d/planted.lib" "$d/planted.v" "$d/planted.out")
  else out=$(sta_hold_falling_check "$d/planted.lib" "$d/planted.v" "$d/planted"); fi; rc=$?
  grep -E '^(high phase|after the fall|setup|hold|verdict)' <<< "$out"
  v=$(tail -1 <<< "$out")
  grep -q "slack $(printf '%.4f' "$4") ns" <<< "$out" || { echo "the planted slack $(printf '%.4f' "$4") ns is not in the verdict"; return 1; }
  if [ "$6" = met ]; then
    [ $rc = 0 ] && [ "$v" = "verdict: met" ] || { echo "just inside the limit, the gate failed"; return 1; }
  else
    [ $rc != 0 ] || { echo "just past the limit, the gate passed"; return 1; }
    [ "$v" = "verdict: FAILED: $6" ] || { echo "failed, but not as (only) '$6'"; return 1; }
  fi
}
for c in tt slow; do
  check sta_tadl_setup_past_$c "planted: u2/A1's setup on the u1 -> l1 -> u2 path 1 ps past 0 (u2 on a NAND3_PHS1 copy whose A1 setup is larger by the intact slack + 1 ps): sta_tadl fails naming that setup alone: $c" \
    sta_planted_case tadl $c "setup u1->u2" -0.001 out "setup u1->u2 slack -0.0010 ns VIOLATED at u2/A1"
  check sta_tadl_setup_inside_$c "planted: that setup slack 1 ps inside 0: sta_tadl passes: $c" sta_planted_case tadl $c "setup u1->u2" 0.001 out met
  check sta_tadl_hold_past_$c "planted: u2/A1's hold on the u1 -> l1 -> u2 path 1 ps past 0 (its hold groups larger by the intact slack + 1 ps): sta_tadl fails naming that hold alone: $c" \
    sta_planted_case tadl $c "hold u1->u2" -0.001 out "hold u1->u2 slack -0.0010 ns VIOLATED at u2/A1"
  check sta_tadl_hold_inside_$c "planted: that hold slack 1 ps inside 0: sta_tadl passes: $c" sta_planted_case tadl $c "hold u1->u2" 0.001 out met
  check sta_hf_low_past_$c "planted: u1/A1's falling-edge hold for the change 0.3 ns after the fall 1 ps past 0 (u1 on a NAND3_PHS1 copy whose A1 hold_falling is larger by that slack + 1 ps): sta_hold_falling fails naming u1/A1 alone: $c" \
    sta_planted_case falling $c "hold u1/A1" -0.001 low "NOT CLEAN: hold VIOLATED at u1/A1 (slack -0.0010 ns)"
  check sta_hf_low_inside_$c "planted: that hold slack 1 ps inside 0: sta_hold_falling passes: $c" sta_planted_case falling $c "hold u1/A1" 0.001 low met
  check sta_hf_high_past_$c "planted: u1/A1's falling-edge hold for the change in the high phase moved to +1 ps (its hold_falling smaller by the intact slack's size + 1 ps): no longer flagged, sta_hold_falling fails naming u1/A1: $c" \
    sta_planted_case falling $c "hold u1/A1" 0.001 high "NOT FLAGGED: u1/A1 hold slack 0.0010 ns met for a change in the high phase"
  check sta_hf_high_inside_$c "planted: that hold slack at -1 ps: still flagged, sta_hold_falling passes: $c" sta_planted_case falling $c "hold u1/A1" -0.001 high met
done
# Removed and garbled inputs of the two gates: a missing Liberty, one cut
# part-way, one with a table value nan (OpenSTA reads nan without a word:
# the scripts reject it), a missing report, a report whose slack line is
# garbled: each fails and names what is wrong.
sta_tadl_input() {  # KIND WANT
  local d=$T/damage/sta_tadl_input_$1 out rc; mkdir -p "$d"
  case $1 in
    lib_missing) out=$(sta_tadl_check "$d/nosuch.lib" "" "$d/out") ;;
    lib_cut) { echo "/* DELIBERATE TEST BUG: the tt Liberty cut after 9600 of its lines */"; head -n 9600 "$TT"; } > "$d/cut.lib"
      out=$(sta_tadl_check "$d/cut.lib" "" "$d/out") ;;
    lib_nan) { echo "/* DELIBERATE TEST BUG: the tt Liberty with NAND3_PHS1 A1's hold_falling values nan */"
      awk '/^  cell \(NAND3_PHS1\)/ { c = 1 } /^    pin \(A1\)/ && c { p = 1 } /^    pin \(A2\)/ { p = 0; c = 0 }
        p && /timing_type : hold_falling;/ { h = 1 } h && /^ *"/ { gsub(/-?[0-9]+\.?[0-9]*/, "nan") } h && /^      }$/ { h = 0 } { print }' "$TT"; } > "$d/nan.lib"
      grep -q nan "$d/nan.lib" || { echo "damage not applied"; return 1; }
      out=$(sta_hold_falling_check "$d/nan.lib" "" "$d/out") ;;
    log_missing) out=$(python3 flows/sta_planted.py tadl "$d/nosuch.out") ;;
    log_garbled) sta_tadl_check "$TT" "" "$d/intact.out" > /dev/null || { echo "the intact run fails"; return 1; }
      sed 's/^\(== sta_tadl: slack setup u1->u2\) [-0-9.]*/\1 nan/' "$d/intact.out" > "$d/garbled.out"
      cmp -s "$d/intact.out" "$d/garbled.out" && { echo "damage not applied"; return 1; }
      out=$(python3 flows/sta_planted.py tadl "$d/garbled.out") ;;
  esac; rc=$?
  echo "$out" | tail -1
  [ $rc != 0 ] || { echo "the gate passed"; return 1; }
  tail -1 <<< "$out" | grep -q "^verdict: FAILED: .*$2" || { echo "failed, but without '$2'"; return 1; }
}
check sta_tadl_input_lib_missing "sta_tadl given a Liberty path that does not exist: fails naming it" sta_tadl_input lib_missing "cannot read Liberty .*nosuch.lib"
check sta_tadl_input_lib_cut "sta_tadl given the tt Liberty cut after 9600 lines: fails on OpenSTA's syntax error" sta_tadl_input lib_cut "cut.lib line [0-9]*, syntax error"
check sta_tadl_input_lib_nan "sta_hold_falling given the tt Liberty with NAND3_PHS1 A1's hold_falling values nan: fails naming the value" sta_tadl_input lib_nan "table value 'nan' is not a number"
check sta_tadl_input_log_missing "the two-stage STA verdict given no report: fails naming it" sta_tadl_input log_missing "no STA log .*nosuch.out"
check sta_tadl_input_log_garbled "the two-stage STA verdict given a report whose setup slack reads nan: fails naming the missing slack" sta_tadl_input log_garbled "no setup u1->u2 slack"
damage_lib_tadl() {
  python3 flows/damage_views.py lib_halve "$TT" "$T/damage/halved_tadl.lib" NAND3_PHS1 cell_fall || return 1
  expect_fail "$BIN" verify-arc --lib "$T/damage/halved_tadl.lib" --corner tt --ext build/ext --out "$T/verify_dmg_tadl" NAND3_PHS1
}
check damage_lib_tadl "damage: NAND3_PHS1 CLK->H evaluation delay (cell_fall) halved in a Liberty copy is caught by re-simulation" damage_lib_tadl
# The clocked gates' evaluation arcs against transients whose stimulus is
# not the characterizer's. The case c-hb-arrival (tests/fixtures: a running
# 4 ns clock, the inputs 1 ns before each CLK rise, eight cycles of the
# vector that makes H fall, then all ones), with eight cycles of every
# representative vector before all ones, and again with the inputs at the
# Liberty's set-up: the Liberty within 10 % of the slowest evaluation.
CASE=tests/fixtures/c-hb-arrival/case.toml
check arrival_case "case c-hb-arrival (tests/fixtures): NAND5/7/9_PHS1 CLK->HB of the tt Liberty within 10 % of the slowest evaluation of the extracted cell with the case's clock, load and inputs 1 ns before each CLK rise, over the case's vectors and eight cycles of every representative vector before all ones, and again with the inputs at the Liberty's set-up" \
  python3 flows/tadl/arrival.py --lib "$TT" --jobs 3 --histories --setup-arrival --out "$T/arrival" --report "$T/arrival.json" "$CASE"
arrival_input() {  # KIND: the check without its input or with it garbled must fail
  local d=$T/damage/arrival_$1; mkdir -p "$d"
  case $1 in
    no_case) expect_fail python3 flows/tadl/arrival.py --lib "$TT" --out "$d/runs" "$d/none.toml" ;;
    bad_case) sed '0,/"011111111"/s//"011111121"/' "$CASE" > "$d/case.toml"
      cmp -s "$CASE" "$d/case.toml" && { echo "damage not applied"; return 1; }
      expect_fail python3 flows/tadl/arrival.py --lib "$TT" --out "$d/runs" "$d/case.toml" ;;
    no_lib) expect_fail python3 flows/tadl/arrival.py --lib "$d/none.lib" --out "$d/runs" "$CASE" ;;
    nan_lib) python3 flows/damage_views.py lib_nan "$TT" "$d/tt.lib" NAND9_PHS1 HB rising_edge cell_fall || return 1
      expect_fail python3 flows/tadl/arrival.py --lib "$d/tt.lib" --out "$d/runs" "$CASE" ;;
    no_netlist) mkdir -p "$d/prep"
      expect_fail python3 flows/tadl/arrival.py --lib "$TT" --netlist-dir "$d/prep" --out "$d/runs" "$CASE" ;;
  esac
}
check damage_arrival_no_case "damage: the arrival check given a case file that is not there fails" arrival_input no_case
check damage_arrival_bad_case "damage: the arrival check given a copy of the case with a vector garbled (a 2 in it) fails" arrival_input bad_case
check damage_arrival_no_lib "damage: the arrival check given a Liberty file that is not there fails" arrival_input no_lib
check damage_arrival_nan_lib "damage: the arrival check given a tt Liberty copy whose NAND9_PHS1 CLK->HB evaluation table is nan fails" arrival_input nan_lib
check damage_arrival_no_netlist "damage: the arrival check given a netlist folder without the cells' extracted netlists fails" arrival_input no_netlist
ds_same() {
  # --img as seen from reports/datasheets, so the picture links read the same
  "$BIN" datasheet --out build --reports "$T/ds1" --img "$T/build/datasheets" --no-images &&
  "$BIN" datasheet --out build --reports "$T/ds2" --img "$T/build/datasheets" --no-images &&
  diff -r "$T/ds1/datasheets" "$T/ds2/datasheets" && diff -r reports/datasheets "$T/ds1/datasheets"
}
check datasheets "datasheets of every TADL cell and latch regenerate identically and equal the committed reports/datasheets" ds_same

netlist_checker() {  # every fault of damage_netlist.py on a copy of a pipeline netlist: one-line error naming it, exit 1
  local d=$T/damage/netlist k ph err rc bad=0
  mkdir -p "$d"
  python3 flows/block/gen_pipeline.py "$d/pipe.v" --top pipe > /dev/null || return 1
  python3 flows/block/check_netlist.py --liberty "$TT" "$d/pipe.v" pipe || { echo "the intact netlist is refused"; return 1; }
  for k in $(python3 flows/block/damage_netlist.py --list); do
    ph=$(python3 flows/block/damage_netlist.py "$k" "$d/pipe.v" "$d/$k.v") || { bad=1; continue; }
    err=$(python3 flows/block/check_netlist.py --liberty "$TT" "$d/$k.v" pipe 2>&1 > /dev/null); rc=$?
    if [ $rc != 0 ] && [ "$(grep -c . <<< "$err")" = 1 ] && grep -qF -- "$ph" <<< "$err"; then
      echo "caught     $k: $err"
    else
      echo "NOT CAUGHT $k (exit $rc, expected '$ph'): $err"; bad=1
    fi
  done
  return $bad
}
check damage_netlist_checker "damage: 12 faults in copies of a pipeline netlist (unknown cell, missing input, net driven twice, no clock net, a constant, assign, a tie on CLK, two clock ports, an undriven net, an undriven output, a TAP instance, an unknown pin): flows/block/check_netlist.py refuses each with one line naming it" netlist_checker
# ---- stage 6: bad input ----------------------------------------------------
B=$T/badin; mkdir -p "$B/cases"
"$BIN" build --out "$B/out" > /dev/null
snapshot() { (cd "$B/out" && find . -type f -exec md5sum {} + | sort) ; }
snapshot > "$B/before.md5"
bad() {  # bad NAME DESC ENV-PREFIX... -- ARGS...   one-line error, non-zero exit, nothing overwritten
  local name=$1 desc=$2; shift 2
  check "bad_$name" "bad input refused: $desc" bad_run "$name" "$@"
}
bad_run() {
  local name=$1; shift
  local envs=(); while [ "$1" != "--" ]; do envs+=("$1"); shift; done; shift
  env "${envs[@]}" "$BIN" build --out "$B/out" "$@" > "$B/$name.out" 2> "$B/$name.err"
  local rc=$?
  echo "exit $rc; stderr: $(cat "$B/$name.err")"
  [ $rc -ne 0 ] || { echo "exit status 0"; return 1; }
  [ "$(wc -l < "$B/$name.err")" = 1 ] || { echo "error is not one line"; return 1; }
  snapshot | cmp -s - "$B/before.md5" || { echo "build output was changed"; return 1; }
}
for n in 10 16; do sed "s/^tracks = .*/tracks = $n/" template/branchsense.toml > "$B/t$n.toml"; done
sed "s/^tracks = .*/tracks = 12.5/" template/branchsense.toml > "$B/toff.toml"
sed "s/^width_um = 0.20/width_um = 0.203/" template/branchsense.toml > "$B/pinoff.toml"
# one nanometre off the 5 nm grid on each side (pin, site, rail widths);
# the template missing and cut in half
tmpl_off() {  # NAME OLD NEW: a template copy with the line OLD (exactly once) written NEW
  { echo "# DELIBERATE TEST BUG (flows/test.sh): $2 -> $3"; sed "s/^$2\$/$3/" template/branchsense.toml; } > "$B/$1.toml"
  [ "$(grep -cx "$3" "$B/$1.toml")" = 1 ] || echo "tmpl_off: $2 not found once in the template" > "$B/$1.toml"
}
tmpl_off pin199 "width_um = 0.20" "width_um = 0.199"
tmpl_off pin201 "width_um = 0.20" "width_um = 0.201"
tmpl_off site481 "width_um = 0.48" "width_um = 0.481"
tmpl_off rail439 "width_um = 0.44" "width_um = 0.439"
{ echo "# DELIBERATE TEST BUG (flows/test.sh): the template cut in half"; head -c $(( $(wc -c < template/branchsense.toml) / 2 )) template/branchsense.toml; } > "$B/tcut.toml"
cp tests/cases/*.toml "$B/cases/"; printf '[[cell]]\nname = "NAND2_X"\nfamily = "nand_unknown"\n' > "$B/cases/zz_bad.toml"
bad tracks10 "template with 10 tracks" PDK=ihp-sg13g2 -- --template "$B/t10.toml"
bad tracks16 "template with 16 tracks" PDK=ihp-sg13g2 -- --template "$B/t16.toml"
bad offgrid "height off the track grid (12.5 tracks)" PDK=ihp-sg13g2 -- --template "$B/toff.toml"
bad pinoff "pin width off the 5 nm grid" PDK=ihp-sg13g2 -- --template "$B/pinoff.toml"
bad pinoff_below "pin width 1 nm below the 5 nm grid (0.199 um)" PDK=ihp-sg13g2 -- --template "$B/pin199.toml"
bad pinoff_above "pin width 1 nm above the 5 nm grid (0.201 um)" PDK=ihp-sg13g2 -- --template "$B/pin201.toml"
bad siteoff "site width 1 nm off the 5 nm grid (0.481 um)" PDK=ihp-sg13g2 -- --template "$B/site481.toml"
bad railoff "rail width 1 nm off the 5 nm grid (0.439 um)" PDK=ihp-sg13g2 -- --template "$B/rail439.toml"
bad notemplate "a template file that is not there" PDK=ihp-sg13g2 -- --template "$B/none.toml"
bad cuttemplate "the template cut in half" PDK=ihp-sg13g2 -- --template "$B/tcut.toml"
bad nopdk "PDK_ROOT unset" -u PDK_ROOT -- 
bad emptykit "PDK_ROOT without the kit" PDK_ROOT=$B -- 
bad unknowncell "case file naming an unknown cell family" PDK=ihp-sg13g2 -- --cases "$B/cases"
bad nocell "build of a cell no case defines" PDK=ihp-sg13g2 -- NOSUCHCELL

wait

# ---- stage 7: the area and delay record, regenerated from this run's benches
# final_bg NAME DESC CMD...: a final whose files no later final reads, run as
# a background job (check: bounded by JOBS) beside the finals that follow;
# the wait before unmet_current collects them (the longest finals: netgen
# LVS at its tolerance, the specification values, the block's antenna deck
# and gate-level simulations).
final_bg() { check "$@"; }
final() {  # NAME DESC CMD...: a check that needs every bench done, run after them
  local name=$1; NAMES+=("$name"); echo "$2" > "$T/$name.desc"; shift 2
  local s; s=$(date +%s%N); ( "$@" > "$T/$name.log" 2>&1; echo $? > "$T/$name.rc"; cpu_seconds "$T/$name.cpu" )
  echo $(( ($(date +%s%N) - s) / 1000000 )) > "$T/$name.ms"
  log "$([ "$(cat "$T/$name.rc")" = 0 ] && echo "pass " || echo "FAIL ") $name"
}
final report_current "reports/area.md and area.csv equal the record regenerated from this run (flows/report/report.py --check)" \
  python3 flows/report/report.py --check
mkdir -p "$T/report_damage"
report_damage() {  # a copy of the record with one number changed must be told apart
  cp reports/area.md reports/area.csv "$T/report_damage/" || return 1
  sed -i '0,/| NAND3 | TADL |/s/\(| NAND3 | TADL |[^|]*|\) \([0-9.]*\) |/\1 9\2 |/' "$T/report_damage/area.md"
  cmp -s reports/area.md "$T/report_damage/area.md" && { echo "damage not applied"; return 1; }
  expect_fail python3 flows/report/report.py --check --out "$T/report_damage"
}
final damage_report_number "damage: one area number of the committed record changed in a copy is caught by the regeneration check" report_damage
# One figure of a copy of the record one unit of its last printed digit up
# and down, in area.md and in area.csv: the regeneration check fails
# naming that figure alone (flows/report/report_planted.py).
final damage_report_digit "damage: in copies of the committed record, NAND3 TADL delay tt in area.md and XOR5 DCVS energy_tt in area.csv each one unit of its last printed digit up and down (228 -> 229, 227; 40.6 -> 40.7, 40.5): the regeneration check fails naming that figure alone, with both values" \
  python3 flows/report/report_planted.py --out "$T/damage/report_digit"
# The SDL hold judgement (flows/tadl/hold.py judge) on copies of this run's
# SDL_N_slow and SDL_P_slow run folders (check sdl_hold), judged together:
# ONE sample of ONE output in ONE store of ONE cell set 1 % of VDD past the
# limit fails naming that cell, store, output and term alone; 1 % inside
# passes (values and sample times: flows/tadl/hold_planted.py).
sdl_hold_planted() { python3 flows/tadl/hold_planted.py --src build/tadl/hold --out "$T/damage/hold_planted" "$@"; }
final damage_hold_margin_high "damage: copies of the SDL hold runs with an output holding high at 0.9 VDD - 1 % VDD (0.9612 V at slow) at its end-of-hold sample, SDL_N store 1 Q, then SDL_P store 2 QB (the rest intact): the judgement fails naming that cell, store and output's end margin alone" \
  sdl_hold_planted margin_high_N_Q_past margin_high_P_QB_past
final damage_hold_margin_low "damage: copies of the SDL hold runs with an output holding low at 0.1 VDD + 1 % VDD (0.1188 V) at its end-of-hold sample, SDL_N store 3 QB, then SDL_P store 4 Q: the judgement fails naming that cell, store and output's end margin alone" \
  sdl_hold_planted margin_low_N_QB_past margin_low_P_Q_past
final damage_hold_cross "damage: copies of the SDL hold runs with one mid-hold sample across VDD/2 by 1 % VDD, the end value intact: SDL_P store 3 Q (high) at 0.5292 V, SDL_N store 1 QB (low) at 0.5508 V: the judgement fails naming that cell, store and output's VDD/2 crossing alone" \
  sdl_hold_planted cross_high_P_Q_past cross_low_N_QB_past
final hold_planted_inside "the SDL hold judgement passes copies with the same six samples 1 % VDD inside the limit (0.9828 V high and 0.0972 V low at the end of hold; 0.5508 V high and 0.5292 V low mid-hold)" \
  sdl_hold_planted margin_high_N_Q_inside margin_high_P_QB_inside margin_low_N_QB_inside margin_low_P_Q_inside cross_high_P_Q_inside cross_low_N_QB_inside
final damage_hold_op "damage: copies of the SDL hold runs with one latch input's operating point (the first sample) 0.05 VDD + 1 % VDD off its precharge level: SDL_N's H at 1.0152 V, SDL_P's LB at 0.0648 V: the judgement fails naming that cell and input alone" \
  sdl_hold_planted op_N_H_past op_P_LB_past
final hold_op_inside "the SDL hold judgement passes copies with SDL_N's H at 1.0368 V and SDL_P's LB at 0.0432 V at the operating point (0.05 VDD - 1 % VDD off the precharge level)" \
  sdl_hold_planted op_N_H_inside op_P_LB_inside
final damage_hold_judge_input "damage: hold.py judge given copies of the SDL hold runs with SDL_N's wave.txt removed, SDL_P's wave.txt with a line cut in half, SDL_P's run.json removed, SDL_N's run.json cut two thirds in: each fails naming that file and its fault, the other cell passing" \
  sdl_hold_planted input_no_wave input_wave_line_cut input_no_runfile input_runfile_cut
# The row-cell judgement (flows/row_vectors.py --judge) on copies of this
# run's folders in build/row (check row_vectors), all 30 judged together:
# ONE sample of ONE output (or the supply current) of ONE cell at ONE corner
# set 1 % of the limit past it fails naming that cell, corner and term
# alone; 1 % inside passes (values and sample times: flows/row_planted.py).
row_planted() { python3 flows/row_planted.py --src build/row --out "$T/damage/row_planted" "$@"; }
final damage_row_rail_high "damage: copies of the row-cell runs with an output the model holds high at 0.9 VDD - 0.001 VDD (INV_1 tt vector [0] Y 1.0788 V; TIEHI slow Y 0.97092 V) and one at 1.1 VDD + 0.001 VDD (CLKBUF tt vector [1] X 1.3212 V), each at its sample time, the rest intact: the judgement fails naming that cell, corner, vector and output alone" \
  row_planted high_inner_INV_1_tt_past high_inner_TIEHI_slow_past high_outer_CLKBUF_tt_past
final damage_row_rail_low "damage: copies of the row-cell runs with an output the model holds low at 0.1 VDD + 0.001 VDD (BUF_2 slow vector [0] X 0.10908 V; TIELO tt Y 0.1212 V) and one at -0.1 VDD - 0.001 VDD (INV_8 slow vector [1] Y -0.10908 V): the judgement fails naming that cell, corner, vector and output alone" \
  row_planted low_inner_BUF_2_slow_past low_inner_TIELO_tt_past low_outer_INV_8_slow_past
final row_rail_inside "the row-cell judgement passes copies with the same six samples 0.001 VDD inside the band (1.0812, 0.97308, 1.3188, 0.10692, 0.1188, -0.10692 V)" \
  row_planted high_inner_INV_1_tt_inside high_inner_TIEHI_slow_inside high_outer_CLKBUF_tt_inside low_inner_BUF_2_slow_inside low_inner_TIELO_tt_inside low_outer_INV_8_slow_inside
final damage_row_supply "damage: copies of the TAP/FILL runs with one point of the supply sweep (VDD/2) drawing 1.01 nA (FILL2 tt) or -1.01 nA (TAP slow), the limit 1 nA: the judgement fails naming that cell, corner and the supply current alone" \
  row_planted supply_drawn_FILL2_tt_past supply_back_TAP_slow_past
final row_supply_inside "the row-cell judgement passes copies with that point at 0.99 nA (FILL2 tt) and -0.99 nA (TAP slow)" \
  row_planted supply_drawn_FILL2_tt_inside supply_back_TAP_slow_inside
final damage_row_judge_input "damage: row_vectors.py --judge given copies with INV_2 tt's wave.txt removed, BUF_4 slow's wave.txt with a line cut in half, BUF_1 tt's wave.txt ending before its last sample time, FILL4 slow's supply.txt removed, FILL1 tt's supply.txt without its last sweep point, INV_4 tt's model.txt removed, TIEHI tt's run.json removed: each an ERROR naming that cell, corner and file alone, the other 29 passing; BUF_1 tt's wave.txt cut just after its last sample time passes" \
  row_planted input_no_wave_INV_2_tt input_wave_line_cut_BUF_4_slow input_wave_end_BUF_1_tt_past input_no_supply_FILL4_slow input_supply_point_dropped_FILL1_tt input_no_model_INV_4_tt input_no_runfile_TIEHI_tt input_wave_end_BUF_1_tt_inside
# The kit composition benches' judgement (flows/report/kit.py --judge) on
# copies of this run's folders in build/report/kit/runs (check
# kit_compositions), all 64 judged together: ONE sample of ONE bench of ONE
# function at ONE corner set 1 % of the limit past it fails naming that
# folder and term alone; 1 % inside passes (flows/report/kit_planted.py).
kit_planted() { python3 flows/report/kit_planted.py --src build/report/kit/runs --out "$T/damage/kit_planted" "$@"; }
final damage_kit_y "damage: copies of the kit energy runs with y at its cycle's sample 0.001 VDD past the 0.1 VDD band: held high at 0.9 VDD - (NAND3 tt cycle 5, 1.0788 V) and 1.1 VDD + (XOR9 slow cycle 9, 1.18908 V), held low at 0.1 VDD + (XOR5 slow cycle 6, 0.10908 V) and -0.1 VDD - (NAND7 tt cycle 11, -0.1212 V), the rest intact: the judgement fails naming that folder, cycle and y alone" \
  kit_planted y_high_inner_NAND3_tt_past y_high_outer_XOR9_slow_past y_low_inner_XOR5_slow_past y_low_outer_NAND7_tt_past
final kit_y_inside "the kit judgement passes copies with those four samples 0.001 VDD inside the band (1.0812, 1.18692, 0.10692, -0.1188 V)" \
  kit_planted y_high_inner_NAND3_tt_inside y_high_outer_XOR9_slow_inside y_low_inner_XOR5_slow_inside y_low_outer_NAND7_tt_inside
final damage_kit_q "damage: copies of the kit leakage runs with the sweep's last point 1 % of the limit past it: Q at 0.01 VDD + 0.0001 VDD (NAND5 tt, 0.01212 V) and -0.01 VDD - (XOR3 slow, -0.010908 V), Q_N at 0.99 VDD - (NAND9 slow, 1.069092 V) and 1.01 VDD + (XOR7 tt, 1.21212 V), RESET_B at VDD - 1.01 uV (XOR9 tt) and VDD + 1.01 uV (NAND3 slow): the judgement fails naming that folder and term alone" \
  kit_planted q_inner_NAND5_tt_past q_outer_XOR3_slow_past qn_inner_NAND9_slow_past qn_outer_XOR7_tt_past resetb_below_XOR9_tt_past resetb_above_NAND3_slow_past
final kit_q_inside "the kit judgement passes copies with those six values 1 % inside (Q 0.01188 and -0.010692 V, Q_N 1.069308 and 1.21188 V, RESET_B VDD -/+ 0.99 uV)" \
  kit_planted q_inner_NAND5_tt_inside q_outer_XOR3_slow_inside qn_inner_NAND9_slow_inside qn_outer_XOR7_tt_inside resetb_below_XOR9_tt_inside resetb_above_NAND3_slow_inside
final damage_kit_tstop "damage: copies of the kit clk->Q run NAND3 tt and logic run XOR9 slow with the last sample at tstop x (1 - 1.01e-6) (21.99997778 ns; 71.99992728 ns), the limit tstop x (1 - 1e-6): the judgement fails naming that folder's transient end alone" \
  kit_planted tstop_NAND3_tt_clkq_past tstop_XOR9_slow_logic_past
final kit_tstop_inside "the kit judgement passes those copies with the last sample at tstop x (1 - 0.99e-6)" \
  kit_planted tstop_NAND3_tt_clkq_inside tstop_XOR9_slow_logic_inside
final damage_kit_judge_input "damage: kit.py --judge given copies with NAND3 slow energy's wave.txt removed, XOR3 tt logic's wave.txt with a line cut in half, NAND7 slow leak's leak.txt removed, XOR5 tt leak's leak.txt with a line cut in half, NAND9 tt clk->Q's run.json removed, XOR7 slow energy's run.json cut two thirds in: each an ERROR naming that file alone, the other 63 passing" \
  kit_planted input_no_wave_NAND3_slow_energy input_wave_line_cut_XOR3_tt_logic input_no_leak_NAND7_slow_leak input_leak_line_cut_XOR5_tt_leak input_no_runfile_NAND9_tt_clkq input_runfile_cut_XOR7_slow_energy
# The planted Liberty copies of the arrival check: NAND9_PHS1's CLK->HB
# table scaled so that its value is just past 10 % from the slowest
# evaluation of the intact run (its simulations, read back), on each side,
# the other cells untouched: the check fails naming NAND9_PHS1 alone; just
# inside, it passes.
arrival_planted() {  # FACTOR PASS|FAIL
  local d=$T/damage/arrival_x$1; mkdir -p "$d"
  [ -s "$T/arrival.json" ] || { echo "no report of the intact arrival check"; return 1; }
  local k; k=$(python3 -c "
import json; r = json.load(open('$T/arrival.json'))
c = [x for x in r['cells'] if x['cell'] == 'NAND9_PHS1'][0]
print(f\"{$1 * c['slowest_ps'] / c['liberty_ps']:.9f}\")") || return 1
  python3 flows/damage_views.py lib_scale "$TT" "$d/tt.lib" NAND9_PHS1 HB rising_edge cell_fall "$k" || return 1
  local out; out=$(python3 flows/tadl/arrival.py --lib "$d/tt.lib" --histories --setup-arrival --sims "$T/arrival.json" "$CASE"); local rc=$?
  echo "$out"
  if [ "$2" = PASS ]; then [ $rc = 0 ]; return; fi
  [ $rc = 1 ] || { echo "the planted copy passed"; return 1; }
  [ "$(grep -c 'FAIL$' <<< "$out")" = 1 ] && grep -q '^NAND9_PHS1 .*FAIL$' <<< "$out" || { echo "not NAND9_PHS1 alone"; return 1; }
}
final damage_arrival_above "damage: a tt Liberty copy with NAND9_PHS1's CLK->HB 1.101 x the slowest evaluation of the arrival check (the other cells untouched): the check fails naming NAND9_PHS1 alone" arrival_planted 1.101 FAIL
final damage_arrival_below "damage: a tt Liberty copy with NAND9_PHS1's CLK->HB 0.899 x the slowest evaluation of the arrival check: the check fails naming NAND9_PHS1 alone" arrival_planted 0.899 FAIL
final arrival_inside "the arrival check passes tt Liberty copies with NAND9_PHS1's CLK->HB at 1.099 and 0.901 x its slowest evaluation (the limit is 10 %, not wider)" \
  bash -c "$(declare -f arrival_planted); T=$T TT=$TT CASE=$CASE; arrival_planted 1.099 PASS && arrival_planted 0.901 PASS"
# The clocked gates' evaluation arcs against the every-vector benches (every
# vector, a periodic clock, the inputs a quarter into the low phase, the
# TADL gates driving an SDL_N latch): the Liberty no more than 5 % below
# the slowest bench evaluation of each output and no more than 1.5 x it.
for c in tt slow; do
  L=$TT; [ $c = slow ] && L=$SS
  final arcs_bench_$c "the clocked gates' CLK->output evaluation (every TADL, DCVS and domino output) in the $c Liberty at least 0.95 x and at most 1.5 x the slowest evaluation of the every-vector benches at $c (the first cycle, from the DC point, left out)" \
    python3 flows/tadl/arcs_vs_bench.py --lib "$L" --corner $c --report "$T/arcs_bench_$c.json" $TADL $DOM
done
arcs_bench_planted() {  # CORNER CELL OUTPUT FACTOR PASS|FAIL: that output's table in the CORNER Liberty scaled to FACTOR x its slowest bench evaluation there, the rest untouched
  local c=$1; shift
  local lib=$TT; [ "$c" = slow ] && lib=$SS
  local d=$T/damage/arcs_bench_${c}_$1_$2_$3; mkdir -p "$d"
  [ -s "$T/arcs_bench_$c.json" ] || { echo "no report of the intact comparison at $c"; return 1; }
  local k; k=$(python3 -c "
import json; r = json.load(open('$T/arcs_bench_$c.json'))
o = [x for x in r['outputs'] if x['cell'] == '$1' and x['output'] == '$2'][0]
print(f\"{$3 * o['bench_ps'] / o['liberty_ps']:.9f}\")") || return 1
  local kind=cell_fall; case $1 in *_DOM) kind=cell_rise ;; esac
  python3 flows/damage_views.py lib_scale "$lib" "$d/$c.lib" "$1" "$2" rising_edge $kind "$k" || return 1
  local out; out=$(python3 flows/tadl/arcs_vs_bench.py --lib "$d/$c.lib" --corner $c $TADL $DOM); local rc=$?
  echo "$out" | grep -E "^$1 |FAIL|arcs_vs_bench"
  if [ "$4" = PASS ]; then [ $rc = 0 ]; return; fi
  [ $rc = 1 ] || { echo "the planted copy passed"; return 1; }
  [ "$(grep -c 'FAIL' <<< "$out")" = 1 ] && grep -q "^$1 *$2 .*FAIL" <<< "$out" || { echo "not $1 $2 alone"; return 1; }
}
arcs_inside() {  # CORNER CELL OUTPUT CELL OUTPUT: the first output at 0.951 x, the second at 1.499 x: each copy passes
  bash -c "$(declare -f arcs_bench_planted); T=$T TT=$TT SS=$SS TADL='$TADL' DOM='$DOM'; arcs_bench_planted $1 $2 $3 0.951 PASS && arcs_bench_planted $1 $4 $5 1.499 PASS"
}
final damage_arcs_bench_below "damage: a tt Liberty copy with NAND9_PHS1's CLK->HB at 0.949 x its slowest bench evaluation (every other output untouched): the comparison fails naming it alone" arcs_bench_planted tt NAND9_PHS1 HB 0.949 FAIL
final damage_arcs_bench_above "damage: a tt Liberty copy with XOR9_PHD1's CLK->H at 1.501 x its slowest bench evaluation: the comparison fails naming it alone" arcs_bench_planted tt XOR9_PHD1 H 1.501 FAIL
final damage_arcs_bench_dom "damage: a tt Liberty copy with NAND9_DOM's CLK->Y at 0.949 x its slowest bench evaluation: the comparison fails naming it alone" arcs_bench_planted tt NAND9_DOM Y 0.949 FAIL
final damage_arcs_bench_dom_above "damage: a tt Liberty copy with NAND9_DOM's CLK->Y at 1.501 x its slowest bench evaluation: the comparison fails naming it alone" arcs_bench_planted tt NAND9_DOM Y 1.501 FAIL
final arcs_bench_inside "the bench comparison passes tt Liberty copies with NAND9_PHS1's CLK->HB at 0.951 x and XOR9_PHD1's CLK->H at 1.499 x their slowest bench evaluation" \
  arcs_inside tt NAND9_PHS1 HB XOR9_PHD1 H
final arcs_bench_dom_inside "the bench comparison passes tt Liberty copies with NAND9_DOM's CLK->Y at 0.951 x and at 1.499 x its slowest bench evaluation" \
  arcs_inside tt NAND9_DOM Y NAND9_DOM Y
final damage_arcs_bench_slow_below "damage: a slow Liberty copy with NAND9_PHS1's CLK->HB at 0.949 x its slowest bench evaluation at slow: the comparison fails naming it alone" arcs_bench_planted slow NAND9_PHS1 HB 0.949 FAIL
final damage_arcs_bench_slow_above "damage: a slow Liberty copy with XOR9_PHD1's CLK->H at 1.501 x its slowest bench evaluation at slow: the comparison fails naming it alone" arcs_bench_planted slow XOR9_PHD1 H 1.501 FAIL
final arcs_bench_slow_inside "the bench comparison passes slow Liberty copies with NAND9_PHS1's CLK->HB at 0.951 x and XOR9_PHD1's CLK->H at 1.499 x their slowest bench evaluation at slow" \
  arcs_inside slow NAND9_PHS1 HB XOR9_PHD1 H
screen_fastest_bench() {  # the copy's Liberty (check damage_screen_fastest_units) against the benches: each cell fails
  local lib=$T/damage/screen_fastest/out/branchsense_typ_1p20V_25C.lib
  [ -s "$lib" ] || { echo "no Liberty from the copy (check damage_screen_fastest_units)"; return 1; }
  local out; out=$(python3 flows/tadl/arcs_vs_bench.py --lib "$lib" --corner tt $SF_CELLS); local rc=$?
  echo "$out"
  [ $rc = 1 ] || { echo "the copy's Liberty passed"; return 1; }
  for c in $SF_CELLS; do grep -q "^$c .*FAIL" <<< "$out" || { echo "$c not caught"; return 1; }; done
}
final damage_screen_fastest "damage: the tt Liberty of $SF_CELLS from a copy whose history screen keeps each output's fastest history: the comparison with the every-vector benches fails each cell" screen_fastest_bench
arcs_bench_input() {  # KIND: the comparison without its input or with it garbled must fail
  local d=$T/damage/arcs_bench_$1; rm -rf "$d"; mkdir -p "$d/runs"
  cp -r build/tadl/runs/NAND9_PHS1_tt "$d/runs/" || return 1
  case $1 in
    no_cycles) rm "$d/runs/NAND9_PHS1_tt/cycles.json"
      expect_fail python3 flows/tadl/arcs_vs_bench.py --lib "$TT" --corner tt --runs "$d/runs" NAND9_PHS1 ;;
    nan_cycle) python3 -c "
import json; p = '$d/runs/NAND9_PHS1_tt/cycles.json'; r = json.load(open(p))
r[8]['delay_ps'] = float('nan'); json.dump(r, open(p, 'w'))" || return 1
      expect_fail python3 flows/tadl/arcs_vs_bench.py --lib "$TT" --corner tt --runs "$d/runs" NAND9_PHS1 ;;
    no_lib) expect_fail python3 flows/tadl/arcs_vs_bench.py --lib "$d/none.lib" --corner tt --runs "$d/runs" NAND9_PHS1 ;;
    nan_lib) python3 flows/damage_views.py lib_nan "$TT" "$d/tt.lib" NAND9_PHS1 H rising_edge cell_fall || return 1
      expect_fail python3 flows/tadl/arcs_vs_bench.py --lib "$d/tt.lib" --corner tt --runs "$d/runs" NAND9_PHS1 ;;
    dom_no_cycles|dom_nan_cycle)  # the domino bench's run of NAND9_DOM: the failure must name that run
      mkdir -p "$d/druns" && cp -r build/domino/runs/NAND9_DOM_tt "$d/druns/" || return 1
      local c=$d/druns/NAND9_DOM_tt/cycles.json
      if [ "$1" = dom_no_cycles ]; then rm "$c"; else python3 -c "
import json; r = json.load(open('$c')); r[8]['delay_ps'] = float('nan'); json.dump(r, open('$c', 'w'))" || return 1; fi
      local out; out=$(python3 flows/tadl/arcs_vs_bench.py --lib "$TT" --corner tt --domino-runs "$d/druns" NAND9_DOM 2>&1); local rc=$?
      echo "$out"
      [ $rc = 1 ] && grep -q "NAND9_DOM_tt" <<< "$out" || { echo "not failed naming the run NAND9_DOM_tt"; return 1; } ;;
  esac
}
final damage_arcs_bench_no_cycles "damage: the bench comparison given a copy of NAND9_PHS1's bench run without its cycle list fails" arcs_bench_input no_cycles
final damage_arcs_bench_nan_cycle "damage: the bench comparison given a copy of NAND9_PHS1's cycle list with one delay nan fails" arcs_bench_input nan_cycle
final damage_arcs_bench_no_lib "damage: the bench comparison given a Liberty file that is not there fails" arcs_bench_input no_lib
final damage_arcs_bench_nan_lib "damage: the bench comparison given a tt Liberty copy whose NAND9_PHS1 CLK->H evaluation table is nan fails" arcs_bench_input nan_lib
final damage_arcs_bench_dom_no_cycles "damage: the bench comparison given a copy of NAND9_DOM's domino bench run without its cycle list fails naming it" arcs_bench_input dom_no_cycles
final damage_arcs_bench_dom_nan_cycle "damage: the bench comparison given a copy of NAND9_DOM's cycle list with one delay nan fails naming it" arcs_bench_input dom_nan_cycle
# The every-vector benches' judgement (vectors.py judge, domino.py judge) on
# copies of this run's NAND3_PHS1 and XOR3_PHD1 (tt, slow) and NAND3_DOM
# (tt, slow) run folders (checks tadl_vectors, domino_vectors), each bench's
# judged together: ONE sample of ONE vector in ONE cycle of ONE run set 1 %
# of VDD past a limit fails naming that run, cycle and term alone; 1 %
# inside passes (cycles, values and the judge's own sample times:
# flows/tadl/bench_planted.py).
bench_planted() { python3 flows/tadl/bench_planted.py "$1" --out "$T/damage/bench_planted_$1" "${@:2}"; }
final damage_tadl_stay_high "damage: copies of the TADL bench runs with the output staying high at VDD/2 - 1 % VDD mid-evaluation, NAND3_PHS1 tt cycle 20 HB (0.588 V), then XOR3_PHD1 slow cycle 26 H (0.5292 V), the rest intact: the judgement fails naming that run, cycle and stay-high dip alone" \
  bench_planted tadl stay_high_hb_past stay_high_h_past
final damage_tadl_full_swing "damage: copies of the TADL bench runs with one output at the end-of-evaluation sample 1 % VDD past its rail's 10 %: NAND3_PHS1 slow cycle 35 H staying high at 0.9612 V, then XOR3_PHD1 tt cycle 28 HB fallen at 0.132 V: the judgement fails naming that run, cycle and full swing alone" \
  bench_planted tadl swing_high_past swing_low_past
final damage_tadl_precharge "damage: copies of the TADL bench runs with H (NAND3_PHS1 tt, after cycle 40, 1.068 V), then HB (XOR3_PHD1 slow, after cycle 60, 0.9612 V) at 0.9 VDD - 1 % VDD at the end of the next precharge: the judgement fails naming that run, cycle and incomplete precharge alone" \
  bench_planted tadl precharge_h_past precharge_hb_past
final damage_tadl_latch_hold "damage: copies of the TADL bench runs with the latch output at its end-of-precharge sample 1 % VDD past its rail's 10 %: NAND3_PHS1 slow cycle 44 Q high at 0.9612 V, then XOR3_PHD1 tt cycle 70 QB low at 0.132 V: the judgement fails naming that run, cycle and latch hold alone" \
  bench_planted tadl latch_q_high_past latch_qb_low_past
final tadl_planted_inside "the TADL bench judgement passes copies with the same eight samples 1 % VDD inside their limits (stay-high 0.612 V tt, 0.5508 V slow; high rail 1.092 V tt, 0.9828 V slow; low rail 0.108 V tt)" \
  bench_planted tadl stay_high_hb_inside stay_high_h_inside swing_high_inside swing_low_inside precharge_h_inside precharge_hb_inside latch_q_high_inside latch_qb_low_inside
final damage_tadl_judge_input "damage: vectors.py judge given copies of the TADL bench runs with a wave.txt removed, a wave.txt line cut in half, a verilog.txt removed, one cycle's line gone from a verilog.txt, a bench.json removed, a bench.json cut two thirds in, a run folder gone: each fails naming that run and file, the others passing" \
  bench_planted tadl input_no_wave input_wave_line_cut input_no_reference input_reference_cycle_gone input_no_setup input_setup_cut input_no_folder
final damage_domino_precharge "damage: copies of the domino bench runs with Y at 0.1 VDD + 1 % VDD, NAND3_DOM tt cycle 17 at the end of precharge (0.132 V), then NAND3_DOM slow cycle 31 mid-precharge after falling low (0.1188 V): the judgement fails naming that run, cycle and precharge alone" \
  bench_planted domino pre_end_past pre_back_up_past
final damage_domino_evaluation "damage: copies of the domino bench runs with Y at the end of evaluation 1 % VDD past its rail's 10 %: NAND3_DOM slow cycle 12 (AND = 1) at 0.9612 V fails naming that run, cycle and evaluation alone; NAND3_DOM tt cycle 27 (AND = 0) at 0.132 V fails naming that run and cycle with evaluation and stay-low glitch (the sample lies in the stay-low window)" \
  bench_planted domino eval_high_past eval_low_past
final damage_domino_glitch "damage: a copy of the domino bench runs with Y at 0.1 VDD + 1 % VDD (0.1188 V) mid-evaluation in NAND3_DOM slow cycle 52 (AND = 0): the judgement fails naming that run, cycle and stay-low glitch alone" \
  bench_planted domino glitch_past
final domino_planted_inside "the domino bench judgement passes copies with the same five samples 1 % VDD inside their limits (0.108 V tt, 0.0972 V slow low; 0.9828 V slow high)" \
  bench_planted domino pre_end_inside pre_back_up_inside eval_high_inside eval_low_inside glitch_inside
final damage_domino_judge_input "damage: domino.py judge given copies of the domino bench runs with a wave.txt removed, a wave.txt line cut in half, a bench.json removed, a bench.json cut two thirds in, a run folder gone: each fails naming that run and file, the other passing" \
  bench_planted domino input_no_wave input_wave_line_cut input_no_setup input_setup_cut input_no_folder

# Damaged schematics of the routed block against its one Magic extraction;
# each first re-runs the undamaged compare as a control.
block_lvs_swap() {  # the nets on XOR9_DCVS's A1 and A1_N exchanged
  local d=$T/damage/block_swap B=build/block/block
  local ext=$B/lvs/layout.spice
  mkdir -p "$d"
  [ -s "$ext" ] || { echo "no block extraction (pnr_block failed?)"; return 1; }
  LAYOUT_NETLIST=$ext flows/lvs_netgen.sh $B/block.gds block $B/block.cdl "$d/control" ||
    { echo "control compare failed"; return 1; }
  python3 flows/damage_views.py v_swap_conns $B/block_routed_pg.v "$d/block.v" g_XOR9_DCVS A1,A1_N || return 1
  python3 flows/block/v2cdl.py "$d/block.v" build/branchsense.cdl block "$d/block.cdl" --flatten --liberty "$TT" || return 1
  cmp -s $B/block.cdl "$d/block.cdl" && { echo "damage not applied"; return 1; }
  LAYOUT_NETLIST=$ext expect_fail flows/lvs_netgen.sh $B/block.gds block "$d/block.cdl" "$d/lvs"
}
final damage_block_lvs_swap "damage: routed block, the nets on XOR9_DCVS's A1 and A1_N exchanged in the schematic (H computes XNOR; the cell alone is symmetric under this swap with H<->HB): caught by Magic+netgen LVS" block_lvs_swap
# W and L at the block set-up's tolerance (the kit's netgen setup: 1 % on
# merged W and L, read from it): one instance of each kind of cell.
BLK=$here/build/block/block
NG_ARGS=(--gds "$BLK/block.gds" --top block --cdl "$BLK/block.cdl" --layout-netlist "$BLK/lvs/layout.spice")
final_bg lvs_size_netgen "Magic+netgen LVS of the routed block at the kit netgen set-up's W/L tolerance (1 % on merged devices, read from its setup): in g_XOR9_PHD1, g_NAND9_PHS1, g_XOR9_DCVS, g_NAND9_DOM, l_NAND3_PHS1, the CTS root CLKBUF, xinv0 and tie_hi, the widest device's W and the longest device's L 1.2 x the tolerance above and below in copies of the schematic (each a property error on that device alone) and 0.8 x above and below (each a match), the intact schematic matching first" \
  "$PYTHON_EXE" flows/lvs_size.py netgen --out "$T/damage/lvs_size_netgen" "${NG_ARGS[@]}" \
  --instance g_XOR9_PHD1 g_NAND9_PHS1 g_XOR9_DCVS g_NAND9_DOM l_NAND3_PHS1 clkbuf_0_n277_pck xinv0 tie_hi
final_bg damage_lvs_size_netgen_loose "damage: a copy of flows/lvs_netgen.sh reading a netgen set-up with MOS W and L tolerance 0.015 (the kit's is 0.01): lvs_size finds g_XOR9_PHD1's 4 past cases matched" \
  lvs_setup_damage netgen-tolerance 0.015 4 netgen "${NG_ARGS[@]}" --instance g_XOR9_PHD1
final_bg damage_lvs_size_netgen_tight "damage: a copy of flows/lvs_netgen.sh reading a netgen set-up with MOS W and L tolerance 0.007 (the kit's is 0.01): lvs_size finds g_XOR9_PHD1's 4 inside cases not matched" \
  lvs_setup_damage netgen-tolerance 0.007 4 netgen "${NG_ARGS[@]}" --instance g_XOR9_PHD1
final damage_lvs_size_no_layout "damage: lvs_size on the block given a layout netlist that is not there: no verdict (exit 2)" lvs_size_input no_layout
final damage_lvs_size_cut_layout "damage: lvs_size on the block given its layout netlist cut two thirds in: the intact control cannot match, no verdict (exit 2)" lvs_size_input cut_layout
final damage_lvs_size_no_tolerance "damage: lvs_size on the block with PDK_ROOT at a copy of the kit whose netgen setup has no tolerance statement: no verdict (exit 2)" lvs_size_input no_tolerance

# Antenna checks of the routed block on damaged copies (each must be caught).
block_antenna_damage() {  # KIND: pins (SDL_N HB's antenna data removed) or ratio (SDL_N H's gate area / 100)
  local d=$T/damage/block_antenna_$1 want B=build/block/block
  mkdir -p "$d"
  [ -s $B/block.def ] || { echo "no routed block (pnr_block failed?)"; return 1; }
  case $1 in
    pins) python3 flows/damage_views.py lef_antenna_drop build/branchsense.lef "$d/lib.lef" SDL_N HB || return 1
          want="signal pins without antenna data: SDL_N/HB" ;;
    ratio) python3 flows/damage_views.py lef_antenna_scale build/branchsense.lef "$d/lib.lef" SDL_N H ANTENNAGATEAREA 0.01 || return 1
           want="FAIL: [0-9]* antenna violation" ;;
  esac
  local out; out=$(TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef CELL_LEF=$d/lib.lef \
    DEF=$B/block.def REPORT=$d/antenna.rpt openroad -python -no_init -no_splash -exit flows/block/antenna.py 2>&1); local rc=$?
  grep '^antenna' <<< "$out"
  [ $rc != 0 ] || { echo "antenna.py passed the damaged LEF"; return 1; }
  grep -q "$want" <<< "$out" || { echo "not caught as: $want"; return 1; }
}
block_antenna_plate() {  # a 50 x 50 um plate on the first xa input port whose wire reaches its gates through its own metal and those below, in a copy of the merged GDS: the kit antenna deck must flag Ant.b
  local d=$T/damage/block_antenna_plate B=build/block/block
  mkdir -p "$d"
  [ -s $B/block.gds ] || { echo "no merged block GDS (pnr_block failed?)"; return 1; }
  "$PYTHON_EXE" flows/damage.py antenna_plate $B/block.gds "$d/block.gds" block 'first:xa[' || return 1
  local out; out=$(flows/drc.sh "$d/block.gds" block "$d/drc" --antenna_only); local rc=$?
  echo "$out"
  [ $rc = 1 ] || { echo "the kit antenna deck did not flag the damaged copy"; return 1; }
  grep -q " Ant.b_" <<< "$out" || { echo "Ant.b not among the violations"; return 1; }
}
final damage_block_ant_pins "damage: routed block read with a LEF copy whose SDL_N pin HB has no antenna data: the pin count (pins with data = signal pins) fails" block_antenna_damage pins
final damage_block_ant_ratio "damage: routed block read with a LEF copy whose SDL_N pin H has 1/100 of its gate area: OpenROAD check_antennas reports violations" block_antenna_damage ratio
final_bg damage_block_ant_plate "damage: routed block GDS copy with a 50 x 50 um plate of its own metal on the first xa input port whose wire reaches its gates through that metal and those below (xa[0] reaches them only through Metal4 since the block's netlist changed; a plate there is no antenna while Metal3 is etched): the kit antenna deck reports Ant.b" block_antenna_plate
# make block's gates at their limits, on copies of the routed every-cell
# block's outputs (flows/block/block_planted.py: each copy's first line says
# it is a deliberate test bug); only the checker runs again, never the flow.
# fails_naming WANT CMD...: CMD exits 1 and its output holds WANT (its
# FAIL lines are printed).
fails_naming() {
  local out rc; out=$("${@:2}" 2>&1); rc=$?
  grep -m4 -E "FAIL|ERROR|Error" <<< "$out"
  [ $rc = 1 ] || { echo "exit $rc, expected 1: ${*:2}"; return 1; }
  grep -qF -- "$1" <<< "$out" || { echo "failed, but not naming '$1'"; return 1; }
  echo "   ... naming '$1'"
}
block_ant_run() {  # LEF DEF REPORT: make block's antenna check (flows/block/antenna.py) on these files
  local out rc
  out=$(TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef CELL_LEF=$1 DEF=$2 REPORT=$3 \
    openroad -python -no_init -no_splash -exit flows/block/antenna.py 2>&1); rc=$?
  grep '^antenna' <<< "$out"; return $rc
}
# The worst pin of the intact report (ob_xhb11/A, a BUF_1 input, 0.64 of
# its limit) put at 1.001 and 0.999 of its limit: its master's pin
# ANTENNAGATEAREA scaled in a LEF copy by the factor read from that report.
# Just past, check_antennas counts one violation and antenna.py names that
# pin alone; just inside, it passes. Each copy's worst ratio is read back
# from its own report: that pin, at the fraction asked within 0.05 %.
block_ant_limit() {  # FRACTION PASS|FAIL
  local d=$T/damage/block_ant_limit_$1 B=build/block/block pl pin out rc got
  mkdir -p "$d"
  [ -s $B/antenna.rpt ] || { echo "no antenna report of the routed block (pnr_block failed?)"; return 1; }
  pl=$(python3 flows/block/block_planted.py lef_antenna_limit build/branchsense.lef $B/antenna.rpt "$d/lib.lef" "$1") || return 1
  echo "$pl"; pin=$(sed -n 's/^pin //p' <<< "$pl")
  out=$(block_ant_run "$d/lib.lef" $B/block.def "$d/antenna.rpt"); rc=$?
  echo "$out"
  got=$(cd flows/block && python3 -c "
import antenna; r, w = antenna.worst_ratio(open('$d/antenna.rpt')); print(f'{r:.6f} {w}')") || return 1
  echo "the copy's worst: $got"
  awk -v r="${got%% *}" -v f="$1" 'BEGIN { exit !(r > f - 0.0005 && r < f + 0.0005) }' || { echo "not $1 of its limit"; return 1; }
  [[ "${got#* }" == "$pin "* ]] || { echo "the copy's worst pin is not $pin"; return 1; }
  if [ "$2" = PASS ]; then [ $rc = 0 ] || { echo "the copy just inside the limit failed"; return 1; }; return 0; fi
  [ $rc = 1 ] || { echo "the copy just past the limit passed"; return 1; }
  grep -q "^antenna: check_antennas: 1 net violation(s)" <<< "$out" || { echo "check_antennas did not count one violation"; return 1; }
  grep -qF "antenna: FAIL: 1 pin(s) past their limit in $d/antenna.rpt: $pin " <<< "$out" || { echo "not $pin alone"; return 1; }
}
final damage_block_ant_limit "damage: routed block read with a LEF copy whose BUF_1 pin A gate area puts the intact report's worst pin (ob_xhb11/A) at 1.001 of its antenna limit: check_antennas counts one violation, antenna.py names that pin alone" block_ant_limit 1.001 FAIL
final block_ant_inside "the routed block read with a LEF copy putting that pin at 0.999 of its antenna limit passes the antenna check (its worst ratio, read back, is that pin at 0.999)" block_ant_limit 0.999 PASS
block_ant_inputs() {  # the antenna check given its DEF or LEF removed or cut part-way, or its report unwritable or garbled: fails naming it
  local d=$T/damage/block_ant_inputs B=build/block/block P=flows/block/block_planted.py bad=0 pin
  rm -rf "$d"; mkdir -p "$d"
  [ -s $B/antenna.rpt ] || { echo "no routed block (pnr_block failed?)"; return 1; }
  python3 $P cut $B/block.def "$d/block.def" 0.6 && python3 $P cut build/branchsense.lef "$d/lib.lef" 0.5 || return 1
  pin=$(python3 flows/block/antenna.py --report $B/antenna.rpt | sed -n 's/^antenna: worst ratio .* of its limit: \(.* (.*)\) .*/\1/p')
  [ -n "$pin" ] || { echo "no worst pin in the intact report"; return 1; }
  { echo "# DELIBERATE TEST BUG (flows/test.sh block_ant_inputs): the first ratio of $pin is not a number"
    awk -v p="Pin:   $pin" 'index($0, p) { f = 1 } f && !done && /Cumulative area ratio:/ { sub(/[0-9.]+ *$/, "n/a"); done = 1 } 1' $B/antenna.rpt
  } > "$d/antenna.rpt"
  cmp -s $B/antenna.rpt "$d/antenna.rpt" && { echo "damage not applied"; return 1; }
  echo "no DEF:"; fails_naming "DEF=$d/none.def: no such file" block_ant_run build/branchsense.lef "$d/none.def" "$d/a.rpt" || bad=1
  echo "DEF cut:"; fails_naming "DEF=$d/block.def not read" block_ant_run build/branchsense.lef "$d/block.def" "$d/a.rpt" || bad=1
  echo "LEF cut:"; fails_naming "CELL_LEF=$d/lib.lef not read" block_ant_run "$d/lib.lef" $B/block.def "$d/a.rpt" || bad=1
  echo "report unwritable:"; fails_naming "report $d/nodir/a.rpt not read" block_ant_run build/branchsense.lef $B/block.def "$d/nodir/a.rpt" || bad=1
  echo "report garbled:"; fails_naming "not read: line " python3 flows/block/antenna.py --report "$d/antenna.rpt" || bad=1
  echo "no report:"; fails_naming "report $d/none.rpt not read" python3 flows/block/antenna.py --report "$d/none.rpt" || bad=1
  return $bad
}
final damage_block_ant_inputs "damage: the antenna check of the routed block given its DEF removed, its DEF cut 60 % in, its LEF cut 50 % in, a report it cannot write, a copy of its report with the worst pin's first ratio not a number, and a report not there: each fails naming the file or line" block_ant_inputs
# make block's detailed-route verdict (flows/block/route_check.py) on copies
# of the every-cell block's pnr_stats.txt and drt.rpt: one violation counted
# and listed, counted alone, listed alone (each fails naming it); the count
# line garbled, the count or the report not there, the report garbled.
block_route() {  # KIND
  local d=$T/damage/block_route_$1 B=build/block/block P=flows/block/block_planted.py bad=0
  rm -rf "$d"; mkdir -p "$d"
  [ -s $B/pnr_stats.txt ] || { echo "no routed block (pnr_block failed?)"; return 1; }
  python3 flows/block/route_check.py $B/pnr_stats.txt $B/drt.rpt || { echo "the intact files fail"; return 1; }
  python3 $P drt_add $B/drt.rpt "$d/drt.rpt" $B/block.def > "$d/drt.txt" && cat "$d/drt.txt" &&
    python3 $P stats_set $B/pnr_stats.txt "$d/stats.txt" drt_violations 1 || return 1
  local inst; inst=$(grep -o 'inst:[^ ]*' "$d/drt.txt")
  case $1 in
    one) fails_naming "1 detailed-route violation(s) counted" python3 flows/block/route_check.py "$d/stats.txt" "$d/drt.rpt" &&
         fails_naming "1 detailed-route violation(s) listed in $d/drt.rpt: Short on Metal2 at" python3 flows/block/route_check.py "$d/stats.txt" "$d/drt.rpt" &&
         fails_naming "[$inst " python3 flows/block/route_check.py "$d/stats.txt" "$d/drt.rpt" ;;
    counted) fails_naming "route: FAIL: 1 detailed-route violation(s) counted ($d/stats.txt)" python3 flows/block/route_check.py "$d/stats.txt" $B/drt.rpt || return 1
         [ "$(python3 flows/block/route_check.py "$d/stats.txt" $B/drt.rpt | grep -c FAIL)" = 1 ] || { echo "not the count alone"; return 1; } ;;
    listed) fails_naming "route: FAIL: 1 detailed-route violation(s) listed in $d/drt.rpt: Short on Metal2 at" python3 flows/block/route_check.py $B/pnr_stats.txt "$d/drt.rpt" || return 1
         [ "$(python3 flows/block/route_check.py $B/pnr_stats.txt "$d/drt.rpt" | grep -c FAIL)" = 1 ] || { echo "not the listed violation alone"; return 1; } ;;
    inputs)
      python3 $P stats_set $B/pnr_stats.txt "$d/nocount.txt" drt_violations none > /dev/null || return 1
      sed 's/bbox = (\([0-9]\)/bbox = (x\1/' "$d/drt.rpt" > "$d/bad.rpt"
      cmp -s "$d/drt.rpt" "$d/bad.rpt" && { echo "damage not applied"; return 1; }
      echo "count garbled:"; fails_naming "no detailed-route violation count" python3 flows/block/route_check.py "$d/nocount.txt" $B/drt.rpt || bad=1
      echo "no stats:"; fails_naming "$d/none.txt: [Errno 2]" python3 flows/block/route_check.py "$d/none.txt" $B/drt.rpt || bad=1
      echo "no report:"; fails_naming "report $d/none.rpt not read" python3 flows/block/route_check.py $B/pnr_stats.txt "$d/none.rpt" || bad=1
      echo "report garbled:"; fails_naming "report $d/bad.rpt not read: line " python3 flows/block/route_check.py $B/pnr_stats.txt "$d/bad.rpt" || bad=1
      return $bad ;;
  esac
}
final damage_block_route_one "damage: copies of the routed block's pnr_stats.txt and drt.rpt with one detailed-route violation (a Short on Metal2, counted 1 and listed): make block's route verdict fails naming the count and that violation" block_route one
final damage_block_route_counted "damage: a copy of the routed block's pnr_stats.txt with drt_violations 1 (the report listing none): the route verdict fails on the count alone" block_route counted
final damage_block_route_listed "damage: a copy of the routed block's drt.rpt listing one violation (the count 0): the route verdict fails naming that violation alone" block_route listed
final damage_block_route_inputs "damage: the route verdict given a copy of pnr_stats.txt whose drt_violations is not a number, no pnr_stats.txt, no drt.rpt, a drt.rpt copy with a bbox line garbled: each fails naming it" block_route inputs
# The TAP check of the platform (tapcell.tcl branchsense_tap_check, run on
# a DEF by flows/block/tap_check.tcl) on copies of the routed block's DEF:
# the intact block's largest gap is exactly the limit (36 um, the template's
# max_tap_spacing_um, read from it); ROW_2's TAP closing its last 36 um gap
# moved 1 database unit (1 nm) out (36.001 um: fails naming ROW_2 alone)
# and in (35.999 um: passes); ROW_2 left with one TAP (fails naming it);
# ROW_2's first and last TAP centre 1 nm past and inside half the spacing
# from the row's ends (fails naming that end, passes).
tap_check_run() {  # DEF
  TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef CELL_LEF=build/branchsense.lef DEF=$1 \
    PLATFORM=$here/platforms/branchsense BRANCHSENSE_MAX_TAP=$(sed -n 's/^max_tap_spacing_um *= *//p' template/branchsense.toml) \
    openroad -no_init -no_splash -exit flows/block/tap_check.tcl 2>&1 | grep -E '^(tap_check|branchsense tapcell|\[ERROR)'
  return "${PIPESTATUS[0]}"
}
block_tap() {  # KIND
  local d=$T/damage/block_tap_$1 B=build/block/block P=flows/block/block_planted.py bad=0 out
  rm -rf "$d"; mkdir -p "$d"
  [ -s $B/block.def ] || { echo "no routed block (pnr_block failed?)"; return 1; }
  out=$(tap_check_run $B/block.def) || { echo "$out"; echo "the intact DEF fails"; return 1; }
  echo "intact: $out" | tail -1
  grep -q "largest gap 36.00 um (limit 36.0)" <<< "$out" || { echo "the intact block's largest gap is not the limit"; return 1; }
  case $1 in
    gap) python3 $P def_tap_move $B/block.def "$d/block.def" ROW_2 1 || return 1
      out=$(tap_check_run "$d/block.def"); local rc=$?; echo "$out"
      [ $rc = 1 ] || { echo "the copy passed"; return 1; }
      grep -qx "tap_check: FAIL: branchsense tapcell: TAP cells more than 36.0 um apart in 1 row(s): ROW_2 36.001 um" <<< "$out" ||
        { echo "not ROW_2 alone at 36.001 um"; return 1; } ;;
    inside) python3 $P def_tap_move $B/block.def "$d/block.def" ROW_2 -1 || return 1
      tap_check_run "$d/block.def" ;;
    one) python3 $P def_tap_keep $B/block.def "$d/block.def" ROW_2 1 || return 1
      fails_naming "row ROW_2 has 1 TAP cells" tap_check_run "$d/block.def" ;;
    ends|ends_inside)  # ROW_2's first, then last TAP centre half the spacing + or - 1 nm from the row's end
      local m w um; m=$(sed -n 's/^max_tap_spacing_um *= *//p' template/branchsense.toml)
      for w in first last; do
        um=$(awk -v m="$m" -v k="$1" 'BEGIN { printf "%.3f", m / 2 + (k == "ends" ? 0.001 : -0.001) }')
        python3 $P def_tap_end $B/block.def build/branchsense.lef "$d/$w.def" ROW_2 $w "$um" || return 1
        if [ $1 = ends_inside ]; then tap_check_run "$d/$w.def" || bad=1; continue; fi
        out=$(tap_check_run "$d/$w.def"); local rc=$?; echo "$out"
        [ $rc = 1 ] && grep -q "^tap_check: FAIL: branchsense tapcell: row ends more than [0-9.]* um from a TAP centre: ROW_2 $w TAP $um um from its [a-z]*$" <<< "$out" ||
          { echo "not ROW_2's $w TAP alone at $um um"; bad=1; }
      done
      return $bad ;;
    inputs) python3 $P cut $B/block.def "$d/cut.def" 0.6 || return 1
      echo "no DEF:"; fails_naming "DEF=$d/none.def: no such file" tap_check_run "$d/none.def" || bad=1
      echo "DEF cut:"; fails_naming "$d/cut.def not read" tap_check_run "$d/cut.def" || bad=1
      return $bad ;;
  esac
}
final damage_block_tap_gap "damage: a copy of the routed block's DEF with ROW_2's TAP closing its last 36 um gap moved 1 nm out (36.001 um, the limit 36 um): the TAP check fails naming ROW_2 alone (the intact DEF, largest gap exactly 36.00 um, passes)" block_tap gap
final block_tap_inside "a copy of the routed block's DEF with that TAP moved 1 nm in (35.999 um) passes the TAP check" block_tap inside
final damage_block_tap_one "damage: a copy of the routed block's DEF with ROW_2 left with one TAP cell: the TAP check fails naming ROW_2" block_tap one
final damage_block_tap_ends "damage: copies of the routed block's DEF with ROW_2's first (then last) TAP centre 18.001 um from the row's start (end), half the 36 um spacing + 1 nm: the TAP check fails naming that end of ROW_2 alone" block_tap ends
final block_tap_ends_inside "copies of the routed block's DEF with ROW_2's first (then last) TAP centre 17.999 um from the row's start (end) pass the TAP check" block_tap ends_inside
final damage_block_tap_inputs "damage: the TAP check given no DEF, or a copy of the DEF cut 60 % in: each fails naming it" block_tap inputs
# Every library cell placed (flows/pnr/cells_placed.py, as flows/pnr/run.sh
# runs it) on copies of the routed block's DEF and our LEF.
pnr_cells() {  # KIND
  local d=$T/damage/pnr_cells_$1 B=build/block/block P=flows/block/block_planted.py bad=0 out rc
  rm -rf "$d"; mkdir -p "$d"
  [ -s $B/block.def ] || { echo "no routed block (pnr_block failed?)"; return 1; }
  python3 flows/pnr/cells_placed.py build/branchsense.lef $B/block.def || { echo "the intact files fail"; return 1; }
  case $1 in
    missing) python3 $P def_drop_master $B/block.def "$d/block.def" XOR9_PHD1 || return 1
      out=$(python3 flows/pnr/cells_placed.py build/branchsense.lef "$d/block.def"); rc=$?; echo "$out"
      [ $rc = 1 ] || { echo "the copy passed"; return 1; }
      grep -qx "cells: FAIL: not in the block: XOR9_PHD1" <<< "$out" || { echo "not XOR9_PHD1 alone"; return 1; } ;;
    inputs) python3 $P cut $B/block.def "$d/cut.def" 0.1 && python3 $P cut build/branchsense.lef "$d/cut.lef" 0.5 || return 1
      : > "$d/empty.lef"
      echo "no DEF:"; fails_naming "$d/none.def not read" python3 flows/pnr/cells_placed.py build/branchsense.lef "$d/none.def" || bad=1
      echo "DEF cut:"; fails_naming "$d/cut.def not read" python3 flows/pnr/cells_placed.py build/branchsense.lef "$d/cut.def" || bad=1
      echo "no LEF:"; fails_naming "$d/none.lef not read" python3 flows/pnr/cells_placed.py "$d/none.lef" $B/block.def || bad=1
      echo "LEF cut:"; fails_naming "$d/cut.lef not read" python3 flows/pnr/cells_placed.py "$d/cut.lef" $B/block.def || bad=1
      echo "LEF empty:"; fails_naming "$d/empty.lef not read: no MACRO" python3 flows/pnr/cells_placed.py "$d/empty.lef" $B/block.def || bad=1
      return $bad ;;
  esac
}
final damage_pnr_cell_missing "damage: a copy of the routed every-cell block's DEF without its XOR9_PHD1 component: the every-cell-placed check fails naming XOR9_PHD1 alone (the intact DEF passes)" pnr_cells missing
final damage_pnr_cells_inputs "damage: the every-cell-placed check given no DEF, a DEF copy cut 10 % in, no LEF, a LEF copy cut 50 % in, an empty LEF: each fails naming it" pnr_cells inputs
# Damaged copies of the cell models against the routed block's simulation
# (flows/pnr/sim.sh), each failing for its own reason.
block_sim_damage() {  # KIND CELL WHY
  local d=$T/damage/sim_$1 B=build/block/block
  mkdir -p "$d"
  [ -s $B/block_routed.v ] || { echo "no routed netlist (pnr_block failed?)"; return 1; }
  python3 flows/damage_views.py "$1" build/branchsense.v "$d/models.v" ${2:+"$2"} || return 1
  local out; out=$(flows/pnr/sim.sh "$d/models.v" "$d/sim" "$B/block_routed.v" 2>&1); local rc=$?
  echo "$out" | tail -6
  [ $rc != 0 ] || { echo "the damaged models passed"; return 1; }
  grep -q "$3" <<< "$out" || { echo "failed, but not with: $3"; return 1; }
}
block_models_damage() {  # make block's models stage on the CI pipeline's routed netlist: clean with the models, caught with unguarded checks
  local d=$T/damage/block_models N=build/block/ci_pipe/ci_pipe_routed.v
  mkdir -p "$d"
  [ -s "$N" ] || { echo "no routed CI pipeline (block_ci failed?)"; return 1; }
  flows/block/models.sh "$N" build/branchsense.v ci_pipe "$d/control" || { echo "control failed"; return 1; }
  python3 flows/damage_views.py v_unguard build/branchsense.v "$d/models.v" || return 1
  local out; out=$(flows/block/models.sh "$N" "$d/models.v" ci_pipe "$d/damaged"); local rc=$?
  echo "$out"
  [ $rc != 0 ] || { echo "the unguarded models passed"; return 1; }
  grep -q "models: FAIL: .* line(s) on ci_pipe" <<< "$out" || { echo "not caught as iverilog lines"; return 1; }
}
final damage_block_models "damage: the __ICARUS__ guards of the specify timing checks removed in a copy of the models: make block's models stage (flows/block/models.sh) fails on the routed CI pipeline" block_models_damage
final_bg damage_sim_zero_delays "damage: every specify path delay of the models 0 in a copy: the routed block's simulation finds no output lagging its inputs" \
  block_sim_damage v_zero_delays "" "no output lags its inputs"
final_bg damage_sim_unguarded "damage: the __ICARUS__ guards of the specify timing checks removed in a copy: iverilog warns of checks it ignores" \
  block_sim_damage v_unguard "" "warning line(s)"
final_bg damage_sim_no_notifier "damage: the notifier no longer drives the outputs to X in a copy: the late input change leaves H/HB known" \
  block_sim_damage v_no_notifier "" "XTEST FAIL.*late change: NAND3_PHS1 H and HB are X"
final_bg damage_sim_latch_x "damage: SDL_N keeps its state on an unknown input in a copy (the old model): the X does not reach Q" \
  block_sim_damage v_latch_keeps_x SDL_N "XTEST FAIL.*reaches SDL_N Q and QB"
final_bg damage_sim_x_rule "damage: NAND3_PHS1 evaluates an unknown input as Verilog operators do in a copy: X on A2 with A3 = 0 gives known H/HB" \
  block_sim_damage v_no_x_rule NAND3_PHS1 "XTEST FAIL.*X on A2 at the edge: NAND3_PHS1 H and HB are X"
# The simulation's verdict at its limits, on planted copies of the logs
# pnr_block's run saved in build/pnr/sim (flows/pnr/sim_planted.py runs
# `flows/pnr/sim.sh --judge` on each copy).
final damage_sim_planted "planted: copies of the every-cell block's saved simulation logs, one line each: 1 iverilog warning line for tb.v, for tb_x.v; 1 TIMING VIOLATION, 1 MISMATCH, a SIM FAIL line, no SIM PASS line, the lag count 0 of 4000 steps in tb.log; the NAND3_PHS1 violation copied one line before the late-change mark, one after the recovery mark, either gate's violation removed, the recovery mark removed, 1 XTEST FAIL line, no XTEST PASS line in tb_x.log: each fails naming its reason (that bench or gate alone); the lag count 1 of 4000, the violation copied one line after the late-change mark, one before the recovery mark, the copy unchanged: each passes" \
  python3 flows/pnr/sim_planted.py limits --out "$T/damage/sim_planted"
final damage_sim_inputs "planted: copies of the every-cell block's saved simulation logs with each of the four logs removed, tb.log and tb_x.log without their last line (vvp's \$finish line) and cut to half, the lag count of tb.log not a number, the late-change mark of tb_x.log garbled: each fails naming it" \
  python3 flows/pnr/sim_planted.py inputs --out "$T/damage/sim_planted_inputs"
# Bad input to `make block` (after block_ci, whose outputs must survive):
# one line on stderr naming the problem (make adds its own "make: ***"
# line), non-zero exit, nothing under build/block/ changed.
blk_snapshot() { (cd build/block && find . -type f -exec md5sum {} + | sort); }
bad_block() {  # KIND [CLOCK]: a fault of damage_netlist.py (or "none"), through make block
  local d=$T/badblock k=$1 clk=${2:-} ph net err rc
  mkdir -p "$d"
  [ -d build/block/ci_pipe ] || { echo "no build/block/ci_pipe to protect (block_ci failed?)"; return 1; }
  if [ "$k" = none ]; then net=$T/block_ci/ci_pipe.v; ph="no clock net: CLOCK=$clk is not an input port"
  else ph=$(python3 flows/block/damage_netlist.py "$k" "$T/block_ci/ci_pipe.v" "$d/$k.v") || return 1; net=$d/$k.v; fi
  blk_snapshot > "$d/$k.before"
  make -s --no-print-directory block NETLIST="$net" TOP=ci_pipe ${clk:+CLOCK=$clk} > "$d/$k.out" 2> "$d/$k.err"; rc=$?
  err=$(grep -Ev '^make(\[[0-9]+\])?: \*\*\* ' "$d/$k.err")
  echo "exit $rc; stderr: $err"
  [ $rc != 0 ] || { echo "exit status 0"; return 1; }
  [ "$(grep -c . <<< "$err")" = 1 ] || { echo "error is not one line"; return 1; }
  grep -qF -- "$ph" <<< "$err" || { echo "error does not name the problem ('$ph')"; return 1; }
  blk_snapshot | cmp -s - "$d/$k.before" || { echo "build/block/ was changed"; return 1; }
}
final bad_block_unknown_cell "bad input to make block: an unknown cell (NAND2_1) in a copy of the CI netlist" bad_block unknown_cell
final bad_block_missing_port "bad input to make block: an input pin (A2 of a NAND3_PHS1) left unconnected" bad_block missing_port
final bad_block_driven_twice "bad input to make block: a net driven by two cell outputs" bad_block driven_twice
final bad_block_no_clock "bad input to make block: the clock port removed (the gates' CLK net has no driver)" bad_block no_clock
final bad_block_no_clock_port "bad input to make block: CLOCK=nosuch, no such input port" bad_block none nosuch
# make block's UTIL bounds (0.05 < UTIL < 0.9, flows/block/run.sh), given
# with --check-only (the arguments and the netlist checked, nothing run or
# written): at and just past each bound one line on stderr naming UTIL and
# exit 1; just inside, the netlist check's line and exit 0.
block_util() {  # VALUE PASS|FAIL
  local d=$T/damage/block_util rc
  mkdir -p "$d"
  [ -s "$d/pipe.v" ] || python3 flows/block/gen_pipeline.py "$d/pipe.v" --top pipe > /dev/null || return 1
  UTIL=$1 flows/block/run.sh --check-only "$d/pipe.v" pipe > "$d/$1.out" 2> "$d/$1.err"; rc=$?
  echo "UTIL=$1: exit $rc; stdout: $(cat "$d/$1.out"); stderr: $(cat "$d/$1.err")"
  if [ "$2" = PASS ]; then [ $rc = 0 ] && grep -q "^check_netlist: pipe: " "$d/$1.out"; return; fi
  [ $rc = 1 ] || { echo "exit status $rc"; return 1; }
  [ ! -s "$d/$1.out" ] && [ "$(wc -l < "$d/$1.err")" = 1 ] && grep -qx "block: UTIL=$1 is not a utilisation between 0.05 and 0.9" "$d/$1.err" ||
    { echo "not one line naming UTIL=$1"; return 1; }
}
final bad_block_util_low "bad input to make block: UTIL=0.05 and UTIL=0.0499 (the bound is 0.05 < UTIL): one line naming UTIL, exit 1" \
  bash -c "$(declare -f block_util); T=$T; block_util 0.05 FAIL && block_util 0.0499 FAIL"
final bad_block_util_high "bad input to make block: UTIL=0.9 and UTIL=0.9001 (the bound is UTIL < 0.9): one line naming UTIL, exit 1" \
  bash -c "$(declare -f block_util); T=$T; block_util 0.9 FAIL && block_util 0.9001 FAIL"
final bad_block_util_garbled "bad input to make block: UTIL=0.4x (not a number): one line naming UTIL, exit 1" block_util 0.4x FAIL
final block_util_inside "make block --check-only takes UTIL=0.0501 and UTIL=0.8999 (just inside its bounds): the netlist check's line, exit 0" \
  bash -c "$(declare -f block_util); T=$T; block_util 0.0501 PASS && block_util 0.8999 PASS"
failed_run() {  # a run that fails after the netlist check (an SDC OpenROAD refuses) leaves build/block/ci_pipe as it was
  local d=$T/badblock
  mkdir -p "$d"
  [ -d build/block/ci_pipe ] || { echo "no build/block/ci_pipe (block_ci failed?)"; return 1; }
  { cat build/block/ci_pipe/constraints.sdc; echo no_such_sdc_command; } > "$d/bad.sdc"
  (cd build/block && find ci_pipe -type f -exec md5sum {} + | sort) > "$d/late.before"
  SDC=$d/bad.sdc make -s --no-print-directory block NETLIST="$T/block_ci/ci_pipe.v" TOP=ci_pipe > "$d/late.out" 2>&1 &&
    { echo "the run did not fail"; return 1; }
  tail -4 "$d/late.out"
  grep -q "FAILED at pnr" "$d/late.out" || { echo "not the failure expected (pnr)"; return 1; }
  (cd build/block && find ci_pipe -type f -exec md5sum {} + | sort) | cmp -s - "$d/late.before" ||
    { echo "build/block/ci_pipe was changed by a failed run"; return 1; }
  [ -s build/block/ci_pipe.work/pnr.log ] || { echo "the failed run's files are not in ci_pipe.work"; return 1; }
}
final block_failed_run "make block failing late (an SDC OpenROAD refuses) leaves the last good build/block/ci_pipe/ as it was; the failed run's files are in ci_pipe.work/" failed_run
snapshot_damage() {  # the comparison the two checks above use must see one changed byte
  local d=$T/damage/snapshot
  rm -rf "$d"; mkdir -p "$d"; cp -r build/block/ci_pipe "$d/" || return 1
  (cd "$d" && find . -type f -exec md5sum {} + | sort) > "$d.before"
  printf 'x' >> "$d/ci_pipe/summary.txt"
  ! (cd "$d" && find . -type f -exec md5sum {} + | sort) | cmp -s - "$d.before"
}
final damage_block_snapshot "damage: one byte added to summary.txt in a copy of build/block/ci_pipe is seen by the before/after comparison of the bad-input checks" snapshot_damage
orfs_damage() {  # KIND: a copy of the ORFS-routed block's results with one file damaged (or read with a damaged LEF) must fail orfs_ci.sh --check-only
  local d=$T/damage/orfs_$1 src=$T/orfs sub=branchsense/orfs_pipe/base
  local R=orfs/results/$sub L=orfs/logs/$sub
  [ -s "$src/$R/5_route.odb" ] || { echo "no ORFS result (orfs_route failed?)"; return 1; }
  rm -rf "$d"; mkdir -p "$d/$R" "$d/$L"
  cp "$src/$R/5_route.odb" "$d/$R/" && cp "$src/$L/5_2_route.json" "$d/$L/" && cp "$src/instances.txt" "$d/" || return 1
  case $1 in
    antenna)
      python3 flows/damage_views.py lef_antenna_drop lib/branchsense.lef "$d/antenna.lef" SDL_N HB || return 1
      local out; out=$(flows/block/orfs_ci.sh "$d" --check-only "$d/antenna.lef" 2>&1); local rc=$?
      echo "$out"
      [ $rc != 0 ] || { echo "the ORFS block passed with the damaged LEF"; return 1; }
      grep -q "signal pins without antenna data: SDL_N/HB" <<< "$out" || { echo "not caught as SDL_N/HB without antenna data"; return 1; }
      return 0 ;;
    drv)
      sed -i 's/"detailedroute__route__drc_errors": 0/"detailedroute__route__drc_errors": 3/' "$d/$L/5_2_route.json"
      cmp -s "$src/$L/5_2_route.json" "$d/$L/5_2_route.json" && { echo "damage not applied"; return 1; } ;;
    *)
      ODB=$src/$R/5_route.odb OUT=$d/$R/5_route.odb KIND=$1 openroad -no_init -no_splash -exit flows/block/orfs_damage.tcl 2>&1 |
        grep orfs_damage || return 1
      cmp -s "$src/$R/5_route.odb" "$d/$R/5_route.odb" && { echo "damage not applied"; return 1; } ;;
  esac
  expect_fail flows/block/orfs_ci.sh "$d" --check-only
}
final damage_orfs_tracks "damage: Metal2 tracks as the kit platform of ORFS makes them (0.42 um pitch, off the 0.48 um site grid) in a copy of the ORFS-routed block: caught" orfs_damage tracks
final damage_orfs_drop_inst "damage: one SDL_N of the netlist gone from a copy of the ORFS-routed block: caught" orfs_damage drop_inst
final damage_orfs_unroute "damage: one signal net's wires removed in a copy of the ORFS-routed block: caught" orfs_damage unroute
final damage_orfs_drv "damage: ORFS's route metrics in a copy report 3 detailed-route violations: caught" orfs_damage drv
final damage_orfs_antenna "damage: the ORFS-routed block read with a LEF copy whose SDL_N pin HB has no antenna data: the antenna check's pin count fails" orfs_damage antenna
# orfs_check.tcl on the DEF it wrote of the ORFS-routed block (check.def)
# and planted copies of that DEF and of ORFS's route metrics: the intact
# pair passes; one detailed-route violation in the metrics, the count not
# a number, cut or not there; and the track grids 1 database unit (1 nm)
# off: Metal2's x origin and x step, Metal3's y origin and y step, each up
# and down: each fails naming it.
orfs_def_check() {  # DEF JSON: orfs_check.tcl on that DEF and route metrics
  local src=$T/orfs
  DEF=$1 ROUTE_JSON=$2 TECH_LEF=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef CELL_LEF=$here/lib/branchsense.lef \
    INSTANCES=$src/instances.txt PLATFORM=$here/platforms/branchsense \
    BRANCHSENSE_MAX_TAP=$(sed -n 's/^max_tap_spacing_um *= *//p' template/branchsense.toml) \
    openroad -no_init -no_splash -exit flows/block/orfs_check.tcl 2>&1 | grep -E '^(orfs_check|\[ERROR)'
  return "${PIPESTATUS[0]}"
}
orfs_planted() {  # KIND
  local d=$T/damage/orfs_def_$1 J=$T/orfs/orfs/logs/branchsense/orfs_pipe/base/5_2_route.json P=flows/block/block_planted.py
  local D=$T/orfs/check.def bad=0 l a f s
  rm -rf "$d"; mkdir -p "$d"
  [ -s "$D" ] && [ -s "$J" ] || { echo "no checked ORFS block (orfs_route failed?)"; return 1; }
  orfs_def_check "$D" "$J" || { echo "the intact DEF and metrics fail"; return 1; }
  case $1 in
    drv_one) python3 $P json_count "$J" "$d/route.json" detailedroute__route__drc_errors 1 || return 1
      fails_naming "orfs_check: FAIL: ORFS detailed route ended with 1 violations" orfs_def_check "$D" "$d/route.json" ;;
    json) python3 $P json_count "$J" "$d/word.json" detailedroute__route__drc_errors none && python3 $P cut "$J" "$d/cut.json" 0.5 || return 1
      echo "count not a number:"; fails_naming "no detailed-route violation count" orfs_def_check "$D" "$d/word.json" || bad=1
      echo "metrics cut:"; fails_naming "no detailed-route violation count" orfs_def_check "$D" "$d/cut.json" || bad=1
      echo "no metrics:"; fails_naming "no route metrics" orfs_def_check "$D" "$d/none.json" || bad=1
      return $bad ;;
    tracks)
      for c in "Metal2 X origin site" "Metal2 X step site" "Metal3 Y origin pitch" "Metal3 Y step pitch"; do
        read -r l a f s <<< "$c"
        for n in 1 -1; do
          python3 $P def_tracks "$D" "$d/$l$a$f$n.def" $l $a $f $n || return 1
          fails_naming "orfs_check: FAIL: $l ${a,,} tracks off the $s grid" orfs_def_check "$d/$l$a$f$n.def" "$J" || bad=1
        done
      done
      return $bad ;;
  esac
}
final damage_orfs_drv_one "damage: a copy of ORFS's route metrics counting 1 detailed-route violation (the ORFS block's DEF intact): orfs_check fails naming the count" orfs_planted drv_one
final damage_orfs_route_json "damage: orfs_check given route metrics whose violation count is not a number, metrics cut 50 % in, and no metrics: each fails" orfs_planted json
final damage_orfs_tracks_1nm "damage: copies of the ORFS block's DEF with the Metal2 x tracks' origin, the Metal2 x step, the Metal3 y origin and the Metal3 y step each 1 nm off, up and down (8 copies): orfs_check fails on each naming that layer and axis (the intact DEF passes)" orfs_planted tracks

# ---- the specification (tests/cases/spec.toml) ------------------------------
# Every SDC this run's flows wrote (the every-cell block, make block on the
# CI pipeline, ORFS, the two-stage STA, and make block's default for a
# netlist without clocked cells), both Liberty files' limits, the ORFS
# platform, each block corner's RC set-up, the template, the README table
# and the sources (no SDC number typed outside the spec).
mkdir -p "$T/spec"
printf 'module unclk (a, y);\n  input a;\n  output y;\n  INV_1 u1 (.A(a), .Y(y));\nendmodule\n' > "$T/spec/unclk.v"
LIBERTY_DIR=build flows/block/run.sh --sdc-only "$T/spec/unclk.v" unclk > "$T/spec/unclk.sdc" 2> "$T/spec/unclk.err"
SPEC_ARGS=()
for f in build/block/block/constraints.sdc build/block/ci_pipe/constraints.sdc "$T/orfs/constraint.sdc" "$T/sta_tadl.sdc" "$T/spec/unclk.sdc"; do
  SPEC_ARGS+=(--sdc "$f")
done
for f in "$TT" "$SS"; do SPEC_ARGS+=(--lib "$f"); done
for b in block ci_pipe; do
  for f in build/block/$b/sta_*.log; do SPEC_ARGS+=(--sta-log "$f"); done
  SPEC_ARGS+=(--pnr-stats build/block/$b/pnr_stats.txt)
done
final spec_check "specification: every SDC the flows wrote (every-cell block, CI pipeline, ORFS, two-stage STA, make block without a clock), both Liberty files' limits (recomputed from their tables), the ORFS platform's config.mk and setRC.tcl, each block corner's RC set-up, the template and generator limits, the README table equal tests/cases/spec.toml; no SDC number typed outside it" \
  python3 flows/spec.py check "${SPEC_ARGS[@]}"
final_bg damage_spec_values "damage: each number the specification check compares, in a copy of the one file that holds it, 1.2 tolerances from the specification's value on each side (integers one off; names and paths changed), the rest untouched: each fails the check naming that item alone; every compared number of a file 0.8 tolerances above, then below, the specification's value: passes; the first SDC, the first Liberty, config.mk and the first STA log removed, and each cut (the STA log's RC line): no pass, the file named (flows/spec_damage.py)" \
  python3 flows/spec_damage.py "$T/damage/spec" --jobs "$JOBS" "${SPEC_ARGS[@]}"
spec_worst() {  # the max_capacitance rule takes the worst transition table, whichever order they come in
  (cd flows && python3 -c "
from spec import max_capacitance as mc
s, l = [0.1, 0.5, 1.0], [0.01, 0.02, 0.04]
fast = (s, l, [[0.2, 0.4, 0.8], [0.3, 0.5, 0.9], [5, 5, 5]])
slow = (s, l, [[0.3, 0.7, 1.2], [0.4, 0.8, 1.3], [5, 5, 5]])
for t in ([fast, slow], [slow, fast]):
    assert abs(mc(t, 0.6) - 0.015) < 1e-12, ('took the better table', mc(t, 0.6))
assert abs(mc([fast], 0.6) - 0.025) < 1e-12
print('max_capacitance: the worst table in both orders')")
}
final spec_worst "spec.py: the max_capacitance rule is set by the worst of an output's transition tables, in both orders" spec_worst
# make block's STA verdict (flows/block/sta_verdict.py, as flows/block/run.sh
# gives it) on the routed block at each corner: its worst setup and hold
# slack and the Liberty's pin limits (max_transition, max_capacitance,
# min_capacitance, max_fanout). Each case times the block with the intact
# Liberty in its own folder, then with a planted copy (flows/sta_planted.py:
# the one instance holding the judged check on a copy of its cell, the
# netlist copy naming it): the worst slack moved to 1 ps past 0 (the
# verdict fails naming that endpoint alone) and to 1 ps inside it (met,
# that slack shown); the pin reported worst for a limit given a limit two
# units of the report's last digit (fanout: one) past its value (the
# verdict fails naming that pin alone) and inside it (met).
block_sta_run() {  # LIB NETLIST CORNER LOG: flows/block/sta.tcl on the routed block
  local B=build/block/block
  LIB=$1 NETLIST=$2 TOP=block SDC=$B/constraints.sdc SPEF=$B/block.spef CORNER=$3 RC=nominal \
    sta -no_init -exit flows/block/sta.tcl > "$4" 2>&1
}
block_clocked() {  # the routed block's number of clocked cells (its summary's netlist line)
  local n; n=$(sed -n 's/.*clock [^ ]* (\([0-9][0-9]*\) clocked cells).*/\1/p' build/block/block/summary.txt 2>/dev/null)
  [ -n "$n" ] || { echo "no routed block (pnr_block failed?): no clocked-cell count in build/block/block/summary.txt" >&2; return 1; }
  echo "$n"
}
block_planted() {  # CORNER WHAT SIDE: WHAT setup|hold (the worst slack) or a limit (max_slew ...); SIDE past|inside
  local lib=$TT; [ "$1" = slow ] && lib=$SS
  local c d=$T/damage/block_$1_$2_$3 B=build/block/block nclk v rc line item want
  c=$(basename "$lib" .lib); c=${c#branchsense_}
  mkdir -p "$d"; nclk=$(block_clocked) || return 1
  block_sta_run "$lib" $B/block_routed.v "$c" "$d/intact.log"
  python3 flows/block/sta_verdict.py "$d/intact.log" "$c" "$nclk" > "$d/intact.verdict" ||
    { echo "the intact block fails its STA verdict:"; cat "$d/intact.verdict"; return 1; }
  case $2 in
    setup|hold) want=0.001; [ "$3" = past ] && want=-0.001
      python3 flows/sta_planted.py plant "$lib" $B/block_routed.v "$d/intact.log" "$2" "$want" "$d" ;;
    *) python3 flows/sta_planted.py limit "$lib" $B/block_routed.v "$d/intact.log" "$2" "$3" "$d" ;;
  esac > "$d/plant.txt" 2>&1; rc=$?
  cat "$d/plant.txt"; [ $rc = 0 ] || return 1
  item=$(sed -n 's/^planted: \([^ ]*\) .*/\1/p' "$d/plant.txt")
  block_sta_run "$d/planted.lib" "$d/planted.v" "$c" "$d/sta.log"
  v=$(python3 flows/block/sta_verdict.py "$d/sta.log" "$c" "$nclk"); rc=$?
  echo "$v"; line=$(head -1 <<< "$v")
  if [ "$3" = inside ]; then
    [ $rc = 0 ] && [[ $line == *": met" ]] || { echo "just inside the limit, the verdict fails"; return 1; }
    case $2 in setup|hold) [[ $line == *"worst $2 slack 0.0010 ns"* ]] || { echo "the planted slack 0.0010 ns is not the worst $2 slack"; return 1; } ;; esac
  else
    [ $rc != 0 ] || { echo "just past the limit, the verdict is met"; return 1; }
    case $2 in
      setup|hold) [[ $line == *"worst $2 slack -0.0010 ns"*": VIOLATED ($2 at $item alone)" ]] && [ "$(sed 1d <<< "$v")" = "bad: timing $c" ] ;;
      *) [[ $line == *": met, 1 slew/cap/fanout violations ($2 at $item)" ]] && [ "$(sed 1d <<< "$v")" = "bad: DRV $c" ] ;;
    esac || { echo "failed, but not naming $2 at $item alone"; return 1; }
  fi
}
for c in tt slow; do
  for w in setup hold; do
    final block_${w}_past_$c "planted: the routed block's worst $w slack moved to -1 ps (the endpoint's constraint, or for an output port the last cell arc's delay, shifted on a copy of that one instance's cell): make block's STA verdict fails naming that endpoint alone: $c" block_planted $c $w past
    final block_${w}_inside_$c "planted: the routed block's worst $w slack moved to +1 ps: make block's STA verdict is met: $c" block_planted $c $w inside
  done
  for w in max_slew max_capacitance min_capacitance max_fanout; do
    final block_${w}_past_$c "planted: the $w limit of the pin the intact run reports worst set just past its value there (two units of the report's last digit, fanout one) on a copy of its instance's cell: make block's STA verdict fails naming that pin alone: $c" block_planted $c $w past
    final block_${w}_inside_$c "planted: that $w limit just inside the pin's value: make block's STA verdict is met: $c" block_planted $c $w inside
  done
done
# Removed and garbled inputs of make block's STA verdict: no STA log, a log
# whose setup line reads nan, a setup slack of none (no timed path) in the
# block with clocked cells, a missing Liberty, a Liberty with a table value
# nan: each fails and names what is wrong.
block_verdict_input() {  # KIND WANT
  local d=$T/damage/block_verdict_$1 B=build/block/block nclk v rc c=typ_1p20V_25C
  mkdir -p "$d"; nclk=$(block_clocked) || return 1
  case $1 in
    log_missing) v=$(python3 flows/block/sta_verdict.py "$d/nosuch.log" $c "$nclk") ;;
    log_garbled|none)
      block_sta_run "$TT" $B/block_routed.v $c "$d/intact.log" || { echo "the intact run fails"; return 1; }
      if [ "$1" = none ]; then sed -e "s/^\(== sta $c: setup\) [-0-9.]*/\1 none/" -e "s/^\(== sta $c: worst_path setup\) .*/\1 none/" "$d/intact.log"
      else sed "s/^\(== sta $c: setup\) [-0-9.]*/\1 nan/" "$d/intact.log"; fi > "$d/sta.log"
      cmp -s "$d/intact.log" "$d/sta.log" && { echo "damage not applied"; return 1; }
      v=$(python3 flows/block/sta_verdict.py "$d/sta.log" $c "$nclk") ;;
    lib_missing) block_sta_run "$d/nosuch.lib" $B/block_routed.v $c "$d/sta.log"
      v=$(python3 flows/block/sta_verdict.py "$d/sta.log" $c "$nclk") ;;
    lib_nan) { echo "/* DELIBERATE TEST BUG: the tt Liberty with BUF_1's cell_rise values nan */"
      awk '/^  cell \(BUF_1\)/ { c = 1 } /^  cell \(/ && !/BUF_1\)/ { c = 0 } c && /cell_rise/ { r = 1 } r && /^ *"/ { gsub(/-?[0-9]+\.?[0-9]*/, "nan") } r && /\);/ { r = 0 } { print }' "$TT"; } > "$d/nan.lib"
      grep -q nan "$d/nan.lib" || { echo "damage not applied"; return 1; }
      block_sta_run "$d/nan.lib" $B/block_routed.v $c "$d/sta.log"
      v=$(python3 flows/block/sta_verdict.py "$d/sta.log" $c "$nclk") ;;
  esac; rc=$?
  echo "$v"
  [ $rc != 0 ] || { echo "the verdict passed"; return 1; }
  grep -q "$2" <<< "$v" || { echo "failed, but without '$2'"; return 1; }
}
final block_verdict_log_missing "make block's STA verdict given no STA log: fails naming it" block_verdict_input log_missing "error: no STA log"
final block_verdict_log_garbled "make block's STA verdict given a log whose setup slack reads nan: fails naming the line" block_verdict_input log_garbled "error: 0 'setup WNS TNS' lines"
final block_verdict_none "make block's STA verdict given a setup slack of none (no timed path) for the block with clocked cells: fails naming it" block_verdict_input none "VIOLATED (no setup path timed in a block with [0-9]* clocked cells)"
final block_verdict_lib_missing "the block's STA given a Liberty that does not exist: the verdict fails naming it" block_verdict_input lib_missing "cannot read Liberty .*nosuch.lib"
final block_verdict_lib_nan "the block's STA given the tt Liberty with BUF_1's cell_rise values nan: the verdict fails naming the value" block_verdict_input lib_nan "table value 'nan' is not a number"
# The one list of the specification's targets not yet met, from this run's
# LEF, tt Liberty, record and checks (the last of the run, so that every
# check's name is known); printed at the end of the run.
wait  # the finals run as background jobs (final_bg): the lists below read their verdicts
final unmet_current "reports/unmet.md (target figures not yet met, deliverables of tests/cases/spec.toml not yet built) and reports/rowcells.md equal the lists regenerated from this run's LEF, Liberty, record and checks (flows/report/unmet.py --check)" \
  python3 flows/report/unmet.py --check --out reports
unmet_damage() {  # a copy of the list with one row dropped must be told apart
  mkdir -p "$T/unmet_damage" && cp reports/unmet.md reports/rowcells.md "$T/unmet_damage/" || return 1
  sed -i '0,/^| [A-Z]/{/^| [A-Z]/d}' "$T/unmet_damage/unmet.md"
  cmp -s reports/unmet.md "$T/unmet_damage/unmet.md" && { echo "damage not applied"; return 1; }
  expect_fail python3 flows/report/unmet.py --check --out "$T/unmet_damage"
}
unmet_lowest() {  # the lowest stay-high output is the least value, whichever order the cells come in
  (cd flows/report && python3 -c "
from unmet import lowest
a, b = (0.70, 'NAND3_PHS1'), (0.66, 'NAND9_PHS1')
assert lowest([a, b]) == b and lowest([b, a]) == b, 'lowest took the greater'
assert lowest([]) is None")
}
final unmet_lowest "unmet.py: the PreH-Sing-1 cells' lowest stay-high output is the least of unequal values, in both orders" unmet_lowest
final damage_unmet_row "damage: one row dropped from a copy of the list of unmet figures is caught by its regeneration check" unmet_damage
unmet_spec_cell() {  # a copy of spec.toml naming one more (missing) PreH-Sing-1 cell: exactly one more row
  local d=$T/unmet_spec
  mkdir -p "$d"
  sed 's/^cells = \["NAND3_PHS1", "NAND5_PHS1", "NAND7_PHS1", "NAND9_PHS1"\]/cells = ["NAND3_PHS1", "NAND5_PHS1", "NAND7_PHS1", "NAND9_PHS1", "NAND11_PHS1"]/' \
    tests/cases/spec.toml > "$d/spec.toml"
  cmp -s tests/cases/spec.toml "$d/spec.toml" && { echo "damage not applied"; return 1; }
  python3 flows/report/unmet.py --out "$d/intact" || return 1
  python3 flows/report/unmet.py --spec "$d/spec.toml" --out "$d/planted" || return 1
  local n0 n1; n0=$(grep -c '^| ' "$d/intact/unmet.md"); n1=$(grep -c '^| ' "$d/planted/unmet.md")
  echo "rows: $n0 intact, $n1 with NAND11_PHS1 named"
  diff "$d/intact/unmet.md" "$d/planted/unmet.md"
  [ $((n1 - n0)) = 1 ] && grep -q '^| PreH-Sing-1 .*not built: NAND11_PHS1 ' "$d/planted/unmet.md"
}
final damage_unmet_spec "damage: a copy of tests/cases/spec.toml naming one cell not built (NAND11_PHS1 among PreH-Sing-1) adds exactly one row to the list, naming it" unmet_spec_cell
# Each target kind of the list, from tests/cases/targets.toml: a copy of
# its input with every item just inside its target (no row of that kind)
# and with one item just past it (exactly one row, naming it)
# (flows/report/unmet_planted.py).
final damage_unmet_targets "damage: copies of the record, LEF, tt Liberty and PreH-Sing-1 summaries with every item of one target kind just inside it (ratios, delays, energies 0.999 x the target; widths at the target in sites; stay-high 1.001 x min_v): no row of that kind; one item just past (1.001 x, one site more, 0.999 x min_v: XOR3 stage ratio, XOR7_DCVS shrink, BUF_2 kit width, INV_4 delay ratio, NAND5 TADL delay, XOR7 TADL energy, NAND7_PHS1 stay-high): exactly one row, naming it; a summary removed: the row names it not measured; one cut: unmet.py fails naming it" \
  python3 flows/report/unmet_planted.py --out "$T/damage/unmet_targets" --jobs "$JOBS"

# ---- the run figures the README and docs/block.md quote ---------------------
# The last two checks of the run: checks.txt, the names of every check this
# run runs (these two included), gives the number of checks the README
# quotes; the summary below fails the run if it is not the list that ran.
printf '%s\n' "${NAMES[@]}" readme_figures damage_readme_figures > "$T/checks.txt"
final readme_figures "README section 'Figures of the last run' and the CI pipeline summary in docs/block.md equal what this run's checks printed (number of checks, cells built per height, the every-cell block's and CI pipeline's netlist, floorplan, area, antenna, LVS and STA lines, the ORFS antenna line; flows/figures.py check)" \
  python3 flows/figures.py check --run "$T"
final damage_readme_figures "damage: in copies of the README and docs/block.md, each number of each run figure one unit of its last digit up and down (the rest untouched: that figure alone named), a row dropped or added, markers gone or a row garbled; each run input missing or its line garbled (no verdict): each fails the figures check (flows/figures_damage.py)" \
  python3 flows/figures_damage.py "$T/damage/figures" --run "$T" --jobs "$JOBS"

# ---- summary ---------------------------------------------------------------
pass=$cargo_pass; fail=$cargo_fail
printf '\n%-22s %-6s %7s  %s\n' check result seconds description
printf '%-22s %-6s %7s  %s\n' cargo_test "$([ "$cargo_fail" = 0 ] && echo pass || echo FAIL)" - "Rust unit tests ($cargo_pass)"
for n in "${NAMES[@]}"; do
  rc=$(cat "$T/$n.rc" 2>/dev/null || echo 99)
  if [ "$rc" = 0 ]; then r=pass; pass=$((pass+1)); else r=FAIL; fail=$((fail+1)); fi
  ms=$(cat "$T/$n.ms" 2>/dev/null || echo 0)
  printf '%-22s %-6s %7s  %s\n' "$n" "$r" "$((ms / 1000)).$(( (ms % 1000) / 100 ))" "$(cat "$T/$n.desc")"
done
if [ "$(cat "$T/checks.txt" 2>/dev/null)" != "$(printf '%s\n' "${NAMES[@]}")" ]; then
  echo "FAIL: $T/checks.txt, the README's count of checks, is not the list of checks this run ran"; fail=$((fail+1))
fi
echo
echo "damage campaign (each on a copy in build/test/damage; each must be caught):"
printf '  %-28s %-10s %s\n' mutant result "what it is and what catches it"
for n in "${NAMES[@]}"; do
  case $n in damage_*) ;; *) continue ;; esac
  rc=$(cat "$T/$n.rc" 2>/dev/null || echo 99)
  printf '  %-28s %-10s %s\n' "${n#damage_}" "$([ "$rc" = 0 ] && echo caught || echo NOT-CAUGHT)" "$(sed 's/^damage: //' "$T/$n.desc")"
done
echo
grep -E "^== [A-Z0-9_]+_(tt|slow) |worst CLK|smallest swing|energy per cycle|min stay-high" "$T/tadl_vectors.log" 2>/dev/null | sed 's/^/tadl: /'
grep -E "^area " "$T/bench.txt"
echo "benchmark: $(tail -1 "$T/bench.txt")"
echo "benchmark: TADL every-vector bench: $(grep -E '^== vectors:' "$T/tadl_vectors.log" 2>/dev/null)"
echo "benchmark: $(tail -1 "$T/char.txt")"
for n in "${NAMES[@]}"; do echo "$(cat "$T/$n.cpu" 2>/dev/null || echo 0) $n"; done | sort -rn |
  awk '{s += $1} NR <= 12 {top = top (NR > 1 ? ", " : "") $2 " " sprintf("%.0f", $1)}
       END {printf "benchmark: CPU seconds (user + system) of the checks of flows/test.sh: %.0f in all; the costliest: %s\n", s, top}'
echo
python3 flows/report/unmet.py --out "$T/unmet" --print 2>&1 | sed 's/^/unmet: /'
cpu_seconds "$T/run.cpu"
echo "total wall time: $(( $(date +%s) - t_start )) s; CPU time: $(cat "$T/run.cpu") s (user + system of every process of the run, bash times)"
echo "$pass passed, $fail failed"
[ "$fail" = 0 ]
