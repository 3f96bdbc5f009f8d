# Dinsplit build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bda_core sw_pair cas_driver sw_driver bias detector
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/dinsplit.toml

.PHONY: all netlists function check signoff tests clean

all: netlists

netlists: $(NETLISTS)

# xschem quits with no netlist when HOME has no .xschem, and runs started
# together can cut a netlist short unless the undo buffer stays in memory.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

function: netlists
	signoff sim $(CONFIG) function --corner tt

tests:
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

check: netlists tests signoff

clean:
	rm -rf build
