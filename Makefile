# ormflux build: schematics to SPICE, counter for co-simulation, tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ormflux_integrator ormflux_comparator ormflux_delay ormflux_bias ormflux_toggle
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/ormflux.toml

.PHONY: all netlists cosim run test tcltest signoff clean

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem runs that start together need a .xschem folder and undo in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# counter for d_cosim (Icarus through ngspice's ivlng shim)
cosim: build/cosim/ormflux_counter_cosim.vvp

# The wrapper goes first so that its timescale reaches the counter
build/cosim/ormflux_counter_cosim.vvp: rtl/ormflux_counter_cosim.sv rtl/ormflux_counter.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s ormflux_counter_cosim -o $@ $^

# counter testbench in Icarus, failing on any failed check
.PHONY: logic-test
logic-test: build/logic/counter_tb.vvp
	set -o pipefail; vvp -n $< | tee build/logic/counter_tb.log
	@grep -qx '[0-9]* passed, 0 failed' build/logic/counter_tb.log

build/logic/counter_tb.vvp: tests/counter_tb.sv rtl/ormflux_counter.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s counter_tb -o $@ $^

# Drawn comparator. Magic places the kit's devices and draws the wires, and
# the rhigh implants that Magic's GDS leaves out are added after it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
.PHONY: layout layout-png
layout: build/layout/ormflux_comparator.gds

build/layout/ormflux_comparator.gds: layout/ormflux_comparator.tcl layout/rhigh_implants.py
	@mkdir -p build/layout
	@rm -f build/layout/ormflux_comparator.magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ormflux_comparator.tcl \
	  < /dev/null > magic.log 2>&1 || { grep '^layout:' magic.log; exit 1; }
	$(PYTHON_EXE) layout/rhigh_implants.py build/layout/ormflux_comparator.magic.gds $@ ormflux_comparator

layout-png: doc/ormflux_comparator_layout.png

doc/ormflux_comparator_layout.png: build/layout/ormflux_comparator.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@ 1000

run: all
	signoff sim $(CONFIG) system --corner typical

tcltest:
	tclsh tests/all.tcl

test: all tcltest logic-test

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# Mismatch breakdown at typical: mismatch kept in one group of devices at a
# time (tools/mismatch_breakdown.tcl), 10 samples each, outside CI. It runs
# the comparator's schematic, since its extraction would keep all of its
# mismatch. signoff's verdict is not used: without the preamplifier's
# mismatch the alternation rows miss by design. The table fails on any group
# whose pair_period_sigma is missing.
BREAKDOWN_GROUPS := all integrator preamp second swaps sense bias delay
BREAKDOWN_SAMPLES := 10

.PHONY: mismatch-breakdown crossings
mismatch-breakdown: netlists
	rm -rf build/breakdown
	for group in $(BREAKDOWN_GROUPS); do \
	  tclsh tools/mismatch_breakdown.tcl netlists build/xschem build/breakdown/netlists/$$group $$group && \
	  signoff sim $(CONFIG) mismatch -D netlists=build/breakdown/netlists/$$group --schematic --corner typical \
	    --samples $(BREAKDOWN_SAMPLES) -j 4 --out build/breakdown/runs/$$group || true; \
	done
	tclsh tools/mismatch_breakdown.tcl table build/breakdown/runs $(BREAKDOWN_GROUPS) > build/breakdown/table.rst
	cat build/breakdown/table.rst

# Block benches at the crossings of the specification's ranges, outside CI
crossings: all
	signoff run crossings/ormflux_crossings.toml; \
	tclsh tools/crossings_table.tcl build/signoff/ormflux_crossings $$(git rev-parse --short HEAD) > doc/crossings.rst
