# BAW-loaded LNA: set-up, design runs and tests

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac noise sparam loops power startup tran
DESIGN := bench/design.toml
SIGNOFF_CORNERS := tt,slow_cold,slow_hot,fast_cold
CROSSINGS := fast_hot_low,sf,fs,slow_bcs,fast_wcs
CROSSING_BENCHES := ac noise loops startup stress follower_p1db bank_tune

.PHONY: setup gmid typical test pytest signoff twotone crossings clean layout layout-png

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[test]'
	touch $@

gmid: setup
	signoff sim $(DESIGN) gmid --corner $(SIGNOFF_CORNERS) --samples 0

# the benches at the typical corner, then one table of all their figures
typical: setup
	for bench in $(BENCHES); do \
	  signoff sim signoff/baw_lna.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	python3 tools/results_table.py --print --corners tt --config signoff/baw_lna.toml \
	  --values $(BENCHES:%=build/signoff/baw_lna.sim.%/spec/values.csv) \
	  --run "signoff sim on signoff/baw_lna.toml, one bench at a time at tt with --samples 0, $$(date +%F)"

test: gmid pytest signoff

pytest: setup
	python3 -m pytest -q tests

signoff: setup layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	cat signoff/pending

clean:
	rm -rf build/signoff build/runs

# two-tone IIP3 of the transistor circuit, a long record kept out of CI
twotone: setup
	signoff sim $(DESIGN) twotone --corner tt --samples 0

# each block's shortest bench at the crossings, outside CI; the record is doc/crossings.rst
crossings: setup
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(DESIGN) $$bench --corner $(CROSSINGS) --samples 0 \
	    > build/crossings/$$bench.txt 2>&1 || exit 1; \
	  cat build/crossings/$$bench.txt; \
	done

# drawn core, built from the layout script and never committed
layout:
	$(PYTHON_EXE) layout/lna_core.py build/gds/lna_core.gds

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/lna_core.gds doc/lna_core_layout.png
