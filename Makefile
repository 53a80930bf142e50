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

.PHONY: all setup rtl layout layout-plots signoff test pytest gmid logic-bench logic-reset clean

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

build/gds/%.gds: layout/%.py layout/kit.py $(LAYOUT_LIB)/.done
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

gmid: setup
	$(PYTHON) scripts/gmid.py --out build/gmid

clean:
	rm -rf build
