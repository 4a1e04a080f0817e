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

Every figure below comes from the whole `signoff run signoff/ormflux.toml` and
`signoff run signoff/ormflux_comparator.toml` of `.ci/run` on a clean clone
of commit f6aedee (their `build/signoff/*/spec/values.csv` and the run folders
beside them). The channel's benches simulate the integrator, delay, bias and
toggle as schematics, with the kit's junction areas and estimated wire loads,
and the comparator extracted from its layout (Magic, capacitance only); the
comparator's own rows use the extraction alone. `signoff sim
signoff/ormflux.toml BENCH --corner CORNER` repeats any one of them, and
`--schematic` runs the comparator's schematic instead. Each row is held at
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, passives wcs) and
fast_hot (ff, 1.32 V, 70 C, passives bcs) unless it names its corner, and the
table gives the worst. The aim is the margin we hold ourselves to, tighter
than the limit. A row or aim that is not met, and every part not built yet, is
listed in `signoff/pending`.

| Figure | Worst (corner) | Limit | Aim | Bench |
|---|---|---|---|---|
| Nonlinearity, low range, 1 to 50 nA | 1.42% (slow_cold) | 3% | | linearity_low |
| Gain, low range (typical 0.927) | 0.851 (slow_cold) | 0.8 to 1.2 | 0.85 to 1.15 | linearity_low |
| Nonlinearity, high range, 20 nA to 1 uA | 1.46% (slow_cold) | 3% | | linearity_high |
| Gain, high range (typical 0.937) | 0.821 (slow_cold), aim missed | 0.8 to 1.2 | 0.85 to 1.15 | linearity_high |
| Pair period sigma over mean, 10 nA, 30 samples (typical 0.127%) | 0.216% (slow_cold) | 0.5% | 0.35% | mismatch |
| Samples that alternate | 30 of 30 (every corner) | 90% | | mismatch |
| Sigma of the split between T1 and T2 (stretch) | 4.43% (typical) | | | mismatch |
| First period ends after EN, 50 nA | 4.34 us (slow_cold) | 5 us | 4.5 us | wake |
| First period against the fifth | 0.033% (fast_hot) | 1% | 0.5% | wake |
| EN to the first complete period (stretch) | 0.83 us (slow_cold) | 2 us | | wake |
| CMFB phase margin, extracted comparator | 71.6 deg (fast_hot) | 50 deg | 60 deg | cmfb |
| Bias within 1% of final after EN | 0.37 us (slow_cold) | 1 us | | bias |
| Active current less the photocurrent, 50 nA | 4.45 uA (typical) | 10 uA | 5 uA | supply |
| Power-down current, low and high range | 34.9 and 35.3 nA (fast_hot), aim missed | 100 nA | 30 nA | powerdown |
| 200 pA against the ideal, 70 C (stretch) | 22.9% (fast_hot), 6.6% (typical), missed | 5% | | dark |
| Count against the ideal, 50 nA, one 512-cycle window | 0.9375, 80 counts (typical) | 0.85 to 1.15 | | system |
| Leakage into PD at VDD - 0.15 V | 0.026 nA (fast_hot) | 0.25 nA | | leakage |
| Comparator OUT low and high, share of VDD | 0.0003% and 99.9999% (fast_hot) | 10% and 90% | | comparator |
| Reset width | 46.3 ns (slow_cold), 39.3 ns (typical) | 25 to 60 ns | | delay |
| Counter in d_cosim against the exact count | 0 | 0 | | counter |
| Comparator DRC errors, LVS | 0, match | 0, match | | ormflux_comparator |

The alternation in one mismatch sample (`mismatch`, typical, sample 1, 10 nA,
low range, extracted comparator): T1 = 15.630 us, T2 = 15.092 us, and the
pair average is 15.361 us. The split is 3.5% of the period, and the pair
carries none of it.

Three planted faults are caught in the same run: both swap selects tied
(`alternation_short` reads 0 against 0.9), the CMFB sense capacitors left out
of the comparator (phase margin 28.9 to 34.7 deg against 50) and a swap
switch's gate drawn on the wrong select (LVS).

The comparator as drawn (`make layout-png`, generated by
`tools/layout_png.py`): the sense resistors on the left with their capacitors
between them, then rows of swap switches and loads, the regenerative stage,
the input quad with its dummies, and the tails.

![Comparator layout](doc/ormflux_comparator_layout.png)

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, 8 cores
of an AMD EPYC at 2.45 GHz, with the shared lock beside it) took 2787 CPU
seconds in 507 s of wall time. The decks of the CI run of commit 3184d9b,
rerun six at a time on the same 8 cores, took 199 s of CPU (system), 73 s
(linearity_high at slow_cold), 42 s (dark at fast_hot), 21 s (wake at
slow_cold) and 19 s (a mismatch sample at slow_cold). Every bench keeps
signoff's 30 minute time-out, which each meets more than three times over on a
machine 2.5 times slower. The system run and a mismatch sample are still over
their CPU budgets there (about 500 s against 300 s, and 48 s against 40 s),
and both are on the pending list.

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
