#!/usr/bin/env bash
# The block of every library cell: one client of `make block`.
#
#   flows/pnr/run.sh            (from anywhere; needs `make lib` done first)
#
# Stages: generate the structural netlist (gen_block.py -> build/pnr/block.v),
# `make block`'s flow on it (flows/block/run.sh: P&R with CTS, signals on
# Metal2-Metal4, GDS, kit DRC, antennas (OpenROAD check_antennas on our
# LEF's pin data, the kit's KLayout antenna deck), Magic + netgen LVS,
# OpenSTA at every corner, the routed netlist elaborated with the timed
# models; outputs in build/block/block/), then the checks only this block
# has: every library cell is placed in the routed DEF, and the gate-level
# Icarus simulation of the routed netlist with the models' specify delays
# and timing checks (flows/pnr/sim.sh: tb.v against
# tests/cases/block/block_rtl.v, the X cases of tb_x.v; no iverilog
# warning; its files in build/pnr/sim/). Exits non-zero at the first failure.
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cd "$root"
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
IN=build/pnr
TOP=block
OUT=build/block/$TOP
LIB=${VIEWS:-build/branchsense}
# the timed models: those beside the Liberty make block times the block with
MODELS=${MODELS:-${LIBERTY_DIR:-lib}/branchsense.v}
CASE=tests/cases/block
for t in iverilog vvp; do
  command -v "$t" > /dev/null || { echo "run.sh: $t not on PATH" >&2; exit 1; }
done
mkdir -p "$IN"
rm -rf "$IN/sim"

echo "== gen ..."
python3 "$here/gen_block.py" "$IN/$TOP.v" > "$IN/gen.log" 2>&1 || { cat "$IN/gen.log"; exit 1; }
head -1 "$IN/gen.log" | sed 's/^/   /'

# Constraints (flows/spec.py, from tests/cases/spec.toml) in two parts
# that share no path: the clocked section on pclk (pa and xa change while
# pclk is low, a fraction of the period after its fall; its outputs, H/HB
# through BUF_1, latch Q/QB, domino Y, captured at the rising edge), and
# the buffer and inverter chains (d, e -> q, r), the CLKBUF tree (clk -> ck)
# and the ties, input to output against a virtual clock of the period.
python3 "$root/flows/spec.py" sdc --clock pclk --unclocked-inputs 'clk d[*] e[*]' \
  --unclocked-outputs 'ck[*] q[*] r[*] t_hi t_lo t_hin t_lob' --out "$IN/$TOP.sdc" || exit 1
SDC=$IN/$TOP.sdc MODELS=$MODELS "$root/flows/block/run.sh" "$IN/$TOP.v" "$TOP" pclk ||
  { echo "PNR FLOW FAILED (make block)"; exit 1; }

# Every cell of the library must be placed in the routed block (a block that
# uses every cell): MACROs of our LEF against DEF COMPONENTS (cells_placed.py).
echo "== cells ..."
python3 "$here/cells_placed.py" "$LIB.lef" "$OUT/$TOP.def" | sed 's/^/   /'
[ "${PIPESTATUS[0]}" = 0 ] || { echo "PNR FLOW FAILED"; exit 1; }

echo "== sim ..."
if "$here/sim.sh" "$MODELS" "$IN/sim" "$OUT/${TOP}_routed.v" > "$IN/sim.log" 2>&1; then
  echo "   $(grep -m1 '^SIM PASS' "$IN/sim.log" | sed 's/ at the end.*//'); $(grep -m1 '^XTEST PASS' "$IN/sim.log" | sed 's/: .*//')"
else
  tail -15 "$IN/sim.log" | sed 's/^/   | /'; echo "PNR FLOW FAILED (sim)"; exit 1
fi
echo "PNR FLOW PASSED"
