SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_0p70v_25c

.PHONY: all lock lock-full plots phase-noise rtl logic model-params drift margins ksweep crossings reset-mutations flow test pytest signoff pending clean

all: lock

lock: rtl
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
plots: rtl
	$(SIGNOFF) sim signoff/pll.toml vco --corner $(TYPICAL) -j 3 --out build/signoff/vco_$(TYPICAL)
	$(PYTHON) scripts/plot_tuning.py --run "vco bench, $(TYPICAL), schematic" \
		"25 C=$(VCO_RUN)/$(TYPICAL)/run.log" "-40 C=$(VCO_RUN)/$(TYPICAL)_temp_-40/run.log" \
		"125 C=$(VCO_RUN)/$(TYPICAL)_temp_125/run.log" --output doc/tuning_curves.png
	$(SIGNOFF) sim signoff/pll.toml lock --corner $(TYPICAL) --out build/signoff/lock_$(TYPICAL)
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN)/settle.dat --vdd 0.70 \
		--run "lock bench settling run, $(TYPICAL), phase-domain ring on transistor pump and regulator" \
		--output doc/lock_transient.png

# output phase noise by source at typical, an estimate from the model bench's .noise and ring kick runs
MODEL_RUN := build/signoff/model_$(TYPICAL)/spec/model/$(TYPICAL)
phase-noise: rtl
	$(SIGNOFF) sim signoff/pll.toml model --corner $(TYPICAL) --out build/signoff/model_$(TYPICAL)
	$(PYTHON) scripts/plot_phase_noise.py $(MODEL_RUN)/phase_noise.txt \
		--run "model bench, $(TYPICAL), worst loop row, from .noise and ring kicks on the schematic" \
		--output doc/phase_noise.png

# control logic: the d_cosim library and the closed-loop model
RTL := rtl/pll_counter.sv rtl/pll_window.sv rtl/pll_presence.sv rtl/pll_ctrl.sv
MODEL := model/pll_params.sv model/reference_clock.sv model/phase_detector.sv model/charge_pump.sv \
	model/loop_filter.sv model/regulator.sv model/ring_oscillator.sv model/clock_divider.sv model/pll_model.sv

rtl: build/rtl/pll_ctrl_cosim.so build/rtl/pll_model

# vlnggen names the library after its first .v argument and exits 0 on a failed build
build/rtl/pll_ctrl_cosim.so: rtl/pll_ctrl_cosim.sv $(RTL)
	rm -rf $@ build/rtl/pll_ctrl_cosim_obj_dir
	mkdir -p build/rtl
	ln -sf ../../rtl/pll_ctrl_cosim.sv build/rtl/pll_ctrl_cosim.v
	cd build/rtl && ngspice vlnggen -- --build-jobs 1 -Wall --top-module pll_ctrl_cosim pll_ctrl_cosim.v \
		$(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 build/rtl/vlnggen.log; exit 1; }

build/rtl/pll_model: $(MODEL) $(RTL) model/pll_model_main.cpp
	verilator --cc --exe --build --build-jobs 1 --timing -O3 -Wno-fatal -Wno-lint -Wno-style \
		--top-module pll_model --Mdir build/rtl/pll_model_obj -o ../pll_model \
		$(MODEL) $(RTL) model/pll_model_main.cpp > build/rtl/pll_model.log 2>&1 \
		|| { tail -20 build/rtl/pll_model.log; exit 1; }

logic: rtl
	$(PYTHON) scripts/logic_bench.py

# parameter files of the loop model, one a corner, from the model bench; committed under tests/cases.
# The bench writes the file before it looks for the control logic's model, so a run that stops there still
# leaves a whole file.
CORNERS := tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c
model-params: rtl
	@for corner in $(CORNERS); do \
		run=build/model_params/$$corner/spec/model/$$corner; \
		rm -f $$run/model_params.txt; \
		$(SIGNOFF) sim signoff/pll.toml model --corner $$corner --out build/model_params/$$corner; \
		test -s $$run/model_params.txt || { echo "no parameter file from the model bench at $$corner"; exit 1; }; \
		{ head -1 $$run/model_params.txt; \
		  echo "# run: make model-params on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes'), $$(date +%F)"; \
		  tail -n +2 $$run/model_params.txt; } > tests/cases/model_params_$$corner.txt; \
	done

# codes from a cold start at one temperature end, the loop judged at the other; writes doc/drift.md
drift: rtl
	$(PYTHON) scripts/drift.py --jobs 3

# every bench with doubled wire loads, against the figures of the last sign-off run (make test); writes
# doc/margins.rst
margins: rtl
	$(PYTHON) scripts/margins.py --signoff $(SIGNOFF)

# regulator rows and poles over the gain split k at every corner; writes doc/k_sweep.rst and doc/k_sweep.png
ksweep:
	$(PYTHON) scripts/ksweep.py --jobs 3 --signoff $(SIGNOFF)

# shortest bench of each block at the corner crossings, two simulations at a time; writes doc/crossings.rst
crossings: rtl
	$(PYTHON) scripts/crossings.py --jobs 2 --signoff $(SIGNOFF) --output doc/crossings.rst

# each reset assignment of the RTL deleted in turn and the reset test run on the copy, two at a time; writes
# doc/reset_mutations.rst
reset-mutations:
	$(PYTHON) scripts/reset_mutations.py --jobs 2 --output doc/reset_mutations.rst

# pll_ctrl through the OpenROAD flow on ASAP7 (the flow bench), then the committed picture of the routed block
flow:
	$(PYTHON) scripts/flow_bench.py
	$(PYTHON_EXE) scripts/flow_image.py --output doc/flow_routed.png

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done; \
	echo "== CPU of the sign-off runs: user and system time of this shell's children (times)"; \
	times

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
