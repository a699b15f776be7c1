# ------------------------------------------------------------------------------------------
# Makefile   LifelineRx build, benches and sign-off
# ------------------------------------------------------------------------------------------
PYTHON ?= python3
CORNER ?= tt
export PYTHONPATH := $(CURDIR)

.PHONY: all setup lane channels codes model-params test pytest signoff plots clean budget adapt eyescan wireload2x datasheet

all: test

# ---- python packages ----
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ---- lane on transistors, default long channel ----
lane:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lifelinerx.lane --channel long --workdir build/lane_$(CORNER)
	$(PYTHON) -m lifelinerx.plots --source build/lane_$(CORNER)/pd_dt.csv --target build/lane_$(CORNER)/pd_dt.png \
	  --run "make lane CORNER=$(CORNER), long channel with aggressors (transistors)"

# ---- generated inputs ----
channels:
	$(PYTHON) -m lifelinerx.channel

codes:
	$(PYTHON) -m lifelinerx.search

model-params:
	$(PYTHON) -m lifelinerx.model --write benches/model_tt.json --workdir build/model_params

plots:
	$(PYTHON) -m lifelinerx.plots

# ---- tests and sign-off ----
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/lifelinerx.toml

# ---- not built yet ----
budget adapt eyescan wireload2x datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
