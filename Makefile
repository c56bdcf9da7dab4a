# Bias fan-out macro

CELLS := fanout_array fanout_boost fanout_bias fanout_pd
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := build/layout/fanout_array.gds build/layout/fanout_array_fingers.spice
CELL_LAYOUTS := build/layout/fanout_boost.gds build/layout/fanout_bias.gds build/layout/fanout_pd.gds
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CONFIG := signoff/fanout.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON := python3

.PHONY: all setup sim test signoff check doc datasheet crossings mismatch edges cascode sizes clean

all: $(NETLISTS) $(LAYOUTS) $(CELL_LAYOUTS)

# netlist one cell at a time, each as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# draw the array and write its mirror fingers for the stress bench
# Magic exits 0 even when the script fails, so the old files are removed first and the new ones checked.
$(LAYOUTS) &: layout/fanout_array.tcl layout/paint.tcl
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@for file in $(LAYOUTS); do test -s $$file || { echo "magic wrote no $$file"; exit 1; }; done

# draw each other leaf cell
$(CELL_LAYOUTS): build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# pictures of the leaf cells for the documents
doc/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $*

doc: $(CELLS:%=doc/%.png)

# datasheet curves and model records at the five corners, from the extracted array
# The table of rows is read from the last whole run of signoff/fanout.toml (make signoff).
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold

datasheet: all setup
	signoff sim $(CONFIG) transfer --corner $(DATASHEET_CORNERS) -j 5 --out build/datasheet/transfer
	signoff sim $(CONFIG) wakeup --corner $(DATASHEET_CORNERS) -j 5 --out build/datasheet/wakeup
	signoff sim $(CONFIG) loop --corner $(DATASHEET_CORNERS) -j 5 --out build/datasheet/loop
	signoff sim $(CONFIG) rout --corner $(DATASHEET_CORNERS) -j 5 --out build/datasheet/rout
	signoff sim $(CONFIG) model --corner $(DATASHEET_CORNERS) -j 5 --out build/datasheet/model
	signoff sim $(CONFIG) match --corner tt --samples 30 -j 5 --out build/datasheet/match
	$(PYTHON) scripts/datasheet.py

# install the Python packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy scipy matplotlib

# the macro at the typical corner
sim: all
	signoff sim $(CONFIG) transfer --corner tt
	signoff sim $(CONFIG) wakeup --corner tt
	signoff sim $(CONFIG) supply --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# every configuration, whole, all at once
# The leaf cells' runs take about a minute each and fill the cores that the macro's planted faults
# leave idle, so they run beside it. Each run's log is printed whole when it ends.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

signoff: all
	@$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

signoff-%:
	@mkdir -p build
	@echo "signoff run signoff/$*.toml started"
	@signoff run signoff/$*.toml > build/signoff-$*.log 2>&1; status=$$?; \
	    echo "signoff run signoff/$*.toml"; cat build/signoff-$*.log; exit $$status

# the tests beside the sign-off runs
check: all
	@$(MAKE) --no-print-directory -j 2 test signoff

# records outside CI: crossing corners, mismatch samples, edges of operation, cascode and mirror candidates
crossings: all
	$(PYTHON) scripts/crossings.py

mismatch: all
	$(PYTHON) scripts/mismatch.py

edges: all
	$(PYTHON) scripts/edges.py

cascode: all
	signoff sim runs/crossings.toml cascode --corner ff_cold,ss_hot -j 2 --out build/crossings/cascode

sizes: all
	signoff sim runs/crossings.toml mirror_sizes --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 5 --out build/crossings/mirror_sizes

clean:
	rm -rf build
