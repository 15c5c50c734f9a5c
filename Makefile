# I/Q downconversion mixer: simulations through signoff, measurements in Python

CONFIG := signoff/iqmixer.toml
CORE := signoff/mixer_core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= typical
BENCH ?= conversion
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Python with the klayout module, for the EXTBlock step of the layout. Without
# PYTHON_EXE we take the first python3 or python on PATH that imports it. The
# venv's python comes first on PATH and has no klayout, so each one is tried.
# Only the layout recipe expands this, so other targets run no probe.
FIND_KLAYOUT_PYTHON = IFS=:; for dir in $$PATH; do for name in python3 python; do \
	"$$dir/$$name" -c "import klayout.db" > /dev/null 2>&1 && { echo "$$dir/$$name"; exit; }; \
	done; done
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(shell $(FIND_KLAYOUT_PYTHON)),$(error no python3 or python on PATH imports klayout, so set PYTHON_EXE to a Python that does))

.PHONY: run sim datasheet flicker-shift flicker-seeds iip3 noise-spectrum slow-ramps test unit signoff layout layout-plot layout-test pending clean

$(VENV)/installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the drawn core: Magic draws it, then EXTBlock goes over the rppd bodies
layout:
	mkdir -p build/layout
	rm -f build/layout/mixer_core.gds
	PYTHON_EXE='$(KLAYOUT_PYTHON)' magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/mixer_core.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	@grep extblock: build/layout/magic.log

# picture of the drawn core in doc/
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/mixer_core.gds -rd png=doc/mixer_core_layout.png

# The layout's own checks (matching, dummies, DC wire widths) on its GDS, then
# the deliberate layout bugs of tests/layout_bugs that they must catch, each
# drawn in a copy. Their file names keep them out of make unit, which runs
# before any GDS is drawn.
layout-test: $(VENV)/installed layout
	PYTHON_EXE='$(KLAYOUT_PYTHON)' python3 -m pytest -q -p no:cacheprovider tests/layout_checks.py tests/layout_mutants.py

# main job: conversion at the typical corner and the plot of the I and Q outputs
run: $(VENV)/installed layout
	signoff sim $(CONFIG) conversion --corner typical
	python3 -m meas.plot build/signoff/iqmixer.sim.conversion/spec/conversion/typical/conversion_0dbm.txt doc/iq_outputs.png

# one bench at one corner while designing, e.g. make sim BENCH=offset CORNER=slow_hot
sim: $(VENV)/installed layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The flicker estimate at typical with its frozen instants as they are and moved
# by half a step. It fails unless the two corners of each path agree within
# 0.5 dB. The comparison reads each run's figures, so a failed run fails it too.
flicker-shift: $(VENV)/installed layout
	-signoff sim $(CONFIG) flicker --corner typical --samples 0 --out build/flicker_plain
	-FLICKER_SHIFT=0.5 signoff sim $(CONFIG) flicker --corner typical --samples 0 --out build/flicker_shift
	python3 -m meas.flicker shift build/flicker_plain/spec/flicker/typical build/flicker_shift/spec/flicker/typical

# The flicker corner over mismatch seeds at typical and slow_hot, summed up in
# doc/flicker_seeds.rst with every seed that failed. Two runs at a time.
SEEDS ?= 20
SEED_CORNERS := typical slow_hot
SEED_SIM = signoff sim $(CONFIG) flicker --samples $(SEEDS) -j 2
flicker-seeds: $(VENV)/installed layout
	for corner in $(SEED_CORNERS); do $(SEED_SIM) --corner $$corner --out build/flicker_seeds/$$corner || true; done
	python3 -m meas.flicker seeds doc/flicker_seeds.rst $(SEEDS) "$(SEED_SIM)" $(foreach corner,$(SEED_CORNERS),$(corner)=build/flicker_seeds/$(corner))

# The datasheet's tables and curves: the model bench at every corner and the
# curves bench at typical, then meas/datasheet.py over them and over the
# sign-off run of SIGNOFF_RUN (by default the one that make test leaves)
SIGNOFF_RUN ?= build/signoff/iqmixer
DATASHEET_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
datasheet: $(VENV)/installed layout
	for corner in $(DATASHEET_CORNERS); do signoff sim $(CONFIG) model --corner $$corner --out build/datasheet/model/$$corner || exit 1; done
	signoff sim $(CONFIG) curves --corner typical --out build/datasheet/curves
	python3 -m meas.datasheet $(SIGNOFF_RUN) build/datasheet/model build/datasheet/curves/spec/curves/typical doc

# Two-tone IIP3 of the model at every corner, two runs at a time, and the
# same two tones on the transistors at typical, summed up in doc/iip3.rst and
# doc/data/iip3.csv. The page is written whatever failed, and lists it; the
# target then fails.
IIP3_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
comma := ,
empty :=
space := $(empty) $(empty)
iip3: $(VENV)/installed layout
	mkdir -p build/iip3 doc/data
	status=0; \
	signoff sim $(CONFIG) iip3 --corner $(subst $(space),$(comma),$(IIP3_CORNERS)) -j 2 --out build/iip3/model || status=$$?; \
	/usr/bin/time -f %U -o build/iip3/transistors_cpu.txt \
		signoff sim $(CONFIG) iip3_transistors --corner typical --out build/iip3/transistors || status=$$?; \
	python3 -m meas.iip3_page build/iip3 doc/iip3.rst doc/data/iip3.csv $(IIP3_CORNERS) || status=$$?; \
	exit $$status

# The model's baseband noise spectra, its noise fitted to the flicker estimate,
# at every corner without mismatch and with 3 seeds, two runs at a time. The
# summary goes to doc/noise_spectrum.rst and the typical spectra to
# doc/data/noise_spectrum.csv. It lists every run that failed, then fails.
NOISE_CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot
NOISE_SEEDS := 3
NOISE_SIM = signoff sim $(CONFIG) noise_spectrum --corner $(NOISE_CORNERS) -j 2
noise-spectrum: $(VENV)/installed layout
	-$(NOISE_SIM) --samples 0 --out build/noise_spectrum/plain
	-$(NOISE_SIM) --samples $(NOISE_SEEDS) --out build/noise_spectrum/mismatch
	python3 -m meas.noise_spectrum summary doc/noise_spectrum.rst doc/data/noise_spectrum.csv $(NOISE_CORNERS) $(NOISE_SEEDS) build/noise_spectrum/plain build/noise_spectrum/mismatch "$(NOISE_SIM)"

# Start-up on supply ramps of 100 us and 1 ms at every corner, two runs at a
# time, summed up in doc/slow_ramps.rst with the CPU that the runs took. It is
# left out of CI for its cost. The page is written whatever failed, and lists
# it; the target then fails.
SLOW_RAMP_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
SLOW_RAMP_SIM = signoff sim $(CONFIG) slow_ramps --corner $(subst $(space),$(comma),$(SLOW_RAMP_CORNERS)) -j 2 --out build/slow_ramps/runs
slow-ramps: $(VENV)/installed layout
	mkdir -p build/slow_ramps
	python3 -m meas.slow_ramps revision build/slow_ramps
	status=0; \
	/usr/bin/time -f "%U %S" -o build/slow_ramps/cpu.txt $(SLOW_RAMP_SIM) || status=$$?; \
	python3 -m meas.slow_ramps page build/slow_ramps doc/slow_ramps.rst "$$(date +%Y-%m-%d)" "$(SLOW_RAMP_SIM)" $(SLOW_RAMP_CORNERS) || status=$$?; \
	exit $$status

unit: $(VENV)/installed
	python3 -m pytest -q tests

# every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_ALL = status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done

signoff: $(VENV)/installed layout
	$(SIGNOFF_ALL); exit $$status

pending:
	@echo "signoff/pending, the rows and parts still open:"
	@cat signoff/pending

# the test command of CI: unit tests, the layout and its checks, every
# sign-off, then the open rows
test: unit layout-test
	$(SIGNOFF_ALL); $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build spec
