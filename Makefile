PYTHON ?= python3
CONFIG := signoff/fritunedpole.toml
CORNER ?= tt

.PHONY: all build tables tables-check rtl cosim model packages layout layout-pictures test receive detector detector-full-lo offset-tone logic reset flow signoff clean

all: build test

build: tables-check rtl cosim model layout

tables:
	$(PYTHON) tables/gmid.py --out tables
	$(PYTHON) tables/delay.py --out tables

# The committed tables must be exactly what their scripts write.
tables-check:
	mkdir -p build/tables-check
	$(PYTHON) tables/gmid.py --out build/tables-check
	$(PYTHON) tables/delay.py --out build/tables-check
	for table in build/tables-check/*.csv; do diff -q $$table tables/$$(basename $$table) || exit 1; done

rtl:
	verilator --lint-only -Wall rtl/cal_controller.sv

# The controller as a d_cosim library for the plain decks that run the whole circuit.
cosim: build/cosim/controller_cosim.so

build/cosim/controller_cosim.so: rtl/cal_controller.sv fritunedpole/controller.py
	$(PYTHON) -c 'from pathlib import Path; from fritunedpole.controller import build_controller; build_controller(Path("build/cosim"))'

# The Verilog-A model of the tuned pole, its detector and the biquad, for the model testbenches.
model: build/model/fritunedpole.osdi

build/model/fritunedpole.osdi: model/fritunedpole.va
	mkdir -p build/model
	openvaf $< -o $@

# Python packages that the tests, the layout script and the benches import, so that every target below
# runs on a fresh machine.
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

layout: packages
	$(PYTHON) layout/core.py --out build/layout

layout-pictures: layout
	$(PYTHON) layout/plot.py --gds build/layout --out doc/layout

test: packages
	$(PYTHON) -m pytest -q tests

receive: layout
	signoff sim $(CONFIG) receive --corner $(CORNER)

# The controller's own testbench and reset test in Icarus Verilog, and the stock OpenROAD flow with
# its slack at the slow and fast corners. None of them depends on an analog corner.
logic:
	signoff sim $(CONFIG) logic --corner tt

reset:
	signoff sim $(CONFIG) reset --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

signoff: layout cosim
	signoff run $(CONFIG)

clean:
	rm -rf build

detector: layout
	signoff sim $(CONFIG) detector --corner $(CORNER)

# The decision pair with the LO running takes several CPU-hours a decision, so it is a recorded run
# outside CI. Its configuration holds the one testbench and the locked limits.
detector-full-lo:
	signoff sim records/full_lo.toml detector --corner tt

# The whole circuit with the RF tone at LO plus 500 kHz takes several CPU-hours, so it is a recorded run
# outside CI, like the full-LO decisions.
offset-tone: layout cosim
	signoff sim records/offset_tone.toml receive --corner tt
