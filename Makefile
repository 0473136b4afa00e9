SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_0p70v_25c

.PHONY: all lock lock-full plots crossings test pytest signoff pending clean

all: lock

lock:
	$(SIGNOFF) sim signoff/pll.toml lock --corner $(TYPICAL)

# whole transistor loop until settled, over an hour; the result and its plot are committed
FULL_RUN := build/signoff/pll.sim.lock_full/spec/lock_full/$(TYPICAL)
lock-full:
	mkdir -p doc/runs
	$(SIGNOFF) sim signoff/pll.toml lock_full --corner $(TYPICAL) | tee doc/runs/lock_full_$(TYPICAL).txt
	$(PYTHON) scripts/plot_lock.py $(FULL_RUN)/lock.dat --vdd 0.70 \
		--run "lock_full, $(TYPICAL), whole loop on transistors (schematic)" --output doc/lock_full_transient.png

# the committed plots: tuning curves at typical over temperature, and the settling run of the lock bench
VCO_RUN := build/signoff/vco_$(TYPICAL)/spec/vco
LOCK_RUN := build/signoff/lock_$(TYPICAL)/spec/lock/$(TYPICAL)
plots:
	$(SIGNOFF) sim signoff/pll.toml vco --corner $(TYPICAL) -j 3 --out build/signoff/vco_$(TYPICAL)
	$(PYTHON) scripts/plot_tuning.py --run "vco bench, $(TYPICAL), schematic" \
		"25 C=$(VCO_RUN)/$(TYPICAL)/run.log" "-40 C=$(VCO_RUN)/$(TYPICAL)_temp_-40/run.log" \
		"125 C=$(VCO_RUN)/$(TYPICAL)_temp_125/run.log" --output doc/tuning_curves.png
	$(SIGNOFF) sim signoff/pll.toml lock --corner $(TYPICAL) --out build/signoff/lock_$(TYPICAL)
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN)/settle.dat --vdd 0.70 \
		--run "lock bench settling run, $(TYPICAL), phase-domain ring on transistor pump and regulator" \
		--output doc/lock_transient.png

# shortest bench of each block at the corner crossings, two simulations at a time; writes doc/crossings.rst
crossings:
	$(PYTHON) scripts/crossings.py --jobs 2 --signoff $(SIGNOFF) --output doc/crossings.rst

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
