# Gazdel build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
DRAWN := refcore refcore_plain
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
LVS := $(DRAWN:%=build/lvs/%.spice)
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: all netlists layout merged pictures convert range crossings currents offset-split area plots sinc3-cases sinc3-flow sinc3-picture test unit signoff clean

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

# Draw the reference core in Magic; every cell is drawn again from the script
layout: $(LAYOUTS) $(LVS)

build/layout/refcore.mag: layout/refcore.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/refcore.tcl > build/layout/draw.log 2>&1 \
	    || { tail -20 build/layout/draw.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/layout/$$cell.mag || { echo "Magic drew no $$cell"; exit 1; }; done

build/layout/refcore_plain.mag: build/layout/refcore.mag

# Write each cell's GDS in a session of its own, then add the resistor layers
build/layout/%.gds: build/layout/%.mag layout/export.tcl layout/resistor_layers.py
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/export.tcl > build/layout/$*_export.log 2>&1
	@test -s build/layout/$*_magic.gds || { echo "Magic wrote no GDS for $*"; exit 1; }
	klayout -zz -r layout/resistor_layers.py -rd source=build/layout/$*_magic.gds -rd target=$@

# LVS schematics: the SPICE level with the leaf cells it instantiates
build/lvs/refcore.spice: build/cells/refgen.spice build/cells/comparator.spice spice/refcore.spice
	mkdir -p build/lvs
	cat $^ > $@

build/lvs/refcore_plain.spice: build/cells/refgen.spice build/cells/strongarm_plain.spice spice/refcore_plain.spice
	mkdir -p build/lvs
	cat $^ > $@

# Extract the drawn core and merge each device's parallel fingers, which the modulator's benches simulate
# Magic writes every finger as its own device. Merged by summed width, finger count, areas and perimeters,
# never by m, each device keeps the mismatch of its whole area.
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/lvs/%.spice gazdel/fingers.py
	signoff extract signoff/refcore.toml $*
	$(PYTHON) -m gazdel.fingers build/extracted/$*.spice $@

# Pictures of the drawn cells for the README; they are committed
pictures: $(LAYOUTS)
	for cell in $(DRAWN); do \
	    klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd cell=$$cell -rd png=doc/$$cell.png || exit 1; \
	done

# Simulate the modulator at the typical corner
convert: netlists layout merged
	signoff sim signoff/gazdel.toml convert --corner tt

# Record the modulator near both ends of the input range, outside CI
range: netlists layout merged
	$(PYTHON) benches/range.py

# Record each block's shortest bench at the crossings of the corners, outside CI
crossings: netlists layout merged
	$(PYTHON) benches/crossings.py

# Record each block's supply current at the typical corner, outside CI
currents: netlists layout merged
	$(PYTHON) benches/currents.py build/currents

# Split OTA1's offset with mismatch among its device groups, outside CI
offset-split: netlists
	$(PYTHON) benches/offset_split.py build/offset_split

# Estimate the undrawn blocks' area from their netlists for the datasheet
area: netlists
	$(PYTHON) doc/area_estimate.py

# Draw the datasheet's plots from one sign-off run, outside CI
PLOTS_RUN ?= build/signoff/gazdel
PLOTS_LABEL ?= $(shell git log -1 --format='commit %h, %cd' --date=short)
plots:
	$(PYTHON) doc/plots.py $(PLOTS_RUN) "$(PLOTS_LABEL)"

# Regenerate the sinc3 bench's bitstream cases from the committed ff_hot model parameters, outside CI
sinc3-cases:
	$(PYTHON) tests/cases/make_sinc3_case.py

unit:
	$(PYTHON) -m pytest -q tests flow/test_flow.py

# Run the decimator through the stock OpenROAD flow and time it at both Liberty corners
SINC3_GDS := build/sinc3_flow/results/ihp-sg13g2/sinc3/base/6_final.gds

sinc3-flow:
	$(PYTHON) flow/flow.py

$(SINC3_GDS):
	$(PYTHON) flow/flow.py

# Picture of the routed decimator for the README; it is committed
sinc3-picture: $(SINC3_GDS)
	klayout -zz -r flow/picture.py -rd gds=$(SINC3_GDS) -rd png=doc/sinc3_layout.png

# Run both configurations whole at the same time, and fail if either fails
# The drawn core's checks take under a minute beside the modulator's benches; their report follows the modulator's.
signoff: netlists layout merged
	status=0; \
	signoff run signoff/refcore.toml > build/refcore_signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/gazdel.toml || status=1; \
	wait $$drawn || status=1; \
	cat build/refcore_signoff.log; \
	exit $$status

test: netlists unit signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
