PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# One thread a run, numpy's BLAS included
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.PHONY: all run model test pytest signoff loop loop-nominal ring testmode bench layout layout-png

all: run

# The model at one corner: block simulations on the extracted first
# integrator, calibration at 2, 5 and 10 MHz, notch before and after, SNDR
# and the 5 MHz spectrum as a PNG in build/
RUN = build/signoff/run_$(CORNER)
run: layout model
	signoff sim signoff/modulator.toml model --corner $(CORNER) --samples 0 --out $(RUN)
	$(PYTHON) -m model.plot $(RUN)/spec/model/$(CORNER)/spectrum_5mhz.npy build/model_spectrum_$(CORNER).png \
		--title "model at $(CORNER), calibrated 5 MHz notch, -6 dBFS"
	@grep -E '^(notch_error|g_[0-9]+mhz|a2_|sndr|radius_(test|normal)|noise_)' $(RUN)/spec/model/$(CORNER)/command.log
	@echo "spectrum: build/model_spectrum_$(CORNER).png"

# Verilator binary of the loop model with the calibrator RTL, in build/model
model:
	sh model/build.sh

# Whole loop on transistors at the model's calibrated 5 MHz code, and at the
# nominal codes. Every bench simulates the first integrator from its layout,
# so each target draws it first.
loop: layout model
	signoff sim signoff/modulator.toml loop --corner $(CORNER)

loop-nominal: layout
	signoff sim signoff/modulator.toml loop_nominal --corner $(CORNER)

# Test-mode ring on transistors against the model's ring
ring: layout model
	signoff sim signoff/modulator.toml testmode --corner $(CORNER)

testmode: layout
	signoff sim signoff/modulator.toml ring_long --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=ota CORNER=ss_cold
bench: layout
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

# Block benches at the crossed corners, outside CI; results in build/crossed.
# The first integrator is simulated from its layout, so it is drawn first.
.PHONY: calibration-sweep target-table flow crossed
# Calibrator targets from the typical model's stored terms; rewrites model/target_table.json
target-table:
	$(PYTHON) -m model.targets

# Calibrator against injected ratio errors on the model; rewrites doc/calibration_sweep.rst
calibration-sweep:
	$(PYTHON) rtl/bench/sweep_calibrator.py

# Calibrator through the stock OpenROAD flow, in build/flow
flow:
	sh flow/run.sh

crossed: layout
	$(PYTHON) crossed/run.py --jobs 2

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# First integrator, drawn from the kit's device generators
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build
	$(MAGIC) layout/integrator_fe.tcl </dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep '^integrator_fe:' build/layout.log

# Picture of the drawn cell for the documents
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/integrator_fe.gds doc/integrator_fe_layout.png

# SIGNOFF FAIL and SIGNOFF ERROR exit non-zero and stop make
signoff: layout model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
