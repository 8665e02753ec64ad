# gushold build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SCHEMATIC_COPIES := $(LEAVES:%=build/schematic/%_sch.spice)

.PHONY: all netlists layout pex layout-png hold crossed mismatch test tcltest signoff clean
all: hold

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
HOLD_RUN := build/signoff/gushold.sim.hold/spec/hold/tt

netlists: $(NETLISTS) $(SCHEMATIC_COPIES)

# drawn blocks: one Magic Tcl script a cell, each writing build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common/shapes.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# Extractions for the whole-circuit benches: signoff's own netlist of each drawn block with its
# parallel fingers merged, which keeps every capacitance and cuts the device count about eightfold
PEX := $(DRAWN:%=build/pex/%.spice)

pex: $(PEX)

build/pex/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml scripts/merge_fingers.tcl
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $* >build/pex/$*.log 2>&1 || { tail -20 build/pex/$*.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# layout pictures for the README, from the built GDS
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py doc $(LAYOUTS)

# crossed corners, outside CI: every block bench of crossed/crossed.toml at every crossing
CROSSED_BENCHES := phase_gen bootswitch_ron ota_gain cmfb_tran bias_start selftest
crossed: netlists layout pex
	@for bench in $(CROSSED_BENCHES); do signoff sim crossed/crossed.toml $$bench || exit 1; done
	signoff sim crossed/crossed.toml bias_op --schematic

# hold with 10 fixed mismatch seeds at tt and ff_m40, outside CI
mismatch: netlists layout pex
	signoff sim --out build/signoff/mismatch crossed/mismatch.toml hold --corner tt,ff_m40
	tclsh scripts/mismatch_table.tcl build/signoff/mismatch/spec/hold

# a parent netlist holds its children, so every leaf rebuilds when any schematic changes
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

$(SCHEMATIC_COPIES) &: $(NETLISTS) scripts/schematic_copies.tcl
	tclsh scripts/schematic_copies.tcl build/schematic $(NETLISTS)

# main job: the hold bench at tt, with its plot
hold: netlists layout pex
	signoff sim signoff/gushold.toml hold --corner tt
	tclsh meas/plot_hold.tcl $(HOLD_RUN)/held.txt doc/hold.png

tcltest:
	tclsh tests/all.tcl

# The configurations run side by side, so the short block ones share the cores with
# the whole-circuit run instead of waiting for it.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

signoff: netlists layout pex
	$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

test: tcltest signoff

clean:
	rm -rf build

# sequencer through the stock OpenROAD flow: route and slack figures, work in build/flow
.PHONY: flow
flow:
	tclsh flow/run.tcl
