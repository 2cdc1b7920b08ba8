# kowtrim_lna build, simulation and test targets

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := lna_stage1 cap_bank bias_dac lna_stage2 supply_decap
NETLISTS := $(CELLS:%=build/schematic/%.spice)
CONFIG := signoff/kowtrim_lna.toml
CORE_CONFIG := signoff/lna_core.toml
BENCHES := function sparam sparam_package noise power shutdown trim bias_held bias_loop model
TYPICAL := tt_1v20_27c
CORNERS := tt_1v20_27c,ss_1v08_85c,ss_1v08_m40c,ff_1v32_m40c,ss_1v08_m40c_bcs
CROSSINGS := x_ss_1v32_m40c,x_ff_1v08_85c,x_ff_1v32_m40c_bcs,x_ff_1v08_85c_bcs,x_ss_1v08_85c_wcs
SIGNOFF_RUN := build/signoff/kowtrim_lna
SIGNOFF_VALUES ?= $(SIGNOFF_RUN)/spec/values.csv
TRIM_RUN ?= $(SIGNOFF_RUN)
VIEW_CORNERS ?= $(CORNERS)
PYTHON ?= python3

.PHONY: setup netlist layout sim crossings held-crossings bias-decks trim64 rc-check two-tone datasheet views views-check p1db \
	test pytest signoff pending clean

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

# Gather lna_core and its leaves for LVS
build/schematic/lna_core.spice: $(NETLISTS) spice/lna_core.spice
	cat $(NETLISTS) spice/lna_core.spice > $@

# Draw the core from its scripts
layout: build/schematic/lna_core.spice
	@mkdir -p build/layout
	rm -f build/layout/lna_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null
	@test -s build/layout/lna_core.gds || { echo "magic wrote no build/layout/lna_core.gds"; exit 1; }

# Run every bench at the typical corner and print its rows
sim: setup netlist layout
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(TYPICAL)"; \
		signoff sim $(CONFIG) $$bench --corner $(TYPICAL) --samples 0 || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/signoff/kowtrim_lna.sim.$$bench/spec/table.md; echo; done

# Run the shortest benches of every block at the crossings of the ranges, outside CI
crossings: setup netlist layout
	signoff sim sweeps/crossings.toml sparam sparam_package noise function --corner $(CROSSINGS) --samples 0 --out build/crossings
	signoff sim sweeps/bias_dac_crossings.toml bias_dac_step bias_dac_startup --corner $(CROSSINGS) --samples 0 --schematic --out build/crossings_bias_dac
	cat build/crossings/spec/table.md build/crossings_bias_dac/spec/table.md

# Hold the ITRIM code of a trim at 1.2 V and 27 C where supply and temperature pull the bias furthest, outside CI
held-crossings: setup netlist layout
	signoff sim sweeps/held_crossings.toml bias_held --corner x_ff_1v32_85c,x_ff_1v08_m40c --samples 16 -j 4 \
		--out build/held_crossings
	cat build/held_crossings/spec/table.md

# Run the bias_dac block decks at every corner, outside CI
bias-decks: setup netlist
	signoff sim sweeps/bias_dac.toml bias_dac_ratio bias_dac_step bias_dac_startup bias_dac_ramp --corner $(CORNERS) --samples 0 --schematic --out build/bias_dac_decks
	cat build/bias_dac_decks/spec/table.md

# Run the trim over 64 mismatch samples at the two corners that set the ITRIM range, outside CI
trim64: setup netlist layout
	signoff sim sweeps/trim64.toml trim --corner ss_1v08_m40c,ff_1v32_m40c --samples 64 --out build/trim64
	cat build/trim64/spec/table.md

# Run the signal path on the core extracted with wire resistance and solve its input nets, outside CI
rc-check: setup netlist layout
	signoff sim sweeps/rc.toml sparam noise --corner $(CORNERS) --samples 0 --out build/rc_check
	$(PYTHON) layout/series_resistance.py build/rc_check/netlists/lna_core.spice
	cat build/rc_check/spec/table.md

# Check the model's IIP3 against a two-tone transient of the transistors at every corner, outside CI
two-tone: setup netlist layout
	signoff sim sweeps/two_tone.toml model two_tone --corner $(CORNERS) --samples 0 -j 2 --out build/two_tone
	cat build/two_tone/spec/table.md

# Run the datasheet's curves at every corner, two runs at a time, and plot them with the last sign-off and two-tone
# runs, outside CI
datasheet: setup netlist layout
	@test -f $(SIGNOFF_RUN)/spec/values.csv || { echo "no sign-off run in $(SIGNOFF_RUN): run make signoff first"; exit 1; }
	@test -d build/two_tone/spec/model || { echo "no two-tone run in build/two_tone: run make two-tone first"; exit 1; }
	signoff sim sweeps/datasheet.toml curves --corner $(CORNERS) --samples 0 -j 2 --out build/datasheet
	$(PYTHON) doc/plots.py --signoff $(SIGNOFF_RUN) --curves build/datasheet --two-tone build/two_tone --out doc/plots

# Write the Touchstone views at the reset and trimmed codes of every corner, two runs at a time, outside CI. The
# trimmed codes come from the trim runs in TRIM_RUN, and TRIM_CODES='CORNER=CTRIM,ITRIM ...' overrides them.
views: setup netlist layout
	rm -rf build/views build/views_runs
	@mkdir -p build/views
	$(PYTHON) -m kowtrim.views codes --corners $(VIEW_CORNERS) --trim-run $(TRIM_RUN) $(TRIM_CODES:%=--codes %) \
		--out build/views/trim_codes.txt
	signoff sim sweeps/views.toml views --corner $(VIEW_CORNERS) --samples 0 -j 2 --out build/views_runs
	$(PYTHON) -m kowtrim.views collect --runs build/views_runs/spec/views --corners $(VIEW_CORNERS) --out build/views
	cat build/views_runs/spec/table.md

# Check the typical views against the sign-off's figures in SIGNOFF_VALUES, after the sign-off in make test
views-check:
	$(MAKE) --no-print-directory views VIEW_CORNERS=$(TYPICAL)
	KOWTRIM_SIGNOFF_VALUES=$(SIGNOFF_VALUES) $(PYTHON) -m pytest -m views

# Find the input 1 dB compression point at every corner, two runs at a time, outside CI
p1db: setup netlist layout
	signoff sim sweeps/p1db.toml p1db --corner $(CORNERS) --samples 0 -j 2 --out build/p1db
	cat build/p1db/spec/table.md

pytest: setup
	$(PYTHON) -m pytest

signoff: setup netlist layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# Plot the drawn core for the documentation
doc/layout.png: layout
	$(PYTHON) layout/plot.py build/layout/lna_core.gds $@

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Run the tests, the whole sign-off and the typical views' check, then print what is still open
test: pytest signoff
	@$(MAKE) --no-print-directory views-check
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
