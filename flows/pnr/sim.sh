#!/usr/bin/env bash
# Gate-level simulation of the routed block with the cell models' specify
# delays and timing checks (Icarus, -gspecify):
#
#   flows/pnr/sim.sh MODELS.v OUTDIR [ROUTED.v]   simulate into OUTDIR, then judge it
#   flows/pnr/sim.sh --judge OUTDIR                judge a saved OUTDIR alone
#
# The verdict reads only the four logs OUTDIR keeps (tb.iverilog.log,
# tb_x.iverilog.log, tb.log, tb_x.log); a simulation run gives them to the
# same judge, step by step, and stops at the first failure.
#  1. both test benches compile without a single warning (Icarus warns
#     "Timing checks are not supported" for every specify check it would
#     ignore; the models check their windows in behavioural code under
#     __ICARUS__ instead, so a warning means a check is not performed):
#     each iverilog log has 0 lines;
#  2. tests/cases/block/tb.v: 4000 random vectors, gate-level == RTL at the
#     end of each 5 ns step, outputs lagging their inputs (nonzero delays),
#     and no timing violation on its legal stimulus: tb.log has a
#     "SIM PASS" line, no "SIM FAIL" line, 0 MISMATCH lines, 0 "TIMING
#     VIOLATION" lines, and its "SIM DELAYS: in N of M steps" line
#     N >= 1 (tb.v counts the steps whose outputs still differ from the
#     zero-delay reference 1 ps after the input change and fails at 0);
#  3. tests/cases/block/tb_x.v: a late input change is flagged (violations
#     of NAND3_PHS1 and NAND3_DOM, only there) and gives X on H/HB and on
#     Q; an X input at the evaluation edge reaches Q: tb_x.log has an
#     "XTEST PASS" line, 0 "XTEST FAIL" lines, one "XTEST MARK late-change"
#     line and after it one "XTEST MARK recovery" line, at least one
#     TIMING VIOLATION line of g_NAND3_PHS1 and one of g_NAND3_DOM between
#     them, and 0 TIMING VIOLATION lines outside them.
# Each vvp log must end with vvp's "$finish called" line (a log cut
# part-way, or a run that crashed, has none). Exit 0 when all hold; the
# first failure is printed as "SIM CHECK FAIL: ..." (exit 1; 2 for a wrong
# command line).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
case=$root/tests/cases/block
fail() { echo "SIM CHECK FAIL: $*"; exit 1; }
need() { [ -f "$1" ] || fail "no $1 (the simulation's output is incomplete)"; }
lines() { grep -c -- "$1" "$2"; }   # lines of $2 holding $1 (a last line without newline counts)

judge_iverilog() {  # OUTDIR TB
  local log=$1/$2.iverilog.log
  need "$log"
  if [ -s "$log" ]; then
    sort "$log" | uniq -c | sort -rn | head -5
    fail "iverilog printed $(grep -c '' "$log") warning line(s) on $2.v"
  fi
}
ends() {  # LOG TB: the log's last line is vvp's $finish line of TB.v
  tail -n1 "$1" | grep -qE "(^|/)$2\.v:[0-9]+: \\\$finish called at [0-9]+" ||
    fail "$1 ends without vvp's \$finish line of $2.v (cut part-way, or the run stopped)"
}
judge_tb() {  # OUTDIR
  local log=$1/tb.log n m
  need "$log"
  grep -E "^(SIM|MISMATCH)" "$log" | head -12
  grep -q "^SIM PASS" "$log" && ! grep -q "^SIM FAIL" "$log" ||
    fail "gate-level simulation against the RTL: no SIM PASS line, or a SIM FAIL line (see $log)"
  n=$(lines "^MISMATCH" "$log")
  [ "$n" = 0 ] || fail "$n MISMATCH line(s) in $log: gate-level differs from the RTL"
  read -r n m < <(sed -nE 's/^SIM DELAYS: in ([0-9]+) of ([0-9]+) steps .*/\1 \2/p' "$log" | head -1)
  [ -n "${m:-}" ] || fail "no 'SIM DELAYS: in N of M steps' line in $log"
  [ "$n" -ge 1 ] || fail "no output lags its inputs: SIM DELAYS in $n of $m steps in $log (at least 1)"
  n=$(lines "TIMING VIOLATION" "$log")
  if [ "$n" != 0 ]; then
    grep -m3 "TIMING VIOLATION" "$log"
    fail "timing checks fired on the legal stimulus: $n TIMING VIOLATION line(s) in $log"
  fi
  ends "$log" tb
}
judge_tb_x() {  # OUTDIR
  local log=$1/tb_x.log n v
  need "$log"
  grep -E "^(XTEST|TIMING VIOLATION)" "$log"
  grep -q "^XTEST PASS" "$log" || fail "X cases: no XTEST PASS line (see $log)"
  n=$(lines "^XTEST FAIL" "$log")
  [ "$n" = 0 ] || fail "X cases: $n XTEST FAIL line(s) in $log"
  # Violations only in the late-change window, from both gates changed there.
  v=$(awk '/^XTEST MARK late-change/ { w = 1; l++; if (r) bad = 1 } /^XTEST MARK recovery/ { w = 0; r++; if (!l) bad = 1 }
           /TIMING VIOLATION/ { if (w) { if (/\.g_NAND3_PHS1\./) p++; if (/\.g_NAND3_DOM\./) d++ } else { out++; if (!at) at = NR } }
           END { printf "%d %d %d %d %d %d\n", (l == 1 && r == 1 && !bad), p, d, out, at, NR }' "$log")
  read -r marks p d out at _ <<< "$v"
  [ "$marks" = 1 ] || fail "tb_x.log lacks one 'XTEST MARK late-change' line followed by one 'XTEST MARK recovery' line: no late-change window (see $log)"
  [ "$out" = 0 ] || fail "$out TIMING VIOLATION line(s) outside the late-change window of $log (the first at line $at)"
  local miss=()
  [ "$p" -ge 1 ] || miss+=(g_NAND3_PHS1)
  [ "$d" -ge 1 ] || miss+=(g_NAND3_DOM)
  [ ${#miss[@]} = 0 ] || fail "the late change was not flagged by ${miss[*]}: no TIMING VIOLATION line of it between the late-change and recovery marks of $log"
  ends "$log" tb_x
}

if [ "${1:-}" = --judge ]; then
  [ $# = 2 ] || { echo "usage: sim.sh MODELS.v OUTDIR [ROUTED.v] | sim.sh --judge OUTDIR" >&2; exit 2; }
  out=$2
  [ -d "$out" ] || fail "no folder $out to judge"
  judge_iverilog "$out" tb; judge_iverilog "$out" tb_x
  echo "iverilog -gspecify: no warnings (tb.v, tb_x.v)"
  judge_tb "$out"
  judge_tb_x "$out"
  echo "SIM CHECKS PASS"
  exit 0
fi
[ $# = 2 ] || [ $# = 3 ] || { echo "usage: sim.sh MODELS.v OUTDIR [ROUTED.v] | sim.sh --judge OUTDIR" >&2; exit 2; }
model=$1 out=$2 net=${3:-$root/build/block/block/block_routed.v}
mkdir -p "$out"
[ -f "$model" ] && [ -f "$net" ] || fail "missing $model or $net"

for tb in tb tb_x; do
  extra=(); [ $tb = tb ] && extra=("$case/block_rtl.v")
  iverilog -g2012 -gspecify -o "$out/$tb.vvp" "$case/$tb.v" "${extra[@]}" "$net" "$model" \
    > "$out/$tb.iverilog.log" 2>&1 || { cat "$out/$tb.iverilog.log"; fail "iverilog failed on $tb.v"; }
  judge_iverilog "$out" $tb
done
echo "iverilog -gspecify: no warnings (tb.v, tb_x.v)"

vvp -n "$out/tb.vvp" > "$out/tb.log" 2>&1
judge_tb "$out"

vvp -n "$out/tb_x.vvp" > "$out/tb_x.log" 2>&1
judge_tb_x "$out"
echo "SIM CHECKS PASS"
