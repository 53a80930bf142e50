# Wadlo build, tests and sign-off.

VENV   := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_LIB := build/layout-lib

RTL := rtl/wadlo_cal.sv
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/wadlo_*.py))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout layout-plots signoff test pytest gmid logic-bench logic-reset crossings run_clock_stopped run_trim_temperature clean

all: signoff

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/wadlo_cal.vvp

build/rtl/wadlo_cal.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# drawn blocks, gdstk with the kit's PCells through KLayout's Python module
$(LAYOUT_LIB)/.done: layout/requirements.txt
	$(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check --target $(LAYOUT_LIB) -r $<
	touch $@

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py layout/rows.py ip/%.spice $(LAYOUT_LIB)/.done
	PYTHONPATH=$(LAYOUT_LIB):layout $(PYTHON_EXE) $<

layout-plots: layout
	$(PYTHON_EXE) layout/plot.py $(DRAWN)

# main job, every configuration
signoff: setup rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

test: pytest signoff

# calibration logic benches, each printing its figure
build/logic/bench.vvp: $(RTL) benches/logic/wadlo_cal_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

build/logic/reset.vvp: $(RTL) benches/logic/wadlo_cal_reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^

logic-bench: build/logic/bench.vvp
	vvp -n $<

logic-reset: build/logic/reset.vvp
	vvp -n $<

# runs recorded in doc/, outside CI
crossings: setup rtl layout
	$(PYTHON) scripts/crossings.py

run_clock_stopped: setup rtl layout
	$(PYTHON) scripts/record_run.py doc/clock_stopped.md "Clock stopped in the ramp" \
	  "The clock input is held low from 84.3 us, mid-ramp, at typ; the figures are read 300 to 500 us after enable." \
	  -- signoff sim signoff/runs/wadlo.toml clock_stopped --corner typ --at iload=0.0001,0.02

run_trim_temperature: setup rtl layout
	$(PYTHON) scripts/record_run.py doc/trim_temperature.md "Trim code across temperature" \
	  "Each run calibrates at its own temperature; cold_mv and hot_mv are the output error at DC with that code at -40 and 125 C." \
	  -- signoff sim signoff/runs/wadlo.toml regulation_temperature --corner typ --samples 0 --at temp=-40,125 --at vdd=3.3

gmid: setup
	$(PYTHON) scripts/gmid.py --out build/gmid

clean:
	rm -rf build
