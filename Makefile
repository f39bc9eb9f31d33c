PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# Sign-off runs the benches as python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT PDK

CELLS := mirror_b

.PHONY: all install tables analysis netlist schematic layout signoff substrate mc test clean

all: tables analysis signoff substrate

# PYTHON ENVIRONMENT
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# DEVICE TABLES
# sweeps every corner, then holds two corners to a second simulation and draws the charts
tables: build/tables/built | $(VENV)/installed
	$(PYTHON) -m wilgm.tablecheck
	$(PYTHON) -m wilgm.charts

build/tables/built: wilgm/sweep.py wilgm/tables.py wilgm/raw.py signoff/mirror.limits.toml | $(VENV)/installed
	$(PYTHON) -m wilgm.sweep
	touch $@

# SMALL-SIGNAL MODEL
# parameter sets from benches/analysis/parameters.py, held to ngspice's .ac
ANALYSIS_SETS := $(addprefix tests/cases/analysis/,block_a.toml block_b.toml near_pole.toml)

analysis: | $(VENV)/installed
	$(PYTHON) -m wilgm.analysis --compare $(ANALYSIS_SETS)

# SCHEMATICS
schematic: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: design/%.json wilgm/schematic.py | $(VENV)/installed
	$(PYTHON) -m wilgm.schematic $<

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

# xschem needs a .xschem folder in HOME and exits 1 without one
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	cd xschem && xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../$(@D) -N $(@F) $*.sch
	test -s $@

# LAYOUT
layout: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/substrate/%.spice)

build/gds/%.gds: design/%.json $(wildcard layout/*) | $(VENV)/installed
	mkdir -p build/layout $(@D)
	DESIGN=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	$(PYTHON) layout/mirror.py $< $@

# SUBSTRATE EXTRACTION
# the substrate bench's own netlist: substrate taps outside the deep n-well without contacts, extracted flat
build/substrate/%.spice: build/gds/%.gds layout/substrate.py layout/substrate.tcl | $(VENV)/installed
	$(PYTHON) layout/substrate.py $< build/substrate/$*.gds $*
	GDS=$(CURDIR)/build/substrate/$*.gds CELL=$* OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/substrate.tcl < /dev/null
	test -s $@

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/mirror.toml

# SUBSTRATE BENCH
# outside signoff, whose benches must read its own extraction, where the ring joins substrate and VSS
substrate: layout | $(VENV)/installed
	$(PYTHON) benches/outside.py substrate --netlist build/substrate/mirror_b.spice

# MONTE CARLO
# 500 fixed-seed mismatch samples of the dc bench on the extracted block at tt_27; CI runs the rows' 40
MC_SAMPLES := 500

# sim exits 1 when a row misses (flat_b, a stretch row, does at tt_27), so every sample's log is read instead
mc: netlist layout | $(VENV)/installed
	signoff sim signoff/mirror.toml dc --corner tt_27 --samples $(MC_SAMPLES) --out build/mc; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) -m wilgm.montecarlo build/mc/spec/dc --samples $(MC_SAMPLES) --out build/mc

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
