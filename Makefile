PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# Sign-off runs the benches as python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT PDK

# ONE THREAD, ONE KERNEL
# OpenBLAS picks its kernels by CPU, so every Python step runs one thread on one fixed core type, whatever the host.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export OPENBLAS_CORETYPE := Nehalem

# block B alone has a Verilog-A view and a datasheet
CELLS := mirror_a mirror_b
POCKETED := mirror_b

.PHONY: all install tables size size-check analysis predict unit netlist schematic testbench layout layout-check lef views views-check datasheet-plots signoff mc test clean

all: tables size-check analysis layout-check signoff views-check

# PYTHON ENVIRONMENT
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

# DEVICE TABLES
# sweeps every corner, then holds two corners to a second simulation and draws the charts
tables: build/tables/checked

build/tables/checked: build/tables/built wilgm/tablecheck.py wilgm/charts.py signoff/pending | $(VENV)/installed
	$(PYTHON) -m wilgm.tablecheck
	$(PYTHON) -m wilgm.charts
	touch $@

build/tables/built: wilgm/sweep.py wilgm/tables.py wilgm/npn.py wilgm/raw.py wilgm/ngspice.py \
  signoff/mirror.limits.toml | $(VENV)/installed
	$(PYTHON) -m wilgm.sweep
	$(PYTHON) -m wilgm.npn
	touch $@

# SIZER
# block B from the specification, the tables and design/sizer_b.toml, then block A's bias branch under the built
# block B's M1, M2, M3 and MC from design/sizer_a.toml; design/mirror_a.json and design/mirror_b.json stay the
# built designs
SIZER_INPUTS := wilgm/sizer.py wilgm/sizer_a.py wilgm/analysis.py wilgm/mismatch.py wilgm/junction.py \
  wilgm/design.py design/sizer_b.toml design/sizer_a.toml design/mirror_b.json design/mirror_a.json \
  signoff/mirror.limits.toml signoff/mirror.toml

size: build/tables/built $(SIZER_INPUTS) | $(VENV)/installed
	$(PYTHON) -m wilgm.sizer
	$(PYTHON) -m wilgm.sizer --settings design/sizer_a.toml

size-check: build/tables/built $(SIZER_INPUTS) | $(VENV)/installed
	$(PYTHON) -m wilgm.sizer --check
	$(PYTHON) -m wilgm.sizer --settings design/sizer_a.toml --check

# SMALL-SIGNAL MODEL
# parameter sets from benches/analysis/parameters.py, held to ngspice's .ac
ANALYSIS_SETS := $(addprefix tests/cases/analysis/,block_a.toml block_b.toml near_pole.toml)

analysis: | $(VENV)/installed
	$(PYTHON) -m wilgm.analysis --compare $(ANALYSIS_SETS)

# SCHEMATICS
# each block's schematic, symbol and testbench (the dc and ac conditions of the bench table)
schematic: $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%_tb.sch)

# committed views, never intermediate files
.PRECIOUS: xschem/%.sch xschem/%.sym xschem/%_tb.sch

xschem/%.sch xschem/%.sym xschem/%_tb.sch: design/%.json wilgm/schematic.py | $(VENV)/installed
	$(PYTHON) -m wilgm.schematic $<

# the testbench as a designer runs it from xschem: the schematic's gain, bias current and bandwidth at tt
testbench: $(CELLS:%=build/testbench/%_tb.log)

build/testbench/%_tb.log: xschem/%_tb.sch xschem/%.sch xschem/%.sym
	mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	cd xschem && xschem -q -x -n -s --rcfile $(XSCHEMRC) -o ../$(@D) -N $*_tb.spice $*_tb.sch
	cd $(@D) && ngspice -b $*_tb.spice > $*_tb.log 2>&1 || { cat $*_tb.log; exit 1; }
	grep -E '^(gain|ibias_ua|bw_mhz) ' $@

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

# xschem needs a .xschem folder in HOME and exits 1 without one
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	cd xschem && xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o ../$(@D) -N $(@F) $*.sch
	test -s $@

# LAYOUT
# one script draws both blocks
layout: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/substrate/%.spice)

# each block's device cells in a folder of its own, since both blocks generate some of the same kinds
build/gds/%.gds: design/%.json $(wildcard layout/*) wilgm/design.py | $(VENV)/installed
	mkdir -p build/layout/$* $(@D)
	DESIGN=$< LAYOUT_DIR=build/layout/$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	$(PYTHON) layout/mirror.py $< $@ --devices build/layout/$*

# OWN LAYOUT CHECK
# guard ring, tied devices in their pockets, VDD to each pocket's n-well ring, ports at the edge; every block is
# checked before the target fails
layout-check: $(CELLS:%=build/gds/%.gds) | $(VENV)/installed
	status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m wilgm.layoutcheck build/gds/$$cell.gds design/$$cell.json || status=1; done; exit $$status

# LEF
# Magic's abstract, with a first line naming its maker; lef/ holds the committed copy that [[rebuilt]] compares
lef: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p $(@D)
	GDS=$(CURDIR)/$< CELL=$* OUT=$@.magic magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null
	{ echo "# generated by make lef (layout/lef.tcl, Magic's lef write) from build/gds/$*.gds"; cat $@.magic; } > $@
	rm $@.magic

# VIEWS
# The Verilog-A model's card comes from views/values.csv, a snapshot of signoff's spec/values.csv that is renewed
# with the change that moves it; views-check holds the snapshot to the run and the model to the extracted block.
views: $(POCKETED:%=build/veriloga/%.osdi) build/views/mirror_b.model.spice build/views/datasheet_mirror_b.rst

build/veriloga/%.osdi: veriloga/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

build/views/mirror_b.model.spice: views/values.csv design/mirror_b.json tests/cases/analysis/block_b.toml \
  wilgm/views.py | $(VENV)/installed
	$(PYTHON) -m wilgm.views parameters --out $@

build/views/datasheet_mirror_b.rst: views/values.csv design/mirror_b.json signoff/mirror.limits.toml \
  signoff/mirror.toml wilgm/datasheet.py | $(VENV)/installed
	$(PYTHON) -m wilgm.datasheet text --out $@

views-check: views | $(VENV)/installed
	$(PYTHON) -m wilgm.views snapshot
	$(PYTHON) -m wilgm.views model
	$(PYTHON) -m wilgm.datasheet stamps

# the datasheet's plots, from the sign-off run's extracted netlists; run with each new snapshot and commit them
datasheet-plots: | $(VENV)/installed
	$(PYTHON) -m wilgm.datasheet plots

# SUBSTRATE EXTRACTION
# the substrate bench's own netlist: substrate taps outside the deep n-well without contacts, extracted flat; the
# bench takes it for the GDS its report names
build/substrate/%.spice: build/gds/%.gds layout/substrate.py layout/substrate.tcl | $(VENV)/installed
	$(PYTHON) layout/substrate.py $< build/substrate/$*.gds $*
	GDS=$(CURDIR)/build/substrate/$*.gds CELL=$* OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/substrate.tcl < /dev/null
	test -s $@

# SIGN-OFF
signoff: netlist layout lef views
	signoff run signoff/mirror.toml

# MONTE CARLO
# 500 fixed-seed mismatch samples of the dc bench on the extracted block at tt_27; CI runs the rows' 40
MC_SAMPLES := 500

# sim exits 1 when a row misses (flat_b, a stretch row, does at tt_27), so every sample's log is read instead
mc: netlist layout | $(VENV)/installed
	signoff sim signoff/mirror.toml dc --corner tt_27 --samples $(MC_SAMPLES) --out build/mc; \
	  status=$$?; [ $$status -le 1 ] || exit $$status
	$(PYTHON) -m wilgm.montecarlo build/mc/spec/dc --samples $(MC_SAMPLES) --out build/mc

# PREDICTION TEST
# the sizer's bandwidth, Rout, gain error and compliance at each block's twelve sizing points against ngspice
# on their schematics, at tt_27 and fs_85, point a01 and p01 in the same runs and so on (doc/prediction.rst); the
# table_swap fault runs block B's points by python, since its patched table reader would have make sweep the
# tables again
PREDICT_POINTS := tests/cases/predict/points_a.toml tests/cases/predict/points_b.toml

predict: build/tables/built | $(VENV)/installed
	$(PYTHON) -m wilgm.predict $(PREDICT_POINTS:%=--points %) --out build/predict/points

# TESTS
# pytest runs one process, so the prediction test shares the cores with it; the sizer's tests read the tables
test: build/tables/built | $(VENV)/installed
	$(MAKE) --no-print-directory --output-sync=target -j 2 unit predict

unit: build/tables/built | $(VENV)/installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
