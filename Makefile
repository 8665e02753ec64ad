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

.PHONY: all netlists layout pex layout-png plots hold crossed mismatch converged model test tcltest signoff clean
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

# The committed plots, renewed from the runs that the datasheet names: the converged hold run at tt
# (make converged), and the settle and model runs at tt of a whole sign-off (make test)
PLOT_HOLD_RUN ?= build/converged/spec/hold/tt
PLOT_SETTLE_RUN ?= build/signoff/gushold/spec/settle/tt
PLOT_MODEL_RUN ?= build/signoff/gushold/spec/model/tt
plots: layout-png
	tclsh meas/plot_hold.tcl $(PLOT_HOLD_RUN)/held.txt doc/hold.png
	tclsh meas/plot_settle.tcl $(PLOT_SETTLE_RUN)/capture.raw 3.3 1.2 doc/settle.png
	tclsh meas/plot_spectrum.tcl $(PLOT_MODEL_RUN)/model/held_4096.txt doc/model_spectrum.png

# crossed corners, outside CI: every block bench of crossed/crossed.toml at every crossing
CROSSED_BENCHES := phase_gen bootswitch_ron ota_gain cmfb_tran bias_start selftest
crossed: netlists layout pex
	@for bench in $(CROSSED_BENCHES); do signoff sim crossed/crossed.toml $$bench || exit 1; done
	signoff sim crossed/crossed.toml bias_op --schematic

# hold with 10 fixed mismatch seeds at tt and ff_m40, outside CI
mismatch: netlists layout pex
	signoff sim --out build/signoff/mismatch crossed/mismatch.toml hold --corner tt,ff_m40
	tclsh scripts/mismatch_table.tcl build/signoff/mismatch/spec/hold

# converged hold runs, outside CI: the four corners, 10 mismatch seeds at tt, both ends of the
# input common mode, and tt once more at a ten times tighter reltol. A run that gives no figure
# still leaves the others' table, and the table step then fails.
CONVERGED_JOBS ?= 6
converged: netlists layout pex
	-signoff sim -j $(CONVERGED_JOBS) --out build/converged crossed/converged.toml hold
	-signoff sim -j 1 --out build/converged_check crossed/converged_check.toml hold
	tclsh scripts/converged_table.tcl build/converged/spec/hold build/converged_check/spec/hold >doc/converged_runs.rst

# a parent netlist holds its children, so every leaf rebuilds when any schematic changes
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

$(SCHEMATIC_COPIES) &: $(NETLISTS) scripts/schematic_copies.tcl
	tclsh scripts/schematic_copies.tcl build/schematic $(NETLISTS)

# main job: the hold bench at tt, with its plot under build/
hold: netlists layout pex
	signoff sim signoff/gushold.toml hold --corner tt
	tclsh meas/plot_hold.tcl $(HOLD_RUN)/held.txt build/hold.png
	@echo "plot of the held samples: build/hold.png"

# sequencer: gate netlist on sg13g2_stdcell (typical corner), the Verilator testbench around the
# model and the Icarus reset test of the netlist. The bench command builds its own copy in its run folder.
SEQUENCER_BUILD ?= build/sequencer
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: sequencer
sequencer: $(SEQUENCER_BUILD)/sequencer_gates.v $(SEQUENCER_BUILD)/bench/sequencer_tb $(SEQUENCER_BUILD)/gates/sequencer_tb.vvp \
	$(SEQUENCER_BUILD)/reset/sequencer_reset_tb.vvp

$(SEQUENCER_BUILD)/sequencer_gates.v: rtl/sequencer.sv synth/sequencer.tcl
	@mkdir -p $(@D)
	SEQUENCER_GATES=$@ yosys -q -l $(@D)/synth.log -c synth/sequencer.tcl

$(SEQUENCER_BUILD)/bench/sequencer_tb: tb/sequencer_tb.sv rtl/sequencer.sv model/gushold_model.sv
	@mkdir -p $(@D)
	verilator --binary --timing -j 1 --top-module sequencer_tb -Mdir $(@D) -o sequencer_tb $^ >$(@D)/build.log 2>&1 || { tail -20 $(@D)/build.log; exit 1; }

$(SEQUENCER_BUILD)/reset/sequencer_reset_tb.vvp: tb/sequencer_reset_tb.v $(SEQUENCER_BUILD)/sequencer_gates.v
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_reset_tb -o $@ $^ $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v >$(@D)/build.log 2>&1 || { tail -20 $(@D)/build.log; exit 1; }

# the same testbench on the gate netlist, which Verilator can't run through the kit's cell models
$(SEQUENCER_BUILD)/gates/sequencer_tb.vvp: tb/sequencer_tb.sv $(SEQUENCER_BUILD)/sequencer_gates.v model/gushold_model.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_tb -o $@ $^ $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v >$(@D)/build.log 2>&1 || { tail -20 $(@D)/build.log; exit 1; }

# the gate netlist as the d_cosim instance of spice/gushold.spice (benches/cosim.spice)
COSIM := $(SEQUENCER_BUILD)/sequencer_cosim.vvp

$(COSIM): cosim/sequencer_cosim.v $(SEQUENCER_BUILD)/sequencer_gates.v
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_cosim -o $@ $^ $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v >$(@D)/cosim.log 2>&1 || { tail -20 $(@D)/cosim.log; exit 1; }

# real-number model with its coherent-sine testbench, in Verilator
MODEL_DIR ?= build/model
MODEL_SOURCES := model/gushold_model.sv model/gushold_model_tb.sv
VERILATOR_FLAGS := --binary --timing -Wall -Wno-DECLFILENAME --top-module gushold_model_tb

model: $(MODEL_DIR)/gushold_model_tb

$(MODEL_DIR)/gushold_model_tb: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_DIR)
	verilator $(VERILATOR_FLAGS) -Mdir $(MODEL_DIR)/obj -o gushold_model_tb $(MODEL_SOURCES) >$(MODEL_DIR)/build.log 2>&1 || { tail -20 $(MODEL_DIR)/build.log; exit 1; }
	cp $(MODEL_DIR)/obj/gushold_model_tb $@

tcltest:
	tclsh tests/all.tcl

# The configurations run side by side, so the short block ones share the cores with
# the whole-circuit run instead of waiting for it.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)

signoff: netlists layout pex $(COSIM)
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
