# ------------------------------------------------------------------------------------------
# Makefile   LifelineRx build, benches and sign-off
# ------------------------------------------------------------------------------------------
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all setup lane offset offset-errors channels model-params test pytest signoff plots clean budget adapt eyescan wireload2x datasheet \
        logic logic-standin logic-lint flow flow-figures

all: test

# ---- python packages ----
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ---- lane: blocks, model, RTL training, transistor decks of both channels ----
lane:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lifelinerx.lane --workdir build/lane_$(CORNER)
	$(PYTHON) -m lifelinerx.plots --lane build/lane_$(CORNER) --target-dir build/lane_$(CORNER) --run "make lane CORNER=$(CORNER)"

# ---- generated inputs ----
channels:
	$(PYTHON) -m lifelinerx.channel

model-params:
	$(PYTHON) -m lifelinerx.model --write benches/model_tt.json --workdir build/model_params

offset:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lifelinerx.offset --workdir build/offset_$(CORNER)

offset-errors:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lifelinerx.offset --errors --workdir build/offset_errors_$(CORNER)

plots:
	$(PYTHON) -m lifelinerx.plots --lane build/lane_tt --target-dir doc --run "make lane CORNER=tt"

# ---- training logic ----
LOGIC_MODEL ?= benches/model_tt.json
RTL         := $(wildcard rtl/*.sv)

logic:
	$(PYTHON) -m lifelinerx.logic_bench --model $(LOGIC_MODEL) --workdir build/logic

logic-standin:
	$(PYTHON) -m lifelinerx.logic_bench --sampler standin --model tests/cases/standin_tt.toml --workdir build/logic_standin

logic-lint:
	verilator --lint-only -Wall --top-module lrx_logic $(RTL)
	yosys -q -p 'read_slang $(RTL) --top lrx_logic; synth -top lrx_logic -flatten; check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR*'

# ---- OpenROAD flow of the logic, out of tree in build/flow ----
FLOW_HOME ?= /opt/orfs/flow
FLOW_JOBS ?= 2

flow:
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow NUM_CORES=$(FLOW_JOBS)

flow-figures:
	$(PYTHON) -m lifelinerx.flow --workdir build/flow_bench

# ---- tests and sign-off ----
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lifelinerx.toml

# ---- energy per block and the slow corner's margins ----
budget:
	$(PYTHON) -m lifelinerx.budget --workdir build/budget --write doc/budget.rst

# ---- every sign-off bench with the wire loads doubled ----
WIRELOAD_BASELINE ?= build/signoff/lifelinerx/spec/values.csv
WIRELOAD_JOBS     ?= 6

wireload2x:
	$(PYTHON) -m lifelinerx.wireload --baseline $(WIRELOAD_BASELINE) --jobs $(WIRELOAD_JOBS) $(if $(WIRELOAD_BASELINE_RUN),--baseline-run "$(WIRELOAD_BASELINE_RUN)")

# ---- training from the fixed and the table start at every corner ----
adapt:
	$(PYTHON) -m lifelinerx.adapt --workdir build/adapt

# ---- error-offset bathtub on the model and the transistor lane ----
eyescan:
	$(PYTHON) -m lifelinerx.eyescan --workdir build/eyescan --report doc/eyescan.rst --plot doc/bathtub.png

# ---- datasheet from the last sign-off report ----
DATASHEET_REPORT     ?= build/signoff/lifelinerx/report.json
DATASHEET_REPORT_RUN ?=

datasheet:
	$(PYTHON) -m lifelinerx.datasheet --report $(DATASHEET_REPORT) --write doc/datasheet.md $(if $(DATASHEET_REPORT_RUN),--report-run "$(DATASHEET_REPORT_RUN)")

clean:
	rm -rf build
