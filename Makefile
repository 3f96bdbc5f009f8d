# Dinsplit build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bda_core sw_pair cas_driver sw_driver bias detector
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/dinsplit.toml

.PHONY: all netlists rtl function check signoff tests clean

all: netlists rtl

netlists: $(NETLISTS)

rtl: build/rtl/dinsplit_ctrl.vvp

# xschem quits with no netlist when HOME has no .xschem, and runs started
# together can cut a netlist short unless the undo buffer stays in memory.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the logic for co-simulation in ngspice
build/rtl/dinsplit_ctrl.vvp: rtl/dinsplit_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s dinsplit_ctrl_cosim -o $@ $<

function: netlists rtl
	signoff sim $(CONFIG) function --corner tt

# Python for the measurement tests, in a folder of its own
PYTHON ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
VENV := build/venv

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy

tests: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: netlists rtl
	signoff run $(CONFIG)

check: netlists tests signoff

clean:
	rm -rf build
