SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_0p70v_25c

.PHONY: all lock lock-full test pytest signoff pending clean

all: lock

lock:
	$(SIGNOFF) sim signoff/pll.toml lock --corner $(TYPICAL)

# whole transistor loop until settled, over an hour; the result and its plot are committed
FULL_RUN := build/signoff/pll.sim.lock_full/spec/lock_full/$(TYPICAL)
lock-full:
	mkdir -p doc/runs
	$(SIGNOFF) sim signoff/pll.toml lock_full --corner $(TYPICAL) | tee doc/runs/lock_full_$(TYPICAL).txt
	$(PYTHON) scripts/plot_lock.py $(FULL_RUN)/lock.dat --vdd 0.70 \
		--run "lock_full, $(TYPICAL), whole loop on transistors (schematic)" --output doc/lock_transient.png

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
