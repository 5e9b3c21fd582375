# ============================================================================
# Makefile   duffel-phase DQ slice: benches, tests and sign-off
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: lane test unit signoff pending plots lane-slow lane-fast lane-quiet strobe-mismatch clean layout ibis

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

# The configurations run side by side, each into its own log, which is
# printed when all have ended; a missing exit status counts as a failure.
signoff: layout ibis
	@rm -f build/signoff-*.log build/signoff-*.rc
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "==== $$config ===="; cat build/signoff-$$name.log || status=1; \
	    test "$$(cat build/signoff-$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
PDK     ?= sky130A
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout:
	mkdir -p build/gds && rm -f build/gds/pi6.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pi6.tcl </dev/null
	test -s build/gds/pi6.gds

# ----------------------------------------------------------------------------
# IBIS model
# ----------------------------------------------------------------------------
# `make -j 2 ibis` runs two corners at once.
IBIS_CORNERS := typical slow fast

ibis: $(addprefix ibis-tables-,$(IBIS_CORNERS))
	$(PYTHON) scripts/ibis_write.py $(addprefix build/ibis/,$(IBIS_CORNERS)) -o build/ibis/duffel_dq.ibs

ibis-tables-%:
	rm -rf build/ibis/$*
	$(SIGNOFF) sim signoff/duffel.toml ibis_tables --corner $* --out build/ibis/$*

# ----------------------------------------------------------------------------
# Longer sweeps, outside CI
# ----------------------------------------------------------------------------
strobe-mismatch:
	$(SIGNOFF) sim signoff/duffel.toml strobe --corner typical --samples 50 -j 4

# Both pi6 copies and their clock buffers draw their own mismatch in every
# sample, so the spacing error includes the two copies' independent skew.
.PHONY: pi-mismatch
pi-mismatch:
	$(SIGNOFF) sim signoff/duffel.toml pi --corner typical --at temp=27 --at vdd=1.8 --samples 7 -j 2 --out build/pi_mismatch

lane-quiet:
	$(SIGNOFF) sim signoff/duffel.toml lane_quiet --corner slow

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
MODEL_RUN ?= build/signoff/duffel.sim.model/spec/model/typical

plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py
	$(PYTHON) scripts/plot_write_eye.py
	$(or $(PYTHON_EXE),python3) scripts/plot_layout.py
	$(PYTHON) scripts/plot_training.py --from-run $(MODEL_RUN)
	$(PYTHON) scripts/plot_bathtub.py --from-run $(MODEL_RUN)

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

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
# These runs are outside CI. `make -k -j 2 crossed` keeps two runs going and
# goes on past a case that fails.
.PHONY: crossed

CROSSED_RUNS := slicer_A slicer_B slicer_C_low slicer_C_high slicer_D_slow slicer_D_fast \
                demux_A demux_B demux_C_low demux_C_high demux_D_slow demux_D_fast \
                codestep_A codestep_B codestep_C_low codestep_C_high codestep_D_slow codestep_D_fast \
                pi_A pi_B pi_C_low pi_C_high pi_D_slow pi_D_fast \
                channel_C_low channel_C_high

CROSSED_CONFIG_A      := signoff/duffel.toml
CROSSED_CONFIG_B      := signoff/duffel.toml
CROSSED_CONFIG_C_low  := crossed/duffel_crossed.toml
CROSSED_CONFIG_C_high := crossed/duffel_crossed.toml
CROSSED_CONFIG_D_slow := signoff/duffel.toml
CROSSED_CONFIG_D_fast := signoff/duffel.toml

CROSSED_CORNER_A      := --corner slow --at temp=-40
CROSSED_CORNER_B      := --corner fast --at temp=125 --at vdd=1.71 --at vddq=1.71
CROSSED_CORNER_C_low  := --corner slow_passives_low
CROSSED_CORNER_C_high := --corner fast_passives_high
CROSSED_CORNER_D_slow := --corner slow --at vddq=1.89
CROSSED_CORNER_D_fast := --corner fast --at vddq=1.71

crossed_bench = $(firstword $(subst _, ,$(1)))
crossed_case  = $(patsubst $(call crossed_bench,$(1))_%,%,$(1))

crossed: $(addprefix crossed-,$(CROSSED_RUNS))

crossed-%:
	$(SIGNOFF) sim $(CROSSED_CONFIG_$(call crossed_case,$*)) $(call crossed_bench,$*) \
	    $(CROSSED_CORNER_$(call crossed_case,$*)) -j 1 --out build/crossed/$*

# ----------------------------------------------------------------------------
# Planted 8-code search offset on the idealised model, outside CI
# ----------------------------------------------------------------------------
.PHONY: search-offset

search-offset:
	rm -rf build/search_offset && mkdir -p build/search_offset/tree/run
	cp -r rtl model tb scripts build/search_offset/tree/
	cd build/search_offset/tree && patch -p1 < ../../../tests/faults/search_offset_8.patch
	cd build/search_offset/tree && $(PYTHON) -c "import sys; sys.path.insert(0, 'scripts'); \
	from duffel import model_run, lock_measure; \
	worst, median, failed, starts = lock_measure.lock_figures(model_run.run_starts('model/ideal_params.txt', 'run', 200)); \
	print(f'search offset of 8 codes: lock_wclk = {worst}, median = {median}, failed_starts = {failed} of {starts}')"

# ----------------------------------------------------------------------------
# Logic flow
# ----------------------------------------------------------------------------
.PHONY: flow ser4-timing

# Runs the stock OpenROAD flow in build/flow and rewrites flow/tx_output_delay.txt.
flow:
	$(PYTHON) flow/flow.py --update

ser4-timing:
	@set -e; for corner in typical slow fast; do \
	    $(SIGNOFF) sim signoff/duffel.toml ser4_timing --corner $$corner --out build/ser4_timing/$$corner; done
