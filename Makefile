# =============================================================================
# Makefile : typical lock run, tests, sign-off and plots
# =============================================================================

VENV    := build/venv
PYTHON  ?= $(VENV)/bin/python
CONFIGS := signoff/denim_tank.toml signoff/denim_range.toml signoff/vco_core.toml
TYPICAL := tt_025C_1v80
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE    := build/layout/vco_core.gds
CORE_NETLIST := build/layout/vco_core.spice
CORE_PORTS   := tp tn vctrl vtrack band3 band2 band1 band0 ib vdd vss

.PHONY: lock test pytest signoff times plots clean layout venv bringup flow

# Benches run python3 from PATH, so the environment's comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Python environment, made from requirements.txt when missing or older
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	@touch $@

# Drawn core and its extraction with the fingers merged
# Magic reads stdin once the script stops, so an error in it would hang
# without the /dev/null; the old outputs are removed first so that they can't pass.
layout: $(CORE) $(CORE_NETLIST)

$(CORE): layout/vco_core.tcl
	@mkdir -p $(dir $@)
	rm -f $@ build/layout/vco_core_fingers.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl \
	    < /dev/null > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	@test -s $@ -a -s build/layout/vco_core_fingers.spice || \
	    { tail -n 20 build/layout/magic.log; echo "no GDS or extraction from layout/vco_core.tcl"; exit 1; }

$(CORE_NETLIST): $(CORE) tools/merge_fingers.py | $(VENV)/installed
	$(PYTHON) tools/merge_fingers.py build/layout/vco_core_fingers.spice $@ \
	    --name vco_core --ports "$(CORE_PORTS)"

# Bring-up library for the ctypes tests
# g++ builds the C sources as C++, and the headers carry C linkage.
BRINGUP     := build/sw/libdenim_bringup.so
BRINGUP_SRC := sw/bringup.c sw/bringup.h sw/denim_tank.h

bringup: $(BRINGUP)

$(BRINGUP): $(BRINGUP_SRC)
	@mkdir -p $(dir $@)
	g++ -std=c++17 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ sw/bringup.c

# Logic through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# Typical lock run
lock: layout | $(VENV)/installed
	signoff sim signoff/denim_tank.toml loop --corner $(TYPICAL)

# Tests and sign-off
test: pytest signoff

pytest: bringup | $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is
# printed whole once every run has ended so that the lines don't interleave.
signoff: layout | $(VENV)/installed
	@cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "$$name: $$(tail -n 1 build/logs/$$name.log)"; \
	done; \
	for config in $(CONFIGS); do \
	    echo "bench times of $$(basename $$config .toml)"; \
	    $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	exit $$status

times:
	for config in $(CONFIGS); do \
	    $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml); \
	done

# Plots
plots: layout | $(VENV)/installed
	$(PYTHON) tools/plot_tuning.py
	$(PYTHON) tools/plot_lock.py
	$(PYTHON) tools/plot_layout.py
	$(PYTHON) tools/plot_noise.py

clean:
	rm -rf build

# =============================================================================
# Divider sweep
# =============================================================================
# Fine frequency sweep of the prescaler and counters at each corner, outside
# CI. Each corner's divider_results.log lists every frequency, misses too.
SWEEP_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
SWEEP_GHZ     := 3.0 3.3 3.6 4.0 4.4 4.84 5.0 5.1 5.2 5.3 5.4 5.5 5.6 5.8 6.0

.PHONY: divider-sweep
divider-sweep: layout
	@for corner in $(SWEEP_CORNERS); do \
	    DIVIDER_SWEEP_GHZ="$(SWEEP_GHZ)" signoff sim $(CONFIGS) divider \
	        --corner $$corner -j 1 --out build/sweep/$$corner || exit 1; \
	    cat build/sweep/$$corner/spec/divider/$$corner/divider_results.log; \
	done

# =============================================================================
# Model at every target
# =============================================================================
# The model bench at all four shares of a band step for each N, where CI runs
# two at each N. build/model-targets/CORNER.txt holds all that signoff
# printed at the corner. signoff sim exits non-zero on any row missed or not
# measured at the corner, so only the bench's own exit in timing.json stops
# the sweep.
MODEL_CORNERS ?= tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89

.PHONY: model-targets
model-targets: layout | $(VENV)/installed
	@mkdir -p build/model-targets
	@for corner in $(MODEL_CORNERS); do \
	    DENIM_MODEL_TARGETS=sweep signoff sim signoff/denim_tank.toml model \
	        --corner $$corner -j 1 --out build/model-targets/$$corner \
	        > build/model-targets/$$corner.txt 2>&1; \
	    cat build/model-targets/$$corner.txt; \
	    grep -q '"exit": 0' build/model-targets/$$corner/spec/model/$$corner/timing.json \
	        || { echo "model bench failed at $$corner"; exit 1; }; \
	done

# =============================================================================
# Whole loop on transistors
# =============================================================================

# The split run at typical supplies the kit header, the cells and the split
# settling run to compare against, and is made again when a source is newer.
# The full form then runs outside signoff, because its one to two hours
# exceed the bench's time-out.
WHOLE      := $(CURDIR)/build/lock-whole
WHOLE_RUN  := $(WHOLE)/split/spec/loop/$(TYPICAL)
WHOLE_SRC  := benches/loop.py $(wildcard cells/*.spice benches/models/*.spice)

.PHONY: lock-whole

$(WHOLE_RUN)/split_settle/run.json: $(WHOLE_SRC) $(CORE)
	signoff sim signoff/denim_tank.toml loop --corner $(TYPICAL) -j 1 --out $(WHOLE)/split

lock-whole: layout $(WHOLE_RUN)/split_settle/run.json
	rm -rf $(WHOLE)/full && mkdir -p $(WHOLE)/full
	SPICE_USERINIT_DIR=$(WHOLE)/split/spice PDK=sky130A OPENBLAS_NUM_THREADS=1 \
	SIGNOFF_HEADER=$(WHOLE_RUN)/header.spice SIGNOFF_NETLIST=$(WHOLE_RUN)/cells.spice \
	SIGNOFF_DIR=$(WHOLE)/full SIGNOFF_CORNER=$(TYPICAL) SIGNOFF_VDD=1.8 \
	DENIM_LOOP_FORM=full $(PYTHON) benches/timed.py benches/loop.py > $(WHOLE)/full/figures.txt; \
	status=$$?; cat $(WHOLE)/full/figures.txt; exit $$status
	$(PYTHON) tools/compare_lock.py $(WHOLE)/full/full_settle $(WHOLE_RUN)/split_settle \
	    | tee $(WHOLE)/comparison.txt

# =============================================================================
# Range crossings
# =============================================================================
# Block and loop benches at the two crossings of crossings/denim_crossings.toml,
# outside CI, three runs at once with the loop first. A run's file holds its
# commit, all that signoff printed and its exit status, so a crash or time-out
# reaches the summary as a failure.
CROSS_CONFIG  := crossings/denim_crossings.toml
CROSS_CORNERS := ss_125C_1v71_rclow ff_n40C_1v89_rchigh
CROSS_BENCHES := loop vco pump divider counters div4 powerup lock_sampler vctrl_mon
CROSS_RUNS    := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),build/crossings/$(corner)/$(bench).txt))
CROSS_SRC     := $(wildcard benches/*.py benches/models/*.spice cells/*.spice denim/*.py \
                            signoff/*.toml signoff/parts/*.toml) $(CROSS_CONFIG)

.PHONY: crossings cross-runs

crossings: layout | $(VENV)/installed
	$(MAKE) -j3 cross-runs
	$(PYTHON) tools/crossings.py $(CROSS_CONFIG) build/crossings \
	    --corners "$(CROSS_CORNERS)" --benches "$(CROSS_BENCHES)" \
	    --summary build/crossings/summary.txt

cross-runs: $(CROSS_RUNS)

build/crossings/%.txt: $(CROSS_SRC) $(CORE_NETLIST)
	@mkdir -p $(dir $@)
	@echo "crossing run $*"
	@bench=$(notdir $*); corner=$(patsubst %/,%,$(dir $*)); \
	{ echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')"; \
	  signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 -j 1 \
	      --out build/crossings/$$corner/$$bench 2>&1; \
	  echo "exit $$?"; } > $@.part; \
	mv $@.part $@
