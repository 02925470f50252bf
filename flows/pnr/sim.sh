#!/usr/bin/env bash
# Gate-level simulation of the routed block with the cell models' specify
# delays and timing checks (Icarus, -gspecify):
#
#   flows/pnr/sim.sh MODELS.v OUTDIR [ROUTED.v]
#
#  1. both test benches compile without a single warning (Icarus warns
#     "Timing checks are not supported" for every specify check it would
#     ignore; the models check their windows in behavioural code under
#     __ICARUS__ instead, so a warning means a check is not performed);
#  2. tests/cases/block/tb.v: 4000 random vectors, gate-level == RTL at the
#     end of each 5 ns step, outputs lagging their inputs (nonzero delays),
#     and no timing violation on its legal stimulus;
#  3. tests/cases/block/tb_x.v: a late input change is flagged (violations
#     of NAND3_PHS1 and NAND3_DOM, only there) and gives X on H/HB and on
#     Q; an X input at the evaluation edge reaches Q.
# Exit 0 when all hold; the first failure is printed as "SIM CHECK FAIL: ...".
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
model=$1 out=$2 net=${3:-$root/build/block/block/block_routed.v}
case=$root/tests/cases/block
mkdir -p "$out"
fail() { echo "SIM CHECK FAIL: $*"; exit 1; }
[ -f "$model" ] && [ -f "$net" ] || fail "missing $model or $net"

for tb in tb tb_x; do
  extra=(); [ $tb = tb ] && extra=("$case/block_rtl.v")
  iverilog -g2012 -gspecify -o "$out/$tb.vvp" "$case/$tb.v" "${extra[@]}" "$net" "$model" \
    > "$out/$tb.iverilog.log" 2>&1 || { cat "$out/$tb.iverilog.log"; fail "iverilog failed on $tb.v"; }
  if [ -s "$out/$tb.iverilog.log" ]; then
    sort "$out/$tb.iverilog.log" | uniq -c | sort -rn | head -5
    fail "iverilog printed $(wc -l < "$out/$tb.iverilog.log") warning line(s) on $tb.v"
  fi
done
echo "iverilog -gspecify: no warnings (tb.v, tb_x.v)"

vvp -n "$out/tb.vvp" > "$out/tb.log" 2>&1
grep -E "^(SIM|MISMATCH)" "$out/tb.log" | head -12
grep -q "^SIM PASS" "$out/tb.log" || fail "gate-level simulation against the RTL (see $out/tb.log)"
if grep -q "TIMING VIOLATION" "$out/tb.log"; then
  grep -m3 "TIMING VIOLATION" "$out/tb.log"
  fail "timing checks fired on the legal stimulus"
fi

vvp -n "$out/tb_x.vvp" > "$out/tb_x.log" 2>&1
grep -E "^(XTEST|TIMING VIOLATION)" "$out/tb_x.log"
grep -q "^XTEST PASS" "$out/tb_x.log" || fail "X cases (see $out/tb_x.log)"
# Violations only in the late-change window, from both gates changed there.
awk '/XTEST MARK late-change/ { w = 1 } /XTEST MARK recovery/ { w = 0 }
     /TIMING VIOLATION/ { if (w) { n++; if (/g_NAND3_PHS1/) p = 1; if (/g_NAND3_DOM/) d = 1 } else out++ }
     END { exit !(n > 0 && p && d && out == 0) }' "$out/tb_x.log" ||
  fail "the late change was not flagged by both gates, or a violation came outside its window"
echo "SIM CHECKS PASS"
