# ------------------------------------------------------------------------------------------------
# Makefile: botvcsel's commands
# ------------------------------------------------------------------------------------------------
PYTHON ?= python3
SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
MOD_CODE ?= 160
# TEMP is the lane's temperature here. Make would export it to every recipe, where Icarus takes it
# as its temporary folder, so it stays unexported (with TMP).
unexport TEMP TMP

.PHONY: lane lane-loop lane-ideal budget inputs tables table channel logic test layout-log pytest signoff verdicts tracking apc layout datasheet flow

# ---- lane and model ----------------------------------------------------------------------------
EXTRACTED = build/layout/ostage_pair.ext.spice

lane: inputs $(EXTRACTED)
	$(PYTHON) -m bench.lane --corner $(CORNER) --temp "$(TEMP)" --mod-code $(MOD_CODE)

# the lane at the logic's settled code
lane-loop: inputs $(EXTRACTED)
	$(PYTHON) -m bench.lane_loop --corner $(CORNER)

lane-ideal: inputs
	$(PYTHON) -m bench.lane --ideal --corner $(CORNER) --temp "$(TEMP)" --mod-code $(MOD_CODE)

# generated words and thermometer sources
inputs:
	$(PYTHON) -m bench.generated.make_inputs

# pulse responses, peak-distortion eye, budgets and bathtub
budget: $(EXTRACTED)
	$(PYTHON) -m model.budget --corner $(CORNER) --mod-code $(MOD_CODE)

tables:
	$(PYTHON) -m sizing.gmid

# the modulation table from the model's eta(T)
table:
	$(PYTHON) -m rtl.gen_table

channel:
	$(PYTHON) -m channel.make_channel
	$(PYTHON) -m channel.bench

logic:
	$(PYTHON) -m rtl.bench

# ---- layout -----------------------------------------------------------------------------------
# ostage_pair drawn, then Magic DRC, netgen LVS and the capacitance-only extraction
layout:
	$(PYTHON) -m layout.ostage_pair
	$(PYTHON) -m layout.check

$(EXTRACTED): layout/ostage_pair.py layout/check.py spice/ostage_pair.sp spice/ostage.sp spice/tail_dac.sp
	$(MAKE) --no-print-directory layout

# ---- tests and sign-off -----------------------------------------------------------------------
# Three steps, each pair side by side: make layout with the tests that need nothing built; the
# lane's signoff, the drawn cell's signoff and the tests that need the layout; the datasheet's tests.
# The drawn cell's signoff runs beside the lane's because the lane's last part leaves cores idle.
# Each step's wall time and CPU-s go to build/cost.txt.
JOBS ?= $(shell nproc)
AFTER_LAYOUT  = tests/test_commands.py tests/test_make_lane.py tests/test_lane_loop.py tests/test_model.py
AFTER_SIGNOFF = tests/test_datasheet.py
timed = TIMEFORMAT="cost: $(1) %0R s wall, %0U s user + %0S s system"; time
pytest_in = $(PYTHON) -m pytest -q --durations=10 -n $(1) --dist loadfile

test:
	@mkdir -p build; rm -f build/cost.txt build/pytest*.log
	$(PYTHON) -m datasheet.make_datasheet --record-tree
	{ $(call timed,pytest alone) $(call pytest_in,$(JOBS)) tests $(addprefix --ignore=,$(AFTER_LAYOUT) $(AFTER_SIGNOFF)) > build/pytest1.log 2>&1; } 2>> build/cost.txt & early=$$!; \
	$(MAKE) --no-print-directory layout-log; layout=$$?; wait $$early; early=$$?; \
	[ $$layout -eq 0 ] || { cat build/pytest1.log; exit 1; }; \
	{ $(call timed,pytest after layout) $(call pytest_in,3) $(AFTER_LAYOUT) > build/pytest2.log 2>&1; } 2>> build/cost.txt & late=$$!; \
	{ $(call timed,signoff ostage_pair) signoff run signoff/ostage_pair.toml > build/signoff_ostage_pair.log 2>&1; } 2>> build/cost.txt & cell=$$!; \
	{ $(call timed,signoff botvcsel) signoff run signoff/botvcsel.toml 2>&1 | tee build/signoff.log; } 2>> build/cost.txt; \
	wait $$late; late=$$?; wait $$cell; cat build/signoff_ostage_pair.log; \
	{ $(call timed,pytest after signoff) $(call pytest_in,1) $(AFTER_SIGNOFF) > build/pytest3.log 2>&1; } 2>> build/cost.txt; last=$$?; \
	$(MAKE) --no-print-directory verdicts; verdicts=$$?; \
	cat build/cost.txt build/pytest1.log build/pytest2.log build/pytest3.log; \
	[ $$verdicts -eq 0 ] && [ $$early -eq 0 ] && [ $$late -eq 0 ] && [ $$last -eq 0 ]

layout-log:
	@mkdir -p build
	{ set -o pipefail; $(call timed,make layout) $(MAKE) --no-print-directory layout 2>&1 | tee build/make_layout.log; } 2>> build/cost.txt

pytest:
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests

signoff:
	@mkdir -p build
	$(PYTHON) -m datasheet.make_datasheet --record-tree
	signoff run signoff/botvcsel.toml 2>&1 | tee build/signoff.log
	signoff run signoff/ostage_pair.toml 2>&1 | tee build/signoff_ostage_pair.log
	@$(MAKE) --no-print-directory verdicts

# only PASS or OPEN passes
verdicts:
	@echo "--- signoff/pending (open items, each with its reason) ---"
	@cat signoff/pending
	@for f in build/signoff.log build/signoff_ostage_pair.log; do \
	  tail -n 1 $$f | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make test: signoff did not end in PASS or OPEN ($$f)" >&2; exit 1; }; done

# ---- tracking, datasheet and flow -------------------------------------------------------------
# TSTART and TEND reach the script as arguments only, to keep them out of the tools' environment.
TSTART ?= -40
TEND ?= 85
unexport TSTART TEND

tracking:
	$(PYTHON) -m model.tracking --tstart="$(TSTART)" --tend="$(TEND)"

# both loops on the optics model: lock at TSTART, the ramp to TEND, the training trace
CASE ?= ideal
unexport CASE

apc:
	$(PYTHON) -m model.apc_tracking --tstart="$(TSTART)" --tend="$(TEND)" --case="$(CASE)"

# With no signoff run of this tree in build/, it starts one first (about 35 minutes on 8 cores).
datasheet:
	$(PYTHON) -m datasheet.make_datasheet

# vcsel_ctrl through ORFS on sky130hd, KLayout DRC and timing at four Liberty corners
flow:
	$(PYTHON) -m flow.run
