# BAW-loaded LNA: set-up, design runs and tests

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac noise sparam loops power startup powerdown wakeup tran model
DESIGN := bench/design.toml
SIGNOFF_CORNERS := tt,slow_cold,slow_hot,fast_cold
CROSSINGS := fast_hot_low,sf,fs,slow_bcs,fast_wcs
CROSSING_BENCHES := ac noise loops startup stress stress_off follower_p1db bank_tune
MODEL := build/model/lna_baw.osdi

.PHONY: setup model gmid typical test pytest signoff twotone crossings centre-temp clean layout layout-png abstract

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[test]'
	touch $@

# Every configuration that includes signoff/baw_lna.toml loads the compiled model in each
# simulation, so every target that runs signoff needs it first.
model: $(MODEL)

# OpenVAF tunes for the build machine's own CPU unless told otherwise
$(MODEL): model/lna_baw.va
	mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@

gmid: setup model
	signoff sim $(DESIGN) gmid --corner $(SIGNOFF_CORNERS) --samples 0

# The benches at the typical corner in one signoff call, which shares CORES among them, then
# one table of all their figures. The model bench runs two ngspice processes of its own.
CORES ?= $(shell nproc)
TYPICAL := build/signoff/baw_lna.typical

typical: setup model
	signoff sim signoff/baw_lna.toml $(BENCHES) --corner tt --samples 0 -j $(CORES) --out $(TYPICAL)
	python3 tools/results_table.py --print --corners tt --config signoff/baw_lna.toml \
	  --values $(TYPICAL)/spec/values.csv \
	  --run "signoff sim on signoff/baw_lna.toml, all benches at tt with --samples 0, $$(date +%F)"

test: gmid pytest signoff

pytest: setup abstract
	python3 -m pytest -q tests

signoff: setup model layout abstract
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	cat signoff/pending

clean:
	rm -rf build/signoff build/runs

# two-tone IIP3 of the transistor circuit, a long record kept out of CI
twotone: setup model
	signoff sim $(DESIGN) twotone --corner tt --samples 0

# centre code and gain at five temperatures at each process and supply of the sign-off set,
# outside CI, into the datasheet's table
CENTRE_TEMP := build/signoff/centre_temp
centre-temp: setup model layout
	signoff sim $(DESIGN) ac --corner tt,slow_hot,fast_cold --at temp=-40,0,27,55,85 --samples 0 \
	  -j $(CORES) --out $(CENTRE_TEMP)
	python3 tools/centre_table.py $(CENTRE_TEMP)/spec/ac doc/datasheet.rst \
	  --run "signoff sim $(DESIGN) ac --corner tt,slow_hot,fast_cold --at temp=-40,0,27,55,85 on the extracted lna_core and lna_bias of commit $$(git log -1 --format=%h), $$(date +%F)"

# each block's shortest bench at the crossings, outside CI; the record is doc/crossings.rst
crossings: setup model
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(DESIGN) $$bench --corner $(CROSSINGS) --samples 0 \
	    > build/crossings/$$bench.txt 2>&1 || exit 1; \
	  cat build/crossings/$$bench.txt; \
	done

# drawn core, bias cell and macro, built from the layout scripts and never committed
# The kit's PCell library writes each preprocessed module to one fixed name in the temporary
# folder and deletes it after loading, so layouts built side by side (the faults' copies)
# break each other's loads. Each tree gets its own temporary folder.
LAYOUT_TMP := $(CURDIR)/build/tmp
layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) $(PYTHON_EXE) layout/lna_core.py build/gds/lna_core.gds
	TMPDIR=$(LAYOUT_TMP) $(PYTHON_EXE) layout/lna_bias.py build/gds/lna_bias.gds
	TMPDIR=$(LAYOUT_TMP) $(PYTHON_EXE) layout/lna_top.py build/gds/lna_top.gds

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/gds/lna_core.gds doc/lna_core_layout.png
	$(PYTHON_EXE) tools/layout_png.py build/gds/lna_top.gds doc/lna_top_layout.png

# macro abstract, written by Magic from the GDS and never committed
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

abstract: layout
	mkdir -p build/lef
	rm -f build/lef/lna_top.lef
	GDS=build/gds/lna_top.gds LEF=build/lef/lna_top.lef magic -dnull -noconsole -rcfile $(MAGICRC) tools/abstract.tcl </dev/null
	test -s build/lef/lna_top.lef

# datasheet: the Touchstone file and the plots, outside CI
.PHONY: touchstone plots
DATASHEET_RUNS := build/signoff/design.sim

touchstone: setup model layout
	signoff sim $(DESIGN) touchstone --corner tt --samples 0
	rm -rf build/touchstone && mkdir -p build/touchstone
	cp $(DATASHEET_RUNS).touchstone/spec/touchstone/tt/*.s4p build/touchstone/

$(VENV)/.plot: $(VENV)/.installed
	$(VENV)/bin/pip install --no-cache-dir -q -e '.[plot]'
	touch $@

# two corners at a time, since each corner is one ngspice process on a shared machine
plots: setup model layout $(VENV)/.plot
	signoff sim $(DESIGN) tuning --corner $(SIGNOFF_CORNERS) --samples 0 -j 2
	signoff sim $(DESIGN) noise_curve --corner tt --samples 0
	python3 tools/plots.py gain_by_code $(DATASHEET_RUNS).tuning/spec/tuning/tt doc/lna_gain_by_code.png
	python3 tools/plots.py centre_by_code $(DATASHEET_RUNS).tuning/spec/tuning doc/lna_centre_by_code.png
	python3 tools/plots.py nf_curve $(DATASHEET_RUNS).noise_curve/spec/noise_curve/tt doc/lna_nf_curve.png
	signoff sim $(DESIGN) model --corner tt --samples 0
	python3 tools/model_sweep.py $(DATASHEET_RUNS).model/spec/model/tt build/model_sweep
	python3 tools/plots.py model_linearity build/model_sweep doc/lna_model_linearity.png
