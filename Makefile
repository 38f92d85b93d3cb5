# PEAT build, benches and checks. signoff, ngspice and magic are taken from PATH.

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/peat.toml

.PHONY: all netlists layout layout_plot flow pattern codes supply_range crossings march model plots test unit signoff pending clean

all: netlists

netlists:
	$(PYTHON) scripts/gen_array.py
	$(PYTHON) scripts/gen_core.py
	$(PYTHON) scripts/gen_benches.py

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/peat_array.tcl

# KLayout's Python module is in $(PYTHON_EXE), not in the system Python.
layout_plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# The March C- controller through the stock OpenROAD flow, in build/flow.
flow:
	bash flow/run.sh

# Main job: the pattern through the whole macro at the typical corner.
pattern: netlists
	signoff sim $(CONFIG) pattern --corner tt --samples 0

# Test codes from the typical-corner sweeps; not run in CI.
codes: netlists
	$(PYTHON) scripts/codes.py
	$(PYTHON) scripts/plot_codes.py
	$(PYTHON) scripts/gen_benches.py

# Tracking at 1.62, 1.8 and 1.98 V with marginal cells sized at each supply; not run in CI.
supply_range: netlists
	$(PYTHON) scripts/supply_range.py

# Yield model at the five corners, two at a time, with its table and plot; not run in CI.
model:
	$(PYTHON) model/gen_slice.py
	$(PYTHON) scripts/model_corners.py
	$(PYTHON) scripts/plot_model.py tt

# Shortest bench of each block at the crossings the locked corners leave out; not run in CI.
crossings: netlists
	$(PYTHON) scripts/crossings.py

# March C- controller bench and reset test in Icarus.
march:
	bash tb/run.sh

# The datasheet's curves from bench runs at tt and the corners; not run in CI.
plots: netlists layout
	$(PYTHON) scripts/plot_datasheet.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	signoff run signoff/array.toml
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
