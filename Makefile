# mamey-lead build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/mamey_lead.toml
DRIVER_CONFIG := signoff/driver.toml
CELLS := bias midrail ota driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem/home
LAYOUT_GDS := build/layout/driver.gds
PYTHON_EXE ?= python3
BENCH ?= wakeup
CORNER ?= tt

.PHONY: main build netlists layout layout-png plots check-built sim test test-measures test-generated signoff driver-range sequencer-check gmin-check crossings flow test-flow-measures
main: build
	signoff sim $(CONFIG) wakeup --corner tt
	signoff sim $(CONFIG) burst --corner tt

build: netlists rtl model layout check-built

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit
# xschem wants a writable .xschem folder in HOME, so it gets one of its own.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $<"
	@rm -f $@
	@HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >$@.log 2>&1 || true
	@test -s $@ || { echo "error: xschem wrote no netlist for $< (see $@.log)" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

include rtl/rtl.mk
include model/model.mk

# Driver layout from its Magic script
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/driver.tcl
	@mkdir -p $(@D)
	@echo "layout $<"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null >$(@D)/driver.log 2>&1 || true
	@test -s $@ || { echo "error: magic wrote no $@ (see $(@D)/driver.log)" >&2; exit 1; }

# Picture of the driver layout for the documents
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/driver_png.py $(LAYOUT_GDS) doc/driver_layout.png

# Datasheet curves, with matplotlib in a virtual environment of their own
PLOT_VENV := build/venv
$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib==3.11.2

plots: build $(PLOT_VENV)/bin/python
	$(PLOT_VENV)/bin/python doc/plots.py

# Stop before any simulation when a built file is missing
check-built:
	@for file in $(NETLISTS) $(SEQUENCER_VVP) $(LAYOUT_GDS); do \
	  test -s $$file || { echo "error: $$file is missing; run make build" >&2; exit 1; }; \
	done

# One bench at one corner while designing
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test-measures:
	python3 tests/run_measure_cases.py

test-flow-measures:
	python3 tests/run_flow_cases.py

# Typed-out files must equal what their scripts write now
GENERATED := spice/preamp_caps.spice
test-generated:
	@mkdir -p build/generated
	@python3 spice/preamp_caps.py build/generated/preamp_caps.spice >/dev/null
	@for file in $(GENERATED); do \
	  cmp -s $$file build/generated/$$(basename $$file) || { echo "error: $$file differs from its generator's output" >&2; exit 1; }; \
	  echo "up to date: $$file"; \
	done

# What CI runs
test: build test-generated test-rtl test-logic test-measures test-flow-measures test-model signoff

# Both configurations run whole, the channel's and the drawn driver's
signoff: check-built
	@echo "== pending"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run $(DRIVER_CONFIG)

# Driver follower range at the slow, cold corner
driver-range: build
	signoff sim $(CONFIG) driver_range --corner ss_cold

# Sequencer alone through d_cosim at every corner
sequencer-check: build
	@for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) sequencer_cosim --corner $$corner; done

# gain and noise with gmin a decade above and below the configuration's
# A row missed at either value is reported and does not stop the other runs.
gmin-check: build
	@mkdir -p build/gmin
	@for value in 1e-12 1e-14; do \
	  sed "s/gmin=1e-13/gmin=$$value/" $(CONFIG) > build/gmin/mamey_lead_gmin_$$value.toml; \
	  grep -q "gmin=$$value" build/gmin/mamey_lead_gmin_$$value.toml || { echo "error: $(CONFIG) no longer sets gmin=1e-13" >&2; exit 1; }; \
	  for bench in gain noise; do \
	    echo "== gmin $$value, $$bench"; \
	    signoff sim build/gmin/mamey_lead_gmin_$$value.toml $$bench --corner tt || true; \
	  done; \
	done

# Sequencer through the stock flow on sky130hd, outputs in build/flow
flow:
	sh flow/run_flow.sh

# Shortest bench of each block at the crossings of the ranges, outside CI
crossings: build
	python3 tests/crossings.py
