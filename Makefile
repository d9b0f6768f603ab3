# ============================================================================
# Makefile : build, test and sign-off of savant-blixer
# ============================================================================
PYTHON  ?= python3
BUILD   := build
SIGNOFF := signoff/blixer.toml

.PHONY: settled all rtl layout layout-png flow flow-png test check signoff main blocker stretch logic logic-package model-parameters model-records plots clean lo-offset lo-residual

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

all: rtl

# ----------------------------------------------------------------------------
# Calibration logic for ngspice d_cosim
# ----------------------------------------------------------------------------
rtl: $(BUILD)/cal_sar.vvp

$(BUILD)/cal_sar.vvp: rtl/cal_sar.sv benches/logic/cal_sar_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s cal_sar_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Layout of the core: Magic draws it, KLayout adds EXTBlock over the rppd,
# Magic extracts it with parallel devices merged
# ----------------------------------------------------------------------------
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/core.gds $(BUILD)/layout/core_pex.spice

$(BUILD)/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > $(BUILD)/layout/magic.log 2>&1 \
	    || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	@grep -q '^core: ' $(BUILD)/layout/magic.log || { tail -n 20 $(BUILD)/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Merged flat extraction, the netlist that the benches simulate
$(BUILD)/layout/core_pex.spice: $(BUILD)/layout/core.gds layout/pex.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pex.tcl > $(BUILD)/layout/pex.log 2>&1 \
	    || { tail -n 20 $(BUILD)/layout/pex.log; exit 1; }
	@grep -q '^core_pex: ' $(BUILD)/layout/pex.log || { tail -n 20 $(BUILD)/layout/pex.log; exit 1; }

# The layout picture of the documents
layout-png: layout
	$(PYTHON_EXE) doc/plots/layout_png.py $(BUILD)/layout/core.gds doc/core_layout.png

# ----------------------------------------------------------------------------
# Calibration logic through the kit's stock OpenROAD flow, then its slack and
# routing figures from the flow's final reports
# ----------------------------------------------------------------------------
FLOW_WORK  ?= $(BUILD)/flow
FLOW_CORES ?= 2
FLOW_GDS   := $(FLOW_WORK)/results/ihp-sg13g2/cal_sar/base/6_final.gds

# Yosys's ABC hangs on a long TMPDIR, so the flow runs with /tmp.
flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	@mkdir -p $(FLOW_WORK)
	@rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	@TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
	    WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -n 20 $(FLOW_WORK)/flow.log >&2; echo "flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }
	@$(PYTHON) -m blixer.flow_report $(FLOW_WORK)

# The layout picture of the documents, from the last make flow
flow-png:
	@test -f $(FLOW_GDS) || { echo "$(FLOW_GDS) is missing: run make flow first" >&2; exit 1; }
	$(PYTHON_EXE) doc/plots/flow_png.py $(FLOW_GDS) doc/cal_sar_layout.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: rtl
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
# item stands on signoff/pending, which is printed after the run. The
# core's configuration runs beside the receiver's at a lower priority, so
# that it takes most of its time from the cores that the receiver's last
# runs leave idle: the receiver's three whole-circuit main runs set the
# wall time.
signoff: rtl layout
	@mkdir -p $(BUILD)
	@nice -n 10 signoff run signoff/core.toml -j 4 > $(BUILD)/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/blixer.toml 2>&1 | tee $(BUILD)/signoff_blixer.log; \
	wait $$core; \
	cat $(BUILD)/signoff_core.log; \
	for name in core blixer; do \
	    tail -n 1 $(BUILD)/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	done

check: test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

main: rtl
	signoff sim $(SIGNOFF) main --corner tt

# The logic bench and reset test in Icarus (the bench compiles the RTL itself)
logic:
	signoff sim $(SIGNOFF) logic --corner tt --out $(BUILD)/logic

# The model's parameters at tt from the model bench of the last sign-off run
MODEL_RUN ?= the sign-off run of commit $$(git rev-parse --short HEAD)
model-parameters:
	$(PYTHON) -m blixer.model_bench keep $(BUILD)/signoff/blixer/spec/model/tt/model_parameters.json "$(MODEL_RUN)"

# The model's records, too long for CI: the model bench at each corner, its
# parameters kept, then the tables of doc/model_records.rst
RECORD_CORNERS := tt ss_cold ff_hot
# signoff sim exits non-zero on a missed row, which a record keeps, so the
# step after it checks that every corner's parameters were written.
model-records: rtl layout
	-signoff sim $(SIGNOFF) model --corner $$(echo $(RECORD_CORNERS) | tr ' ' ,) -j 3 --out $(BUILD)/model_records \
	    2>&1 | tee $(BUILD)/model_records.log
	for corner in $(RECORD_CORNERS); do \
	    $(PYTHON) -m blixer.model_bench keep $(BUILD)/model_records/spec/model/$$corner/model_parameters.json \
	        "the make model-records run of commit $$(git rev-parse --short HEAD)" || exit 1; \
	done
	$(PYTHON) -m blixer.records $(RECORD_CORNERS)

# The model's figures for the logic bench, committed with their generator
logic-package:
	$(PYTHON) -m blixer.logic_package

# The wake with an in-band blocker during calibration, a recorded run outside
# CI: the residual offset after ready at each blocker level (dBm available).
BLOCKER_LEVELS := -50,-30

blocker: rtl
	@mkdir -p $(BUILD)
	signoff sim $(SIGNOFF) blocker --corner tt --at level=$(BLOCKER_LEVELS) -j 2 \
	    --out $(BUILD)/blocker 2>&1 | tee $(BUILD)/blocker.log
	@grep -E 'level|residual_[iq]_mv|t_ready_ns|bias_error_pct|calibration failed' $(BUILD)/blocker.log

# The value each of main's read trial codes settles to, at every corner, from
# the main runs of a sign-off run of the same sources (MAIN_RUN); kept in
# blixer/settled/ for main's post script, which prints each read strobe
# beside it. A recorded run outside CI.
MAIN_RUN ?= $(BUILD)/signoff/blixer/spec/main
settled: rtl layout
	@test -f $(MAIN_RUN)/tt/main.txt || { echo "no main run in $(MAIN_RUN)" >&2; exit 1; }
	MAIN_RUN=$(abspath $(MAIN_RUN)) signoff sim benches/dev/dev.toml settled --corner tt,ss_cold,ff_hot \
	    -j 3 --out $(BUILD)/settled 2>&1 | tee $(BUILD)/settled.log
	@mkdir -p blixer/settled
	for corner in tt ss_cold ff_hot; do \
	    cp $(BUILD)/settled/spec/settled/$$corner/settled.json blixer/settled/$$corner.json || exit 1; done

# The IF offset with the LO running and the mismatch drawn, muted and
# unmuted, twenty samples at each sign-off corner; a recorded run outside CI
# (60 runs, each 8 to 20 minutes on a shared machine). doc/lo_offset.rst gives its
# results, and lo-residual calibrates the worst sample of each corner.
LO_OFFSET_JOBS ?= 8
LO_OFFSET_RUN_NAME ?= the make lo-offset run of commit $$(git rev-parse --short HEAD)
# the lo_offset run's spec folders, with commas between them if its corners ran apart
LO_OFFSET_SPEC ?= $(BUILD)/lo_offset/spec
lo-offset: rtl layout
	@mkdir -p $(BUILD)
	-signoff sim benches/lo_offset.toml lo_offset -j $(LO_OFFSET_JOBS) \
	    --out $(BUILD)/lo_offset 2>&1 | tee $(BUILD)/lo_offset.log
	$(PYTHON) doc/plots/lo_offset_table.py "$(LO_OFFSET_RUN_NAME)" doc/lo_offset.rst $(LO_OFFSET_SPEC)

lo-residual: rtl layout
	-LO_OFFSET_RUN=$(LO_OFFSET_SPEC) signoff sim benches/lo_offset.toml lo_residual -j 3 \
	    --out $(BUILD)/lo_residual 2>&1 | tee $(BUILD)/lo_residual.log
	$(PYTHON) doc/plots/lo_offset_table.py "$(LO_OFFSET_RUN_NAME)" doc/lo_offset.rst $(LO_OFFSET_SPEC) \
	    "the make lo-residual run of commit $$(git rev-parse --short HEAD)" $(BUILD)/lo_residual/spec

# The stretch benches at tt: two-tone IIP3 and the strike beside its twin
stretch: rtl layout
	signoff sim $(SIGNOFF) iip3 strike --corner tt --out $(BUILD)/stretch

# Each block's shortest bench at the crossings of the specification's ranges,
# a recorded run outside CI; doc/crossings.rst gives its results.
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs

crossings: rtl
	@mkdir -p $(BUILD)
	-signoff sim benches/crossings.toml startup cmfb offset lo_mismatch --corner $(CROSSINGS) \
	    --samples 2 --out $(BUILD)/crossings 2>&1 | tee $(BUILD)/crossings.log
	-signoff sim benches/crossings.toml rx --corner $(CROSSINGS) \
	    --at frf=2.44e9 --out $(BUILD)/crossings_rx 2>&1 | tee -a $(BUILD)/crossings.log
	$(PYTHON) doc/plots/crossings_table.py "the make crossings run of commit $$(git rev-parse --short HEAD)" \
	    doc/crossings.rst $(BUILD)/crossings.log $(BUILD)/crossings/spec $(BUILD)/crossings_rx/spec

# The datasheet plot, from the main bench of the last sign-off run
PLOT_RUN ?= sign-off run of commit $$(git rev-parse --short HEAD)
plots:
	$(PYTHON) doc/plots/plot_main.py $(BUILD)/signoff/blixer/spec/main/tt/main.txt doc/main_tt.png \
	    "main at tt, extracted core: enable low 47.5 to 87.5 ns, -50 dBm at 2.440 GHz from 1005 ns"
	$(PYTHON) doc/plots/datasheet_plots.py $(BUILD)/signoff/blixer/spec doc "$(PLOT_RUN)"

clean:
	rm -rf $(BUILD)
