# ormflux build: schematics to SPICE, counter for co-simulation, tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ormflux_integrator ormflux_comparator ormflux_delay ormflux_bias ormflux_bias_leg ormflux_en_or ormflux_toggle ormflux_power
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/ormflux.toml

.PHONY: all netlists cosim run test tcltest signoff clean

all: netlists cosim layout digital-spice

netlists: $(NETLISTS)

# xschem runs that start together need a .xschem folder and undo in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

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

.PHONY: mismatch-breakdown crossings column-record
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

# Four-channel count as transistors at typical, outside CI: about 40 minutes
# of CPU, so it runs alone
COLUMN_RECORD := build/column-record
column-record: all
	rm -rf $(COLUMN_RECORD) $(COLUMN_RECORD).log $(COLUMN_RECORD).cpu
	bash -c 'TIMEFORMAT="%U %S"; { time signoff sim records/ormflux_column_record.toml column_count \
	  --corner typical --out $(COLUMN_RECORD) > $(COLUMN_RECORD).log ; } 2> $(COLUMN_RECORD).cpu'
	cat $(COLUMN_RECORD).log
	tclsh tools/column_record.tcl $(COLUMN_RECORD)/spec/column_count/typical/run.log \
	  "the run of records/ormflux_column_record.toml at commit $$(git describe --always --dirty)" \
	  $$(awk '{print $$1 + $$2}' $(COLUMN_RECORD).cpu) > $(COLUMN_RECORD).rst
	cp $(COLUMN_RECORD).rst doc/column_record.rst

# Logic
# The kit's clock-gating cell is taken alone from its Verilog models, because
# Icarus warns about the edge-sensitive ifnone paths of many other cells.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
DIGITAL_RTL := rtl/ormflux_digital.sv rtl/ormflux_control.sv rtl/ormflux_counter.sv

cosim: build/cosim/ormflux_digital_cosim.vvp build/cosim/ormflux_column_cosim.vvp

build/logic/sg13g2_lgcp_1.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p build/logic
	sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $< > $@
	@grep -q '^endmodule' $@ || { echo "no sg13g2_lgcp_1 in $<"; rm -f $@; exit 1; }

build/cosim/ormflux_digital_cosim.vvp: rtl/ormflux_digital_cosim.sv $(DIGITAL_RTL) \
  build/logic/sg13g2_lgcp_1.v $(KIT_VERILOG)/sg13g2_udp.v
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s ormflux_digital_cosim -o $@ $^

build/cosim/ormflux_column_cosim.vvp: rtl/ormflux_column_cosim.sv $(DIGITAL_RTL) \
  build/logic/sg13g2_lgcp_1.v $(KIT_VERILOG)/sg13g2_udp.v
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s ormflux_column_cosim -o $@ $^

# Flow
# The stock OpenROAD flow on ormflux_digital as the flow bench runs it, and
# its final netlist as the kit's transistors for the benches that hold the
# logic
FLOW_WORK := build/flow
FLOW_CDL := $(FLOW_WORK)/results/ihp-sg13g2/ormflux_digital/base/6_final.cdl
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Port order of ormflux_digital for the benches, which instantiate it by
# position. It is the RTL's declaration order, with each bus most
# significant bit first.
DIGITAL_PORTS := clk rst_n pwr_ok sample range_select window_select_1 window_select_0 pulse \
  en range count_11 count_10 count_9 count_8 count_7 count_6 count_5 count_4 count_3 \
  count_2 count_1 count_0 done busy

.PHONY: flow digital-spice
flow:
	tclsh benches/flow.tcl $(FLOW_WORK)

# The bench writes figures.txt once the whole run has passed
$(FLOW_WORK)/figures.txt: rtl/ormflux_counter.sv rtl/ormflux_control.sv rtl/ormflux_digital.sv \
  benches/flow.tcl $(wildcard flow/*)
	tclsh benches/flow.tcl $(FLOW_WORK)

digital-spice: $(FLOW_WORK)/ormflux_digital.spice

# The flow's CDL of the kit's cells, read by ngspice as it is. write_cdl
# orders the ports by name, so the CDL's subcircuit is renamed
# ormflux_digital_flowed and a wrapper puts its ports in DIGITAL_PORTS order.
# The wrapper joins them by name (count[11] is count_11), and any port that
# is missing on either side fails.
$(FLOW_WORK)/ormflux_digital.spice: $(FLOW_WORK)/figures.txt
	@set -eo pipefail; \
	cdl_ports=$$(awk '/^\.SUBCKT ormflux_digital /{ on = 1; for (i = 3; i <= NF; i++) print $$i; next } \
	  on && /^\+/ { sub(/^\+/, ""); for (i = 1; i <= NF; i++) print $$i; next } { on = 0 }' $(FLOW_CDL)); \
	nodes=$$(echo $$cdl_ports | sed 's/\[\([0-9]*\)\]/_\1/g'); \
	if [ "$$(echo $$nodes | tr ' ' '\n' | sort)" != "$$(echo $(DIGITAL_PORTS) VDD VSS | tr ' ' '\n' | sort)" ]; then \
	  echo "digital-spice: the ports of ormflux_digital in $(FLOW_CDL) ($$nodes) are not DIGITAL_PORTS VDD VSS"; exit 1; \
	fi; \
	{ echo "* ormflux_digital from the stock flow's $(notdir $(FLOW_CDL)), in the kit's cells"; \
	  echo ".include $(STDCELL_SPICE)"; echo; \
	  sed -e 's/^\.SUBCKT ormflux_digital /.SUBCKT ormflux_digital_flowed /' \
	    -e 's/^\.ENDS ormflux_digital$$/.ENDS ormflux_digital_flowed/' $(FLOW_CDL); echo; \
	  echo "* Ports in the order of DIGITAL_PORTS"; \
	  echo ".subckt ormflux_digital $(DIGITAL_PORTS) VDD VSS" | fold -s -w 76 | sed '2,$$s/^/+ /'; \
	  echo "Xflowed $$nodes ormflux_digital_flowed" | fold -s -w 76 | sed '2,$$s/^/+ /'; \
	  echo ".ends ormflux_digital"; } > $@.part; \
	if [ "$$(grep -c '^\.SUBCKT ormflux_digital_flowed \|^\.ENDS ormflux_digital_flowed$$' $@.part)" != 2 ]; then \
	  echo "digital-spice: no single subcircuit ormflux_digital in $(FLOW_CDL)"; rm -f $@.part; exit 1; \
	fi; \
	mv $@.part $@
	@echo "digital-spice: $@ from $(FLOW_CDL)"

# Datasheet
# Plots of the recorded runs and the model's record, outside all and CI. They
# are drawn under build/datasheet and copied to doc/ once every one is drawn.
# gnuplot only warns about a missing or empty data file and draws the rest,
# so anything it writes to stderr fails the plot.
DATASHEET_RUNS ?= build/signoff/ormflux
DATASHEET_COMPARATOR_RUNS ?= build/signoff/ormflux_comparator
MODEL_RECORD ?= build/model-record
DATASHEET_RUN ?= the signoff runs in $(DATASHEET_RUNS) and $(DATASHEET_COMPARATOR_RUNS)
DATASHEET_WORK := build/datasheet
# cells that the channel's benches simulate extracted
DRAWN_CELLS := ormflux_comparator
DATASHEET_PLOTS := transfer_low transfer_high nonlinearity mismatch_sample wake cmfb_loop

.PHONY: datasheet
datasheet:
	rm -rf $(DATASHEET_WORK)
	tclsh tools/datasheet_data.tcl $(DATASHEET_RUNS) $(DATASHEET_COMPARATOR_RUNS) $(MODEL_RECORD) $(DATASHEET_WORK)
	@for plot in $(DATASHEET_PLOTS); do \
	  echo "gnuplot -c doc/plots/$$plot.gp $(DATASHEET_WORK) $(DATASHEET_WORK)/$$plot.png"; \
	  gnuplot -c doc/plots/$$plot.gp $(DATASHEET_WORK) $(DATASHEET_WORK)/$$plot.png 2> $(DATASHEET_WORK)/$$plot.log; \
	  status=$$?; cat $(DATASHEET_WORK)/$$plot.log; \
	  if [ $$status -ne 0 ] || [ -s $(DATASHEET_WORK)/$$plot.log ]; then echo "datasheet: $$plot.gp failed"; exit 1; fi; \
	done
	for plot in $(DATASHEET_PLOTS); do cp $(DATASHEET_WORK)/$$plot.png doc/$$plot.png || exit 1; done
	cp $(DATASHEET_WORK)/captions.txt doc/plots/captions.txt
	$(MAKE) datasheet-table

# The table alone, from the same runs
.PHONY: datasheet-table
datasheet-table:
	mkdir -p $(DATASHEET_WORK)
	tclsh tools/datasheet_table.tcl "$(DATASHEET_RUN)" "$(DRAWN_CELLS)" \
	  signoff/ormflux.limits.toml $(DATASHEET_RUNS)/spec/values.csv \
	  signoff/ormflux.toml $(DATASHEET_RUNS)/spec/values.csv \
	  signoff/ormflux_comparator.limits.toml $(DATASHEET_COMPARATOR_RUNS)/spec/values.csv \
	  > $(DATASHEET_WORK)/datasheet_table.rst
	cp $(DATASHEET_WORK)/datasheet_table.rst doc/datasheet_table.rst

# Model record
# The model, power and supply benches at each corner, then the model over the
# full transfer in both ranges and the energy per sample, outside CI. The
# record goes to doc/model_record.rst with the commit that made it.
MODEL_CORNERS := typical slow_cold fast_hot

.PHONY: model-record
model-record: all
	rm -rf $(MODEL_RECORD)
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model power supply --corner $$corner --out $(MODEL_RECORD)/runs/$$corner > $(MODEL_RECORD).$$corner.log 2>&1 & \
	done; wait
	tclsh tools/model_record.tcl $(MODEL_RECORD) "the model, power and supply benches' runs at commit $$(git describe --always --dirty)" \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_RECORD)/runs/$(corner)) \
	  > doc/model_record.rst

# Parameters of the model at typical for the logic bench, from the model
# bench's run, outside CI
.PHONY: model-parameters
model-parameters: all
	rm -rf build/model-parameters
	signoff sim $(CONFIG) model --corner typical --out build/model-parameters
	{ echo "# Generated by make model-parameters from signoff sim $(CONFIG) model --corner typical at commit $$(git describe --always --dirty)"; \
	  cat build/model-parameters/spec/model/typical/model.par; } > tests/cases/model_typical.par
