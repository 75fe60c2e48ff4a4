PYTHON ?= python3
CONFIG := signoff/fritunedpole.toml
CORNER ?= tt

.PHONY: all build tables tables-check rtl layout layout-pictures test receive detector-stand-in signoff clean

all: build test

build: tables-check rtl layout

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

layout:
	$(PYTHON) layout/core.py --out build/layout

layout-pictures: layout
	$(PYTHON) layout/plot.py --gds build/layout --out doc/layout

test:
	$(PYTHON) -m pytest -q tests

receive:
	signoff sim $(CONFIG) receive --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

detector-stand-in:
	signoff sim $(CONFIG) detector_stand_in --corner $(CORNER)
