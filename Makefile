# botvcsel: a 3.2 Gb/s NRZ VCSEL driver lane on SKY130.
#   make lane [CORNER=tt] [TEMP=<corner's>] [MOD_CODE=160]   the transistor lane at one corner
#   make test                                              the project's tests and signoff
#   make budget [CORNER=tt] [MOD_CODE=160]                  the model's peak-distortion eye and budget tables
#   make layout                                            ostage_pair drawn, DRC, LVS, extraction
# Other targets: inputs tables table channel logic lane-ideal; not built yet: tracking datasheet.

PYTHON ?= python3
CORNER ?= tt
TEMP ?=
MOD_CODE ?= 160
# TEMP is the lane's temperature here, not a folder: Make would export it (and TMP) to every recipe,
# where Icarus and other tools take it as their temporary folder (design review R11). The tools also
# run with their own run folder as the temporary folder (rtl/simrun.py, bench/spicerun.py).
unexport TEMP TMP

.PHONY: lane lane-ideal budget inputs tables table channel logic test pytest signoff tracking layout datasheet

# The drawn cell's extracted netlist, which make lane and make budget simulate (make layout writes it)
EXTRACTED = build/layout/ostage_pair.ext.spice

lane: inputs $(EXTRACTED)
	$(PYTHON) bench/lane.py --corner $(CORNER) --temp "$(TEMP)" --mod-code $(MOD_CODE)

lane-ideal: inputs
	$(PYTHON) bench/lane.py --ideal --corner $(CORNER) --temp "$(TEMP)" --mod-code $(MOD_CODE)

# PRBS7 words from the RTL generator (Icarus) and the thermometer sources of the lane's decks
inputs:
	$(PYTHON) bench/make_inputs.py

# The model's pulse responses simulated at the corner, then its peak-distortion eye, the voltage and
# timing budgets, the bathtub and the skew tolerance (model/budget.py)
budget: $(EXTRACTED)
	$(PYTHON) model/budget.py --corner $(CORNER) --mod-code $(MOD_CODE)

tables:
	$(PYTHON) sizing/gmid.py

# The modulation loop's temperature table from the model's eta(T) (rtl/table_init.svh, generated)
table:
	$(PYTHON) rtl/gen_table.py

channel:
	$(PYTHON) channel/make_channel.py
	$(PYTHON) channel/bench.py

logic:
	$(PYTHON) rtl/bench.py

# ostage_pair, the one drawn cell: the gdstk script draws it and states its trunks (design review
# R16), then Magic DRC, netgen LVS and the capacitance-only extraction (layout/check.py); any step
# that fails or can't be read fails the command.
layout:
	$(PYTHON) layout/ostage_pair.py
	$(PYTHON) layout/check.py

$(EXTRACTED): layout/ostage_pair.py layout/check.py spice/ostage_pair.sp spice/ostage.sp spice/tail_dac.sp
	$(MAKE) --no-print-directory layout

# The project's own tests, the layout if it is not up to date (its netlist is what signoff
# simulates), then signoff on the lane and on the drawn cell; signoff/pending is printed, and
# SIGNOFF FAIL in either fails.
test: pytest $(EXTRACTED) signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run signoff/botvcsel.toml 2>&1 | tee build/signoff.log
	signoff run signoff/ostage_pair.toml 2>&1 | tee build/signoff_ostage_pair.log
	@echo "--- signoff/pending (open items, each with its reason) ---"
	@cat signoff/pending
	@for f in build/signoff.log build/signoff_ostage_pair.log; do \
	  tail -n 1 $$f | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	  { echo "make test: signoff did not end in PASS or OPEN ($$f)" >&2; exit 1; }; done

tracking datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 2
