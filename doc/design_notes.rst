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
