# Bias fan-out macro

CELLS := fanout_array fanout_boost fanout_bias fanout_pd
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/fanout.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := python3

.PHONY: all setup sim test signoff check clean

all: $(NETLISTS)

# netlist one cell at a time, each as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# install the Python packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# the macro at the typical corner
sim: all
	signoff sim $(CONFIG) transfer --corner tt
	signoff sim $(CONFIG) wakeup --corner tt
	signoff sim $(CONFIG) supply --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff

clean:
	rm -rf build
