PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all test pytest signoff loop ring testmode bench layout layout-png

all: loop

# Whole loop at typical, nominal 5 MHz codes. Every bench simulates the first
# integrator from its layout, so each target draws it first.
loop: layout
	signoff sim signoff/modulator.toml loop --corner $(CORNER)

ring: layout
	signoff sim signoff/modulator.toml ring --corner $(CORNER)

testmode: layout
	signoff sim signoff/modulator.toml ring_long --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=ota CORNER=ss_cold
bench: layout
	signoff sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

# Block benches at the crossed corners, outside CI; results in build/crossed.
# The first integrator is simulated from its layout, so it is drawn first.
.PHONY: crossed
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
signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
