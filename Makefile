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
	$(PYTHON) tools/bench_times.py build/signoff/denim_tank || status=1; \
	exit $$status

times:
	$(PYTHON) tools/bench_times.py build/signoff/denim_tank

# Plots
plots:
	$(PYTHON) tools/plot_tuning.py
	$(PYTHON) tools/plot_lock.py

clean:
	rm -rf build
