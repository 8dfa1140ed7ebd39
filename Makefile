CELLS := pquench aquench sense holdoff resetdrv pixlogic
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists lvs-netlist layout layout-picture test unit spad-test signoff crossings clean

all: netlists lvs-netlist layout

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

# TESTS
test: all unit spad-test signoff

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
