# Gazdel build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists convert range crossings test unit signoff clean

all: convert

# Netlist each leaf schematic as a subcircuit
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/cells:
	mkdir -p $@

# xschem exits without a netlist when HOME has no .xschem folder
$(HOME)/.xschem:
	mkdir -p $@

# Simulate the modulator at the typical corner
convert: netlists
	signoff sim signoff/gazdel.toml convert --corner tt

# Record the modulator near both ends of the input range, outside CI
range: netlists
	$(PYTHON) benches/range.py

# Record each block's shortest bench at the crossings of the corners, outside CI
crossings: netlists
	$(PYTHON) benches/crossings.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/gazdel.toml

test: netlists unit signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
