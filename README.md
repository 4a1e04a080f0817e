# ormflux

ormflux is a pulse-frequency-modulation light-to-frequency channel for the
photoplethysmography front end of a wrist-worn monitor, on IHP SG13G2. The
photodiode discharges the integrating node PD from VDD. When PD falls through
VREF (VDD - 0.30 V) the comparator fires, the delay block raises RST for 25 to
60 ns, and a thick-gate PMOS switch recharges PD. The pulse frequency is
proportional to the photocurrent, and a counter turns the pulses in a window of
512 cycles of a 2 MHz clock into a 12-bit word.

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
      or 4 pF|     | level restore           |     | latch, reset width, |--- RST, RST_B
   (RANGE)   |     +-------------------------+     | wake hold           |
 ormflux_integrator        ^ IBIAS_CMP             +---------------------+
                           |                           ^ IBIAS_DLY, READY
                     +-----+---------------------------+--+
                     | ormflux_bias: beta multiplier, READY|<--- EN
                     +-------------------------------------+
  PULSE --> ormflux_counter (SystemVerilog, 4-bit Gray pulse counter, 12-bit
            saturating count over 512 CLK cycles)
```

## Results

Every figure below is from the schematic at the typical corner (tt, 1.2 V,
27 C unless the row says 70 C), with the kit's junction areas and estimated
wire loads. All come from the whole `signoff run signoff/ormflux.toml` of
`.ci/run` (its `build/signoff/ormflux/spec/values.csv` and the run folders
beside it); `signoff sim signoff/ormflux.toml BENCH --corner typical` repeats
any one of them. A row that is not met, and every part not built yet, is
listed in `signoff/pending`.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Count in one 512-cycle window, 50 nA, low range | 79 (308.6 kHz) | | system |
| Count against the ideal (system_count) | 0.926 | 0.85 to 1.15 | system |
| Nonlinearity, low range, 1 to 50 nA | 0.56% | 3% | linearity_low |
| Gain, low range | 0.927 | 0.8 to 1.2 | linearity_low |
| Nonlinearity, high range, 20 nA to 1 uA | 1.04% | 3% | linearity_high |
| Gain, high range | 0.920 | 0.8 to 1.2 | linearity_high |
| Pair period sigma over mean, 10 nA, 30 samples | 0.36% | 0.5% | mismatch |
| Samples that alternate | 30 of 30 | 90% | mismatch |
| Sigma of the split between T1 and T2 (stretch) | 2.50% | | mismatch |
| First period ends after EN, 50 nA | 4.05 us | 5 us | wake |
| First period against the fifth | 0.09% | 1% | wake |
| EN to the first complete period (stretch) | 0.82 us | 2 us | wake |
| CMFB phase margin (unity gain at 7.4 MHz) | 73.5 deg | 50 deg | cmfb |
| Bias within 1% of final after EN | 0.22 us | 1 us | bias |
| Active current less the photocurrent, 50 nA | 4.18 uA | 10 uA | supply |
| Power-down current (fast_hot, low and high range) | 72.2 and 77.7 nA | 100 nA | powerdown |
| 200 pA against the ideal, 70 C (stretch) | 13.3% | 5% | dark |
| Leakage into PD at VDD - 0.15 V | 0.015 nA | 0.25 nA | leakage |
| Comparator OUT low and high, share of VDD | 0.0% and 100% | 10% and 90% | comparator |
| Reset width | 39.3 ns | 25 to 60 ns | delay |
| Counter in d_cosim against the exact count | 0 | 0 | counter |

The power-down row is set at the fast corner (fast_hot, 70 C), so its figure
comes from that corner. The 200 pA row misses its stretch limit because of
the leakage into PD at 70 C. The other corners are in the same run. Their
worst figures are printed by CI, and the close ones are on the pending list.

The alternation in one mismatch sample (`mismatch`, typical, sample 1, 10 nA,
low range): T1 = 15.788 us, T2 = 15.319 us, and the pair average is
15.553 us. The split is 3.0% of the period, and the pair carries none of it.

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, 8
cores) took 2029 CPU seconds in 462 s of wall time. Two runs are over their
CPU budgets, each mismatch sample (13 to 14 s against 10 s) and the system run
(257 s against 180 s), and both are on the pending list.

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `bash tools/setup.sh && make run` | installs the Debian packages that are missing, builds the netlists, the comparator's layout and the counter, then runs the whole channel at the typical corner (50 nA, low range, one 512-cycle window) and prints its count and frequency |
| `bash tools/setup.sh && make -j8 test` | installs what is missing, builds everything and runs the project's tests: the Tcl measurement suite (tcltest) and the counter's Icarus testbench |

`bash .ci/run` is what CI runs. It calls the test command above, runs
`signoff run` on each configuration in `signoff/` and prints
`signoff/pending`. Its last line counts the project's own tests.

Targets that run outside CI, each with its results recorded in `doc/`:

| Target | What it does |
|---|---|
| `make mismatch-breakdown` | the mismatch bench at typical with the mismatch of one group of devices kept at a time (10 samples each); the table is in `doc/design_notes.rst` |
| `make crossings` | every block's shortest bench at the crossings of the supply, temperature and process ranges (`crossings/ormflux_crossings.toml`), written to `doc/crossings.rst` |
| `make layout-png` | the comparator's layout as `doc/ormflux_comparator_layout.png` (KLayout through `$PYTHON_EXE`, `tools/layout_png.py`) |

## Tools

The project needs the machine's `signoff` command, the project's sign-off. It
is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending
list. It also needs xschem, ngspice with the Icarus shim for d_cosim, Icarus
Verilog, Tcl 8.6 with tcltest, Magic, the klayout Python module in
`$PYTHON_EXE`, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols: integrator, comparator, delay, bias, toggle |
| `spice/ormflux.spice` | `ormflux_core` and the top `ormflux` |
| `rtl/` | the counter and its d_cosim wrapper |
| `benches/` | ngspice benches, their Tcl figure scripts and the bench fixtures |
| `tcl/` | the measurement package (edges, periods, pairs, line fit, loop gain and phase margin, step ringing, figures) |
| `tests/` | tcltest suites, the counter testbench, test cases |
| `layout/` | the comparator's Magic script and the step that adds the rhigh implants Magic leaves out |
| `tests/faults/` | the planted faults, each a patch that signoff applies to a copy |
| `signoff/` | the channel's configuration (kind models), the drawn comparator's (kind analog), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings record |
| `doc/` | design review table, design notes, crossings record, layout picture |
| `tools/` | set-up script, mismatch breakdown, crossings table, layout picture |
| `Makefile` | netlists, layout, the counter for d_cosim, tests, and the records above |

The counter counts PULSE rather than transitions of S. A synchronized sample of
S cannot see more than one transition in a clock cycle, so above the top of a
range the count would fold back. A 4-bit Gray counter in the pulse domain,
synchronized to CLK, avoids that (see `doc/design_review.rst`, R2-2).
