# Wadlo build, tests and sign-off.

VENV   := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

RTL := rtl/wadlo_cal.sv

.PHONY: all setup rtl signoff test pytest gmid logic-bench logic-reset clean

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

# main job
signoff: setup rtl
	signoff run signoff/wadlo.toml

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
