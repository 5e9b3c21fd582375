# ============================================================================
# Makefile   duffel-phase DQ slice: benches, tests and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lane test unit signoff pending plots lane-slow lane-fast lane-quiet strobe-mismatch clean

# ----------------------------------------------------------------------------
# Read lane at typical
# ----------------------------------------------------------------------------
lane:
	$(SIGNOFF) sim signoff/duffel.toml lane --corner typical

lane-slow:
	$(SIGNOFF) sim signoff/duffel.toml lane --corner slow

lane-fast:
	$(SIGNOFF) sim signoff/duffel.toml lane --corner fast

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q -rxX tests

pending:
	@echo "==== signoff/pending: open items ===="
	@cat signoff/pending
	@echo "====================================="

signoff:
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------
strobe-mismatch:
	$(SIGNOFF) sim signoff/duffel.toml strobe --corner typical --samples 50 -j 4

lane-quiet:
	$(SIGNOFF) sim signoff/duffel.toml lane_quiet --corner slow

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
VERILATOR ?= verilator
YOSYS     ?= yosys
RTL       := $(wildcard rtl/*.sv)

.PHONY: rtl-lint rtl-synth

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module duffel_logic $(RTL)

rtl-synth:
	@mkdir -p build
	$(YOSYS) -q -p "read_slang $(RTL) --top duffel_logic; synth -top duffel_logic; select -assert-none t:\$$*latch* t:\$$_DLATCH*; tee -o build/rtl_synth.txt stat"

# ----------------------------------------------------------------------------
# Model and logic
# ----------------------------------------------------------------------------
.PHONY: logic

logic:
	$(SIGNOFF) sim signoff/duffel.toml logic --out build/sim_model
