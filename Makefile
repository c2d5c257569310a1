PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# parallel ngspice runs of the recorded runs
JOBS ?= 2
# commit that a recorded run names, marked when the circuit or its benches differ from it
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- spice benches layout signoff skitra/post.py || echo +changes)

.PHONY: test layout rtl seq-layout layout-plots pytest signoff pending driver tables idle-states trim-records lumped-records tank-reach driver-codes bench-corners detector-curve plots kh-window crossings model-compare model-gaps waveforms driver-sweep wake-plot ci-record supply-currents deck-times decap-ac decap-esr decap-removed

test: layout rtl pytest signoff pending

# drawn core into build/gds, and its extraction with parallel fingers merged for signoff/skitra.toml
layout:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/extract.py

# sequencer rtl for d_cosim in the wake and pd decks
RTL_SIM := build/rtl/skitra_seq.vvp

rtl: $(RTL_SIM)

$(RTL_SIM): rtl/skitra_seq.sv benches/skitra_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s skitra_seq_cosim -o $@ $^

# sequencer through the stock flow, and its picture
seq-layout:
	-signoff sim signoff/skitra.toml flow --corner tt --out build/seq_flow
	$(PYTHON) -m skitra.flow picture build/seq_flow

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
# a sim exits non-zero when a row is judged at another code, so the table checks instead that every figure was printed
TYPICAL := build/typical

driver: layout rtl
	mkdir -p $(TYPICAL)
	signoff sim signoff/skitra.toml driver --corner tt --samples 0 --at code=7 > $(TYPICAL)/driver.log || true
	signoff sim signoff/skitra.toml tank --corner tt --at code=7 > $(TYPICAL)/tank.log || true
	signoff sim signoff/skitra.toml predrv --corner tt > $(TYPICAL)/predrv.log || true
	signoff sim signoff/skitra.toml detector --corner tt --at temp=25 > $(TYPICAL)/detector.log || true
	signoff sim signoff/skitra.toml wake --corner tt > $(TYPICAL)/wake.log || true
	$(PYTHON) -m skitra.typical build/signoff --logs $(TYPICAL)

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

RECORD_CORNERS := tt ss_hot ss_cold ff_cold

# every code read at 1.71 and 1.89 GHz, and the tank's zero phase for the best code;
# the generator checks that every code and frequency ran
trim-records: | $(RUNS)
	for corner in $(RECORD_CORNERS); do \
	    out=$(RUNS)/trim_records_$$corner.txt; \
	    signoff sim signoff/skitra.toml trimmode --corner $$corner --samples 0 --at code=$(CODES) --at freq=1.71e9,1.89e9 -j $(JOBS) > $$out; \
	    signoff sim signoff/skitra.toml tank --corner $$corner --at code=$(CODES) -j $(JOBS) >> $$out; \
	done; true
	$(PYTHON) -m skitra.sweep $(addprefix $(RUNS)/trim_records_,$(addsuffix .txt,$(RECORD_CORNERS))) > $(RUNS)/trim_records_summary.txt
	cat $(RUNS)/trim_records_summary.txt

# lumped trim records with known zero-phase codes, for the tester's tests
lumped-records:
	$(PYTHON) -m skitra.lumped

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

# transformer window: driver and common-mode resonance against kh at the tuned code
KH := 0.4,0.45,0.5,0.55,0.58,0.62,0.7
KH_CORNERS := tt ss_hot ff_cold
LOCKED_CORNERS := tt,ss_hot,ss_cold,ff_cold

kh-window: | $(RUNS)
	out=$(RUNS)/kh_window.txt; \
	echo "# recorded by make kh-window: signoff sim printouts, then the summary of python3 -m skitra.runs window" > $$out; \
	signoff sim signoff/skitra.toml tank --corner $(LOCKED_CORNERS) --samples 0 --at code=$(CODES) --at kh=0.55 -j $(JOBS) >> $$out; \
	for corner in $(KH_CORNERS); do \
	    code=$$($(PYTHON) -m skitra.runs tuned $$out $$corner) || exit 1; \
	    signoff sim signoff/skitra.toml driver --corner $$corner --samples 0 --at code=$$code --at kh=$(KH) -j $(JOBS) >> $$out; \
	    signoff sim signoff/skitra.toml tank --corner $$corner --samples 0 --at code=$$code --at kh=$(KH) -j $(JOBS) >> $$out; \
	done; \
	$(PYTHON) -m skitra.runs window $$out --corners $$(echo $(KH_CORNERS) | tr ' ' ,) --kh $(KH) \
	    --cm-corners $(LOCKED_CORNERS) > $$out.summary || exit 1; \
	cat $$out.summary >> $$out; cat $$out.summary; rm $$out.summary

# crossings of the specification's ranges, from a configuration outside signoff/ so CI does not run them
CROSSINGS := benches/crossings.toml
CROSS_CORNERS := ff_hot_low,ss_passive_low,ff_passive_high
ALL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot_low ss_passive_low ff_passive_high

crossings: | $(RUNS)
	out=$(RUNS)/crossings.txt; \
	echo "# recorded by make crossings: signoff sim printouts, then the summary of python3 -m skitra.runs crossings" > $$out; \
	signoff sim $(CROSSINGS) predrv --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) >> $$out; \
	signoff sim $(CROSSINGS) detector --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) >> $$out; \
	signoff sim $(CROSSINGS) trimmode --corner $(CROSS_CORNERS) --samples 0 --at code=0,7,15 -j $(JOBS) >> $$out; \
	signoff sim $(CROSSINGS) tank --corner $$(echo $(ALL_CORNERS) | tr ' ' ,) --samples 0 --at code=$(CODES) -j $(JOBS) >> $$out; \
	for corner in $(ALL_CORNERS); do \
	    codes=$$($(PYTHON) -m skitra.runs tuned $$out $$corner --neighbours) || exit 1; \
	    signoff sim $(CROSSINGS) driver --corner $$corner --samples 0 --at code=$$codes -j $(JOBS) >> $$out; \
	done; \
	$(PYTHON) -m skitra.runs crossings $$out --corners $$(echo $(ALL_CORNERS) | tr ' ' ,) \
	    --short-corners $(CROSS_CORNERS) > $$out.summary || exit 1; \
	cat $$out.summary >> $$out; cat $$out.summary; rm $$out.summary

# the model's trim record at every code, from the trim bench's record.csv, against the transistors' from trim-records
TRIM_RUNS := build/signoff/skitra.sim.trim/spec/trim

model-compare: | $(RUNS)
	out=$(RUNS)/model_compare.txt; \
	echo "# recorded by make model-compare on commit $(COMMIT): signoff sim printout of the trim bench," \
	    "then the summaries of python3 -m skitra.runs compare against $(RUNS)/trim_records_*.txt and of" \
	    "python3 -m skitra.runs normal from each corner's command.log and model.csv" > $$out; \
	signoff sim signoff/skitra.toml trim --corner $(LOCKED_CORNERS) --samples 0 -j $(JOBS) >> $$out; \
	$(PYTHON) -m skitra.runs compare --corners $(LOCKED_CORNERS) --model '$(TRIM_RUNS)/{corner}/record.csv' \
	    --transistors '$(RUNS)/trim_records_{corner}.txt' > $$out.summary || exit 1; \
	echo >> $$out.summary; \
	$(PYTHON) -m skitra.runs normal --corners $(LOCKED_CORNERS) --log '$(TRIM_RUNS)/{corner}/command.log' \
	    --table '$(TRIM_RUNS)/{corner}/model.csv' >> $$out.summary || exit 1; \
	cat $$out.summary >> $$out; cat $$out.summary; rm $$out.summary
	$(PYTHON) -m skitra.plots model-compare

# model against the driver at every code, from the two recorded runs; no simulation
model-gaps: | $(RUNS)
	out=$(RUNS)/model_gaps.txt; \
	echo "# recorded by make model-gaps on commit $(COMMIT): python3 -m skitra.runs gaps, the model's tables in" \
	    "$(RUNS)/model_compare.txt against $(RUNS)/driver_sweep.txt, model minus transistors" > $$out; \
	$(PYTHON) -m skitra.runs gaps $(RUNS)/driver_sweep.txt --model $(RUNS)/model_compare.txt \
	    --corners $(LOCKED_CORNERS) >> $$out || exit 1; \
	cat $$out

# detector conversion curve, a generated table
detector-curve:
	signoff sim signoff/skitra.toml detector --corner tt --at temp=25 || true
	$(PYTHON) -m skitra.detector curve build/signoff/skitra.sim.detector/spec/detector/tt_temp_25.0/readings.txt
	cat skitra/tables/detector_curve.csv

plots:
	$(PYTHON) -m skitra.plots

# drain and output waveforms at tt, code 7; the waveform stays in build/, only its picture is kept
WAVE_RUN := build/signoff/skitra.sim.driver/spec/driver/tt_code_7.0

waveforms:
	-signoff sim signoff/skitra.toml driver --corner tt --samples 0 --at code=7
	$(PYTHON) -m skitra.plots waveforms $(WAVE_RUN) --run "make waveforms, commit $(COMMIT)"

# supply current of each pin in power-down (en low and held high) and in trim mode, one corner at a time
supply-currents: rtl layout | $(RUNS)
	out=$(RUNS)/supply_currents.txt; \
	echo "# recorded by make supply-currents on commit $(COMMIT): signoff sim printouts" > $$out; \
	for corner in $(RECORD_CORNERS); do \
	    signoff sim signoff/skitra.toml pd --corner $$corner --at en_level=0,1 -j 1 >> $$out; \
	    signoff sim signoff/skitra.toml trimmode --corner $$corner --samples 0 --at code=7 -j 1 >> $$out; \
	done; true
	cat $(RUNS)/supply_currents.txt

# every figure of the last `signoff run signoff/skitra.toml`, one line a run (doc/runs/ci_skitra.txt)
ci-record: | $(RUNS)
	out=$(RUNS)/ci_skitra.txt; \
	echo "# generated by make ci-record (python3 -m skitra.typical record) from build/signoff/skitra/spec of signoff run signoff/skitra.toml in .ci/run, commit $(COMMIT)" > $$out; \
	$(PYTHON) -m skitra.typical record build/signoff/skitra/spec >> $$out || exit 1; \
	wc -l $$out
	out=$(RUNS)/ci_core.txt; \
	echo "# generated by make ci-record (python3 -m skitra.typical record) from build/signoff/core/spec of signoff run signoff/core.toml in .ci/run, commit $(COMMIT)" > $$out; \
	$(PYTHON) -m skitra.typical record build/signoff/core/spec >> $$out || exit 1; \
	wc -l $$out

# wake run at tt: the sequencer's pins, vdet_ref and the drains (doc/wake_tt.png)
WAKE_RUN := build/signoff/skitra.sim.wake/spec/wake/tt

wake-plot: rtl
	-signoff sim signoff/skitra.toml wake --corner tt
	$(PYTHON) -m skitra.plots wake $(WAKE_RUN) --run "make wake-plot, commit $(COMMIT)"

# whole driver at every code and locked corner
driver-sweep: | $(RUNS)
	out=$(RUNS)/driver_sweep.txt; \
	echo "# recorded by make driver-sweep on commit $(COMMIT): signoff sim printout, then the summary of python3 -m skitra.runs codes" > $$out; \
	signoff sim signoff/skitra.toml driver --corner $(LOCKED_CORNERS) --samples 0 --at code=$(CODES) -j $(JOBS) >> $$out; \
	$(PYTHON) -m skitra.runs codes $$out --corners $(LOCKED_CORNERS) > $$out.summary || exit 1; \
	cat $$out.summary >> $$out; cat $$out.summary; rm $$out.summary
	$(PYTHON) -m skitra.plots driver-sweep

# doc/layout_pair.png and doc/layout_bank.png from the drawn core
layout-plots: layout
	$(PYTHON) layout/plot.py

# driver and wake decks at ss_hot on every drawn cell merged, one run at a time; finger by finger the
# driver deck alone ran past 15 minutes with every block drawn (doc/layout.md)
DECK_TIMES := build/deck_times

deck-times: layout rtl | $(RUNS)
	mkdir -p $(DECK_TIMES)
	out=$(RUNS)/deck_times.txt; \
	echo "# recorded by make deck-times on commit $(COMMIT): signoff sim printouts at ss_hot, one run at a time," \
	    "every drawn cell merged as signoff/skitra.toml gives it, then the wall time of each run" > $$out; \
	: > $(DECK_TIMES)/times; \
	for bench in driver wake; do \
	    at=; if [ $$bench = driver ]; then at="--at code=7"; fi; \
	    echo "== $$bench, merged" >> $$out; \
	    start=$$(date +%s.%N); \
	    signoff sim signoff/skitra.toml $$bench --corner ss_hot --samples 0 $$at --out $(DECK_TIMES)/$$bench.merged >> $$out; \
	    end=$$(date +%s.%N); \
	    echo "$$bench merged $$start $$end" >> $(DECK_TIMES)/times; \
	done; \
	awk 'BEGIN { print ""; print "deck    extraction  wall_s" } { printf "%-7s %-11s %.1f\n", $$1, $$2, $$4 - $$3 }' \
	    $(DECK_TIMES)/times >> $$out; \
	cat $$out

# decoupling unit's impedance at ss_hot and tt, quasi-static and with the non-quasi-static ac model and gate resistance,
# from a configuration outside signoff/ so CI does not run it; the printout shortens long lines, so each run's figures follow
RECORDS := benches/records.toml
DECAP := build/decap
DECAP_CORNERS := ss_hot tt
DECAP_ESR := benches/skitra_decap_esr.spice
DECAP_BLOBS = git blobs: spice/skitra_decap.spice $(shell git hash-object spice/skitra_decap.spice | cut -c1-7), spice/skitra_core.spice $(shell git hash-object spice/skitra_core.spice | cut -c1-7)

decap-ac: | $(RUNS)
	out=$(RUNS)/decap_ac.txt; \
	echo "# recorded by make decap-ac on commit $(COMMIT) ($(DECAP_BLOBS)): signoff sim printout of the decap_ac bench" \
	    "from $(RECORDS), then every figure of each corner's run.log and post.log" > $$out; \
	signoff sim $(RECORDS) decap_ac --corner $$(echo $(DECAP_CORNERS) | tr ' ' ,) -j $(JOBS) --out $(DECAP)/ac >> $$out || exit 1; \
	for corner in $(DECAP_CORNERS); do \
	    echo "== decap_ac $$corner" >> $$out; \
	    grep -h -E '^[a-z0-9_]+ = ' $(DECAP)/ac/spec/decap_ac/$$corner/run.log $(DECAP)/ac/spec/decap_ac/$$corner/post.log >> $$out || exit 1; \
	done; \
	cat $$out

# driver at tt and ss_hot, code 7, and at ss_hot, code 3, with skitra_decap from spice/ and with the series resistance of decap-ac;
# a sim exits non-zero when a row is judged at another code, so the comparison checks instead that every figure was printed
DECAP_POINTS := tt:7,ss_hot:7,ss_hot:3

decap-esr: layout | $(RUNS)
	mkdir -p $(DECAP)
	out=$(RUNS)/decap_esr.txt; \
	echo "# recorded by make decap-esr on commit $(COMMIT) ($(DECAP_BLOBS), $(DECAP_ESR)" \
	    "$$(git hash-object $(DECAP_ESR) | cut -c1-7)): signoff sim printouts of the driver bench with skitra_decap from" \
	    "signoff/skitra.toml, then from $(RECORDS) with -D decap=$(DECAP_ESR), then python3 -m skitra.decap compare" > $$out; \
	echo "== skitra_decap quasi-static, signoff/skitra.toml" >> $$out; \
	signoff sim signoff/skitra.toml driver --corner tt,ss_hot --samples 0 --at code=7 -j $(JOBS) --out $(DECAP)/qs7 > $(DECAP)/quasi_static.txt; \
	signoff sim signoff/skitra.toml driver --corner ss_hot --samples 0 --at code=3 --out $(DECAP)/qs3 >> $(DECAP)/quasi_static.txt; \
	cat $(DECAP)/quasi_static.txt >> $$out; \
	echo "== skitra_decap with series resistance, $(RECORDS) -D decap=$(DECAP_ESR)" >> $$out; \
	signoff sim $(RECORDS) -D decap=$(DECAP_ESR) driver --corner tt,ss_hot --samples 0 --at code=7 -j $(JOBS) \
	    --out $(DECAP)/esr7 > $(DECAP)/with_esr.txt; \
	signoff sim $(RECORDS) -D decap=$(DECAP_ESR) driver --corner ss_hot --samples 0 --at code=3 \
	    --out $(DECAP)/esr3 >> $(DECAP)/with_esr.txt; \
	cat $(DECAP)/with_esr.txt >> $$out; \
	$(PYTHON) -m skitra.decap compare $(DECAP)/quasi_static.txt $(DECAP)/with_esr.txt --runs $(DECAP_POINTS) \
	    > $(DECAP)/summary.txt || exit 1; \
	echo >> $$out; cat $(DECAP)/summary.txt >> $$out; cat $$out

# driver at tt and ss_hot, code 7, with the decoupling units removed (the 20 pF mim on vdd_pa stays): the second
# harmonic at the load then rests on the secondary's own return alone
DECAP_NONE := benches/skitra_decap_none.spice

decap-removed: layout | $(RUNS)
	out=$(RUNS)/decap_removed.txt; \
	echo "# recorded by make decap-removed on commit $(COMMIT): signoff sim printout of the driver bench from" \
	    "$(RECORDS) with -D decap=$(DECAP_NONE)" > $$out; \
	signoff sim $(RECORDS) -D decap=$(DECAP_NONE) driver --corner tt,ss_hot --samples 0 --at code=7 -j $(JOBS) \
	    --out $(DECAP)/removed >> $$out; \
	cat $$out
