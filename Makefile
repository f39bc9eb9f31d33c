PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

export PDK_ROOT PDK

CELLS := mirror_b

.PHONY: all netlist schematic layout signoff test clean

all: netlist layout signoff

# SCHEMATICS
schematic: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: design/%.json wilgm/schematic.py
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
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: design/%.json $(wildcard layout/*)
	mkdir -p build/layout $(@D)
	DESIGN=$< magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl < /dev/null
	$(KLAYOUT_PYTHON) layout/mirror.py $< $@

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/mirror.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
