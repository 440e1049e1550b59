# ============================================================================
# Makefile    builds, simulates and tests the bandgap macro
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3
BUILD    := build

CELLS        := $(basename $(notdir $(wildcard xschem/cowbird_*.sch)))
SCHEMATICS   := $(CELLS:%=xschem/%.sch)
NETLISTS     := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all schematics netlists rtl layout layout-png schematic-png datasheet clean
.SECONDARY:

all: netlists rtl layout

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

schematics: $(SCHEMATICS)

xschem/%.sch xschem/%.sym: xschem/gen/%.py xschem/gen/schgen.py
	$(PYTHON) $<

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored here
# to let a plain deck include the netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o $(abspath $(BUILD)/xschem) -N $*.raw.spice $*.sch >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(BUILD)/xschem/$*.raw.spice > $@
	rm -f $(BUILD)/xschem/$*.raw.spice

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------
# Each layout/CELL.tcl draws CELL in Magic with the kit's device procedures
# and writes build/layout/CELL.mag and CELL.gds.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/cowbird_*.tcl))

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "error: layout/$*.tcl wrote no $@"; tail -20 $(BUILD)/layout/$*.log; exit 1; }

# pictures in doc/plots, committed
layout-png: $(LAYOUTS)
	$(PYTHON_EXE) doc/plots/make_layout_png.py

schematic-png:
	doc/plots/make_schematic_png.sh cowbird_buffer cowbird_startup

# datasheet plots and table from a sign-off run folder and the commit it ran
RUN      ?= $(BUILD)/signoff/bandgap
MISMATCH ?= $(BUILD)/mismatch/tran
COMMIT   ?= $(shell git rev-parse --short HEAD)

datasheet:
	$(PYTHON) doc/plots/make_plots.py $(RUN) $(MISMATCH)
	$(PYTHON) doc/characteristics.py $(RUN) $(COMMIT) > doc/characteristics.rst.new
	mv doc/characteristics.rst.new doc/characteristics.rst

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Main job, tests and design-review runs
# ----------------------------------------------------------------------------
# Each target installs what it needs first, so both work on a fresh machine.

.PHONY: setup main test deadband deadwake ngstep loopstep ota-margin signoff crossings mismatch tolerances ramps supply-current

setup:
	tools/setup.sh

main: setup all
	signoff sim signoff/bandgap.toml tran --corner tt --samples 0 --at temp=27

test: setup all
	$(PYTHON) -m pytest -q tests
	$(MAKE) seq-test

deadband: setup all
	signoff sim signoff/bandgap.toml deadband --corner tt

ngstep: setup all
	signoff sim signoff/bandgap.toml ngstep --corner tt

deadwake: setup all
	signoff sim signoff/bandgap.toml deadwake --corner tt,ss_cold,ff_hot

loopstep: setup all
	signoff sim signoff/bandgap.toml loopstep stab --corner tt --at temp=27

ota-margin: setup all
	signoff sim signoff/bandgap.toml ota_margin --schematic --at temp=-40,27,125

signoff: setup all
	signoff run signoff/bandgap.toml

# each block's shortest bench at the crossings of the ranges
crossings: setup all
	benches/crossings/run.sh 4

# the tran bench at ten times tighter vntol and chgtol and a hundred times
# tighter reltol than sign-off, at ss_cold and ff_hot
tolerances: setup all
	signoff sim benches/tolerances/tight.toml tran --corner ss_cold --at temp=-40 --at vdd=3.0 --samples 0 \
	    --out $(BUILD)/tolerances/ss_cold
	signoff sim benches/tolerances/tight.toml tran --corner ff_hot --at temp=125 --at vdd=3.6 --samples 0 \
	    --out $(BUILD)/tolerances/ff_hot

# the tran bench with 200 fixed seeds at tt, one block's mismatch at a time,
# and the wake-up peak over 16 seeds at ff, 3.6 V, -40 C
mismatch: setup all
	benches/mismatch/run.sh 4
	benches/mismatch/shares.sh 100 2
	signoff sim signoff/bandgap.toml tran --corner ff_hot --at temp=-40 --at vdd=3.6 --samples 16 -j 4 \
	    --out $(BUILD)/mismatch/wake_ff_cold

# the supply current of each block over CI's 16 mismatch seeds at tt, about
# ten minutes on two cores, recorded in doc/supply_current.rst
supply-current: setup all
	signoff sim benches/supply_current.toml supply_current --corner tt --at temp=27 --at vdd=3.3 --samples 16 -j 2 \
	    --out $(BUILD)/supply_current > $(BUILD)/supply_current.log 2>&1 || { tail -5 $(BUILD)/supply_current.log; exit 1; }
	$(PYTHON) benches/post/supply_table.py $(BUILD)/supply_current --samples 16

# ----------------------------------------------------------------------------
# Supply ramps
# ----------------------------------------------------------------------------
# The 1 ms VDDA ramp at ss_cold and ff_hot, 3 to 5 minutes a run on one
# thread, recorded in doc/supply_guard.rst

ramps: setup all
	signoff sim signoff/bandgap.toml ramp_1ms --corner ss_cold --at temp=-40 --samples 0 -j 1 \
	    --out $(BUILD)/ramps/ss_cold
	signoff sim signoff/bandgap.toml ramp_1ms --corner ff_hot --at temp=125 --samples 0 -j 1 \
	    --out $(BUILD)/ramps/ff_hot

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
# build/rtl/sequencer.vvp is the Icarus image that ngspice's d_cosim loads.

.PHONY: seq-test

rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

seq-test: rtl/sequencer.sv rtl/tb/tb_sequencer.sv rtl/tb/tb_sequencer_reset.sv
	tests/seq/run.sh

# ----------------------------------------------------------------------------
# Sequencer flow
# ----------------------------------------------------------------------------
# The stock ORFS flow on sky130hd from the RTL into build/flow, then the final
# timing at the slow and fast corners. flow-png then draws the routed block
# into doc/plots, committed.

.PHONY: flow flow-png

flow: setup
	flow/run.sh $(BUILD)/flow

flow-png: flow
	$(PYTHON_EXE) doc/plots/make_flow_png.py

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# model-parameters runs the model bench at each corner and commits its
# parameters to model/, where the sequencer testbench (tt) and the records
# read them. model-records runs the long records of doc/model.rst from them.

.PHONY: model model-parameters model-records

MODEL_CORNERS := tt ss_cold ff_hot

model: setup all
	signoff sim signoff/bandgap.toml model --corner tt -j 1 --out $(BUILD)/model/tt

model-parameters: setup all
	for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/bandgap.toml model --corner $$corner -j 1 --out $(BUILD)/model/$$corner || exit 1; \
	    { echo "# Generated by make model-parameters from the model bench at $$corner, commit $$(git rev-parse --short HEAD);" \
	           "not edited by hand"; \
	      grep -v '^#' $(BUILD)/model/$$corner/spec/model/$$corner/model_parameters.txt; } > model/parameters_$$corner.txt; \
	done

model-records: rtl
	benches/model/records.sh $(BUILD)/model/records
	cp $(BUILD)/model/records/spectrum_tt.png doc/plots/model_ripple_spectrum.png
