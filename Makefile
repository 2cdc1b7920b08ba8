# kowtrim_lna build, simulation and test targets

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := lna_stage1 cap_bank bias_dac lna_stage2 supply_decap
NETLISTS := $(CELLS:%=build/schematic/%.spice)
CONFIG := signoff/kowtrim_lna.toml
BENCHES := function sparam noise power trim
TYPICAL := tt_1v20_27c
CROSSINGS := x_ss_1v32_m40c,x_ff_1v08_85c,x_ff_1v32_m40c_bcs,x_ff_1v08_85c_bcs,x_ss_1v08_85c_wcs
PYTHON ?= python3

.PHONY: setup netlist layout sim crossings test pytest signoff pending clean

# Install the Python packages once, then only when the list changes
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# Netlist a leaf cell as a subcircuit. xschem reports a missing symbol only as a comment, so that comment fails the build.
build/schematic/%.spice: cells/%.sch
	@mkdir -p build/schematic $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/schematic $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "missing symbol in $<"; rm -f $@; exit 1; }

# Gather lna_core and its leaves for LVS, without the wire loads that the layout replaces
build/schematic/lna_core.spice: $(NETLISTS) spice/lna_core.spice
	cat $(NETLISTS) > $@
	grep -v '^xwires ' spice/lna_core.spice >> $@

# Draw the core from its scripts
layout: build/schematic/lna_core.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null
	@test -s build/layout/lna_core.gds || { echo "magic wrote no build/layout/lna_core.gds"; exit 1; }

# Run every bench at the typical corner and print its rows
sim: setup netlist
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(TYPICAL)"; \
		signoff sim $(CONFIG) $$bench --corner $(TYPICAL) --samples 0 || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/signoff/kowtrim_lna.sim.$$bench/spec/table.md; echo; done

# Run the shortest benches of every block at the crossings of the ranges, outside CI
crossings: setup netlist
	signoff sim sweeps/crossings.toml sparam sparam_package noise function --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings
	cat build/crossings/spec/table.md

pytest: setup
	$(PYTHON) -m pytest

signoff: setup netlist
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the tests and the whole sign-off, then print what is still open
test: pytest signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
