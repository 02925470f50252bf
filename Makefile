# branchsense — build the library (make) and run every check (make test).
# Needs a chip machine: PDK_ROOT with ihp-sg13g2, KLayout (+ $PYTHON_EXE with
# klayout.db), Magic, ngspice, OpenROAD, cargo. Crates come from crates.io
# (Cargo.lock).

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
# Where this machine keeps the Rust toolchain and ORFS: an empty HOME finds
# no toolchain of its own ("rustup could not choose a version of cargo").
export RUSTUP_HOME ?= /root/.rustup
export CARGO_HOME ?= /root/.cargo
export FLOW_HOME ?= /opt/orfs/flow

BIN := target/release/branchsense
SRC := $(shell find src -name '*.rs') Cargo.toml Cargo.lock
GEN := template/branchsense.toml $(wildcard tests/cases/*.toml)
LIBS := branchsense_typ_1p20V_25C.lib branchsense_slow_1p08V_125C.lib

JOBS ?= $(shell nproc)
TADL := $(basename $(notdir $(wildcard tests/cases/vectors/*.txt)))
DOM := NAND3_DOM NAND5_DOM NAND7_DOM NAND9_DOM

.PHONY: all lib views test drc lvs list pnr block report clean

all: lib

$(BIN): $(SRC)
	cargo build --release --locked

# Build every cell into build/, extract it (Magic, C only), characterize it
# (ngspice, tt and slow; prints the time), write the datasheets of the
# clocked cells (reports/datasheets, pictures in build/datasheets) and
# refresh the committed LEF, Liberty and Verilog in lib/.
lib: $(BIN) $(GEN)
	$(BIN) build --out build
	flows/extract.sh build/branchsense.gds build/branchsense.cdl build/ext
	$(BIN) char --out build
	$(BIN) datasheet --out build --reports reports
	cp build/branchsense.lef build/branchsense.v $(addprefix build/,$(LIBS)) lib/

# The area and delay record (reports/area.md, area.csv): every-vector
# benches of the TADL, DCVS and domino cells, the kit compositions, leakage.
report: lib
	$(BIN) prep --out build $(TADL) $(DOM) SDL_N SDL_P
	python3 flows/tadl/vectors.py run --corner tt --corner slow --jobs $(JOBS) $(TADL)
	python3 flows/tadl/domino.py --corner tt --corner slow --jobs $(JOBS) --netlist-dir build/prep $(DOM)
	python3 flows/report/kit.py --out build/report/kit.json --jobs $(JOBS)
	python3 flows/report/report.py

# The cell views P&R needs (GDS, LEF, CDL): `branchsense build`, no characterization.
VIEWS := build/branchsense.gds build/branchsense.lef build/branchsense.cdl
$(VIEWS) &: $(BIN) $(GEN)
	$(BIN) build --out build
views: $(VIEWS)

# Place, route and sign off a structural netlist of library cells:
#   make block NETLIST=my.v TOP=name [CLOCK=clk] [PERIOD=ns] [SDC=f] [UTIL=u]
# Outputs in build/block/<name>/. The netlist is checked first, before
# anything is built or written (bad input: one line on stderr, exit 1).
block:
	@flows/block/run.sh --check-only "$(NETLIST)" "$(TOP)" "$(CLOCK)" "$(PERIOD)" > /dev/null
	@$(MAKE) -s --no-print-directory views
	@flows/block/run.sh "$(NETLIST)" "$(TOP)" "$(CLOCK)" "$(PERIOD)"

# The block of every library cell (a client of `make block`) and its
# gate-level simulation against its RTL.
pnr: lib
	flows/pnr/run.sh

list: $(BIN)
	$(BIN) list

# Kit DRC of every cell between TAPs and of the abutment array.
drc: lib
	flows/drc.sh build/check/drc_top.gds DRC_TOP build/drc

# Kit LVS of every cell (between TAPs) against its intent CDL.
lvs: lib
	@for c in build/check/lvs/*_TAPPED.cdl; do t=$$(basename $$c .cdl); \
	  flows/lvs.sh build/check/lvs/$$t.gds $$c $$t build/lvs/$$t || exit 1; done

# Every check; ends with "N passed, N failed".
test: $(BIN)
	flows/test.sh

clean:
	rm -rf build target
