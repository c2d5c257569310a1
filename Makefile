PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test layout layout-plots pytest signoff pending driver tables idle-states trim-sweep tank-reach driver-codes bench-corners detector-curve plots

test: layout pytest signoff pending

# drawn core into build/gds
layout:
	$(PYTHON) layout/core.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# whole driver and the block benches at typical
driver:
	-signoff sim signoff/skitra.toml driver --corner tt --samples 0 --at code=7
	-signoff sim signoff/skitra.toml tank --corner tt --at code=7
	-signoff sim signoff/skitra.toml predrv --corner tt
	-signoff sim signoff/skitra.toml detector --corner tt --at temp=25

tables:
	$(PYTHON) -m skitra.tables

# recorded runs, outside CI; each writes its printout under doc/runs/
# a sim exits non-zero when a row is judged at other codes or corners, so its status is not used
RUNS := doc/runs
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

$(RUNS):
	mkdir -p $@

idle-states: | $(RUNS)
	-signoff sim signoff/skitra.toml idle --corner tt --samples 0 > $(RUNS)/idle_states_tt.txt
	grep '^state' build/signoff/skitra.sim.idle/spec/idle/tt/run.log >> $(RUNS)/idle_states_tt.txt
	cat $(RUNS)/idle_states_tt.txt

SWEEP_CORNERS := tt ss_cold ff_cold

trim-sweep: | $(RUNS)
	# sim exits non-zero for rows judged at other codes; the summary checks that every code ran
	for corner in $(SWEEP_CORNERS); do \
	    out=$(RUNS)/trim_sweep_$$corner.txt; \
	    signoff sim signoff/skitra.toml trimmode --corner $$corner --samples 0 --at code=$(CODES) -j 8 > $$out; \
	    signoff sim signoff/skitra.toml tank --corner $$corner --samples 0 --at code=$(CODES) -j 8 >> $$out; \
	    $(PYTHON) -m skitra.sweep $$out > $$out.summary || exit 1; \
	    cat $$out.summary >> $$out; rm $$out.summary; \
	done

tank-reach: | $(RUNS)
	-signoff sim signoff/skitra.toml tank --corner tt,ss_hot,ss_cold,ff_cold --at code=0,2,7,13,15 -j 8 > $(RUNS)/tank_reach.txt
	cat $(RUNS)/tank_reach.txt

driver-codes: | $(RUNS)
	-signoff sim signoff/skitra.toml driver --corner tt --samples 0 --at code=0,7,15 -j 3 > $(RUNS)/driver_codes_tt.txt
	cat $(RUNS)/driver_codes_tt.txt

bench-corners: | $(RUNS)
	-signoff sim signoff/skitra.toml predrv --corner tt,ss_hot,ss_cold,ff_cold -j 4 > $(RUNS)/predrv_corners.txt
	-signoff sim signoff/skitra.toml detector --corner tt,ss_hot,ss_cold,ff_cold -j 4 > $(RUNS)/detector_corners.txt
	cat $(RUNS)/predrv_corners.txt $(RUNS)/detector_corners.txt

# detector conversion curve, a generated table
detector-curve:
	signoff sim signoff/skitra.toml detector --corner tt --at temp=25 || true
	$(PYTHON) -m skitra.detector curve build/signoff/skitra.sim.detector/spec/detector/tt_temp_25.0/readings.txt
	cat skitra/tables/detector_curve.csv

plots:
	$(PYTHON) -m skitra.plots

# doc/layout_pair.png and doc/layout_bank.png from the drawn core
layout-plots: layout
	$(PYTHON) layout/plot.py
