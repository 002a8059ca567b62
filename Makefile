# ------------------------------------------------------------------------------
# Makefile    netlists, layouts, checks and tests of the read-out
# ------------------------------------------------------------------------------
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON_EXE ?= python3
export PDK_ROOT PDK

XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# xschem exits without a netlist when HOME has no .xschem, so the folder is made first.
# The design folder joins the symbol path for the project's own cells, in the one --tcl
# string, because a second --tcl replaces the first. $(1) is 1 for a cell, written as a
# subcircuit, and 0 for a bench, written as a top level.
DESIGN     := design/readout
XSCHEM     = mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt $(1); set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath $(DESIGN))'
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS      := readout_pair readout_bias readout_ota
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
BENCHES    := bias branches powerup settle
DECKS      := $(BENCHES:%=build/benches/%.spice)

# ngspice runs of the tables: one thread each, one a core
JOBS       ?= $(shell nproc)
TABLES     := build/tables
# CORNER.PART of every run, the device runs first in decks' order (the longest first), so
# that the short ones fill the end
PARTS      := $(shell echo 'source tcl/decks.tcl; foreach p [concat [decks::device_names] passives] { foreach c [decks::corners] { if {$$p in [decks::parts $$c]} { puts $$c.$$p } } }' | tclsh)
# the table code; the sizer's command line only calls it, so that a change to the sizer
# leaves the tables standing
TABLE_SRC  := tcl/decks.tcl tcl/tables.tcl

.PHONY: all netlist benches layout tables table-files bench-tables size bench-size signoff test clean vgs check-ring paper
all: netlist layout

# ---------------------------------------------------------------- netlists

# the project's cells that a schematic places: its symbols with a schematic of that name in DESIGN
placed     = $(patsubst $(DESIGN)/%.sch,%,$(wildcard $(addprefix $(DESIGN)/,$(addsuffix .sch,$(shell sed -n 's/^C {\([^/}]*\)\.sym}.*/\1/p' $(wildcard $(1)) </dev/null)))))
# every schematic and symbol of the cells that a schematic places, and of theirs
below      = $(foreach cell,$(call placed,$(1)),$(call hierarchy,$(cell)))
hierarchy  = $(DESIGN)/$(1).sch $(DESIGN)/$(1).sym $(call below,$(DESIGN)/$(1).sch)

# A netlist is removed when xschem fails or names a missing symbol, because xschem writes it
# all the same and make would take it as made.
define netlisted
	@test -s $@ || { echo "xschem wrote no netlist $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; echo "xschem missed a symbol in $@"; exit 1; }
endef

netlist: $(NETLISTS) $(DECKS)
build/netlist/%.spice: $(DESIGN)/%.sch
	@mkdir -p build/netlist
	$(call XSCHEM,1) -o build/netlist -N $*.spice $< || { rm -f $@; exit 1; }
	$(netlisted)
$(foreach cell,$(CELLS),$(eval build/netlist/$(cell).spice: $(call hierarchy,$(cell))))

# benches as top levels, the decks that signoff runs
benches: $(DECKS)
build/benches/%.spice: benches/%.sch
	@mkdir -p build/benches
	$(call XSCHEM,0) -o build/benches -N $*.spice $< || { rm -f $@; exit 1; }
	$(netlisted)
$(foreach bench,$(BENCHES),$(eval build/benches/$(bench).spice: benches/$(bench).sch $(call below,benches/$(bench).sch)))

# ---------------------------------------------------------------- layouts

# drawn from the netlist's sizes, GDS from a fresh Magic session
layout: build/layout/readout_pair.gds
build/layout/readout_pair.mag: layout/pair.tcl tcl/netlist.tcl build/netlist/readout_pair.spice
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/pair.tcl </dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }
build/layout/readout_pair.gds: build/layout/readout_pair.mag layout/write_gds.tcl
	rm -f $@
	cd build/layout && CELL=readout_pair $(MAGIC) ../../layout/write_gds.tcl </dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# ---------------------------------------------------------------- device tables

# 50 runs in parallel (a device or the passives at a corner), then the set and the skews' senses
tables:
	$(MAKE) --no-print-directory -j$(JOBS) table-files
	$(MAKE) --no-print-directory $(TABLES)/checked
table-files: $(PARTS:%=$(TABLES)/stamps/%)
$(TABLES)/stamps/%: $(TABLE_SRC)
	@mkdir -p $(@D)
	tclsh tcl/sizer.tcl tables --corner $(basename $*) --part $(patsubst .%,%,$(suffix $*)) --out $(TABLES)
	@touch $@
$(TABLES)/checked: $(PARTS:%=$(TABLES)/stamps/%) tcl/lookup.tcl
	tclsh tcl/sizer.tcl check-tables --out $(TABLES)
	@touch $@

# wall time of a fresh set against the floor of 15 model loads
bench-tables:
	tclsh tcl/bench.tcl tables --jobs $(JOBS)

# ---------------------------------------------------------------- sizer

# sizes, the sized schematics and the report from the tables; the schematics and symbols are
# committed in design/readout and the report as reports/sizing.md, and signoff's [[rebuilt]]
# holds them equal to the ones CI builds into build/sizing
SIZED      := readout_pair readout_boost_p readout_boost_n readout_ota readout_bias
size: tables
	tclsh tcl/sizer.tcl size --out build/sizing --write
	@mkdir -p reports
	cp build/sizing/sizing.md reports/sizing.md
	cp build/sizing/sizing_corners.csv reports/sizing_corners.csv
	cp $(SIZED:%=build/sizing/%.sch) $(SIZED:%=build/sizing/%.sym) design/readout/

# wall time and count of one sizer run on one core
bench-size: tables
	tclsh tcl/bench.tcl size

# ---------------------------------------------------------------- checks and runs

# guard ring around the pair
check-ring: build/layout/readout_pair.gds
	$(PYTHON_EXE) layout/check_ring.py build/layout/readout_pair.gds readout_pair

# pair VGS and headroom at the sign-off corners
vgs:
	tclsh tcl/vgs.tcl --out build/vgs

# equation-layer figures of the hand sizing at the sign-off corners
paper: tables
	tclsh tcl/sizer.tcl paper --design design/readout/paper.tcl > build/paper.md
	cat build/paper.md

signoff: all
	signoff run signoff/readout.toml

# the sized schematic's loop runs hold it against build/sizing/sizes.tcl
test: all tables build/sizing/sizes.tcl
	tclsh tests/all.tcl
build/sizing/sizes.tcl: | tables
	tclsh tcl/sizer.tcl size --out build/sizing --write

clean:
	rm -rf build
