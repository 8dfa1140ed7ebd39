CELLS := pquench aquench sense holdoff resetdrv pixlogic
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists test unit spad-test signoff clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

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

clean:
	rm -rf build
