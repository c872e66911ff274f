# gravel library
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src

.PHONY: all cells views rules test check-invariants signoff clean

all: cells

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Build every cell and its views into build/
cells: $(VENV)/ready
	$(PYTHON) -m gravel.library --out build

# Copy rebuilt views over the committed ones
views: cells
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/

# Regenerate the rule table from the kit
rules: $(VENV)/ready
	$(PYTHON) tools/read_rules.py --out rules/sg13g2_rules.yaml

check-invariants: $(VENV)/ready
	$(PYTHON) -m pytest -q tests/test_invariants.py

signoff: cells
	signoff run signoff/gravel.toml

test: $(VENV)/ready
	PYTHON=$(PYTHON) bash tools/stages.sh

clean:
	rm -rf build
