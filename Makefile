# Dinsplit build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bda_core sw_pair cas_driver sw_driver bias detector
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG := signoff/dinsplit.toml

.PHONY: all netlists rtl function crossings check signoff tests clean layout layout-png layout-signoff \
  model-records datasheet-plots

all: netlists rtl

netlists: $(NETLISTS)

rtl: build/rtl/dinsplit_ctrl.vvp

# xschem quits with no netlist when HOME has no .xschem, and runs started
# together can cut a netlist short unless the undo buffer stays in memory.
# The symbol sets the subcircuit's pin order.
build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the logic for co-simulation in ngspice
build/rtl/dinsplit_ctrl.vvp: rtl/dinsplit_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s dinsplit_ctrl_cosim -o $@ $<

# Drawn cells: each device from the kit or a KLayout PCell, then the cell's
# own Magic script places and wires them. KLayout exits 0 when the kit's PCell
# library fails to load, which two KLayouts started together can cause, so each
# device's file is checked, and made a second time if it is missing.
LAYOUT_CELLS := sw_pair bda_core
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/%.pcells layout/common.tcl layout/pcell.py
	@mkdir -p build/layout/pcells
	@rm -f $@
	while read name pcell params; do \
	  rm -f build/layout/pcells/$$name.gds; \
	  for attempt in 1 2; do \
	    $(KLAYOUT) -r layout/pcell.py -rd cell=$$name -rd pcell=$$pcell -rd params="$$params" \
	      -rd out=build/layout/pcells/$$name.gds || exit 1; \
	    test -s build/layout/pcells/$$name.gds && break; \
	  done; \
	  test -s build/layout/pcells/$$name.gds || { echo "no device $$name from $$pcell"; exit 1; }; \
	done < layout/$*.pcells
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "no layout from layout/$*.tcl; see build/layout/$*.log"; exit 1; }

layout-png: $(LAYOUT_CELLS:%=layout/%.png)

layout/%.png: build/layout/%.gds layout/png.py
	$(KLAYOUT) -r layout/png.py -rd gds=$< -rd png=$@ -rd width=800

# each drawn cell on its own: DRC, LVS, extraction and its row
layout-signoff: netlists layout
	status=0; for cell in $(LAYOUT_CELLS); do signoff run signoff/$$cell.toml || status=1; done; exit $$status

function: netlists rtl layout
	signoff sim $(CONFIG) function --corner tt

# each block's short bench at the corners that cross the specification's
# ranges, outside CI (doc/corners.rst)
JOBS ?= 4
CROSSINGS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
CROSSING_BENCHES := core feed bias startup driver sparam stability ripple detector_trip
crossings: netlists rtl layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/signoff/crossings

# Model records outside CI (doc/records): the model bench's block runs at each
# corner, then the model's sweeps of input power and frequency in Icarus
RECORD_CORNERS := tt ss_cold ss_hot ff_cold
model-records: netlists rtl layout
	$(MAKE) -j4 $(RECORD_CORNERS:%=record-%)

record-%:
	bash model/records.sh $*

# Python for the measurement tests, in a folder of its own
PYTHON ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
VENV := build/venv

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy

# Datasheet curves (doc/plots) from the files of a sign-off run and the model records
RUN ?= build/signoff/dinsplit
datasheet-plots: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	$(VENV)/bin/python doc/plots.py $(RUN)

tests: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: netlists rtl layout
	signoff run $(CONFIG)

# The drawn cells' sign-off runs beside the whole circuit's, on the cores that its
# longest transients leave idle.
check: netlists rtl layout tests
	$(MAKE) -j2 -O signoff layout-signoff

clean:
	rm -rf build
