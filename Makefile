# ============================================================================
# Makefile  build, benches and sign-off of sram16x16
# ============================================================================

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
# A whole-macro ngspice run holds about 2.8 GB, so sign-off runs as many at
# once as fit in the free memory at 4 GiB each, and no more than the cores.
RUN_GB  := 4
SIGNOFF_JOBS ?= $(shell awk -v cores=$(JOBS) -v gb=$(RUN_GB) \
	'/^MemAvailable:/ {n = int($$2 / (gb * 1048576)); if (n > cores) n = cores; if (n < 1) n = 1; print n}' /proc/meminfo)
CONFIG  := signoff/sram16x16.toml
COLUMN  := signoff/column.toml
# the kit's Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export TMPDIR := /tmp

.PHONY: all models control doe doe-check doe-full doe-spread stimulus netlist pytest \
        signoff pending test function generated crossings decoder-corners layout loads \
        layout-picture model logic flow datasheet-plots readme-tables

all: control layout loads doe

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

# drawn column, and the wire loads that the slices take from its extraction
layout: build/layout/column.gds

build/layout/column.gds: layout/column.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/column.py $@

loads: build/layout/column_loads.spice

build/layout/column_loads.spice: build/layout/column.gds spice/column.spice spice/sram7t.spice \
		spice/precharge_write.spice spice/sense.spice measure/extracted_loads.py
	signoff extract $(COLUMN) column
	$(PYTHON) -m measure.extracted_loads build/extracted/column.spice $@

# picture of the drawn column, committed
layout-picture: build/layout/column.gds
	$(KLAYOUT_PYTHON) doc/column_layout.py $< doc/column_layout.png

doe:
	$(PYTHON) -m doe --out build/doe --workers $(JOBS)

doe-check:
	$(PYTHON) -m doe.check build/doe

# the README's threshold tables from a run's doe.rst, named by RUN
# (make readme-tables RUN="CI run of commit 1234abc")
readme-tables:
	$(PYTHON) doc/doe_tables.py build/doe/doe.rst README.md "$(RUN)"

doe-full:
	$(PYTHON) -m doe --full --out build/doe-full --workers $(JOBS)

# flip of the committed cell over 40 mismatch samples at ss and sf, for the
# write timer's length
doe-spread:
	$(PYTHON) -m doe.spread --out build/doe-spread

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

# The column's own sign-off is light (DRC, LVS, extraction and three short
# runs), so it runs beside the macro's, and its report follows the macro's.
signoff: control generated layout loads
	mkdir -p build
	signoff run -j 2 $(COLUMN) > build/signoff_column.log 2>&1 & column=$$!; \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); macro=$$?; \
	wait $$column; column_status=$$?; \
	cat build/signoff_column.log; \
	[ $$macro -eq 0 ] && [ $$column_status -eq 0 ]

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: control generated layout loads doe doe-check pytest signoff pending

# whole-macro write and read back at the typical corner
function: control layout loads
	signoff sim $(CONFIG) function --corner tt
	$(PYTHON) -m measure.function --show build/signoff/sram16x16.sim.function/spec/function/tt

# model bench at the typical corner: block runs, the model in Icarus and the
# same read on the whole macro
model: control generated layout loads
	signoff sim $(CONFIG) model --corner tt

# self-checking bench and reset test of the model around the control
logic:
	$(PYTHON) tests/logic/run.py

# control through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	$(PYTHON) flow/run.py

# runs behind the datasheet's plots, outside CI; a whole-macro run holds
# about 2.8 GB
DATASHEET := build/datasheet

datasheet-plots: control layout loads
	mkdir -p $(DATASHEET)
	signoff sim $(CONFIG) function --corner tt -j 1 --out $(DATASHEET)/function
	signoff sim $(CONFIG) read_snm --corner sf --samples 40 -j 2 --out $(DATASHEET)/read_snm
	signoff sim $(CONFIG) write --corner ss --samples 40 -j 4 --out $(DATASHEET)/write
	signoff sim $(CONFIG) read_access --corner ss --at temp=-40,0,40,85 -j 2 --out $(DATASHEET)/read_access
	signoff sim $(CONFIG) energy_split --corner tt -j 1 --out $(DATASHEET)/energy_split
	$(PYTHON) -m doe --out $(DATASHEET)/doe --workers 2
	$(PYTHON) doc/plots.py --function $(DATASHEET)/function --doe $(DATASHEET)/doe \
		--snm $(DATASHEET)/read_snm --access $(DATASHEET)/read_access \
		--write $(DATASHEET)/write --energy $(DATASHEET)/energy_split

# each block's shortest bench at the corners between the specification's,
# outside CI, one bench and corner a job (make -j8 crossings); the results are
# kept in doc/crossings.rst
CROSSINGS         := ss_cold_clow ff_hot_low ff_hot_chigh ss_hot_clow
CROSSING_BENCHES  := read_snm sense_trip write read_margin decoder function
CROSSING_RUNS     := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)-$(corner).log))

crossings: $(CROSSING_RUNS)
	@cat $^

build/crossings/%.log: control generated layout loads
	mkdir -p build/crossings
	signoff sim signoff/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
		-j 1 --out build/crossings/$* > $@ 2>&1 \
		|| echo "crossings: $(word 1,$(subst -, ,$*)) at $(word 2,$(subst -, ,$*)) exited with an error" >> $@

# decoder bench at the corners that CI leaves out, recorded in the docs; each
# run holds under 1 GB, so CORNER_JOBS=3 runs them at once
CORNER_JOBS ?= 1

decoder-corners: control layout loads
	$(PYTHON) -m measure.decoder_corners --config $(CONFIG) --out build/decoder_corners \
		--jobs $(CORNER_JOBS) --doc doc/decoder_corners.rst ff sf fs
