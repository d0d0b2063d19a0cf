# =============================================================================
# Makefile : typical lock run, tests, sign-off and plots
# =============================================================================

PYTHON  ?= python3
CONFIGS := signoff/denim_tank.toml signoff/vco_core.toml
TYPICAL := tt_025C_1v80

.PHONY: lock test pytest signoff times plots clean

# Typical lock run
lock:
	signoff sim signoff/denim_tank.toml loop --corner $(TYPICAL)

# Tests and sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	for config in $(CONFIGS); do \
	    $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	exit $$status

times:
	for config in $(CONFIGS); do \
	    $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$config .toml); \
	done

# Plots
plots:
	$(PYTHON) tools/plot_tuning.py
	$(PYTHON) tools/plot_lock.py

clean:
	rm -rf build
