# I/Q downconversion mixer: simulations through signoff, measurements in Python

CONFIG := signoff/iqmixer.toml
CORNER ?= typical
BENCH ?= conversion
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: run sim flicker-shift test unit signoff pending clean

$(VENV)/installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# main job: conversion at the typical corner and the plot of the I and Q outputs
run: $(VENV)/installed
	signoff sim $(CONFIG) conversion --corner typical
	python3 -m meas.plot build/signoff/iqmixer.sim.conversion/spec/conversion/typical/conversion_0dbm.txt doc/iq_outputs.png

# one bench at one corner while designing, e.g. make sim BENCH=offset CORNER=slow_hot
sim: $(VENV)/installed
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the flicker estimate with its frozen instants moved by half a step, at typical
flicker-shift: $(VENV)/installed
	FLICKER_SHIFT=0.5 signoff sim $(CONFIG) flicker --corner typical --out build/flicker_shift

unit: $(VENV)/installed
	python3 -m pytest -q tests

signoff: $(VENV)/installed
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending, the rows and parts still open:"
	@cat signoff/pending

# the test command of CI: unit tests, the whole sign-off, then the open rows
test: unit
	status=0; signoff run $(CONFIG) || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
