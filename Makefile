# ============================================================================
# Makefile  build, benches and sign-off of sram16x16
# ============================================================================

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
CONFIG  := signoff/sram16x16.toml
export TMPDIR := /tmp

.PHONY: all models control doe doe-check doe-full stimulus netlist pytest \
        signoff pending test function generated

all: control doe

# ----------------------------------------------------------------------------
# build
# ----------------------------------------------------------------------------
models:
	$(PYTHON) synth/models.py build/models

control: build/control/control.spice build/control/control_write.spice build/control/control_rows.spice

build/control/control.spice: rtl/control.sv synth/control.tcl synth/spice_netlist.py
	mkdir -p build/control
	yosys -q -c synth/control.tcl -l build/control.log
	$(PYTHON) synth/spice_netlist.py build/control/control.json build/control/control.spice

# the control's cells that the write and decoder slices need
build/control/control_write.spice: build/control/control.spice synth/control_cone.py
	$(PYTHON) synth/control_cone.py $< $@ control_write en wen we_q pch_b din_q0

build/control/control_rows.spice: build/control/control.spice synth/control_cone.py
	$(PYTHON) synth/control_cone.py $< $@ control_rows en wen we_q pch_b addr_q0 addr_q1 addr_q2 addr_q3

doe:
	$(PYTHON) -m doe --out build/doe --workers $(JOBS)

doe-check:
	$(PYTHON) -m doe.check build/doe

doe-full:
	$(PYTHON) -m doe --full --out build/doe-full --workers $(JOBS)

# generated sources, rewritten from their generators
stimulus:
	$(PYTHON) benches/stimulus.py benches/stimulus

netlist:
	$(PYTHON) synth/top_netlist.py > spice/sram16x16.spice

# the same, into build/generated, for the comparison in sign-off
generated:
	mkdir -p build/generated
	$(PYTHON) benches/stimulus.py build/generated/stimulus
	$(PYTHON) synth/top_netlist.py > build/generated/sram16x16.spice

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: control generated
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: control generated doe doe-check pytest signoff pending

# whole-macro write and read back at the typical corner
function: control
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) -m measure.function --show build/signoff/sram16x16.sim.function/spec/function/tt
