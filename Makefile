# kowtrim_lna build and test targets

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_stage1 cap_bank bias_dac lna_stage2
NETLISTS := $(CELLS:%=build/schematic/%.spice)
CONFIG := signoff/kowtrim_lna.toml
PYTHON ?= python3

.PHONY: netlist sim test pytest signoff pending clean

netlist: $(NETLISTS)

# Netlist a leaf cell as a subcircuit. xschem reports a missing symbol only as a comment, so that comment fails the build.
build/schematic/%.spice: cells/%.sch
	@mkdir -p build/schematic $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/schematic $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "missing symbol in $<"; rm -f $@; exit 1; }

clean:
	rm -rf build
