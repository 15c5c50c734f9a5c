# I/Q downconversion mixer: simulations through signoff, measurements in Python

CONFIG := signoff/iqmixer.toml
CORE := signoff/mixer_core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= typical
BENCH ?= conversion
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: run sim flicker-shift test unit signoff layout layout-plot pending clean

$(VENV)/installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the drawn core: Magic draws it, then EXTBlock goes over the rppd bodies
layout:
	mkdir -p build/layout
	rm -f build/layout/mixer_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/mixer_core.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	@grep extblock: build/layout/magic.log

# picture of the drawn core in doc/
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/mixer_core.gds -rd png=doc/mixer_core_layout.png

# main job: conversion at the typical corner and the plot of the I and Q outputs
run: $(VENV)/installed layout
	signoff sim $(CONFIG) conversion --corner typical
	python3 -m meas.plot build/signoff/iqmixer.sim.conversion/spec/conversion/typical/conversion_0dbm.txt doc/iq_outputs.png

# one bench at one corner while designing, e.g. make sim BENCH=offset CORNER=slow_hot
sim: $(VENV)/installed layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the flicker estimate with its frozen instants moved by half a step, at typical
flicker-shift: $(VENV)/installed layout
	FLICKER_SHIFT=0.5 signoff sim $(CONFIG) flicker --corner typical --out build/flicker_shift

unit: $(VENV)/installed
	python3 -m pytest -q tests

signoff: $(VENV)/installed layout
	status=0; signoff run $(CONFIG) || status=$$?; signoff run $(CORE) || status=$$?; exit $$status

pending:
	@echo "signoff/pending, the rows and parts still open:"
	@cat signoff/pending

# the test command of CI: unit tests, the layout, both sign-offs, then the open rows
test: unit layout
	status=0; signoff run $(CONFIG) || status=$$?; signoff run $(CORE) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
