# PEAT build, benches and checks. signoff and ngspice are taken from PATH.

PYTHON ?= python3
CONFIG := signoff/peat.toml

.PHONY: all netlists layout pattern codes test unit signoff pending clean

all: netlists

netlists:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_core.py
	$(PYTHON) scripts/gen_benches.py

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/peat_array.tcl

# Main job: the pattern through the whole macro at the typical corner.
pattern: netlists
	signoff sim $(CONFIG) pattern --corner tt --samples 0

# Test codes from the typical-corner sweeps; not run in CI.
codes: netlists
	$(PYTHON) scripts/codes.py
	$(PYTHON) scripts/plot_codes.py
	$(PYTHON) scripts/gen_benches.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
