# avert-dnl build

CONFIG ?= trim8
ifeq ($(wildcard cfg/$(CONFIG).tcl),)
$(error The configuration cfg/$(CONFIG).tcl does not exist. The configurations are: $(patsubst cfg/%.tcl,%,$(wildcard cfg/*.tcl)))
endif
ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := trim8_unit trim8_res trim8_dummy trim8_array trim8_ladder trim8_bias trim8_decoder trim8
LAYOUT_CELLS := $(patsubst magic/$(CONFIG)/%.tcl,%,$(wildcard magic/$(CONFIG)/*.tcl))
LAYOUT_DEPS := build/layout-$(CONFIG).mk
EMIT := avert emit -config cfg/$(CONFIG).tcl -xschem xschem/$(CONFIG) -magic magic/$(CONFIG)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
VIEWS := $(wildcard xschem/$(CONFIG)/*.sch xschem/$(CONFIG)/*.sym)

DATA ?= data/sky130
JOBS ?= $(shell nproc)
TESTFLAGS ?=
CHARACTERISE := ./avert characterise -out $(DATA) -jobs $(JOBS)
FET_LISTS := -W '0.42 1 5' -L '1 2 5 15 45' -area '2 80' -mc 80
RES_LISTS := -W '0.35 0.69 1.41 2.85 5.73' -L '10 40 160 640' -mc 100

SIZE_trim8 := -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3
SIZE := ./avert size $(SIZE_$(CONFIG)) -data $(DATA) -jobs $(JOBS)

.PHONY: all test emit emit-check netlist gds data data-check size size-check plots schematic signoff pictures doc-pictures coupling check-guard clean

all: netlist gds

# Run the unit tests
# The coupling test extracts the built array, so the layouts come first.
test: netlist gds
	tclsh tests/all.tcl $(TESTFLAGS)

# Write the committed views from the configuration
emit:
	./$(EMIT)

# Emit again into build/emit for the rebuilt comparison
emit-check:
	rm -rf build/emit
	mkdir -p build/emit
	ln -s ../../cfg build/emit/cfg
	cd build/emit && ../../$(EMIT)

# Characterise the kit's devices at every corner
data:
	$(CHARACTERISE) -device nfet_01v8 $(FET_LISTS) -seed 7
	$(CHARACTERISE) -device pfet_01v8 $(FET_LISTS) -seed 8
	$(CHARACTERISE) -device res_xhigh_po $(RES_LISTS) -seed 9

# Characterise again into build/data for the rebuilt comparison
data-check:
	rm -rf build/data
	$(MAKE) data DATA=build/data/sky130

# Size the configuration from the tables
size:
	$(SIZE) -out cfg/$(CONFIG).tcl

# Size again into build/cfg for the rebuilt comparison
size-check:
	rm -rf build/cfg build/size
	$(SIZE) -out build/cfg/$(CONFIG).tcl -work build/size

# Draw the characterisation plots
plots:
	tclsh lib/avert/plots.tcl $(DATA) build/plots

# Draw a picture of every built layout
pictures: $(GDS:build/gds/%.gds=build/pictures/%.png)

# Copy the pictures that doc/layout.rst shows
doc-pictures: build/pictures/trim8_unit.png build/pictures/trim8_dummy.png build/pictures/trim8_array.png
	cp $^ doc/pictures/

build/pictures/%.png: build/gds/%.gds lib/avert/picture.py
	$(or $(PYTHON_EXE),$(error PYTHON_EXE is not set; it must name a Python that has the klayout module)) lib/avert/picture.py $< $@

# Open the top schematic in xschem
schematic:
	mkdir -p $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc xschem/$(CONFIG)/$(CONFIG).sch

netlist: $(NETLISTS)

gds: $(GDS)

# A cell's netlist holds every subcell under it, so it follows all the views
build/netlist/%.spice: xschem/$(CONFIG)/%.sch $(VIEWS) lib/avert/xschem_netlist.sh
	lib/avert/xschem_netlist.sh $< build/netlist

# Read the placement hierarchy from the scripts' subcells lines
# The folder is a prerequisite too, so that an added or removed script is seen.
$(LAYOUT_DEPS): $(LAYOUT_CELLS:%=magic/$(CONFIG)/%.tcl) $(wildcard magic/$(CONFIG)) lib/avert/magic_deps.tcl
	mkdir -p build
	tclsh lib/avert/magic_deps.tcl magic/$(CONFIG) >$@.new
	mv $@.new $@

ifneq ($(MAKECMDGOALS),clean)
include $(LAYOUT_DEPS)
endif

# A cell's GDS also follows the GDS of every sub-cell it places (build/layout-CONFIG.mk)
build/gds/%.gds: magic/$(CONFIG)/%.tcl lib/avert/magic_build.tcl lib/avert/draw.tcl
	mkdir -p build
	AVERT_CELL=$* AVERT_SRC=$< magic -dnull -noconsole -rcfile $(MAGICRC) lib/avert/magic_build.tcl </dev/null >build/$*.magic.log 2>&1 \
		|| { tail -20 build/$*.magic.log; exit 1; }
	test -s $@

# Check that the array's VSS tap ring encloses every transistor
ARRAY_CELL ?= trim8_array
check-guard: build/gds/$(ARRAY_CELL).gds build/netlist/$(ARRAY_CELL).spice
	AVERT_CELL=$(ARRAY_CELL) magic -dnull -noconsole -rcfile $(MAGICRC) lib/avert/check_guard.tcl </dev/null >build/check-guard.log 2>&1 \
		|| { grep '^check-guard: ' build/check-guard.log || tail -20 build/check-guard.log; exit 1; }
	grep '^check-guard: ' build/check-guard.log
	grep -q '^check-guard: pass$$' build/check-guard.log

# Run the whole sign-off
signoff: netlist gds emit-check data-check size-check
	signoff run signoff/$(CONFIG).toml

# Extract the array and report the switching-line coupling into OUT, FINE and VB
coupling:
	signoff extract signoff/$(CONFIG).toml trim8_array
	tclsh lib/avert/coupling.tcl -netlist build/extracted/trim8_array.spice -config cfg/$(CONFIG).tcl

clean:
	rm -rf build
