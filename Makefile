CELLS := pquench aquench sense holdoff resetdrv pixlogic
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/baoqen/spec

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists lvs-netlist layout layout-picture plots model-test model-table ook sequencer-spice flow test unit spad-test signoff crossings clean

all: netlists lvs-netlist layout sequencer-spice flow

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# LVS SCHEMATIC
# One file with the leaf subcircuits and the top, which every bench simulates once extracted.
lvs-netlist: build/lvs/frontend.spice

build/lvs/frontend.spice: $(NETLISTS) spice/frontend.spice
	@mkdir -p build/lvs
	{ echo "* Baoqen front end, written by make from the leaf netlists and spice/frontend.spice"; \
	  cat $(NETLISTS) spice/frontend.spice; } > $@

# LAYOUT
layout: build/layout/frontend.gds

build/layout/frontend.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/frontend.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "Magic wrote no GDS"; exit 1; }

# The picture in the datasheet; not part of the build or of CI.
PYTHON_EXE ?= python3
layout-picture: build/layout/frontend.gds
	$(PYTHON_EXE) layout/render.py $< doc/frontend_layout.png 700

# DATASHEET CURVES
# Drawn from the last whole run of signoff/baoqen.toml; matplotlib comes from the package
# registry into a local environment, since plots are not part of CI.
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

plots: $(PLOT_PYTHON)
	@test -d $(RUN) || { echo "no run in $(RUN): run make signoff first"; exit 1; }
	$(PLOT_PYTHON) doc/plots.py $(RUN) doc

# PIXEL MODEL
# The model's own Icarus checks: arrival generator, cycle behaviour and garbled tables.
model-test:
	python3 model/check.py

# The committed table of the model, from the model bench's rows in the last whole run.
model-table:
	@test -d $(RUN)/model || { echo "no model bench in $(RUN): run make signoff first"; exit 1; }
	python3 model/corners.py $(RUN)

# The OOK record on the model, outside CI.
ook:
	python3 model/ook.py

# SEQUENCER NETLIST
# The routed sequencer as a subcircuit of kit cells, which the clocked, gated and gateshort benches
# simulate, so that the transistors run the netlist that the flow timed. Pins are connected by
# name against the kit's .subckt lines, because Yosys's own SPICE writer guesses the pin order and
# leaves out the supplies. The subcircuit's ports are clk rst_n mode_1 mode_0 width_1 width_0
# phase_1 phase_0 gate crst VDD VSS.
KIT_HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
ROUTED := build/flow/results/sky130hd/sequencer/base/6_final.v

sequencer-spice: build/rtl/sequencer.spice

build/rtl/sequencer.spice: build/flow/sources.sha256 rtl/spice_netlist.py
	@mkdir -p build/rtl
	python3 rtl/spice_netlist.py $(ROUTED) $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		$(KIT_HD)/verilog/sky130_fd_sc_hd__blackbox.v $@ --ports "clk rst_n mode width phase gate crst"

# SEQUENCER FLOW
# The stock flow and its timing, into build/flow (a little over two minutes).
FLOW_SOURCES := rtl/sequencer.sv flow/flow.sh flow/config.mk flow/sequencer.sdc flow/padding.tcl flow/sta.tcl

flow: build/flow/sources.sha256

build/flow/sources.sha256: $(FLOW_SOURCES)
	flow/flow.sh build/flow

# TESTS
test: all unit spad-test model-test signoff

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

spad-test:
	tests/spad/run


signoff: all
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# CROSSING RUNS
# Run by hand, since make test and CI leave it out.
crossings: all
	signoff run benches/crossings.toml

clean:
	rm -rf build
