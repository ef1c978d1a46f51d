# ==============================================================================
# Makefile  shemon builds, testbenches, tests and sign-off
# ==============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/shemon.toml
SIM     := signoff sim $(CONFIG)
RESULTS := build/signoff/shemon.sim

.PHONY: all main test gmid layout extract layout-plot signoff results review review-d1 review-d10 review-rc clean
.PHONY: review-d28 review-d28-copies review-d28-runs review-d28-report

all: test main

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir numpy scipy matplotlib pytest gdstk

# ------------------------------------------------------------------------------
# Main job: the whole channel at typical, with its plots
# ------------------------------------------------------------------------------
main: $(PYTHON) extract
	$(SIM) channel channel_supplies channel_shorts --corner tt --samples 0 -j 3
	$(SIM) sense_dc --corner tt --samples 0
	$(SIM) trip_step --corner tt --samples 0
	$(PYTHON) scripts/plots.py --sense $(RESULTS).sense_dc/spec/sense_dc/tt \
	    --step $(RESULTS).trip_step/spec/trip_step/tt --out plots

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

gmid: $(PYTHON)
	$(PYTHON) scripts/gmid.py --out build/gmid

layout: $(PYTHON)
	$(PYTHON) layout/sense_core.py --out build/layout/sense_core.gds
	$(PYTHON) layout/sense_mirror.py --out build/layout/sense_mirror.gds

# Netlists of the drawn blocks that signoff/shemon.toml simulates: Magic's
# extraction, with the fingers of each schematic instance merged back into it
EXTRACTED := build/extracted

extract: layout
	rm -f $(EXTRACTED)/sense_core*.spice $(EXTRACTED)/sense_mirror*.spice
	signoff extract signoff/sense_core.toml sense_core
	signoff extract signoff/sense_mirror.toml sense_mirror
	python3 scripts/merge_fingers.py sense_core $(EXTRACTED)/sense_core.spice \
	    spice/sense_core.spice spice/ota.spice --out $(EXTRACTED)/sense_core_merged.spice
	python3 scripts/merge_fingers.py sense_mirror $(EXTRACTED)/sense_mirror.spice \
	    spice/sense_mirror.spice --out $(EXTRACTED)/sense_mirror_merged.spice

# pictures of the drawn blocks for the README, drawn by KLayout's Python
layout-plot: layout
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/sense_core.py --png build/layout/sense_core.gds plots/sense_core_layout.png
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/sense_mirror.py --png build/layout/sense_mirror.gds plots/sense_mirror_layout.png

signoff: cosim extract
	signoff run $(CONFIG)

# README tables from the last sign-off run (RUN_SECONDS=N adds the times table)
RUN := build/signoff/shemon/spec
results: $(PYTHON)
	$(PYTHON) scripts/tables.py $(RUN)/values.csv --config $(CONFIG) \
	    --commit $$(git rev-parse --short HEAD) --command "signoff run $(CONFIG)" \
	    --table $(RUN)/table.md $(if $(RUN_SECONDS),--run-seconds $(RUN_SECONDS))

# ------------------------------------------------------------------------------
# Review runs, outside CI
# ------------------------------------------------------------------------------
review: review-d1 review-d10 review-rc

# D1: the sense gain with every strap segment doubled, in a copy of the project
review-d1: extract
	rm -rf build/review/d1 && mkdir -p build/review/d1
	rsync -a --exclude build --exclude .git ./ build/review/d1/
	mkdir -p build/review/d1/build
	cp -r build/layout build/extracted build/review/d1/build/
	$(PYTHON) scripts/double_straps.py build/review/d1/spice/switch_array.spice
	# signoff takes the nearest enclosing repository as the project
	cd build/review/d1 && git init -q && git add -A && \
	    git -c user.name=make -c user.email=make@localhost commit -qm "doubled straps"
	cd build/review/d1 && $(SIM) sense_dc --corner tt --samples 0 --out build/d1_tt
	cd build/review/d1 && $(SIM) sense_dc --corner ff_cold --samples 0 --out build/d1_ff_cold

# D10: the replica's four fingers against one main unit at equal bias
review-d10: $(PYTHON)
	$(PYTHON) scripts/unit.py benches/unit/replica_unit_tb.sp --corner tt
	$(PYTHON) scripts/unit.py benches/unit/replica_unit_tb.sp --corner ff_cold

# Drawn blocks' rows with wire resistance extracted, one CONFIG:BENCH:ROW each
REVIEW_RC := signoff/sense_core.toml:core_dc:sense_gain_error \
             signoff/sense_mirror.toml:mirror_dc:mirror_copy_error

review-rc: $(PYTHON) layout
	$(PYTHON) scripts/review_rc.py --work build/review-rc --notes doc/design_notes.rst \
	    --notes doc/datasheet.rst --notes README.md $(REVIEW_RC)

# D28: trip_step and the channel's main sequence with each integration
# method, in one copy of the project per method. The copies cut every
# channel sequence after the first and save VOUT in trip_step. Two runs at once.
D28         := build/review/d28
D28_METHODS := gear1 gear2 trap
D28_RUNS    := $(foreach method,$(D28_METHODS),$(foreach bench,trip_step channel,\
                 $(foreach corner,tt ff_cold,$(D28)/runs/$(method)/$(bench)/$(corner).log)))

review-d28:
	$(MAKE) review-d28-copies
	$(MAKE) -j 2 review-d28-runs
	$(MAKE) review-d28-report

review-d28-copies: extract
	rm -rf $(D28)
	for method in $(D28_METHODS); do \
	    copy=$(D28)/$$method; mkdir -p $$copy/build; \
	    rsync -a --exclude build --exclude .git ./ $$copy/; \
	    cp -r build/layout build/extracted $$copy/build/; \
	    sed -i '/^write channel_main.raw/,/^\.endc/{//!d}' $$copy/benches/channel.sp; \
	    sed -i '/^save time v(lset)/s/$$/ v(vout)/; /^write trip_step.raw/s/$$/ v(vout)/' $$copy/benches/trip_step.sp; \
	done
	sed -i 's/method=gear maxord=1/method=gear maxord=2/' $(D28)/gear2/signoff/shemon.toml
	sed -i 's/method=gear maxord=1/method=trap/' $(D28)/trap/signoff/shemon.toml
	for method in $(D28_METHODS); do \
	    (cd $(D28)/$$method && git init -q && git add -A && \
	     git -c user.name=make -c user.email=make@localhost commit -qm "$$method integration"); \
	done

review-d28-runs: $(D28_RUNS)

# A run that stops still leaves its log, so every run is recorded.
$(D28)/runs/%.log:
	mkdir -p $(@D)
	set -- $(subst /, ,$*); cd $(D28)/$$1 && \
	    /usr/bin/time -f "wall_seconds = %e" -o $(CURDIR)/$@.time \
	    $(SIM) $$2 --corner $$3 --samples 0 -j 1 --out build/$$2_$$3 > $(CURDIR)/$@ 2>&1; \
	    echo "exit = $$?" >> $(CURDIR)/$@; cat $(CURDIR)/$@.time >> $(CURDIR)/$@

review-d28-report: $(PYTHON)
	$(PYTHON) scripts/ringing.py $(D28)

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------
# Icarus build of the sequencer that benches/test_trip.sp runs through d_cosim
COSIM := build/cosim/sequencer_cosim.vvp

.PHONY: cosim
cosim: $(COSIM)

$(COSIM): rtl/cosim/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# Datasheet tables and curves from the last sign-off run
.PHONY: datasheet
datasheet: $(PYTHON)
	$(PYTHON) scripts/tables.py $(RUN)/values.csv --config $(CONFIG) \
	    --commit $$(git rev-parse --short HEAD) --command "signoff run $(CONFIG)" \
	    --table $(RUN)/table.md --datasheet doc/datasheet.rst
	$(PYTHON) scripts/plots.py --run $(RUN) --out plots

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
.PHONY: sequencer-tb sequencer-reset sequencer-flow

sequencer-tb:
	bash rtl/tb/run.sh sequencer_tb failures build/sequencer/tb

sequencer-reset:
	bash rtl/tb/run.sh sequencer_reset_tb unknown_outputs build/sequencer/reset

sequencer-flow:
	bash flow/sequencer/run.sh build/sequencer/flow

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# Records on the Verilog-A model, written to doc/model_records.rst. Each
# corner's parameters come from model_check's own block runs at that corner.
MODEL_RUNS    := build/model
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
TRIP_CORNERS  := tt ff_cold
MODEL_SOURCES := model/shemon.va scripts/model_check.py $(wildcard benches/model/*.sp) \
                 $(wildcard benches/model/*.spice) $(wildcard spice/*.spice) \
                 benches/fixture.spice benches/step_limit.spice
MODEL_FITS    := $(MODEL_CORNERS:%=$(MODEL_RUNS)/fit/%.fitted)

.PHONY: model-fit model-sense model-trip model-doc

model-fit: $(MODEL_FITS)

$(MODEL_RUNS)/fit/%.fitted: $(MODEL_SOURCES) | extract
	$(SIM) model_check --corner $* --samples 0 -j 1 --out $(MODEL_RUNS)/fit/$*
	test -f $(MODEL_RUNS)/fit/$*/spec/model_check/$*/model_parameters.json
	touch $@

model-sense: $(PYTHON) model-fit
	$(PYTHON) scripts/model_records.py sense --runs $(MODEL_RUNS)/fit --work $(MODEL_RUNS)/sense
	$(MAKE) model-doc

# 100 block mismatch samples at fixed seeds, 2000 model samples, 3 threads
model-trip: $(PYTHON) model-fit
	$(PYTHON) scripts/model_records.py trip --runs $(MODEL_RUNS)/fit --work $(MODEL_RUNS)/trip \
	    --corners $(TRIP_CORNERS) --blocks 100 --samples 2000 --seed 1 -j 3
	$(MAKE) model-doc

model-doc: $(PYTHON)
	$(PYTHON) scripts/model_records.py doc --work $(MODEL_RUNS) --out doc/model_records.rst \
	    --commit $$(git rev-parse --short HEAD)

# ------------------------------------------------------------------------------
# Sign-off time profile
# ------------------------------------------------------------------------------
# Every deck bench of shemon.toml once at tt, and one mismatch sample of each
# bench that has them, rerun with ngspice's rusage phase by phase. TREE is
# the project tree that is run (PROFILE_BEFORE, the commit before release 4,
# is checked out under build/profile for the before record); LABEL names the
# record. Four runs at once.
PROFILE         := build/profile
PROFILE_BEFORE  := c581577
PROFILE_BENCHES := channel channel_supplies channel_shorts test_trip sense_dc trip_dc trip_step sense_loop quiescent switch_ron \
                   leakage comparator_delay
PROFILE_SAMPLED := sense_dc trip_dc
TREE            := .
LABEL           := after

.PHONY: profile profile-before profile-runs profile-notes

profile: extract cosim
	rm -rf $(PROFILE)/after
	$(MAKE) -j 4 profile-runs LABEL=after TREE=. PROFILE_BENCHES="$(PROFILE_BENCHES) sense_pin"
	$(MAKE) profile-notes

profile-before:
	rm -rf $(PROFILE)/before $(PROFILE)/tree
	git worktree prune
	git worktree add --detach $(PROFILE)/tree $(PROFILE_BEFORE)
	mkdir -p $(PROFILE)/tree/build && ln -s $(abspath $(VENV)) $(PROFILE)/tree/build/venv
	$(MAKE) -C $(PROFILE)/tree layout cosim
	$(MAKE) -j 4 profile-runs LABEL=before TREE=$(PROFILE)/tree
	$(MAKE) profile-notes

profile-runs: $(PROFILE_BENCHES:%=$(PROFILE)/$(LABEL)/%.json) \
              $(PROFILE_SAMPLED:%=$(PROFILE)/$(LABEL)/%_sample_1.json)

$(PROFILE)/$(LABEL)/%.json:
	mkdir -p $(@D)
	cd $(TREE) && signoff sim signoff/shemon.toml $* --corner tt --samples 0 -j 2 \
	    --out $(abspath $(@D))/sim/$*
	run=$$(ls -d $(@D)/sim/$*/spec/$*/tt $(@D)/sim/$*/spec/$*/tt_* 2>/dev/null | head -1); \
	python3 scripts/sim_profile.py measure $$run --bench $* --spiceinit $(@D)/sim/$*/spice --out $@

$(PROFILE)/$(LABEL)/%_sample_1.json:
	mkdir -p $(@D)
	cd $(TREE) && signoff sim signoff/shemon.toml $* --corner tt --samples 2 -j 1 \
	    --out $(abspath $(@D))/sim/$*_sample
	python3 scripts/sim_profile.py measure $(@D)/sim/$*_sample/spec/$*/tt_sample_1 --bench $* \
	    --spiceinit $(@D)/sim/$*_sample/spice --out $@

# The records that exist, written into the design notes
comma        := ,
BEFORE_LABEL := Before$(comma) commit $(PROFILE_BEFORE) (schematic blocks with the extracted sense core$(comma) first-order Gear)
AFTER_LABEL   = After$(comma) commit $$(git rev-parse --short HEAD) (schematic blocks with the extracted sense core and mirror$(comma) their fingers merged$(comma) first-order Gear)

profile-notes:
	python3 scripts/sim_profile.py notes --notes doc/design_notes.rst \
	    $(if $(wildcard $(PROFILE)/before/*.json),--record "$(BEFORE_LABEL)=$(PROFILE)/before") \
	    $(if $(wildcard $(PROFILE)/after/*.json),--record "$(AFTER_LABEL)=$(PROFILE)/after")

# ------------------------------------------------------------------------------
# Over-power mode
# ------------------------------------------------------------------------------
# Largest rising VIN slew while on at 100 mA that does not set the latch, in
# both modes at every corner, for the datasheet's operating conditions
OPP_SLEW := build/opp_slew

.PHONY: opp-slew
opp-slew: $(PYTHON) extract
	$(SIM) opp_slew --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2 \
	    --at mode=0,1 --out $(OPP_SLEW)
	$(PYTHON) scripts/opp_slew.py $(OPP_SLEW)/spec/opp_slew --out $(OPP_SLEW).csv \
	    --sheet doc/datasheet.rst --commit $$(git rev-parse --short HEAD)

# Converter block benches at every corner and 30 mismatch draws at tt and
# ff_cold, collected as the benches print them
VRC_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
VRC_SEEDS   := $(shell seq 1 30)

.PHONY: review-vrc
review-vrc: $(PYTHON)
	for corner in $(VRC_CORNERS); do \
	    for deck in vrc_tb vrc_loop vrc_ramp; do \
	        $(PYTHON) scripts/unit.py benches/unit/$$deck.sp --corner $$corner > /dev/null || exit 1; \
	    done; \
	done
	for corner in tt ff_cold; do \
	    for seed in $(VRC_SEEDS); do \
	        $(PYTHON) scripts/unit.py benches/unit/vrc_mc.sp --corner $$corner --seed $$seed > /dev/null || exit 1; \
	    done; \
	done
	grep -H "^[a-z0-9_]* = " build/unit/vrc_*/run.log > build/review-vrc.txt
