CONFIG := signoff/skiramp.toml
BENCH ?= whole
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup rtl whole sim signoff test clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

rtl: build/rtl/skiramp_ctrl.vvp

build/rtl/skiramp_ctrl.vvp: rtl/skiramp_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# whole macro at typical: power-up search and a 128-clock ramp, then its plot
whole: rtl
	signoff sim $(CONFIG) whole --corner tt
	$(PYTHON) scripts/plot_whole.py build/signoff/skiramp.sim.whole/spec/whole/tt doc/whole_tt.png

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
