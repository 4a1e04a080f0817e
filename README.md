# ormflux

ormflux is a pulse-frequency-modulation light-to-frequency channel for the
photoplethysmography front end of a wrist-worn monitor, on IHP SG13G2. The
photodiode discharges the integrating node PD from VDD. When PD falls through
VREF (VDD - 0.30 V) the comparator fires, the delay block raises RST for 25 to
60 ns, and a thick-gate PMOS switch recharges PD. The pulse frequency is
proportional to the photocurrent, and a counter turns the pulses in a window of
512 cycles of a 2 MHz clock into a 12-bit word. Between samples the host lowers
PWR, and `ormflux_power` switches the logic's supply VDDL off, so the whole IP
sleeps on the analog blocks' leakage.

A toggle flips the polarity signal S on every reset. S swaps the comparator's
inputs ahead of the preamplifier and swaps the preamplifier's outputs ahead of
the second stage (the double-delta compensating technique, from Analysis and
Design of a Wide Dynamic Range Pulse-Frequency Modulation CMOS Image Sensor,
section 4.3). Successive periods then alternate between the gap plus and minus
the preamplifier offset, and a pair of periods is free of it.

```
            VDD
             |
        RST_B-| reset switch (sg13_hv_pmos)        +---------------------+
             |                                     |  ormflux_toggle     |
  photodiode |     +-------------------------+     |  RST rising -> S    |--- S
   ----+-----+-PD--| ormflux_comparator      |     +---------------------+
       |     |     | swap, preamp + CMFB,    |OUT  +---------------------+
      0.5 pF |VREF-| swap, regenerative,     |---->| ormflux_delay       |--- PULSE
      or 4 pF|     | level restore           |     | latch, RC reset,    |--- RST, RST_B
   (RANGE)   |     +-------------------------+     | width, wake hold    |
 ormflux_integrator        ^ IBIAS_CMP             +---------------------+
                           |                           ^ READY
                     +-----+---------------------------+--+
                     | ormflux_bias: beta multiplier, READY|<--- EN
                     +-------------------------------------+
  PULSE --> ormflux_digital (SystemVerilog on sg13g2_stdcell, on VDDL):
            ormflux_counter, a 4-bit Gray pulse counter synchronized to CLK
            with a 12-bit saturating count, and ormflux_control, which raises
            EN and RANGE for one sample, waits for the wake-up, opens a window
            of 256 to 2048 CLK cycles and gates the counter's clock to it
  PWR -->   ormflux_power (on VDD): header from VDD to VDDL, power-good timer
            that resets the logic until VDDL is up, and clamps that hold the
            logic's outputs at 0 while it is off
```

## Results

Every figure below comes from the whole `signoff run signoff/ormflux.toml` and
`signoff run signoff/ormflux_comparator.toml` of `.ci/run` on a clean clone
of commit cc012d9 (their `build/signoff/*/spec/values.csv` and the run folders
beside them). The channel's benches simulate the integrator, delay, bias,
toggle and the logic's supply switch as schematics, with the kit's junction
areas and estimated wire loads, and the comparator extracted from its layout
(Magic, capacitance only); the comparator's own rows use the extraction
alone. The logic runs as RTL in the `logic` and `counter` benches and behind
the supply switch in `system`, and as the flowed netlist of the kit's
transistors on VDDL in `powerdown`, `sleep_clock`, `power`, `power_droop` and
`supply`. The model's row compares the real-number model with the same
transistor channel. `signoff sim signoff/ormflux.toml BENCH --corner CORNER`
repeats any one of them, and `--schematic` runs the comparator's schematic
instead. Each row is held at typical (tt, 1.2 V, 27 C), slow_cold (ss,
1.08 V, 0 C, passives wcs) and fast_hot (ff, 1.32 V, 70 C, passives bcs)
unless it names its corner, and the table gives the worst. The aim is the
margin we hold ourselves to, tighter than the limit. A row or aim that is
not met is listed in `signoff/pending`. The datasheet (`doc/datasheet.rst`)
gives every row with its least, typical and greatest figure from the same
run.

| Figure | Worst (corner) | Limit | Aim | Bench |
|---|---|---|---|---|
| Nonlinearity, low range, 1 to 50 nA | 1.00% (slow_cold) | 3% | | linearity_low |
| Gain, low range (typical 0.943) | 0.880 (slow_cold) | 0.8 to 1.2 | 0.85 to 1.15 | linearity_low |
| Nonlinearity, high range, 20 nA to 1 uA | 0.53% (slow_cold) | 3% | | linearity_high |
| Gain, high range (typical 0.981) | 0.884 (slow_cold) | 0.8 to 1.2 | 0.85 to 1.15 | linearity_high |
| Pair period sigma over mean, 10 nA, 30 samples (typical 0.104%) | 0.122% (fast_hot) | 0.5% | 0.35% | mismatch |
| Samples that alternate | 30 of 30 (every corner) | 90% | | mismatch |
| Sigma of the split between T1 and T2 (stretch) | 4.35% (typical) | | | mismatch |
| First period ends after EN, 50 nA | 4.24 us (slow_cold) | 5 us | 4.5 us | wake |
| First period against the fifth | 0.145% (slow_cold) | 1% | 0.5% | wake |
| EN to the first complete period (stretch) | 0.83 us (slow_cold) | 2 us | | wake |
| CMFB phase margin, extracted comparator | 72.5 deg (fast_hot) | 50 deg | 60 deg | cmfb |
| Bias within 1% of final after EN | 0.37 us (slow_cold) | 1 us | | bias |
| Active current less the photocurrent, 50 nA, whole IP: channel 4.63 uA and logic on VDDL 3.08 uA | 7.71 uA (typical) | 10 uA | | supply |
| Power-down current in the dark, whole IP with PWR low: analog 31.9 nA, off header 2.5 nA, always-on cells 1.2 nA | 35.6 nA (fast_hot) | 100 nA | 40 nA | powerdown |
| The same in low range | 35.2 nA (fast_hot) | 100 nA | 40 nA | powerdown |
| Sleep current in the dark with CLK left running (stretch) | 35.2 nA (fast_hot) | 100 nA | | sleep_clock |
| 200 pA against the ideal, 70 C (stretch) | 22.8% (fast_hot), 6.4% (typical), missed | 5% | | dark |
| Count against the ideal, 50 nA, one 512-cycle window, host's power sequence, logic in d_cosim behind the switch | 0.949, 81 counts (typical) | 0.85 to 1.15 | | system |
| Model against the transistors, 2 and 50 nA low, 500 nA high | 0.94% (typical), 0.40% (slow_cold) | 2% | | model |
| Logic bench failures (374 checks: 196 on one channel, reset and power-up tests included, and 178 on a column of four logics around four models) | 0 | 0 | | logic |
| Routing violations after the stock flow | 0 | 0 | | flow |
| Setup slack, slow and fast corner, 5% derate | 48.7 and 49.3 ns | 0 | | flow |
| Hold slack, slow and fast corner, 5% derate | 0.246 and 0.075 ns | 0 | | flow |
| Leakage into PD at VDD - 0.15 V, low range | 0.027 nA (fast_hot) | 0.25 nA | | leakage |
| Comparator OUT low and high, share of VDD | 0.0003% and 99.9999% (fast_hot) | 10% and 90% | | comparator |
| Reset width, delay bench fed by the bias block | 50.4 ns (slow_cold), 35.0 ns (fast_hot) | 25 to 60 ns | | delay |
| Reset width in the channel, 20 nA | 50.4 ns (slow_cold), 35.0 ns (fast_hot) | 25 to 60 ns | | model |
| PWR rising to VDDL within 5% of VDD | 0.068 us (slow_cold) | 2 us | | power |
| PWR rising to pwr_ok | 0.46 us (slow_cold) | 2 us | | power |
| pwr_ok after VDDL within 5% | 0.18 us (fast_hot) | 0 or more | | power |
| Header off current, PWR low | 2.47 nA (fast_hot) | 5 nA | | power |
| Always-on cells of the switch, PWR low | 1.24 nA (fast_hot) | 5 nA | | power |
| VDDL droop on the window's busiest CLK edge, 2 MHz | 3.71% (fast_hot), 2.67% (slow_cold) | 5% | | power_droop |
| Logic in d_cosim against the exact count | 0 | 0 | | counter |
| Comparator DRC errors, LVS | 0, match | 0, match | | ormflux_comparator |

The leakage row is taken in low range: in high range the three range
switches and the bank add leakage into PD, which failed that row's 0.25 nA at
fast_hot. The power-down rows are taken in the dark: while EN is low the
reset switch holds PD at VDD, so any photocurrent during sleep also flows
from VDD.

The column of four channels (`ormflux_column` in `spice/ormflux.spice`)
shares one bias block, whose output legs (`ormflux_bias_leg`) sit beside it
and feed each channel by current, and whose EN is the OR of the four clamped
en lines (`ormflux_en_or`). Its rows are project rows of the same run, with
the column's bias part, cores and supply switches as schematics and the
comparator extracted:

| Figure | Worst (corner) | Limit | Aim | Bench |
|---|---|---|---|---|
| Bias start-up, four legs with their channels' loads | 0.721 us (slow_cold) | 1 us | | column_startup |
| READY after EN, four delay inputs | 0.970 us (slow_cold) | 1 us | | column_startup |
| Spread of the four legs' currents, nominal devices | 0% | 1% | | column_startup |
| Crosstalk: 10 nA victim's pair, 50 against 1 nA neighbour, times three | 0.0079% (typical) | 0.1% | | column_crosstalk |
| Power-down in the dark, whole column with its four logics off (28.8 nA a channel) | 115.3 nA (fast_hot) | 400 nA | 160 nA | column_powerdown |
| Active current at 50 nA a channel, logics at 2 MHz (7.20 uA a channel) | 28.8 uA (typical) | 40 uA | 28 uA, missed | supply |

The column's limits are four times the specification's where it sets one
for a channel. The active aim is missed by the logics' share, which is taken
at the window's busiest clk period, and is on the pending list. The
four-channel count as transistors runs outside CI (`make column-record`,
to be recorded in `doc/column_record.rst`); its run at cc012d9 read no count,
because two of the four logics in its one d_cosim instance never started,
and it is on the pending list.

The alternation in one mismatch sample (`mismatch`, typical, sample 1, 10 nA,
low range, extracted comparator) is plotted in the datasheet. Across the 30
samples the split has a sigma of 4.35% of the period, and the pair carries
none of it.

The active current is summed by the `supply` command bench: the channel's
own deck (`benches/supply.sp`, two pulse pairs after the wake-up at 50 nA)
and a deck of the flowed logic on VDDL (`benches/supply_logic.sp`), which
sets the logic's flops inside an open window and averages the logic's supply
over the CLK period of the window's busiest edge, where the cycle counter
carries from 15 to 16 and the count from 7 to 8. That period draws more than
an ordinary window cycle, so the logic's share is on the high side. Running
the logic from reset into a window as transistors would take about ten
minutes of CPU. The same bench sums the column's active current from the
column's analog deck (`benches/column_supply.sp`, one pulse pair of four
channels at 50 nA) and four times the one logic run.

Eight planted faults are caught in the same run (figures of the CI run of
cc012d9). In the column: channel 1's leg wired to channel 0's IBIAS_CMP line
(`column_leg_spread` reads 199.9% against 1%). In the channel: both swap
selects tied (`alternation_short` reads 0 against 0.9), READY tied to EN so
RST is released at EN (`wake_period_error` 1.51 to 2.25% against 1%), the
delay block's resistor placed as rhigh in place of rppd (`reset_width` on
the delay bench 154.7 to 329.2 ns against 25 to 60 ns), a wrong Gray decode
in the counter (the logic bench fails 83 checks of its two testbenches), and
the supply switch's header gate wired to PWR in place of PWR_B
(`powerdown_current` 1142 nA against 100 nA). In the comparator: the
CMFB sense capacitors left out (`cmfb_phase_margin` 31.1 to 36.5 deg against
50) and a swap switch's gate drawn on the wrong select (LVS).

The comparator as drawn (`make layout-png`, generated by
`tools/layout_png.py`): the sense resistors on the left with their capacitors
between them, then rows of swap switches and loads, the regenerative stage,
the input quad with its dummies, and the tails.

![Comparator layout](doc/ormflux_comparator_layout.png)

The last whole CI run (`bash .ci/run` on a clean clone of cc012d9 with an
empty HOME, 8 cores of an AMD EPYC at 2.45 GHz, with the shared lock beside
it and `make column-record` running on one more core) took 4824 CPU seconds
in 825 s of wall time: 93 s for the build and the project's tests, 652 s for
the channel's rows, 68 s for its planted faults and 12 s for the
comparator's `signoff run`. Both ended SIGNOFF PASS. signoff starts the runs
in the order of the rows that use them, the locked file's first, so the 90
mismatch samples (23 s each) and the six linearity runs (90 to 105 s) fill
the first 321 s, and the longest runs follow: system (298 s), supply (285 s:
20 s for the channel's deck, 83 s for the column's and 182 s for the logic's),
power_droop (127 s at slow_cold, 219 s at fast_hot), model (122 to 165 s a
corner), flow (135 s) and power (85 to 114 s a corner). The column's own
runs took 118 and 109 s for `column_crosstalk` (typical, fast_hot), 61 s for
`column_powerdown` and 3 to 5 s a corner for `column_startup`, besides the
column's 83 s inside `supply`. The same decks ran about a fifth faster in
the CI run of 2db2b00 an hour earlier on the same machine (system 240 s), so
the machine's own speed moves that much. The whole CI of 24f5049, which
changes no bench, took 4613 CPU s in 825 s on the same EPYC with other
simulations on up to four of its cores, and ended SIGNOFF PASS for both
configurations with 202 of the project's tests passed. The whole CI of
1342e3c, which changes documents only, ran the same way on 8 cores of a 2.0
GHz Intel Xeon: 8054 CPU s in 1269 s of wall time, against about 10,000 CPU s
and the 25 minutes (1500 s) that the whole CI may take there. The build and
the project's tests took about 170 s, the channel's rows 970 s, its planted
faults 106 s; the mismatch and linearity runs filled the first 532 s (mismatch
27 to 52 s a sample, linearity 128 to 157 s), then system took 435 s and
supply 407 s, power_droop 185 and 326 s, model 184 to 249 s a corner and flow
182 s. Both configurations ended SIGNOFF PASS with 202 of the project's tests
passed. No whole CI has been run limited to 2 cores. On the Xeon the system
and supply runs kept within the 600 s that is a third of signoff's 30 minute
time-out; at 2.5 times the EPYC's figures they would take about 745 and 712 s,
over it, so both are on the pending list.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `bash tools/setup.sh && make run` | installs the Debian packages that are missing, builds the netlists, the comparator's layout and the counter, then runs the whole channel at the typical corner (50 nA, low range, one 512-cycle window) and prints its count and frequency |
| `bash tools/setup.sh && make -j8 test` | installs what is missing, builds everything (netlists, the comparator's layout, the logic for d_cosim, and the logic through the stock OpenROAD flow as the kit's transistors) and runs the project's tests: the Tcl suites (tcltest) and the counter's Icarus testbench |

`bash .ci/run` is what CI runs. It calls the test command above, runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`. Its last line counts the project's own tests.

Targets that run outside CI, each with its results recorded in `doc/`:

| Target | What it does |
|---|---|
| `make mismatch-breakdown` | the mismatch bench at typical with the mismatch of one group of devices kept at a time (10 samples each); the table is in `doc/design_notes.rst` |
| `make crossings` | every block's shortest bench at the crossings of the supply, temperature and process ranges (`crossings/ormflux_crossings.toml`), written to `doc/crossings.rst` |
| `make layout-png` | the comparator's layout as `doc/ormflux_comparator_layout.png` (KLayout through `$PYTHON_EXE`, `tools/layout_png.py`) |
| `make model-record` | the model, power and supply benches at the three corners, then the real-number model over 20 currents from 200 pA to 2 uA in each range and the energy per sample at 1, 10 and 100 samples per second (the channel while EN is high, the logic and VDDL's charge while PWR is high, the whole IP's sleep current otherwise), written to `doc/model_record.rst` |
| `make column-record` | the column of four channels as transistors at typical with its four logics in one d_cosim instance (2, 10 and 30 nA in low range and 500 nA in high range, one 512-cycle window), through `records/ormflux_column_record.toml`, about two hours of CPU on one thread, recorded in `doc/column_record.rst` by `tools/column_record.tcl` |
| `make model-parameters` | the model's parameters at typical from the model bench, for the logic bench (`tests/cases/model_typical.par`) |
| `make datasheet-table` | the datasheet's table of electrical characteristics alone, from the last `signoff run` (`tools/datasheet_table.tcl`) |
| `make datasheet` | the datasheet's plots and its table of electrical characteristics from the last `signoff run` and the model record (gnuplot, `tools/datasheet_data.tcl`, `tools/datasheet_table.tcl`) |
| `make flow` | the stock OpenROAD flow on `ormflux_digital` into `build/flow`, as the `flow` bench runs it; `make digital-spice` wraps the flow's own `6_final.cdl` as the subcircuit that the benches hold |

## Tools

The project needs the machine's `signoff` command, the project's sign-off. It
is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending
list. It also needs xschem, ngspice with the Icarus shim for d_cosim, Icarus
Verilog, Tcl 8.6 with tcltest and tcllib, Magic, the klayout Python module in
`$PYTHON_EXE`, OpenROAD-flow-scripts under `$FLOW_HOME` with yosys and
OpenROAD, gnuplot (installed from Debian by `tools/setup.sh`), and the IHP
SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols: integrator, comparator, delay, bias, bias output leg, the column's enable OR, toggle, and the logic's supply switch |
| `spice/ormflux.spice` | `ormflux_core`, the top `ormflux`, and the column `ormflux_column` with its bias part `ormflux_column_bias` |
| `records/` | the configuration and deck of the column's count record, outside CI |
| `rtl/` | the counter, the sample control, their top `ormflux_digital` and its d_cosim wrapper, and the real-number model `ormflux_model` |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `ormflux_digital`, and its timing session |
| `benches/` | ngspice benches, their Tcl figure scripts and command benches, and the bench fixtures (among them the flowed logic set inside a window, `logic_window.spice`) |
| `tcl/` | the measurement package (edges, periods, pairs, line fit, loop gain and phase margin, step ringing, figures) and the model package (parameters from the channel's runs, the model's error, energy per sample) |
| `tests/` | tcltest suites, the counter testbench, test cases, the model's parameters at typical for the logic bench |
| `layout/` | the comparator's Magic script and the step that adds the rhigh implants Magic leaves out |
| `tests/faults/` | the planted faults, each a patch that signoff applies to a copy |
| `signoff/` | the channel's configuration (kind models), the drawn comparator's (kind analog), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings record |
| `doc/` | datasheet with its plots, design review table, design notes, crossings and model records, layout picture |
| `tools/` | set-up script, mismatch breakdown, crossings table, layout picture, the model record, the datasheet's data and table |
| `Makefile` | netlists, layout, the logic for d_cosim and through the flow, tests, and the records above |

The counter counts PULSE rather than transitions of S. A synchronized sample of
S cannot see more than one transition in a clock cycle, so above the top of a
range the count would fold back. A 4-bit Gray counter in the pulse domain,
synchronized to CLK, avoids that (see `doc/design_review.rst`, R2-2).
