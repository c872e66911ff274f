# gravel library
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src

.PHONY: all cells extract char views rules test check-invariants signoff bench-temperature clean block block-flow block-picture \
	kit-extracted energy bench-cold bench-clock-slew check-hand

all: cells

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Build every cell and its views into build/, and the abutted rows of the tie benches into build/ties/
cells: $(VENV)/ready
	$(PYTHON) -m gravel.library --out build

# Extracted netlists of the cells, which characterisation simulates
extract: cells
	signoff extract signoff/gravel.toml

# Characterise every corner and write build/lib; CHAR_WORKERS=N sets the pool size
CHAR_WORKERS ?=
char: extract
	$(PYTHON) -m gravel.char --out build $(if $(CHAR_WORKERS),--workers $(CHAR_WORKERS))

# Arcs slower at ss, 1.08 V and -40 C than at slow_1p08V_125C, against build/char of make char;
# writes build/study and no Liberty, COLD_WORKERS=N sets the pool size
COLD_WORKERS ?=
bench-cold: extract
	$(PYTHON) -m gravel.study.cold --out build $(if $(COLD_WORKERS),--workers $(COLD_WORKERS))

# Largest CLK slew of DFFR_X1 at which D does not race through at the falling CLK edge,
# into build/char/clock_slew.json; CLOCK_SLEW_WORKERS=N sets the pool size and
# CLOCK_SLEW_LARGEST the largest slew tried in s (default 2e-9, the characteriser's)
CLOCK_SLEW_WORKERS ?=
CLOCK_SLEW_LARGEST ?=
CLOCK_SLEW_OPTIONS = $(if $(CLOCK_SLEW_WORKERS),--workers $(CLOCK_SLEW_WORKERS)) \
	$(if $(CLOCK_SLEW_LARGEST),--largest $(CLOCK_SLEW_LARGEST))
bench-clock-slew: extract
	$(PYTHON) -m gravel.char.clock_slew --out build $(CLOCK_SLEW_OPTIONS)

# Second methods for DFFR_X1's setup search (a 2 ps scan) and CLK energy (charge by meas integ),
# on the characterisation in build/char of make char
check-hand:
	$(PYTHON) -m gravel.char.handcheck --out build

# Copy rebuilt views over the committed ones
# The Verilog specify delays come from the committed typical Liberty, so the cells are
# written again once the new Liberty is in place.
views: char
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(PYTHON) -m gravel.library --out build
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

# Extract the kit cells that the energy study compares against into build/extracted/
kit-extracted:
	signoff extract signoff/kit.toml

# The energy bench alone, as signoff runs it (signoff/energy.toml)
energy: cells
	signoff sim signoff/gravel.toml energy

# The routed block (flow/): synthesis, place and route, checks, stream
# UTILISATION=N sets the logic utilisation of the floorplan in percent
BLOCK := build/block
BLOCK_THREADS ?= 2
UTILISATION ?= 60
block: cells
	$(MAKE) --no-print-directory block-flow

# The same steps on cells already built (the block stage of make test)
block-flow: $(VENV)/ready
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(PYTHON) -m gravel.flow.genlib lib/gravel_typ_1p20V_25C.lib $(BLOCK)/gravel.genlib
	$(PYTHON) -m gravel.flow.params $(BLOCK)/params.tcl
	yosys -q -l $(BLOCK)/synth.log flow/synth.ys
	$(PYTHON) -m gravel.flow.checks synth $(BLOCK)/synth.v
	UTILISATION=$(UTILISATION) openroad -exit -no_init -threads $(BLOCK_THREADS) -log $(BLOCK)/pnr.log flow/pnr.tcl \
	    > $(BLOCK)/pnr.out
	openroad -exit -no_init -threads $(BLOCK_THREADS) -log $(BLOCK)/antenna.log flow/antenna.tcl > $(BLOCK)/antenna.out
	$(PYTHON) -m gravel.flow.checks routed $(BLOCK)
	$(PYTHON) flow/stream.py $(BLOCK)/6_final.def $(BLOCK)/6_final.gds

# The picture of the routed block in the README
block-picture: $(VENV)/ready
	$(PYTHON) flow/picture.py $(BLOCK)/6_final.gds doc/gravel_block.png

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
