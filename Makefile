CONFIG := signoff/skiramp.toml
CORE_CONFIG := signoff/skiramp_core.toml
BENCH ?= whole
CORNER ?= tt
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup rtl layout layout-png whole sim flow logic signoff crossings test clean

all: rtl layout

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

rtl: build/rtl/skiramp_ctrl.vvp

build/rtl/skiramp_ctrl.vvp: rtl/skiramp_clock_gate.sv rtl/skiramp_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# integrator core (OTA, Cint, trim array and reset switch) and the drawn leaf blocks
BLOCKS := buffer lshift hgdiv refdac bias comparator
layout: build/layout/core.gds $(BLOCKS:%=build/layout/%.gds)

build/layout/core.gds: layout/draw.py layout/core.py layout/ota.py layout/trim.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/core.py

build/layout/%.gds: layout/draw.py layout/%.py
	mkdir -p build/layout
	$(KLAYOUT) -r layout/$*.py

layout-png: layout
	$(KLAYOUT) -r layout/picture.py

# whole macro at typical: power-up search and a 128-clock ramp, then its plot
whole: rtl layout
	signoff sim $(CONFIG) whole --corner tt
	$(PYTHON) scripts/plot_whole.py build/signoff/skiramp.sim.whole/spec/whole/tt doc/whole_tt.png

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# calibration logic through the stock OpenROAD flow, built under build/flow
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/flow_sim

# self-checking bench and reset test of the logic around the model
logic:
	signoff sim $(CONFIG) logic --corner tt --out build/logic_sim

signoff: rtl layout
	for block in $(BLOCKS); do signoff run signoff/skiramp_$$block.toml || exit 1; done
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
