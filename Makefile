PYTHON ?= python3
CONFIG := signoff/fritunedpole.toml
CORNER ?= tt

.PHONY: all build tables tables-check rtl test receive detector-stand-in signoff clean

all: build test

build: tables-check rtl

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

# The test target installs what the tests import, so it runs on a fresh machine.
test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

receive:
	signoff sim $(CONFIG) receive --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

detector-stand-in:
	signoff sim $(CONFIG) detector_stand_in --corner $(CORNER)
