Design review
=============

The plan was reviewed before any design work by reading and arithmetic only,
a second review of the plan added two cases, a review of the first cut and
the plan's new parts added DR-13 to DR-21, and a review of the landed channel
and of the plan's power domains, column and sample modes added R3-1 to R3-13.
The table keeps each finding with its failing case, its severity, the fix and
the test or run that covers it now. The sample modes are not built yet, so
their findings name the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - fast_hot, low range, 1 and 10 nA. An off range switch holding a
       VDD-tied bank against PD leaks nA into PD, so PD stalls at 1 nA and
       leakage mismatch alone gives 0.4 to 2% pair sigma.
     - The bank is parked at VREF in low range, so the off switch has its
       gate at or above its source and leaks with the photocurrent. The bank
       has its own leg of the reset switch, so the range switch is narrow.
     - Project row ``pd_leakage`` (bench ``leakage``, PD at VDD - 0.15 V, at
       every corner). ``linearity_low`` (1 nA point), ``mismatch`` and
       ``dark`` at fast_hot.
   * - DR-2
     - high
     - fast_hot, any current. An NMOS regenerative stage fed at a common mode
       near 1.02 V cannot pull its output under the output inverter's
       threshold, so OUT never toggles.
     - Preamplifier output common mode follows VREF, a level-restoring stage
       drives the output inverter rail to rail, headroom is checked at both
       corners.
     - Project rows ``comparator_out_low`` and ``comparator_out_high``
       (bench ``comparator``, ramp on VIN at every corner, input pair Vds
       printed at the trip point).
   * - DR-3
     - high
     - Every corner, 50 nA, EN rising. Releasing RST at EN lets the
       preamplifier's start-up charge land on PD in the first period, 15% of
       it against the 1% row.
     - RST is held high after EN until the bias block raises READY. The
       READY timer also outlasts the comparator's own settling from
       power-down, which the first cut did not (see the design notes).
     - ``wake`` at every corner. Fault ``rst_released_at_en`` (READY tied to
       EN in the core) fails ``wake_period_error``.
   * - DR-4
     - medium
     - slow_cold, high range. With cap_cmim at +10% and 150 ns of fixed time,
       gain_high comes to 0.81 against its 0.8 floor.
     - Fixed time budgeted at 100 ns at slow_cold, gain budget at each corner.
     - ``linearity_high`` at slow_cold and fast_hot, and the ``integrator``
       bench, which prints C_int in both ranges at each corner.
   * - DR-5
     - medium
     - Every corner, 10 nA. With both swap selects tied, a large input pair
       still passes the 0.5% pair sigma, and no other row depends on the swap.
     - The alternation row binds; the split is printed as a stretch row.
     - ``mismatch`` at every corner (rows ``alternation``,
       ``alternation_split``). Fault ``tied_swap_selects`` fails the project
       row ``alternation_short``.
   * - DR-6
     - medium
     - typical, above the top of a range. S toggles faster than a 2 MHz
       synchronizer resolves, so the count folds back.
     - Count monotonic up to saturation at 4095, never a fold.
     - Project row ``counter_error`` (bench ``counter``, pulses above clk/2),
       the counter's Icarus testbench, the ``logic`` bench (2 uA in low range
       and 20 uA in high range must read 4095) and the model record's counts
       up to 2 uA in both ranges (``make model-record``).
   * - DR-7
     - medium
     - Any corner. Opening the CM loop at the CMFB output removes the load
       gates from that node and reports 17 to 26 degrees too much margin.
     - Loop gain by a probe that keeps the loading, capacitors across the
       sense resistors.
     - ``cmfb`` at every corner in both configurations: Tian's probe between
       the CMFB output and the load gates, opened in the netlist that signoff
       supplies (DR-21), and a common-mode step on the unopened comparator.
       Fault ``sense_caps_left_out`` fails ``cmfb_phase_margin`` on the
       extracted comparator.
   * - DR-8
     - medium
     - typical, system bench. ngspice's Icarus shim binds vector bits by
       declaration order, so a counter declared in table order takes its
       inputs from the wrong nets.
     - A wrapper with one input and one output vector whose bit order is
       written once.
     - Project row ``counter_error`` (the ``ormflux_digital`` wrapper in a
       d_cosim deck at three known pulse rates with exact counts, which also
       reads EN, RANGE, busy and done) and ``system``, where the logic drives
       the channel's EN and RANGE.
   * - DR-9
     - medium
     - fast_hot, EN low. The counter's flip-flops leak 55 to 90 nA, and a
       running clock adds about 1.9 uA, while a bench with the counter in
       d_cosim sees none of it.
     - Counter clock gated when idle, leakage measured from the flowed
       netlist.
     - ``powerdown`` at fast_hot with the flowed ``ormflux_digital`` as the
       kit's transistors, and the stretch row ``sleep_clock_running`` with
       CLK left running. The logic alone leaked about 1050 nA there, so its
       supply is now switched off between samples (R3-1): 35.6 nA for the
       whole IP, 35.2 nA with CLK running.
   * - DR-10
     - medium
     - CI on 8 cores. The CPU table left out the analog configuration and the
       planted faults, and a deck stepped at the reset edge over 2.4 ms takes
       millions of points.
     - Every deck sets its largest step from the period; each run's CPU is
       recorded.
     - The whole CI run, with its CPU seconds in the README.
   * - DR-11
     - low
     - A duty-cycled sample. With rst_n tied to EN the count is cleared at
       sleep, before the host reads it.
     - Counter reset apart from EN; count and done held until the next start.
     - The counter's Icarus testbench (count held after the window) and the
       ``logic`` bench (count and done held between samples while PWR stays
       high, cleared when the next window opens). With the logic's supply
       switched off, the host reads the count before it lowers PWR
       (``system`` reads it after done and checks every output at 0 after
       PWR falls).
   * - DR-12
     - low
     - dark_200pa at 70 C. The fixture's own dark current makes the result
       9.6% off the ideal.
     - The ideal counts the fixture's dark current at both points.
     - ``dark`` at 70 C, which prints signal and dark current apart.
   * - R2-1
     - high
     - Low range, EN low. Power-down holds RST high, so the bank's reset leg
       ties the parked bank node to VDD and drives 20 to 30 uA into the VREF
       source for the whole sleep. The same path pulls VREF up at every
       active reset.
     - The bank's reset leg is driven by a NAND of RST and RANGE, so it stays
       off in low range.
     - Project row ``powerdown_low_range``. The ``powerdown`` bench prints
       the supply current at RANGE = 0 and RANGE = 1 apart, and
       ``powerdown_current`` takes the larger of the two.
   * - R2-2
     - high
     - Low range, 833 nA. The period is 250 ns, so S toggles twice in every
       500 ns clock and a synchronized sample of S reads the same as a dark
       input.
     - The counter counts PULSE with a 4-bit Gray counter in the pulse
       domain, synchronized to CLK, whose differences add into a saturating
       12-bit count.
     - Project row ``counter_error`` (pulses every 250 ns) and the counter's
       Icarus testbench.
   * - DR-13
     - high
     - CI on a 2.0 GHz machine. The system run at typical did not finish in
       its 10 minute time-out, and the whole CI took 4911 CPU s there.
     - The system deck's clock has no corners (a tanh of a sine), so the
       simulator sets no breakpoint at each of its 1060 edges, and the deck
       runs at a charge tolerance of 3e-15 C. Every bench keeps signoff's
       30 minute time-out.
     - The whole CI run, with its CPU and wall time and the processor in the
       README.
   * - DR-14
     - high
     - mismatch, 10 nA, every corner. Pair sigma 0.36 to 0.43% against 0.5%.
     - The cause was the input device's gate on PD. During a reset the
       preamplifier's tail swings by 0.14 V, and the input device's Cgs
       carries that onto PD, where the reset switch absorbs it only until
       RST falls. The start voltage then followed the reset width and the
       tail's settling (4 ns more reset moved the pair by 27 ns). The input
       pair is now 2/0.5 um, which cuts that to 6 ns, and the regenerative
       stage's devices are four times larger, since its offset over the
       preamplifier gain of 14 does not cancel.
     - ``mismatch`` at every corner, extracted. ``make mismatch-breakdown``
       (recorded in the design notes).
   * - DR-15
     - medium
     - slow_cold. First period ends at 4.86 us, gain_high 0.819, gain_low
       0.869.
     - Integrating capacitance centred (0.500 and 4.00 pF at typical by the
       ``integrator`` bench). The comparator's tail mirror is 2 um long
       instead of 4, so NBIAS settles twice as fast, and the READY timer
       capacitor is 37.5 fF instead of 84 fF.
     - ``wake`` and ``linearity_*`` at every corner, extracted.
   * - DR-16
     - medium
     - dark_200pa at 70 C, 13.3% at typical and 47.8% at fast_hot.
     - The range switch is three 0.8/0.5 um devices in series (2.9 pA at
       fast_hot, 70 C, against 76.5 pA). Most of what remains is the
       comparator's gate current from PD (the on input swap switch and the
       input device), so the stretch row is still missed.
     - ``dark`` at every corner, ``leakage``. The miss is listed in
       ``signoff/pending``.
   * - DR-17
     - high
     - fast_hot, EN low. The analog blocks drew 77.7 nA, leaving no room for
       the logic.
     - The comparator's tails and level-restoring stage return through a
       footer switched by EN, and the integrator's NAND, RANGE inverter and
       switches are stacked or narrowed.
     - ``powerdown`` at fast_hot with the whole IP: the analog blocks draw
       31.9 nA, and the flowed logic, which leaked about 1050 nA there, is
       behind the switch of R3-1.
   * - DR-18
     - medium
     - Two samples in a row with the counter's clock gated to the window.
     - Gate opens one cycle before a one-cycle start pulse and closes one
       cycle after done.
     - The ``logic`` bench: back-to-back samples at different light levels
       and ranges, a reset in a window, every window length, with monitors
       on EN, RANGE, busy and done.
   * - DR-19
     - medium
     - A tied-swap fault aimed at the 30-sample alternation row reruns 90
       samples.
     - Each fault is aimed at a short row.
     - Fault ``tied_swap_selects`` against the project row
       ``alternation_short`` (four samples at typical).
   * - DR-20
     - high
     - model bench. One shared fixed time and the leakage bench's midpoint
       figure each break the 2% row.
     - Fixed time per range, leakage averaged over the ramp.
     - ``model`` at every corner. Each range has its own start level and
       lag, and the leakage is the mean of five levels from VDD to VREF at
       both states of S, plus the fixture's dark current.
   * - DR-21
     - medium
     - The cmfb bench opened the loop in a sed copy of the schematic, so
       after layout the margin still came from the schematic.
     - The layout labels CMFB, PA and PB, and the bench opens the load gates
       by their terminals in whichever netlist signoff hands it
       (``open_load_gates``, tests in ``tests/netlist.test``).
     - ``cmfb`` in both configurations, on the extracted comparator. Faults
       ``sense_caps_left_out`` (fails ``cmfb_phase_margin``) and
       ``swap_gate_on_wrong_select`` (fails LVS).
   * - R3-1
     - high
     - powerdown at fast_hot, 70 C, with the flowed logic as the kit's
       transistors and CLK stopped: 1085 nA against 100 nA, 1049 nA of it in
       the logic.
     - The logic's supply VDDL is switched off between samples by
       ``ormflux_power`` (header, PWR_B inverter, power-good timer, output
       clamps, decoupling). The logic holds nothing through sleep and the
       host reads the count before it lowers PWR.
     - ``powerdown`` and ``powerdown_low_range`` with the whole IP (channel,
       switch with PWR low, flowed logic on VDDL) at fast_hot;
       ``sleep_clock`` with CLK running; the ``power`` bench's off-current
       rows; fault ``header_gate_on_pwr`` fails ``powerdown_current``.
   * - R3-2
     - high
     - Column: the bias block's EN followed one channel's en, so a longer
       window in another channel lost its bias.
     - The bias block's EN is the OR of the four en lines on VDD after the
       clamps (``ormflux_en_or``, a NOR4 and an inverter of the kit's
       transistors), and the four logics share window_select.
     - The ``logic`` bench's column testbench (four ``ormflux_digital``
       around four models, the bias enable modelled as the OR of the clamped
       en lines: EN, busy and done in lockstep, the bias enable high from
       the first EN to the last done, each count checked); project rows
       ``column_bias_startup``, ``column_ready`` and ``column_leg_spread``
       at every corner and ``column_powerdown_current`` at fast_hot; fault
       ``column_legs_crossed`` fails ``column_leg_spread``.
   * - R3-3
     - high
     - Column count deck at typical: about 4100 s of CPU on the slower
       machine, over twice the time-out.
     - CI runs only the column's start-up, power-down, a two-channel
       crosstalk deck and the active current from short decks; the
       four-channel count is a recorded make target.
     - Project rows ``column_crosstalk``, ``column_active_current`` and the
       start-up and power-down rows, each run's CPU in the README;
       ``make column-record`` (``doc/column_record.rst``).
   * - R3-4
     - high
     - Up/down ambient count in high range saturated at -4096 and read +508
       against a true difference of 59.
     - Up/down counting dropped; each window is its own sample.
     - The ``logic`` bench's samples above the top of a range (the count
       saturates at 4095 and never folds).
   * - R3-5
     - medium
     - Ambient subtraction of raw counts at 800 nA ambient and 200 nA LED in
       high range read 149.4 against 170.7.
     - The host converts each reading to current with the fixed time of its
       range before subtracting.
     - Not built yet: the model record's ambient case and the datasheet's
       table of the fixed time (sample modes).
   * - R3-6
     - medium
     - A 512-cycle window at 2 nA holds 3.41 ideal counts, so a 0.85 to 1.15
       aim passes or fails with the window's phase.
     - Low-count aims are written as a count within 1 + 0.15 times the
       ideal, or taken at 10 nA and above.
     - The ``logic`` bench's column testbench judges every in-range count
       as within 1 + 0.15 times the ideal (2 nA to 1 uA, windows of 256 to
       2048 cycles); ``make column-record`` prints each channel's count
       against its ideal. The ``system`` row is taken at 50 nA (85 ideal
       counts).
   * - R3-7
     - low
     - sample left high through a power cycle started a sample by itself on
       the third CLK edge after pwr_ok.
     - The control's copy of sample resets high, so a sample needs the line
       low first; the host raises sample after the third CLK edge.
     - The ``logic`` bench's power-up cases (PWR rising with sample high and
       with rst_n high); ``system`` runs the host's whole sequence.
   * - R3-8
     - high
     - Ambient subtraction from one LED-on and one LED-off sample with
       2048-cycle windows under 100 Hz flicker: 10 nA read 8.1 to 11.9 nA.
     - Off, on, off samples back to back with PWR held, subtracting the mean
       of the two off readings.
     - Not built yet: the model record's ambient case (sample modes).
   * - R3-9
     - medium
     - Reciprocal mode at 1.5 nA with a 512-cycle window read 0.
     - The first pulse and two more periods must lie in the window; the
       datasheet tabulates the lowest current per window.
     - Not built yet: the logic bench in reciprocal mode.
   * - R3-10
     - medium
     - 200 pA at 70 C: the off sample reads 0 in every window, so
       subtraction cannot lift the 200 pA floor.
     - The claim is dropped; the 200 pA row stays a measurement on PULSE.
     - ``dark`` at every corner, 70 C (stretch row ``dark_200pa``).
   * - R3-11
     - medium
     - About 40 reciprocal flops clocked every window cycle add about 2 uA
       per logic.
     - The reciprocal registers get their own clock gate; the active budget
       counts the logic.
     - ``supply`` now adds the flowed logic's current on VDDL in a window at
       2 MHz to the channel's (row ``active_current``); the reciprocal
       registers are not built yet.
   * - R3-12
     - low
     - 6.7 uA in high range in reciprocal mode: N counted pulse by pulse is
       odd at every step, so the reading falls to span 0.
     - N is the count at the latest stamp less the count at the first.
     - Not built yet: the logic bench above the top of a range in reciprocal
       mode.
   * - R3-13
     - medium
     - Reset width inside the channel 43.3, 23.5 and 88.6 ns at typical,
       fast_hot and slow_cold against 25 to 60 ns; the delay bench's fixed
       100 nA hid it.
     - The delay is an rppd and cap_cmim RC with a Schmitt trigger, and the
       comparator's regenerative stage recovers within the reset (at
       slow_cold it had held RST for 88 ns). The delay bench takes IBIAS_DLY
       and READY from the bias block.
     - Project rows ``channel_reset_width`` (model bench, every corner)
       and ``reset_width`` (delay bench, every corner, where fault
       ``delay_resistor_rhigh`` aims).
   * - DS-1
     - low
     - Datasheet and README claimed more than runs show: saturation far
       above a range, high-range leakage, pwr_ok at 70 C and 1.08 V, sleep
       under light.
     - Each statement narrowed.
     - Documents only; no bench runs these cases.
