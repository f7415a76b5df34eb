# Seavane

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
VENV := build/venv
PLOT_VENV := build/plotenv
CONFIG := signoff/seavane.toml
CORNER ?= tt

.PHONY: all build stimulus rtl layout test ramp bench signoff pending timing crossings linearity record datasheet plots clean

all: build

build: stimulus rtl layout

# Regenerate the bench staircases and fail if the committed ones differ
stimulus:
	rm -rf build/stimulus
	$(PYTHON) -m seavane.stimulus build/stimulus
	diff -r build/stimulus benches/stimulus

rtl: build/rtl/seavane_enc.vvp

build/rtl/seavane_enc.vvp: rtl/seavane_enc.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Draw the latch, the preamplifier and the +24 mV slice into build/gds
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "no Python with the klayout module: set PYTHON_EXE or KLAYOUT_PYTHON"; exit 1; }
	$(KLAYOUT_PYTHON) layout/slice.py build/gds

# Run the tests in an environment of their own, made on first use
$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest

test: build $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# Main job: the whole-channel ramp at one corner, code and flags of every sample
ramp: build
	signoff sim $(CONFIG) ramp --corner $(CORNER) --samples 0
	grep '^sample' build/signoff/seavane.sim.ramp/spec/ramp/$(CORNER)/post.log

# Any bench at one corner: make bench BENCH=thresholds CORNER=ss_cold
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/slice_p3.toml

pending:
	cat signoff/pending

# One thresholds run at ss_cold on one core, timed
timing: build
	/usr/bin/time -f "thresholds at ss_cold: %e s wall, %U s user" taskset -c 0 signoff sim $(CONFIG) thresholds --corner ss_cold --samples 0

# Each block's shortest bench at the crossing corners, outside CI; doc/crossings.rst holds the results
CROSSING_CORNERS := ff_hot_low,ss_bcs,ff_wcs
CROSSING_BENCHES := clkgen switches stability preamp latch memory

crossings: build
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 3 \
	    --out build/crossings/$$bench || status=1; \
	done; exit $$status

# The model bench at each corner, then DNL and INL of long records through the model.
# make -j3 linearity runs three corners side by side.
LINEARITY_CORNERS := tt ss_hot ss_cold ff_cold
MODEL_SOURCES := seavane/model.py seavane/thresholds.py seavane/stimulus.py benches/model_slices.sp \
	benches/model_staircase.sp benches/stimulus/model_staircase.inc benches/noise.sp benches/fixture.inc benches/staircase.inc layout/slice.py \
	$(wildcard spice/*.sp) $(CONFIG)

linearity: build $(LINEARITY_CORNERS:%=build/linearity/%.model)
	$(PYTHON) -m seavane.linearity build/linearity $(LINEARITY_CORNERS)

build/linearity/%.model: $(MODEL_SOURCES) | build
	signoff sim $(CONFIG) model --corner $* --samples 0 --out build/linearity/$*
	touch $@

# Record a sign-off run's figures for the datasheet in doc/data:
# make record FROM=build/signoff RUN="clean-clone CI of commit abc1234"
record:
	@test -n "$(FROM)" -a -n "$(RUN)" || { echo 'usage: make record FROM=SIGNOFF_OUT_DIR RUN="clean-clone CI of commit HASH"'; exit 1; }
	$(PYTHON) -m seavane.record $(FROM) doc/data --run "$(RUN)"

# Write the datasheet's tables from doc/data
datasheet:
	$(PYTHON) -m seavane.datasheet doc/data doc/datasheet_rows.rst

# Draw the datasheet's plots from doc/data, in an environment of their own with matplotlib.
# A subset: make plots PLOTS="thresholds ramp"
$(PLOT_VENV)/bin/python:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib==3.11.2

plots: $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python -m seavane.plots doc/data doc $(PLOTS)

clean:
	rm -rf build
