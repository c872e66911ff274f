# gravel library
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src

.PHONY: all cells views rules test check-invariants signoff bench-temperature clean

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
	mkdir -p lib
	cp build/lib/*.lib lib/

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

# Inverter delay against temperature at ss (second review, case 3); about a minute
TEMPERATURE_RUN := build/benches/temperature
bench-temperature: cells
	signoff extract signoff/gravel.toml INV_X1
	mkdir -p $(TEMPERATURE_RUN)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(TEMPERATURE_RUN)/
	printf '%s\n' '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss' \
	    '.include $(CURDIR)/build/extracted/INV_X1.spice' \
	    '.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice' \
	    > $(TEMPERATURE_RUN)/setup.spice
	cd $(TEMPERATURE_RUN) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/temperature_inversion.sp > run.log
	cat $(TEMPERATURE_RUN)/results.txt
