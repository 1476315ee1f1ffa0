# ============================================================================
# Makefile          Lap counter synthesis, flow, netlist and checks
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2

YOSYS    ?= yosys
NGSPICE  ?= ngspice
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

BUILD    ?= build/logic

STDCELL     := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE  := $(STDCELL)/spice/sg13g2_stdcell.spice
SPICEINIT   := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

RTL         := rtl/lap_counter.sv
CHECK_DECK  := tests/logic/lap_counter_check.sp
GATES       := $(BUILD)/lap_counter.v
NETLIST     := $(BUILD)/lap_counter.sp
CHECK_RUN   := $(BUILD)/check
SIM_RUN     := $(BUILD)/sim

export PDK_ROOT

.DELETE_ON_ERROR:
.PHONY: synth flow netlist logic-check logic-test test clean crossings layout layout-figure lvs-netlist

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

synth: $(GATES)

# abc hangs unless TMPDIR and TERM are set.
$(GATES): $(RTL) scripts/synth.tcl
	mkdir -p $(BUILD)
	RTL="$(RTL)" TOP=lap_counter LIBERTY="$(LIBERTY)" NETLIST="$@" \
	  TMPDIR=/tmp TERM=$${TERM:-xterm} \
	  $(YOSYS) -q -l $(BUILD)/synth.log -c scripts/synth.tcl < /dev/null
	@awk '/Printing statistics/ { keep = 1; text = "" } keep { text = text $$0 "\n" } \
	  /Chip area/ { keep = 0 } END { printf "%s", text }' $(BUILD)/synth.log

# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------

# The benches keep the synthesised gates. With the routed netlist's loads the
# puf bench stopped on the time step (OCPUF design failures, "The routed
# counter in the whole-macro benches").
netlist: $(NETLIST)

$(NETLIST): $(GATES) scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $(GATES) -o $@ \
	  --cells $(CELL_SPICE) --liberty $(LIBERTY)

# ----------------------------------------------------------------------------
# OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_BUILD   ?= build/flow
FLOW_SOURCES := $(RTL) $(wildcard flow/*)
ROUTED       := $(FLOW_BUILD)/results/ihp-sg13g2/lap_counter/base/6_final.cdl

flow: $(ROUTED)

$(ROUTED): $(FLOW_SOURCES)
	flow/run.sh $(FLOW_BUILD)

# ----------------------------------------------------------------------------
# Transistor-level check
# ----------------------------------------------------------------------------

logic-check: $(NETLIST)
	rm -rf $(CHECK_RUN)
	mkdir -p $(CHECK_RUN)
	cp $(SPICEINIT) $(CHECK_RUN)/.spiceinit
	cp $(CHECK_DECK) $(CHECK_RUN)/lap_counter_check.sp
	cp $(NETLIST) $(CHECK_RUN)/lap_counter.sp
	(cd $(CHECK_RUN) && PDK=$(PDK) $(NGSPICE) -b lap_counter_check.sp > ngspice.log 2>&1); \
	  status=$$?; \
	  grep -E '^(lap_counter_check:|Error)' $(CHECK_RUN)/ngspice.log || tail -n 20 $(CHECK_RUN)/ngspice.log; \
	  test $$status -eq 0 && grep -q '^lap_counter_check: PASS' $(CHECK_RUN)/ngspice.log

# ----------------------------------------------------------------------------
# Icarus testbench, on the RTL and on the synthesised gates
# ----------------------------------------------------------------------------

# The logic bench runs both testbenches on the RTL and on the gates, and
# prints the failures and unknown outputs summed over the four runs.
logic-test: $(GATES)
	mkdir -p $(SIM_RUN)
	SIGNOFF_DIR=$(SIM_RUN) $(PYTHON) benches/logic.py > $(SIM_RUN)/figures.txt
	@cat $(SIM_RUN)/figures.txt
	@grep -qx 'failures = 0' $(SIM_RUN)/figures.txt && grep -qx 'unknown_outputs = 0' $(SIM_RUN)/figures.txt \
	  || { echo "logic-test: the logic bench failed, see the logs in $(SIM_RUN)"; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# The delay array and its tiles, one script a block, on the kit's PCells.
# A block's script places the tiles of the blocks below it, so every GDS
# depends on every script.
LAYOUT_CELLS   := delay_cell delay_dummy tg_mux8 select_driver ring_stage delay_array
LAYOUT_SCRIPTS := $(wildcard layout/*.py)

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py $(LAYOUT_SCRIPTS)
	$(KLAYOUT_PYTHON) $<

# The array's hierarchy in one file, for the array's own configuration
LVS_SOURCES := $(addprefix spice/,delay_cell.sp delay_dummy.sp tg_mux8.sp select_driver.sp ring_stage.sp delay_array.sp)

lvs-netlist: build/lvs/delay_array.sp

build/lvs/delay_array.sp: $(LVS_SOURCES)
	mkdir -p $(@D)
	{ echo "* delay_array for LVS, written by make lvs-netlist from spice/"; cat $^; } > $@

# The datasheet's picture of the array, committed
layout-figure: build/layout/delay_array.gds
	$(KLAYOUT_PYTHON) scripts/plot_layout.py $< doc/figures/delay_array.png

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------

# Each block's shortest bench once at the crossings of the specification's
# ranges; writes doc/crossings.rst. CROSSING_BENCHES narrows the set.
CROSSING_BENCHES ?= ring free_run startup stage gates

crossings:
	$(PYTHON) scripts/crossings.py --jobs 2 --benches $(CROSSING_BENCHES)

# ----------------------------------------------------------------------------
# Model against the transistors, outside CI
# ----------------------------------------------------------------------------

# The puf bench with the model's collapse count beside the transistors' at
# the corners away from typical and at the two supply crossings, each corner
# in a folder of its own. summary.txt gathers the count figures of every
# sample, and a sample that prints either of them not at all fails the
# target.
MODEL_CHECK_CORNERS ?= ss_cold ff_hot ss_cold_high ff_hot_low
MODEL_CHECK_JOBS    ?= 2
MODEL_CHECK_RUN     := build/model_check

.PHONY: model-whatif

# Error rate with the model's terms scaled, on one model bench run folder
model-whatif: model
	test -n "$(RUN)" || { echo "make model-whatif RUN=<model run folder>"; exit 1; }
	$(PYTHON) scripts/model_whatif.py $(RUN) --thresh 16 12 10 8

.PHONY: model-check

model-check: model $(NETLIST) layout
	rm -rf $(MODEL_CHECK_RUN)
	mkdir -p $(MODEL_CHECK_RUN)
	status=0; \
	for corner in $(MODEL_CHECK_CORNERS); do \
	  PUF_AGREEMENT=1 signoff sim crossings/ocpuf.toml puf --corner $$corner \
	    -j $(MODEL_CHECK_JOBS) --out $(MODEL_CHECK_RUN)/$$corner \
	    > $(MODEL_CHECK_RUN)/$$corner.log 2>&1 || status=1; \
	  logs=$$(ls $(MODEL_CHECK_RUN)/$$corner/spec/puf/*/command.log 2>/dev/null); \
	  test -n "$$logs" \
	    || { echo "$$corner: no puf run, see $(MODEL_CHECK_RUN)/$$corner.log" \
	         >> $(MODEL_CHECK_RUN)/summary.txt; status=1; }; \
	  for log in $$logs; do \
	    for figure in count_error_pct count_bias_pct; do \
	      grep -H -E "^$$figure = " $$log >> $(MODEL_CHECK_RUN)/summary.txt \
	        || { echo "$$log: no $$figure" >> $(MODEL_CHECK_RUN)/summary.txt; status=1; }; \
	    done; \
	  done; \
	done; \
	cat $(MODEL_CHECK_RUN)/summary.txt; \
	exit $$status

# ----------------------------------------------------------------------------
# Ring period over temperature and supply, outside CI
# ----------------------------------------------------------------------------

# The ring bench at the typical process over the specification's ranges of
# temperature and supply, for the datasheet's period figure. Its folder is
# not committed.
SWEEP_TEMPS := -40,27,125
SWEEP_VDDS  := 1.08,1.2,1.32
SWEEP_JOBS  ?= 2
SWEEP_RUN   := build/period_sweep

.PHONY: period-sweep

period-sweep: layout
	signoff sim signoff/ocpuf.toml ring --corner tt --at temp=$(SWEEP_TEMPS) \
	  --at vdd=$(SWEEP_VDDS) -j $(SWEEP_JOBS) --out $(SWEEP_RUN)

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

# Verilator unrolls loops around the inlined random draws into hundreds of
# megabytes of C++ unless unrolling is held to one iteration.
VERILATOR     ?= verilator
MODEL_BUILD   := build/model
MODEL_SOURCES := rtl/ocpuf_model.sv model/records.sv model/records.cpp

.PHONY: model

model: $(MODEL_BUILD)/ocpuf_records

$(MODEL_BUILD)/ocpuf_records: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --binary --timing --unroll-count 1 -CFLAGS -O2 -j 2 --top-module records \
	  --Mdir $(MODEL_BUILD)/obj -o ocpuf_records $(MODEL_SOURCES) > $(MODEL_BUILD)/verilate.log 2>&1 \
	  || { tail -n 40 $(MODEL_BUILD)/verilate.log; exit 1; }
	cp $(MODEL_BUILD)/obj/ocpuf_records $@

# ----------------------------------------------------------------------------
# Datasheet figures
# ----------------------------------------------------------------------------

# The figures of doc/figures from a sign-off run's spec folder and the period
# sweep's. The error and histogram figures run the model's records on the
# parameters that the run fitted.
RUNS         ?= build/signoff/ocpuf/spec
SWEEP        ?= $(SWEEP_RUN)/spec
FIGURES_JOBS ?= 2

.PHONY: figures

figures: model layout-figure
	$(PYTHON) scripts/datasheet_figures.py $(RUNS) --sweep $(SWEEP) \
	  --records $(MODEL_BUILD)/ocpuf_records --jobs $(FIGURES_JOBS) --out doc/figures

# ----------------------------------------------------------------------------
# Python tests
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD) $(FLOW_BUILD)
