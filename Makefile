# ormflux build: schematics to SPICE, counter for co-simulation, tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ormflux_integrator ormflux_comparator ormflux_delay ormflux_bias ormflux_toggle
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/ormflux.toml

.PHONY: all netlists cosim run test tcltest signoff clean

all: netlists cosim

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

run: all
	signoff sim $(CONFIG) system --corner typical

tcltest:
	tclsh tests/all.tcl

test: all tcltest logic-test

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
