# baobab-vref build

# Kit and flow where this machine keeps them, as in CI
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PDK := ihp-sg13g2
export PDK PDK_ROOT FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := $(basename $(notdir $(wildcard flow/schematics/*.txt)))
NETLISTS := $(BLOCKS:%=build/cells/%.spice)
PYTHON ?= python3

.PHONY: all schematics placed netlists seq flow layout macro setup startup model-sweeps plots datasheet-rows run-times test clean
.SECONDARY:

all: netlists placed seq flow layout macro

# Place each block description as an xschem schematic and symbol
schematics: $(BLOCKS:%=cells/%.sch)

cells/%.sch cells/%.sym: flow/schematics/%.txt flow/sch_place.py
	$(PYTHON) flow/sch_place.py $< cells

# Place them again into build/sch, which sign-off compares with the committed ones
placed: $(BLOCKS:%=build/sch/%.sch)

build/sch/%.sch: flow/schematics/%.txt flow/sch_place.py
	@mkdir -p build/sch
	$(PYTHON) flow/sch_place.py $< build/sch

# Netlist the leaf schematics with the kit's xschemrc
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x -o $(CURDIR)/build/cells $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Draw the analog blocks with the kit's PCells
LAYOUTS := $(basename $(notdir $(wildcard layout/vref_*.py)))
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	klayout -zz -r $< -rd out=$@
	@test -s $@ || { echo "no layout written for $*"; exit 1; }

# The power gating's script places the devices of its block text
build/gds/vref_pgate.gds: flow/schematics/vref_pgate.txt

# Assemble the macro from the drawn blocks and the routed sequencer
SEQ_GDS := build/flow/results/ihp-sg13g2/vref_seq/base/6_final.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

macro: build/gds/vref.gds build/lef/vref.lef build/cells/vref.spice

build/gds/vref.gds: layout/vref.py $(LAYOUTS:%=build/gds/%.gds) $(SEQ_GDS)
	@mkdir -p build/gds
	klayout -zz -r layout/vref.py -rd out=$@ -rd seq=$(SEQ_GDS)
	@test -s $@ || { echo "no layout written for the macro"; exit 1; }

# Write the macro's abstract with Magic, its pins made ports
build/lef/vref.lef: build/gds/vref.gds layout/vref_lef.tcl
	@mkdir -p build/lef
	GDS=$(CURDIR)/$< LEF=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_lef.tcl > build/lef/vref.log 2>&1 < /dev/null \
	  || { cat build/lef/vref.log; exit 1; }
	@grep -q "PIN VREF" $@ || { cat build/lef/vref.log; echo "magic wrote no pins into $@"; exit 1; }

# Write the netlist that the drawn macro is compared with: the top without its wire loads,
# which LVS refuses as ideal elements, then the blocks and the routed sequencer
build/cells/vref.spice: netlist/vref_top.spice $(NETLISTS) build/flow/vref_seq_routed.spice
	@mkdir -p build/cells
	{ echo "* Duty-cycled 620 mV reference as drawn, written by make from netlist/vref_top.spice"; \
	  grep -v cparasitic netlist/vref_top.spice; cat $(NETLISTS) build/flow/vref_seq_routed.spice; } > $@

# Picture a drawn block for the documents
doc/%_layout.png: build/gds/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# Build the sequencer's d_cosim library and gate-level netlist
seq:
	bash flow/build_seq.sh

# Place and route the sequencer with the stock OpenROAD flow
flow:
	bash flow/pnr_seq.sh

# Install the Python packages that the measurements import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Run the start-up bench at typical and show its figures
startup: all setup
	signoff sim signoff/vref.toml startup --corner tt --samples 0

# Sweep the model over temperature at each corner and over clock duty at typical
SWEEP_CORNERS ?= tt slow fast
DUTY_CORNER ?= tt
DUTY_POINT ?= 0.3

model-sweeps: all setup
	@for corner in $(SWEEP_CORNERS); do \
	  duty=$$( [ $$corner = $(DUTY_CORNER) ] && echo $(DUTY_POINT) ); \
	  VREF_MODEL_DUTY=$$duty signoff sim signoff/vref.toml model --corner $$corner --samples 0 -j 1 --out build/model/$$corner \
	    || echo "the model bench failed at $$corner"; \
	done
	$(PYTHON) -m vrefmeas.sweeps build/model doc/model "$(SWEEP_CORNERS)" $(DUTY_CORNER)

# Draw the datasheet curves from a finished sign-off run
RUN ?= build/signoff/vref
MODEL ?= doc/model

plots: setup
	$(PYTHON) doc/plots.py --run $(RUN) --model $(MODEL)

# Write the datasheet's table of rows from the figures of finished sign-off runs
RUNS ?= build/signoff
LABEL ?= $(error LABEL names the run that made the figures, for instance LABEL="the CI run of commit abc1234")

datasheet-rows:
	$(PYTHON) doc/datasheet_rows.py --run $(RUNS) --label "$(LABEL)"

# Print the simulation time of each bench and corner of finished sign-off runs
run-times:
	$(PYTHON) doc/run_times.py --run $(RUNS)

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
