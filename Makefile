MAGIC    ?= magic
NETGEN   ?= netgen
PYTHON   ?= python3
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGENRC := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
RUN_MAGIC = EIS_SCRIPT=$(1) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/magic_run.tcl

CELLS   := $(basename $(notdir $(wildcard layout/*.tcl)))
LEAVES  := $(wildcard lib/leaf/*.mag)
GDS     := $(CELLS:%=build/gds/%.gds)
NETLIST := $(CELLS:%=build/netlist/%.spice)
PEX     := $(CELLS:%=build/pex/%.spice)
LEF     := $(CELLS:%=build/lef/%.lef)
DRC     := $(CELLS:%=build/drc/%.txt)
LVS     := $(CELLS:%=build/lvs/%.txt)
RINGED  := mir_io tl_loop osc_core
REDUCED := osc_core

.PHONY: all gds drc lvs pex lef netlist views ring reduced test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: gds netlist lef pex reduced

gds: $(GDS)
netlist: $(NETLIST)
lef: $(LEF)
drc: $(DRC)
lvs: $(LVS)
pex: $(PEX)

build/gds/%.gds: layout/%.tcl eistile.tcl $(LEAVES)
	@mkdir -p build/log
	$(call RUN_MAGIC,$<) > build/log/$*.gds.log 2>&1 || { tail -20 build/log/$*.gds.log; exit 1; }
	@test -s $@

build/drc/%.txt: build/gds/%.gds scripts/drc.tcl
	@mkdir -p build/drc build/log
	EIS_CELL=$* $(call RUN_MAGIC,scripts/drc.tcl) > build/log/$*.drc.log 2>&1 || { tail -20 build/log/$*.drc.log; exit 1; }
	@cat $@

build/netlist/%.spice: build/gds/%.gds scripts/view.tcl
	@mkdir -p build/log
	EIS_CELL=$* EIS_VIEW=netlist $(call RUN_MAGIC,scripts/view.tcl) > build/log/$*.netlist.log 2>&1 || { tail -20 build/log/$*.netlist.log; exit 1; }
	@test -s $@

build/lef/%.lef: build/gds/%.gds scripts/view.tcl
	@mkdir -p build/log
	EIS_CELL=$* EIS_VIEW=lef $(call RUN_MAGIC,scripts/view.tcl) > build/log/$*.lef.log 2>&1 || { tail -20 build/log/$*.lef.log; exit 1; }
	@test -s $@

# the committed LEF views, held equal to the built ones by signoff's rebuilt check
views: $(LEF)
	@mkdir -p views
	cp $(LEF) views/

build/pex/%.spice: build/gds/%.gds scripts/extract.tcl
	@mkdir -p build/log
	EIS_CELL=$* $(call RUN_MAGIC,scripts/extract.tcl) > build/log/$*.pex.log 2>&1 || { tail -20 build/log/$*.pex.log; exit 1; }
	@test -s $@

build/lvs/%.txt: build/netlist/%.spice cells/%.spice
	@mkdir -p build/lvs build/log
	$(NETGEN) -batch lvs "$< $*" "cells/$*.spice $*" $(NETGENRC) $@ > build/log/$*.lvs.log 2>&1
	@grep -q "^Netlists match uniquely\.$$" $@ && ! grep -q "Property errors were found" $@ || { tail -30 $@; exit 1; }
	@echo "$*: netlists match"

# Magic's extraction from signoff, with the parallel fingers merged, which
# osc.toml gives signoff to simulate
reduced: $(REDUCED:%=build/reduced/%.spice)

build/reduced/%.spice: build/gds/%.gds cells/%.spice tools/merge_fingers.py signoff/extract.toml
	@mkdir -p build/log
	signoff extract signoff/extract.toml $* > build/log/$*.reduced.log 2>&1 || { tail -20 build/log/$*.reduced.log; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice -o $@

ring: $(RINGED:%=build/gds/%.gds)
	$(PYTHON) tools/ring_check.py $^ --type ptap

test: all ring
	$(PYTHON) -m pytest -q tests
	signoff run signoff/osc.toml

clean:
	rm -rf build
