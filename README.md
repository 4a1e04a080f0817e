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
27 C), with the kit's junction areas and estimated wire loads, from the runs
named. A row that is not met is listed in `signoff/pending` with its best
figure.

| Figure | Value | Limit | Run |
|---|---|---|---|
RESULTS_TABLE

The alternation in one mismatch sample (`signoff sim signoff/ormflux.toml
mismatch --corner typical`, sample 1, 10 nA, low range): T1 = 15.648 us,
T2 = 15.183 us, pair average 15.415 us. The split is 3.0% of the period, and
the pair carries none of it.

CI_CPU_LINE

## Use

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make run` | builds the netlists and the counter, then runs the whole channel at the typical corner (50 nA, low range, one 512-cycle window) and prints its count and frequency |
| `make test` | builds everything and runs the project's tests: the Tcl measurement suite (tcltest) and the counter's Icarus testbench |

`bash .ci/run` is what CI runs: it installs what it needs, calls `make test`,
runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## Tools

The project needs the machine's `signoff` command, the project's sign-off. It
is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending
list. It also needs xschem, ngspice with the Icarus shim for d_cosim, Icarus
Verilog, Tcl 8.6 with tcltest, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols: integrator, comparator, delay, bias, toggle |
| `spice/ormflux.spice` | `ormflux_core` and the top `ormflux` |
| `rtl/` | the counter and its d_cosim wrapper |
| `benches/` | ngspice benches, their Tcl figure scripts and the bench fixtures |
| `tcl/` | the measurement package (edges, periods, pairs, line fit, loop gain and phase margin, step ringing, figures) |
| `tests/` | tcltest suites, the counter testbench, test cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
| `Makefile` | netlists, the counter for d_cosim, the cmfb bench's loop-opened comparator copy, tests |

The counter counts PULSE rather than transitions of S. A synchronized sample of
S cannot see more than one transition in a clock cycle, so above the top of a
range the count would fold back. A 4-bit Gray counter in the pulse domain,
synchronized to CLK, avoids that (see `doc/design_review.rst`, R2-2).
