Design notes
============

Each design failure met on the way, with its cause and the fix. Figures name
the run that showed them.

Toggle: slave keeper overwrote the master
-----------------------------------------

The first toggle never left S = 0 (ngspice transient of the toggle alone at
typical, RST at 500 kHz). At the rising edge of RST the slave's input gate
opens while its keeper gate is still closing, one inverter delay later. The
keeper was a full-size inverter that also drove the next-state node, so it
won against the master's NAND through the two gates and flipped the master.
Both keepers are now weak (0.15/1 um) and the next-state inverter is separate
from the slave keeper, so the master always wins.

Bias: rhigh body left floating
------------------------------

The first bias netlist tied the rhigh body to a global substrate node, which
only the bias bench drove from a source of its own. Inside the channel that
node would have been driven by nothing. The body of every rhigh resistor is
now VSS in the schematic, and no bench declares a substrate node.

Transient: "timestep too small" at the comparator trip
------------------------------------------------------

Long decks stopped with "Timestep too small ... trouble with node vref"
(linearity_low at 1 nA, mismatch samples, dark at 200 pA). Each failure came
at a comparator trip that followed a run of long time steps: the regenerative
stage flips within nanoseconds, and the step cannot shrink far enough from
1.5 us. The configuration now runs gear integration with itl4=100,
chgtol=1e-16 and abstol=1e-13, and the stepped decks take their largest step
as 1/300 of the expected period (no more than 250 ns in ``dark``). With these,
``linearity_low`` at typical ran all five currents in 51 s of CPU.

A mismatch sample takes 13 to 14 s of CPU against its 10 s budget. About 500
of its 4500 time points fall in each 100 ns reset event. Three ways to cut it
were tried on one sample and the whole mismatch run:

- trtol=20 with a 200 ns largest step took 9.7 s (3000 points) and moved the
  pair period by less than 0.01%, but in the whole run 2 and then 3 of the 90
  samples stopped with "timestep too small" at slow_cold, in the delay
  block's starved chain during a reset. Adding gmin=1e-15 mended the two
  samples that had failed and broke a third.
- reltol=1e-3 took 6.4 s but moved the pair period by 0.15% and changed
  which polarity came first after wake-up.
- chgtol=1e-14 and abstol=1e-12, the defaults, stopped the typical sample at
  16 us.

The configuration keeps reltol=1e-4 and the tight charge and current
tolerances, and the mismatch deck keeps its 200 ns largest step. The CPU
overrun stays on the pending list.

CMFB: 46 degrees of phase margin with 6 fF sense capacitors
-----------------------------------------------------------

The first ``cmfb`` run at typical (Tian's probe at the load gates) gave
46.1 degrees at 5.7 MHz against the 50 degree row, and the common-mode step
swung back 41% past its final value. The capacitors across the 2 MOhm sense
resistors were 6 fF each, smaller than the gate of the CMFB input device, so
the sense tap formed a pole-zero pair at 5 and 13 MHz right at the unity-gain
frequency. The sense capacitors are now 4 x 4 um (24 fF), which gives
73.5 degrees at 7.4 MHz with no swing back in the step. They also load the
preamplifier differentially, and the comparator delay in the ``comparator``
bench rose from 74 to 84 ns.

Wake-up: first period 12.7% long at fast_hot
--------------------------------------------

``wake`` met the 1% row at typical (0.34%) and slow_cold (0.84%) but gave
12.7% at fast_hot. Saving the comparator's internal nodes showed two causes.
READY came 0.18 us after EN at fast_hot, while the preamplifier outputs and
tail were still moving (settled 0.5 us after EN). The input device on the
conducting side sits in deep triode with PD far above VREF, so every millivolt
that its tail still moves carries gate charge onto PD once RST is released:
PD started the first period 38 mV above VDD. The second cause showed at
typical once READY was later. A normal 40 ns reset left PD 2.3 mV short of
VDD through the 1.5 um reset switch, while the long wake hold charged it
fully, so the first period ran 0.6% long.

The reset switch's PD leg is now 3 um in two fingers, and the READY timer
charges an 84 fF capacitor from three unit bias devices in series instead of
one narrow mirror device. With the narrow device the timer spread 4.8 times
from fast_hot to slow_cold, while the comparator's settling spreads about
2.3 times, so no capacitor met both the first-period row at fast_hot and the
5 us row at slow_cold. The stack of unit devices spreads 3.5 times.

The longer timer then failed ``bias_startup`` at every corner (1.1 to 3.2 us
against 1 us). When the timer capacitor reached VDD, the stack went into
triode and its channel charge pulled the bias 2% low for about 0.3 us, after
READY. After READY the timer current is now steered into a dummy diode, so
the stack stays saturated and the bias has no step. RT then rests about
0.35 V under VDD, where the 0.5 um READY inverter drew 1.5 uA at typical, so
that inverter now has 4 um long devices. Results
(``signoff sim signoff/ormflux.toml wake`` and ``bias``, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - READY after EN
     - Bias within 1%
     - First period error
     - First period ends
   * - typical
     - 0.82 us
     - 0.22 us
     - 0.09%
     - 4.05 us
   * - slow_cold
     - 1.41 us
     - 0.36 us
     - 0.16%
     - 4.86 us
   * - fast_hot
     - 0.44 us
     - 0.15 us
     - 0.19%
     - 3.48 us

The margin to the 5 us row at slow_cold is small, so the comparator's wake-up
settling is the next thing to shorten.

Pair-period sigma: the input device carried the tail's kick onto PD
-------------------------------------------------------------------

The first cut's pair sigma was 0.36, 0.43 and 0.33% at typical, slow_cold
and fast_hot. The preamplifier offset did cancel (split sigma 2.5%), so the
rest had to be time that both periods of a pair share. ``make
mismatch-breakdown`` keeps the mismatch of one group of devices at a time
(``mm_ok=0`` on the rest, 10 samples at typical). On the first cut it gave
0.125% from the regenerative, level-restoring and output stages, 0.117% from
the preamplifier with its tails, CMFB, swap switches and sense network,
0.003% from the swap switches alone, 0.001% from the sense network, 0.098% from the
bias block and 0.212% from the delay block and toggle (the groups are listed in
``tools/mismatch_breakdown.tcl``).

The delay block's share pointed at the reset. A run of the channel at 10 nA
with the delay capacitors 10% larger made the reset 4.06 ns longer and moved
the pair period by 27 ns, and PD started 0.45 mV higher. Saving PD, TAIL, PA
and PB through a reset showed why. The PD side of the preamplifier goes from
balanced to 0.3 V of overdrive at every reset, so the tail node falls by
0.14 V over 30 ns while the CMFB loop settles. The input device's Cgs carries
that onto PD through the reset switch's on resistance, so PD was still 0.5 mV
short of VDD and rising 0.07 mV/ns when RST fell. Whatever moved the reset
width or the tail's settling (delay, bias, tail current) moved the start
voltage of every period by the same amount.

A reset switch 8 um wide (instead of 3) with a charge-cancelling dummy only
brought the 27 ns to 17.5 ns. Cutting the coupling itself worked: the input
pair is now 2/0.5 um instead of 4/1 um (the same W/L, so the same gm and
preamplifier gain, and a quarter of the gate), and the same 4.06 ns of reset
moves the pair by 5.8 ns, of which 4.06 ns is the reset itself. The preamplifier
offset doubles (split sigma 4.2%), and it still cancels.

The regenerative stage's offset does not cancel, because it comes after the
interstage swap. A gate offset of 3 mV on one device at a 10 nA ramp moved
the pair period by 9.5 ns for MRA (the preamplifier gain is only 14), 4.8 ns
for MXA, 3.2 ns for MDA and 2 ns for MLRA. The regenerative pair is now
4/1 um (was 1/1), the diode loads 2/2 um and the cross pair 1.4/2 um, which
halves that share. Longer preamplifier loads did not raise the gain, which
the 2 MOhm sense resistors set.

Results, schematic, 30 samples (``signoff sim signoff/ormflux.toml mismatch``
on the netlists of this change): 0.138% at typical, 0.228% at slow_cold and
0.129% at fast_hot, alternation in every sample.

``make mismatch-breakdown`` on commit 3471e14 (schematics, the comparator's
too, typical, 10 samples a group, pair period sigma in percent), against the
same groups on the first cut:

.. list-table::
   :header-rows: 1

   * - Mismatch kept in
     - First cut
     - Now
   * - every device
     - 0.42 (6 samples)
     - 0.103
   * - integrator
     - 0.015 (6 samples)
     - 0.029
   * - preamplifier, tails, CMFB, swaps and sense network
     - 0.117
     - 0.022
   * - regenerative, level-restoring and output stages, enable devices
     - 0.125
     - 0.090
   * - swap switches alone
     - 0.003
     - 0.003
   * - sense resistors and capacitors alone
     - 0.001
     - 0.001
   * - bias block
     - 0.098
     - 0.028
   * - delay block and toggle
     - 0.212
     - 0.023

The regenerative stage is now the largest share, because the 1 MOhm sense
resistors (see the extracted comparator below) lower the preamplifier gain to
about 9.

Wake-up: the tail mirror and the READY timer
--------------------------------------------

At slow_cold the first period ended at 4.86 us, with READY at 1.41 us. Saving
the comparator's nodes through wake-up showed NBIAS, with 69 um2 of gate on
it, settling 0.65 us after EN, and the tail, PA and CMFB following it up to
1.2 us. The tail mirror is now 2 um long instead of 4 (half the gate), and
the READY timer capacitor 63 fF instead of 84 fF. With the smaller input
pair, what the comparator still moves after READY puts a quarter of the
charge on PD. ``signoff sim signoff/ormflux.toml wake`` (schematic) then gave
READY at 1.15, 0.67 and 0.37 us, the first period ending at 4.39, 3.68 and
3.18 us, and first-period errors of 0.017, 0.065 and 0.079% at slow_cold,
typical and fast_hot.

With the comparator extracted the first period at slow_cold grew by 0.27 us
and ended at 4.66 us, past the 4.5 us that we aim for. The timer capacitor
is now 37.5 fF. On the extracted comparator (``signoff sim
signoff/ormflux.toml wake`` with the bias netlist of this change) READY
comes at 0.83, 0.49 and 0.27 us, the first period ends at 4.34, 3.72 and
3.28 us, and the first-period error stays at 0.020, 0.004 and 0.033%. With
47 fF it ended at 4.46 us at slow_cold.

System run: 1060 clock breakpoints and the charge tolerance
-----------------------------------------------------------

The system run took 257 s of CPU at typical. Without the counter and its
clock the channel alone took 143 s, so the clock cost nearly half. Each
corner of the pulse source's 2 ns edges is a breakpoint, where the simulator
restarts its step from a small value. The system deck now drives CLK from a
fixture with smooth edges (a tanh of a sine, about 3.5 ns from 10% to 90%)
through 1 kOhm, which has no breakpoints. That alone gave 233 s under load.
Nearly all the rest is in the 80 resets, about 520 points each at 5 ps steps
on the logic edges.

The system deck also sets chgtol=3e-15 instead of 1e-16, which cut the
points a reset by a third and gave 138 s (same machine, under load). On 20
periods at typical it moved the 20th reset by 5 ns in 62 us. The same
setting failed the mismatch deck: 12 of 30 samples at slow_cold and 1 of 30
at fast_hot stopped with "timestep too small" near the end of a reset, so the
mismatch deck keeps 1e-16. The system deck runs at typical only, where it
passed. Trapezoidal integration, KLU, reltol=1e-3 (which lost resets) and
chgtol=1e-14 (which stopped at 1 us) were tried and not kept.

Power-down: the comparator's off loads and tails
------------------------------------------------

A copy of the powerdown deck with a meter on each block's VDD at fast_hot
gave 26.3 nA in the comparator, 14.7 and 19.9 nA (low and high range) in
the integrator, 12.5 nA in the toggle, 9.9 nA in the delay block and 8.8 nA
in the bias. In the comparator the off loads (10 um of PMOS) leaked through
the off tails. Every tail, the bias diode and the level-restoring mirror now
return to VSS through a 2/0.13 um footer switched by EN, which stacks a short,
high-threshold device under them: the comparator draws 3.2 nA. The
integrator's NAND, RANGE inverter and switches were stacked or narrowed
(0.56 and 0.97 nA). The total is 35.0 and 35.4 nA at fast_hot against the
30 nA aim. What remains is in the toggle, delay and bias, where the long
(low-threshold) keeper and READY inverter devices leak most: the toggle's
0.15/1 um feedback inverter carries 3.7 nA, the bias start-up device 3.4 nA
and the READY inverter 2.0 nA. Narrowing the toggle's other devices saved
only 2.6 nA and was not kept.

Leakage into PD at 70 C
-----------------------

A DC sweep of PD from VREF to VDD at fast_hot and 70 C, averaged over the
ramp, gave 154 pA into the first cut's PD: 76.5 pA from the range switch,
-11.4 pA from the reset switch (it charges PD) and 88.7 pA from the
comparator, mostly gate current (35 pA from the on input swap switch into S,
39.7 pA into the input device's gate). The range switch is now three
0.8/0.5 um PMOS in series (2.9 pA), and the smaller input device takes
13.4 pA, which leaves 53.8 pA. The stretch row dark_200pa needs under 10 pA,
so it is still missed (24.1% at fast_hot and 6.7% at typical, schematic).
The rest is gate current through thin oxide in the comparator's input
switches, which a narrower switch would trade for more off leakage.

Extracted comparator: slower than its schematic
-----------------------------------------------

The first drawn comparator (2 MOhm sense resistors as 16 segments of 45 um
each side) passed DRC and LVS at once, but inside the channel it added about
130 ns to every period at slow_cold in high range: 677 kHz at 1 uA against
741 kHz on the schematic, so gain_high fell from 0.888 to 0.809 against its
0.8 limit, and gain_low to 0.844. The comparator bench's delay at slow_cold
went from 96 to 166 ns. The extraction puts 19 to 22 fF of wiring on PA, PB
and CMS (3 fF estimated), 12 to 14 fF on DA and DB, and about 8.8 fF on
every joint of the resistor chains, which turns each sense resistor into an
RC line hanging on PA and PB. The kit's rhigh model already carries a body
capacitance of about 2 fF at each end of a segment, so part of that 8.8 fF
may be counted twice. That was not settled here.

The sense resistors are now 1 MOhm (8 segments of 45 um). The preamplifier
gain falls to about 9, which the regenerative stage's larger devices absorb:
pair sigma at slow_cold, extracted, is 0.216% (0.253% with 2 MOhm). gain_high
at slow_cold rose to 0.821 and gain_low to 0.851, both still under the 0.85
that we aim for. The margin that remains is set by the extracted delay at
slow_cold, where the beta multiplier gives only 119 nA (200 nA at typical),
and by the wiring of the drawn comparator. A layout with shorter spines and a
bias current that does not fall at the cold, slow corner are the next steps.

Crossings
---------

``make crossings`` ran every block's shortest bench (integrator, comparator,
cmfb, delay, bias, leakage, powerdown and wake) at eight crossings of the
specification's ranges: slow_cold, fast_hot at 1.08 V, ff at 0 C, ss at
70 C, sf and fs at 1.2 V and 27 C, and ss and ff with the passives at the
opposite corner. Every row held at every crossing (``doc/crossings.rst``,
commit 50f054d), so no crossing was added to ``signoff/ormflux.toml``. The
closest were the reset width at fast_hot and 1.08 V (34.7 ns against 25 ns),
the first period at slow_cold (4.34 us) and the CMFB phase margin at fast_hot
and 1.08 V (70.3 deg). The power-down current is largest with ff transistors
and wcs passives (35.3 nA), where it equals the fast_hot figure.

CMFB bench on any netlist
-------------------------

The cmfb bench now opens the common-mode loop in whatever comparator netlist
signoff hands it (``open_load_gates`` finds the loads by their terminals), so
the comparator's own configuration and the channel's both measure the
extracted loop. Being a block bench, it feeds IBIAS_CMP from the 200 nA
fixture at every corner, where the bias block gives 119 nA at slow_cold and
371 nA at fast_hot. On the schematic that reads 76.5 and 67.7 deg against
73.7 and 72.2 deg with the bias block's own current (rerun by hand with the
fixture at 119 and 371 nA, which agreed within 0.03 deg), so the fixture is
the pessimistic side at fast_hot. On the extracted comparator with 1 MOhm
sense resistors it reads 71.6 deg at fast_hot. The wiring between PA, PB and
CMS adds about 7 fF to each sense capacitor there.

Model: the comparator's delay and the reset time with S held
------------------------------------------------------------

The first model bench read its parameters from a loop of integrator,
comparator and delay block with S held by the bench, so that the offset
kept one sign. At slow_cold the model came out 1.1% low at 50 nA against
the transistor channel (``signoff sim signoff/ormflux.toml model --corner
slow_cold``, schematic with the comparator extracted). Probing the channel
showed why: RST stays high until OUT falls, and in the channel the swap at
the rising edge of RST flips the comparator at once, so OUT falls 105 ns
after it rose. With S held, OUT falls only when PD is back above VREF, so
the loop's reset lasted 16 ns longer, and its shorter recharge of PD moved
the start level too. The parameter runs are now the channel itself, toggle
included, at currents apart from the three check points (1.5, 20 and
250 nA in low range, 150 nA and 1 uA in high range), and each parameter is
read at its own block's ports: the comparator's delay from PD crossing
VREF to OUT, the reset from OUT to the fall of RST, the integrator's
capacitance from the slope of PD and its start level and lag per range from
the ramp times at two currents. The worst error is now 0.46% (slow_cold),
against 2%.

Model: leakage steps and the bank behind the range switch
---------------------------------------------------------

The first leakage deck stepped PD down every 2 us and read each level 1 us
into its step. At slow_cold the high range read -519 pA, because the bank
behind the stacked range switch was still discharging into PD. Each level is
now held 3 us and read from 2 to 2.9 us into its step, which matches runs
that hold one level from the start to 0.1%. The windows also keep clear of
the charge that each step moves, which read -15 nA when a window touched an
edge. The deck's operating point fails at slow_cold, for a reason not found
yet, and the transient start that ngspice falls back to costs 15 s of the
deck's 21 s.

Model bench CPU
---------------

Each reset costs about 4 s of CPU at slow_cold, far more than a ramp, so the
bench stops every run as soon as it has the edges it reads: a parameter run
after the wake period and one more, a check after two more. The largest
time step (period over 200) changes the check frequencies by 0.001% against
period over 50, and a charge tolerance of 3e-15 C saved nothing here.

Power-down: the logic's leakage
-------------------------------

With the flowed ``ormflux_digital`` in the ``powerdown`` bench as the kit's
transistors, the whole IP first drew 1411 nA at fast_hot against 100 nA
(``signoff sim signoff/ormflux.toml powerdown --corner fast_hot``), 35.3 nA
in the analog blocks and 1376 nA in the logic. One sg13g2_dfrbpq_1 leaks
about 12.9 nA at ff, 1.32 V and 70 C by the kit's models, and the first flow
placed 44 of them and 228 other cells. The plan's budget of 60 nA for the
logic came from the Liberty's leakage at -40 C and was about 20 times too
low.

Three attempts were made on the flowed logic, each measured as the kit's
transistors at fast_hot with the reset released after four CLK cycles and
CLK then stopped (a 20 us transient, supply averaged over the last 10 us):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Cells
     - Flops
     - Logic (nA)
   * - first flow
     -
     - 272
     - 44
     - 1411
   * - 1
     - no port buffers, a clock tree of buf_1 on clk and the gated clock
       only, hold margin 0.05 ns (which drops the hold delay cells)
     - 238
     - 44
     - 1112
   * - 2
     - no cells of drive 2 or more
     - 239
     - 44
     - 1096
   * - 3
     - the count takes the synchronized code into its low four bits and
       steps the upper eight when the code wraps, with no adder
     - 241
     - 44
     - 1085

The flow's rows still hold after each (no violation, hold slack 59 ps at the
fast corner). One synchronizer stage instead of two would save 87 nA more,
but it changes the latency that the logic bench checks, and a 500 ns clock
does not need it for settling, so it stays. The limit cannot be reached with
the kit's standard cells. The 13 cells that must hold the count and done
through sleep draw 126 nA or more at fast_hot even as the kit's
lowest-leakage latches (dllrq_1, 9.7 nA holding 0), against the 65 nA that
the analog blocks leave. A retention register of thick-oxide or long-channel
devices, or a host that reads the count before it stops CLK and removes the
logic's supply, would be needed. The second was taken: the logic's supply
is now switched off between samples (see "Logic supply switch").

The bench itself takes the operating point, because EN low clears the toggle
and holds RST, and rst_n low clears every flop. On the first flow that read
2.6% less in the logic than the transient with the reset released, and took
19 s of CPU against 300 s. With CLK left running at
2 MHz the IP draws 2.47 uA in the CI run of 3fd2a19 (stretch row
``sleep_clock_running``, 2.44 uA of it in the logic), which is
why the host stops CLK between samples.

The analog blocks' operating point fails at slow_cold in power-down (gmin
and source stepping both fail), and the fallback was still running after
12 minutes of CPU when it was stopped. The model bench therefore takes the analog
sleep current from a transient and the logic's from its operating point in
two decks.

Reset width in the channel
--------------------------

The model bench's parameter runs read the reset width inside the channel at
43.3 ns at typical, 23.5 ns at fast_hot and 88.6 ns at slow_cold, against the
25 to 60 ns that the delay block was meant to hold. The ``delay`` bench fed
the block from a fixed 100 nA and read 39.3 to 46.3 ns, so it hid both ends.
Two causes were at work.

The first was the current-starved delay. Its starving current came from the
beta multiplier (n UT ln 4 / R, with R of rhigh), which moves by about 2.5
times over the corners, and its trip sat near the NMOS threshold, which moves
too. The delay is now an RC: when the latch sets, a 0.3/0.13 um NMOS pulls
the foot of a 200 kOhm rppd resistor (0.5 x 392 um) to VSS and the 150 fF
cap_cmim behind it (10 x 10 um) discharges from VDD, and a Schmitt trigger
whose falling trip is set by 1 um long PMOS ends the reset at about a third
of VDD. rppd was chosen over rhigh because rhigh's temperature coefficient
(about -2300 ppm/K) adds to its corners: rhigh times cap_cmim moves 0.61 to
1.46 times over the three corners, which is 60/25 and leaves nothing for the
trip, while rppd times cap_cmim moves 0.82 to 1.20 times. Two earlier tries
are kept here. A short-channel Schmitt trigger gave 30.7 to 56.0 ns, since
its trip moved from 0.28 to 0.36 of VDD. A rising ramp with a PMOS switch and
long NMOS in the trigger gave 29.1 to 47.7 ns, but long NMOS leak about
7 nA/um at fast_hot (off current 13.5 nA against 9.9 nA) and the trigger's
crowbar took 482 fC a pulse. The delay alone now gives 39.7, 35.0 and 50.4 ns
at typical, fast_hot and slow_cold, and 33.2 to 50.4 ns at the ten crossings
of ``crossings/ormflux_crossings.toml`` (runs of ``signoff sim`` on the delay
bench). Its width sigma over 12 mismatch samples at typical is 0.49 ns,
against 2.87 ns for the starved delay. IBIAS_DLY is no longer used by the
delay block, which keeps the port with its wire load, so the bias block's
IBIAS_DLY leg sits at VDD and carries no current. The ``delay`` bench now
takes IBIAS_DLY and READY from the bias block, as the channel does.

The second cause held the width at slow_cold after the delay was fixed (the
model bench still read 88.7 ns). The set-dominant latch keeps RST high while
the comparator's OUT is high, on purpose: above the top of a range PD can fall
through VREF again at once, and a latch that let go with OUT high would never
see another OUT edge. At slow_cold, 20 nA, PD is back above VREF 0.7 ns
after RST rises and the interstage swap's outputs cross within 2 ns, but the
regenerative stage's DA and DB crossed only 68 ns after RST rose and OUT fell
at 86 ns. The swap on each reset hands the regenerative stage its inputs
reversed at once, and its diode loads (2/2 um) and cross pair (1.4/2 um, 0.7
of the diodes) left about 75 fF on DA and DB against a few uS of net
conductance. The tries, each at slow_cold on one channel run (comparator
extracted with the regenerative devices swapped for plain device lines, so
for ranking only):

.. list-table::
   :header-rows: 1

   * - Try
     - Change
     - OUT falls after RST rises (ns)
     - Width, 20 nA low (ns)
     - Width, 1 uA high (ns)
   * - as landed
     -
     - 85.8
     - 88.7
     - 116.5
   * - A
     - cross pair 1.0/2 (ratio 0.5)
     - 67.7
     - 70.6
     -
   * - B
     - loads 1/1, cross 0.7/1
     - 61.9
     - 64.8
     -
   * - C
     - regenerative tail 4 units
     - 42.9
     - 50.5
     -
   * - D
     - level-restoring PMOS 0.5/0.5
     - 98.7
     - 102.1
     -
   * - E
     - regenerative tail 3 units
     - 57.0
     - 59.6
     -
   * - G
     - loads 1/1, cross 0.5/1
     - 45.8
     - 50.7
     - 79.1
   * - H
     - loads 1/1, cross 0.7/1, tail 3 units
     - 39.2
     - 50.5
     - 67.2
   * - I (kept)
     - loads 1/1, cross 0.5/1, tail 3 units
     - 30.4
     - 50.4
     - 56.3

Try D was worse because the shorter level-restoring PMOS have a higher
threshold than the diodes that they mirror. The kept sizes put a quarter of
the gate on DA and DB and 600 nA in the regenerative tail at typical (was
400 nA). With the comparator redrawn and extracted, the width inside the
channel is 39.7, 35.0 and 50.4 ns at typical, fast_hot and slow_cold, set by
the delay block at every corner, the comparator's delay on the bench's ramp
fell from 131 to 101 ns at typical and from 157 to 121 ns at slow_cold, and
gain_high at slow_cold rose from 0.821 to 0.884 (``signoff sim`` runs of the
model, comparator and linearity benches). The pair sigma fell too (0.068%
at typical and 0.051% at slow_cold over six samples, against 0.109% and
0.164% for the old comparator with the same seeds), since the reset no
longer rests on the regenerative stage's mismatch. The active current rose
by 0.2 uA. Two figures moved the other way within their limits: the model's
error at 500 nA in high range went from 0.12% to 0.94%, because the
comparator's delay no longer falls steadily with the ramp's slope (106 ns at
1.5 nA against 116 ns at 20 nA), which the model's three-slope interpolation
follows less well; and the wake bench's first-period error at slow_cold went
from 0.019% to 0.145%. A slow settling of the fold node NM after the swap
would explain both, and has not been checked.

Logic supply switch
-------------------

The logic's leakage could not be brought under the limit (see above), so its
supply VDDL is switched off between samples by ``ormflux_power``: a 30/1 um
sg13_lv_pmos header in six fingers, the PWR_B inverter, a power-good timer
(a 0.15/10 um pull-up charging 0.2 pF, then a Schmitt trigger), 16 output
clamps of 0.15/0.13 um, and 22 pF of cap_cmim on VDDL. L = 1 um keeps the
header's off current at 2.47 nA at fast_hot. The decoupling was sized from
the charge that the flowed logic draws on its worst CLK edge inside a window,
811 fC at slow_cold and 1100 fC at fast_hot (the falling edge after it took
476 and 641 fC), which needs 17 pF or more for 5% of 1.32 V. Two capacitors
of 7.35 pF gave 3.75% of droop at slow_cold; three give 2.67% at slow_cold
and 3.71% at fast_hot (``power_droop`` runs of ``signoff sim``).

The whole IP then draws 35.6 nA at fast_hot with PWR low (``powerdown`` in
the CI run of 7f78b09):
31.9 nA in the analog blocks, 2.5 nA through the off header and 1.2 nA in
the always-on parts. VDDL sits at 0.9 mV there and at 12.7 mV at slow_cold.

The benches met three simulator failures. With gear integration the
``power`` bench stopped at slow_cold with "timestep too small" on VDDL as
pwr_ok rose; trapezoidal integration runs it. The droop deck did the reverse:
both trapezoidal integration and gear with eased tolerances stopped 0.8 ns
into the first CLK edge with "timestep too small" on VDDL, whatever was
changed in the switch (ideal capacitors, one finger, six devices, L = 0.5 um,
bleeders of 1 MOhm and 100 kOhm), while the logic on an ideal supply, a
500 Ohm resistor in place of the header or a 10 kOhm bleeder ran. The cause
was not found, and the configuration's gear with its own tolerances runs, so
the droop deck keeps those. Running the logic from reset into a window takes
17 CLK cycles, about ten minutes of CPU as transistors, and eased tolerances
either stopped after seven cycles or lost EN altogether (reltol 1e-2). The
droop deck therefore sets each of the 44 flops' slave latches with ``.ic``
at cycle 15 of an open window with seven pulses counted, and runs the next
rising edge, on which the cycle counter carries from 15 to 16 and the count
from 7 to 8. It prints nothing unless EN and busy are high and count bit 3
rises after that edge, so a reflow that renames a flop fails the run rather
than reading a wrong droop. ``.nodeset`` in place of ``.ic`` let the latches
fall back to reset. The operating point with the latches set took about
330 s of CPU at fast_hot by gmin stepping and 117 s by source stepping, which
fails at slow_cold, so the deck picks source stepping from the corner's
supply (typical and fast_hot). At slow_cold the run still took 306 s in CI,
most of it the operating point. Starting the transient from the ``.ic``
levels without an operating point (``uic``) took 152 s and lost the window's
state, which the deck's check caught, and so did source stepping with 100
steps (43 s). Skipping the plain Newton solve that precedes gmin stepping
(``option noopiter``, which never converges with the flops set) took 116 s
with the same droop (2.667%), so the decks set it at slow_cold; at typical
it lost the state with source stepping. The deck reads one rising
edge: the falling edges, the other cycles of the window and the wake cycles
before it are not simulated. The supply bench's logic deck
(``supply_logic.sp``) sets the same state from the shared fixture
``logic_window.spice`` and runs one whole CLK period.

The ``make crossings`` run stopped the ``power`` bench at the fs and the
slow-transistor, fast-passive crossings with "timestep too small" on VDDL
at 0.82 us, as pwr_ok rose, with trapezoidal integration at the
configuration's tolerances. At fs the configuration's gear ran it in 144 s,
and trapezoidal integration with a 2 ns largest step in 188 s, both with
the same figures (VDDL settled 0.054 us after PWR, pwr_ok at 0.32 us, off
current 0.045 nA), so the switch works there and the simulator is what
stops. Trapezoidal integration with a relative tolerance of 1e-3 ran fs in
71 s but stopped at slow_cold 26 ns after PWR rose, and gear with that
tolerance lost the PWR edges. The bench keeps its trapezoidal integration at
the configuration's tolerances, which runs at the three sign-off corners,
and the two crossings are listed.

CI wall time with the whole IP
------------------------------

The first clean-clone CI with the supply switch took 1131 s of wall time on
the 2.45 GHz EPYC, against 738 s before it. signoff starts the runs in the
order of the rows that use them, the locked file's first, so the 90 mismatch
samples and the linearity runs took the eight cores for the first 290 s and
the droop runs started last (spec group 872 s). Listing the benches in
another order changed nothing (844 s). Moving the supply switch's rows ahead
of the project's other rows started the droop runs beside the system and
model runs, and the benches took 635 s (CI run of 7f78b09, 875 s in all),
with the droop run at slow_cold the last to end at 306 s. Once that run
skipped its plain Newton solve (118 s, see "Logic supply switch"), the
benches took 547 s and the whole CI 751 s (CI run of 78131e6), about 23
minutes at the 1.8 times of the slower machine.

Power-good and the host's first sample
--------------------------------------

The control's copy of sample now resets high, so a sample line left high
through a power cycle starts nothing until it has been low. The logic leaves
reset on the second CLK edge after pwr_ok, and its first edge out of reset
takes the sample line as the previous level, so the host raises sample after
the third edge. The counter and system benches raised sample on the first
edge after the reset and ran no sample until they were moved (the system
bench printed "the sample never ended", count -1); the logic bench's case of
a reset in the middle of a window now waits three edges.

Logic: pwr_ok in the flow and the logic bench
---------------------------------------------

The first flow with pwr_ok stopped at check_setup, because the new input had
no input delay. The constraints now give pwr_ok the same driving cell, zero
input delay and false path as rst_n. The logic bench models a power cycle by
forcing every flop and the reset gate's output to unknown while the supply
is off; Icarus refused to force the gate's output while it was declared
``logic`` with a continuous assign, so it is a ``wire``. The bench first
expected RANGE at 0 after a power-up with range_select high, but RANGE
follows range_select while the logic is idle, so that check now covers en,
busy, done and count. While the delay block's Schmitt trigger was sized, a
DC sweep gave the same trip for every variant, which a hysteretic circuit
cannot do, so its trips were read from transient ramps instead.

The flowed netlist from the flow's CDL
--------------------------------------

The flow's ``write_cdl`` output (the stock Makefile's rule for
``6_final.cdl``, which ``finish`` does not build, so the flow bench asks for
it) is read by ngspice as written, names like ``count[0]`` included, and the
platform's CDL pins match the kit's SPICE cells for all 24 cell types the
logic uses. Its ports are in name order, so ``make digital-spice`` renames
the subcircuit ``ormflux_digital_flowed`` and wraps it in ``ormflux_digital``
with the ports in declaration order. It matched the converter that it
replaces in cells and devices (241 cells and 2530 devices before pwr_ok, 257
and 2614 after) and in the supply current held in reset at fast_hot (1049.36
and 1096.96 nA by both), so the converter and its tests were removed.

Operating points that fall back to a transient
----------------------------------------------

signoff noted for the linearity, mismatch, wake, leakage and comparator
benches that an operating point converged only by ngspice's transient
fallback. It happens at slow_cold, where gmin stepping, true gmin stepping
and source stepping all fail. In the comparator bench the comparator was
powered down at the operating point, so the bench's 200 nA bias source drove
IBIAS_CMP to 3.75 V and the footer node to 3.2 V, and the off comparator's
tails, loads and CMFB nodes were held by leakage alone. The op converged with
a 1 pS shunt on every node (``.option rshunt=1e12``) and not with 1 fS, and a
``.nodeset`` of every node at the fallback's own solution did not help. The
comparator bench now holds EN high from the start, and its operating point
converges at all three corners. Its delay at slow_cold moved from 153 to
157 ns with that change; the other figures did not move.

The channel's benches must start asleep, so the same floating nodes remain
there (PA, PB, TAIL, VSSA, RTAIL, CTAIL, CMS, DA, DB, NM, CMD, RA and RB of
the powered-down comparator, between 0.25 and 0.94 V in the fallback's
solution at slow_cold). An ``.ic`` of those 13 nodes lets the operating point
converge. Their level is harmless because the delay block holds RST until
READY: the ``wake`` bench at slow_cold, with the 13 nodes started at 0 V, at
VDD or where the fallback leaves them, gave the first period's end at 4.3325,
4.3304 and 4.3374 us and its error at 0.047%, 0.0017% and 0.020%, against
5 us and 1%. No ``.ic`` is set in those benches, since any level chosen for
them would be a guess, so the note stays for them.

Crossings with the supply switch
--------------------------------

``make crossings`` ran again once the switch and the whole IP were in the
benches (``doc/crossings.rst``, commit 65427d8), with the power bench added
as the switch's shortest bench. Every row held at every crossing, except
that the power bench stopped at two crossings on the simulator (see "Logic
supply switch"). The closest were the reset width at ff, 0 C (33.2 ns
against 25 ns), the first period at slow_cold (4.24 us against 5 us) and the
CMFB phase margin at fast_hot and 1.08 V (71.3 deg). The power-down current
of the whole IP is largest with ff transistors and wcs passives at 70 C
(35.6 nA), where it equals the fast_hot figure.

Column: start-up and READY with four legs
-----------------------------------------

With the bias block's output legs split into ``ormflux_bias_leg``, the single
channel is the same circuit as before (the ``bias`` bench at typical gave
0.230 us, 200.34 nA and 96.48 nA, as it did with the legs inside the bias
block). Four legs put four times their gate capacitance on PG, and the
column's wiring adds 15 to 60 fF on each current line and 60 fF on READY.
The ``column_startup`` bench (``signoff sim ... column_startup``, schematic)
then gives a start-up of 0.440, 0.721 and 0.294 us and READY after 0.568,
0.970 and 0.323 us at typical, slow_cold and fast_hot, against 0.487 us for
READY with one leg at typical. READY at slow_cold is within 3% of the 1 us
row. The timer follows the bias current from PG, as the comparators' own
settling does, so READY comes later with four legs for the same reason that
the comparators settle later. A quicker PG would need a stronger start-up
device, which changes the single channel's wake figures, so it was left for
the bias block's layout.

Column: crosstalk through the shared bias and VREF
--------------------------------------------------

The crosstalk deck holds channels 1 and 2 of the column on its own bias part
(``ormflux_column_bias``), with the two other legs on diode loads, and one
VREF for the column. The victim's first pair moved by -0.0026% at typical
and +0.0007% at fast_hot between an aggressor at 50 nA and at 1 nA, which is
0.0079% and 0.0021% for three neighbours against the 0.1% aim. The pair is
0.4 ns shorter out of 30.6 us at typical. The first deck ran three victim
periods (50 us) and took 295 s of CPU at typical, nearly all of it in the
aggressor's 16 resets. It now stops after the first pair (33 us), about
225 s a corner.

Column: active current
----------------------

The column at 50 nA a channel draws 16.5 uA in its analog part (one bias
block with four legs and the enable OR, four cores) and 12.3 uA for four
logics counted at one logic's busiest window cycle (3.08 uA), 28.8 uA in
all against the 28 uA aim and the 40 uA that four channels are allowed.
A channel alone draws 4.63 uA, so four cores on one bias block save about
2 uA against four single channels (18.5 uA). The aim is missed by the
logics' share, which the deck takes at the window's busiest period, and it
is listed as ``aim_column_active``. The analog deck first took two pulse
pairs of channel 0 after the wake (19 us, 218 s of CPU at typical) and gave
16.467 uA; one pair gives 16.465 uA in 126 s, so the deck now stops at
11.5 us.

Column: start-up at the crossings
---------------------------------

``column_startup`` was added to ``crossings/ormflux_crossings.toml`` and run
alone at each crossing (``signoff sim crossings/ormflux_crossings.toml
column_startup --corner NAME``, schematic). Every row held. The legs'
spread was 0% throughout.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - READY (us)
   * - slow_cold
     - 0.721
     - 0.970
   * - fast_hot_low_supply
     - 0.344
     - 0.331
   * - fast_cold
     - 0.319
     - 0.432
   * - slow_hot
     - 0.598
     - 0.697
   * - sf
     - 0.444
     - 0.597
   * - fs
     - 0.439
     - 0.545
   * - slow_passives_fast
     - 0.549
     - 0.629
   * - fast_passives_slow
     - 0.348
     - 0.509

``doc/crossings.rst`` comes from a whole ``make crossings`` and was not
made again for this bench.

Mismatch: one sample stopped on its time step
---------------------------------------------

With the bias block's legs in a cell of their own, the kit's mismatch draws
fall on the bias devices in another order, so every sample's bias block
differs from before. In the CI run of c38d657 one of the 90 samples
(slow_cold, seed 8) stopped at 65.5 us with "timestep too small" on PD, and
``pair_period_sigma`` and ``alternation`` had no value. The same deck with a
100 ns largest step in place of 200 ns ran that sample (pair 16.113 us,
alternating); ``maxord=2`` did not. The mismatch deck now takes 100 ns.

CI wall time with the column
----------------------------

The whole CI of 2db2b00 (``bash .ci/run`` on a clean clone with an empty
HOME, 8 cores of a 2.45 GHz EPYC, with ``make column-record`` running beside
it on one core) took 4652 CPU s and 879 s of wall time: 114 s for the build
and tests, 642 s for the channel's rows and 111 s for its faults. Read from
the run folders' times, the channel's runs start in row order, so the 90
mismatch samples and the six linearity runs fill the first 312 s, the
system run follows from 330 to 570 s, and the tail was the project's
``power_droop`` at fast_hot, which started at 475 s behind the column's rows
and ended at 640 s. ``column_active`` (226 s) ran ``supply_logic.sp`` (about
155 s) a second time, after the ``supply`` bench had run the same deck at the
same corner, and the delay fault ran the model bench (110 s) where the delay
bench (5 s a corner) reads the same fault.

Four changes, none to a circuit or a limit:

- The ``supply`` bench sums the column's active current too, from
  ``column_supply.sp`` and four times its one run of the logic deck; the
  ``column_active`` bench is gone and its two rows read
  ``supply.column_active_ua``. The supply bench at typical gives the same
  figures as the two benches did (7.7127 uA, 28.796 uA).
- The supply switch's rows come first among the project's rows, then the
  column's with crosstalk first, so the longest project runs start first.
- The mismatch deck ends at 87 us in place of 95 us. The sixth falling edge
  of RST, the last that the figures read, came at 82.7 us at the latest in
  the 90 samples (slow_cold, sample 23). The 30 slow_cold samples rerun at
  87 us gave figures identical to those at 95 us.
- Fault ``delay_resistor_rhigh`` aims at ``reset_width`` (delay bench, every
  corner): 224.28 ns at typical, run alone. The row ``model_reset_width``,
  which only served the fault, is dropped; ``channel_reset_width`` holds the
  same figure with the same limits at every corner.

The whole CI of cc012d9 on the same machine, again with the column record
beside it, took 4824 CPU s and 825 s of wall time: 93 s for the build and
tests, 652 s for the channel's rows, 68 s for its faults and 12 s for the
comparator, and both configurations ended SIGNOFF PASS. Its runs were slower
than those of the first run (the system run 298 s against 240 s, the model
bench 419 against 342 s of CPU for the same decks), so the machine's speed
moved by about a fifth between the two; the rows ended at 651 s behind the
system run (342 to 640 s) and the column's crosstalk (ending at 639 s).
The faults now end with the swap fault's four mismatch samples (68 s).

Column record: run time
-----------------------

The four-channel count as transistors (``make column-record``) was first
allowed 120 minutes, and its run at 2db2b00 stopped there after 7058 s of
CPU without a count. A copy of the deck that stopped at 20 us took 529 s of
CPU, nearly one accepted time point a nanosecond, since the four channels'
resets and the four logics' clock edges each force steps of their own, so
the whole 271 us takes about two hours. The record's run is now allowed
200 minutes.

The run with 200 minutes ended after 9341 s of CPU, and the record could not
be written. Channels 0 and 1 never raised EN or BUSY, so their counts were
not read, and channels 2 and 3 ended their window with DONE high and a count
of 0, although channel 3's PULSE was firing from 5.5 us on. A 12 us copy of
the deck that saved EN, PWR_OK, PULSE and BUSY showed the same start: PWR_OK
rose on every channel at 0.51 us, EN rose at 4.53 us on channels 2 and 3
only, and BUSY0 stayed low. The column's d_cosim wrapper
(``rtl/ormflux_column_cosim.sv``) alone in Icarus, driven with the same
lines, raises EN and BUSY on all four channels. The fault therefore lies
between ngspice and the logic, in the one d_cosim instance with 17 inputs
and 64 outputs; the system bench's instance of one logic (8 inputs, 16
outputs) counts correctly. Which part of the bridging drops the lines was
not found. Four instances of the single channel's program
(``ormflux_digital_cosim.vvp``) in one deck are refused by the Icarus shim
("This VVP simulation has already run and can not be reused"), so the four
logics stay in one instance, and the cause is to be found with short runs of
the deck's first microseconds before a whole run is made again.
