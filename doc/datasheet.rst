ormflux datasheet
=================

ormflux turns the photocurrent of a photoplethysmography photodiode into a
pulse train whose frequency is proportional to the current, and counts the
pulses over a window of a 2 MHz clock into a 12-bit word. It runs from 1.08 to
1.32 V on IHP SG13G2 and sleeps between heartbeat samples. The photodiode
discharges the integrating node PD from VDD, the comparator fires when PD
crosses VREF (VDD - 0.30 V), and a reset of 25 to 60 ns recharges PD. A toggle
flips the polarity signal S on every reset and swaps the comparator's inputs
and its preamplifier's outputs, so the preamplifier's offset changes sign from
one period to the next and cancels over a pair of periods (the double-delta
compensating technique, from Analysis and Design of a Wide Dynamic Range
Pulse-Frequency Modulation CMOS Image Sensor, section 4.3). The logic sits on
its own supply rail VDDL, which ``ormflux_power`` connects to VDD only while
the host holds PWR high, so between samples the whole IP draws the analog
blocks' leakage and little more, besides any photocurrent.

Block diagram
-------------

::

                 EN, RANGE                                    count[11:0], done, busy
      +-----------------------------+              +-------------------------------+
      |  ormflux (analog)           |    PULSE     |  ormflux_digital (sg13g2)     |
 PD --+- integrator -- comparator --+--> delay ----+--> Gray counter, 2-flop sync  |
      |  0.5 / 4 pF    swap, preamp,|    RST, S    |    12-bit saturating count    |
VREF -+                CMFB, swap,  |              |    sample sequencer, window   |
      |                regeneration |<-- EN, RANGE-+--  clock gate (lgcp), reset   |
      |  bias: beta multiplier,     |              |    synchronizer               |
      |  READY, power-down          |              |                               |
      +-----------------------------+              +-------------------------------+
                                                     clk, rst_n, sample, range_select,
                                                     window_select[1:0] from the host
                                                              ^ VDDL, pwr_ok
                                               +-------------------------------+
                                     PWR ----->|  ormflux_power (on VDD)       |
                                               |  header VDD to VDDL, PWR_B,   |
                                               |  power-good timer, clamps on  |
                                               |  en, range, count, done, busy |
                                               +-------------------------------+

Pins
----

The analog channel ``ormflux``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - PD
     - analog
     - photodiode cathode and integrating node
   * - VREF
     - analog in
     - threshold, VDD - 0.30 V, from a source of 10 kOhm with 10 pF to VSS
   * - EN
     - digital in
     - high wakes the channel, low powers it down
   * - RANGE
     - digital in
     - 0 low range (0.5 pF), 1 high range (4 pF), changed only while EN is low
   * - PULSE
     - digital out
     - the reset pulse train, low while EN is low
   * - S
     - digital out
     - polarity, one transition for every reset

The logic ``ormflux_digital``, flowed on sg13g2_stdcell:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - 2 MHz window clock from the host, free to run or stop between samples
   * - rst_n
     - in
     - asynchronous reset, released through a two-flop synchronizer
   * - pwr_ok
     - in
     - from ``ormflux_power``; low holds the logic in reset like rst_n
   * - sample
     - in
     - a rising edge starts one sample (synchronous to clk)
   * - range_select
     - in
     - range for the next sample
   * - window_select[1:0]
     - in
     - 256, 512, 1024 or 2048 clk cycles, held while busy
   * - pulse
     - in
     - PULSE from the channel, asynchronous
   * - en, range
     - out
     - to the channel's EN and RANGE
   * - count[11:0]
     - out
     - pulses in the last window, saturating at 4095
   * - done
     - out
     - count valid, held until the next window opens or PWR falls
   * - busy
     - out
     - a sample is under way

The logic's supply switch ``ormflux_power``, on VDD:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - PWR
     - in
     - from the host: high connects VDDL to VDD, low switches the logic off
   * - PWR_OK
     - out
     - to the logic's pwr_ok, high within 2 us of PWR rising (0.23 to 0.46 us
       at the three corners), low within 7 ns of PWR falling
   * - VDDL
     - supply out
     - the logic's supply, with 22 pF of decoupling
   * - EN, RANGE, COUNT11 to COUNT0, DONE, BUSY
     - in/out
     - the logic's outputs, clamped to VSS while PWR_OK is low
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Photocurrent, low range
     - 1 to 50 nA (0.5 pF, top frequency 333 kHz)
   * - Photocurrent, high range
     - 20 nA to 1 uA (4 pF, top frequency 833 kHz)
   * - Photodiode
     - 0.2 pF, dark current 1 pA at 27 C doubling every 10 C (part of the 0.5 pF)
   * - clk
     - 2 MHz while PWR is high; free to run or stop while PWR is low
   * - RANGE
     - changed only while EN is low
   * - PWR
     - high from before a sample until the count is read, low between samples

With PWR low the logic has no supply, so clk reaches only the gates of its
input cells and the sleep current is the same with clk running or stopped
(rows ``powerdown_current`` and ``sleep_clock_running``).

Sampling
--------

The host runs each sample in this order:

#. Raise PWR. ``ormflux_power`` raises pwr_ok within 2 us (0.46 us at
   slow_cold), once VDDL is within 5% of VDD.
#. Let clk run. The logic leaves reset on the second clk edge after pwr_ok,
   and its first edge out of reset takes the level of sample, so sample
   rises after the third edge. A sample line left high through the power-up
   starts nothing until it has been low.
#. Raise sample. The logic raises EN one cycle after the edge that takes it.
#. Read count[11:0] once done rises.
#. Lower sample and PWR. The logic's outputs then read 0, and the count is
   lost with VDDL.

A rising edge of sample is taken on a clk edge with RANGE loaded from
range_select, and EN rises one cycle later. The logic waits 12 cycles (6 us)
for the wake hold and the first period, which ends by 4.34 us at slow_cold,
opens the counter's window, and lowers EN two cycles after the window's last
edge, when done rises. The counter's clock is gated to the window, from one
cycle before its start to one cycle after done. The count and done hold until
the next window opens or PWR falls. A 512-cycle window at 50 nA in low
range gives 81 counts (row ``system_count``). Above the top of a range the
count saturates at 4095 only while the channel still pulses. Far above it
(failing at 50 uA in low range and 100 uA in high range, schematic at
typical, a case that no project bench runs) the reset switch cannot recharge
PD against the photocurrent, PULSE stays high after the first pulse, and the
count reads as in the dark.

Electrical characteristics
--------------------------

Every figure in the table comes from the whole ``signoff run`` of
``signoff/ormflux.toml`` and ``signoff/ormflux_comparator.toml`` in the CI
run of commit cc012d9 (``bash .ci/run`` on a clean clone), with least,
typical and greatest over the corners that each row names. The table is
generated by ``make datasheet-table`` from that run's ``spec/values.csv``;
the plots below come from the runs that their captions name.

.. include:: datasheet_table.rst

Each row is taken at the corners it names (typical: tt, 1.2 V, 27 C;
slow_cold: ss, 1.08 V, 0 C, passives wcs; fast_hot: ff, 1.32 V, 70 C,
passives bcs). Every row meets its limit except the stretch row
``dark_200pa``, which is listed in ``signoff/pending`` with its figures.
``pd_leakage`` is taken in low range: in high range the three range switches
and the bank add leakage into PD, which failed that row's 0.25 nA at
fast_hot. The power-down and sleep rows are taken in the dark. The
last column says what each figure was simulated on. "schematic, comparator
extracted" means the integrator, delay, bias, toggle and supply switch as
schematics with the kit's junction areas and estimated wire loads, and the
comparator extracted from its layout (capacitance only). "configured" marks
a bench on its own netlists: ``comparator`` and ``cmfb`` hold the extracted
comparator alone, ``logic`` and ``counter`` run the RTL, and ``flow`` times
the routed logic. "layout" is the comparator's own configuration, extracted.
``model`` compares the real-number model with the same channel. The ``powerdown``, ``sleep_clock``, ``power``, ``power_droop`` and
``supply`` rows hold the flowed logic as the kit's transistors on VDDL, and
``system`` runs the logic's RTL in co-simulation behind the supply switch.

Duty-cycled operation
---------------------

The channel draws its active current while EN is high, the logic draws its
own from VDDL while PWR is high, raising VDDL takes a charge from VDD once a
sample, and for the rest of each sample period the whole IP draws its sleep
current. With a 512-cycle window EN is high for 263 us a sample (the 6 us
wake wait, the 256 us window and two cycles of synchronizer latency), and PWR
for that time, the time to pwr_ok and five clk cycles more. The energy per
sample below comes from the real-number model with the parameters that the
model bench read at each corner, and the logic's current, VDDL's charge and
the time to pwr_ok from the supply and power benches at the same corner
(``make model-record``, recorded in ``doc/model_record.rst`` with its run).
The logic's current is its mean over the window's busiest clk period, so it
is on the high side. The photocurrent is left out: while EN is low the reset
switch holds PD at VDD, so any photocurrent on the photodiode also flows from
VDD through that switch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Active (uA)
     - Logic (uA)
     - VDDL charge (pC)
     - Sleep, dark (nA)
     - 1 sample/s (nJ)
     - 10 samples/s (nJ)
     - 100 samples/s (nJ)
   * - typical
     - 4.51
     - 3.08
     - 30.3
     - 1.3
     - 3.94
     - 2.59
     - 2.46
   * - slow_cold
     - 2.31
     - 2.65
     - 28.9
     - 0.4
     - 1.84
     - 1.49
     - 1.45
   * - fast_hot
     - 8.96
     - 4.82
     - 31.9
     - 35.6
     - 51.9
     - 9.54
     - 5.3

At one sample a second the sleep current takes most of the energy at
fast_hot (47 of 52 nJ), and at 100 samples a second the channel's and the
logic's currents during the sample take most of it at every corner. The
active current of the ``active_current`` row (7.71 uA at typical) is the
channel's 4.63 uA at 50 nA and the logic's 3.08 uA on VDDL added together.

Column of four channels
-----------------------

``ormflux_column`` holds four channels on one bias block, for a wrist monitor
that reads green, red and infrared photodiodes (or several green ones) at
once. Each channel keeps its own integrator, comparator, delay, toggle and
supply switch, and its own logic, so it converts as the single channel does.
The bias block's output legs (``ormflux_bias_leg``, one IBIAS_CMP and one
IBIAS_DLY leg from its gate line PG) sit beside it, one for each channel, and
the currents travel the column's length to the channels. A reset in one
channel reaches PG only through its own leg's gate to drain capacitance. The
bias block's EN is the OR of the four clamped en lines (``ormflux_en_or``, on
VDD), so no channel loses its bias while another's window is open. The four
logics share clk, rst_n, PWR, sample and window_select and run in lockstep,
and each has its own range_select.

::

                 +----------------------------+
     EN0..EN3 -->| ormflux_en_or (NOR4, inv.) |--> EN
                 +----------------------------+     |
                 +----------------------------+     v
                 | ormflux_bias: beta mult.,  |<-- EN       READY to the four delays
                 | start-up, clamps, READY    |------------------------------------>
                 +-------------+--------------+
                               | PG
          +--------------+-----+--------+--------------+
          v              v              v              v
      bias_leg 0     bias_leg 1     bias_leg 2     bias_leg 3
          | IBIAS_CMP0,  | IBIAS_CMP1,  |              |
          | IBIAS_DLY0   | IBIAS_DLY1   |              |
          v              v              v              v
     ormflux_core 0 ormflux_core 1 ormflux_core 2 ormflux_core 3  <-- PDk, VREF
     ormflux_power 0 ...                          ormflux_power 3 <-- PWR
     ormflux_digital 0 ...                      ormflux_digital 3 <-- clk, sample, ...

The pins of ``ormflux_column`` are those of four channels with one VREF and
one PWR. For channel k (0 to 3):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, shared
   * - VREF
     - analog in
     - shared threshold, VDD - 0.30 V, as for one channel
   * - PWR
     - digital in
     - shared, high connects every channel's VDDLk
   * - PDk
     - analog
     - photodiode cathode of channel k
   * - ENk, RANGEk, COUNTk_11 to COUNTk_0, DONEk, BUSYk
     - clamped
     - channel k's logic outputs, held at 0 by its own switch while PWR is low
   * - PULSEk, Sk
     - digital out
     - channel k's reset pulse train and polarity
   * - VDDLk, PWR_OKk
     - out
     - channel k's logic supply and power-good

The column's rows, from the CI run of commit cc012d9 (``signoff run
signoff/ormflux.toml``, the column's bias part, cores and supply switches as
schematics with estimated wire loads, the comparator extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
     - Aim
   * - Bias start-up, four legs, every IBIAS_CMP within 1%
     - 0.440 us
     - 0.721 us
     - 0.294 us
     - 1 us
     -
   * - READY after EN, four delay inputs
     - 0.568 us
     - 0.970 us
     - 0.323 us
     - 1 us
     -
   * - Spread of the four legs' currents (nominal devices)
     - 0%
     - 0%
     - 0%
     - 1%
     -
   * - Crosstalk, 10 nA victim, 50 against 1 nA neighbour, times three
     - 0.0079%
     -
     - 0.0021%
     - 0.1%
     -
   * - Power-down in the dark, whole column, logics off
     -
     -
     - 115.3 nA (28.8 nA a channel)
     - 400 nA
     - 160 nA
   * - Active current at 50 nA a channel, logics counting at 2 MHz
     - 28.8 uA (7.20 uA a channel)
     -
     -
     - 40 uA
     - 28 uA, missed

Sleeping in the dark, a channel of the column draws 28.8 nA against 35.6 nA
alone, because the four share one bias block. Awake, the analog part of the
column draws 16.5 uA against four single channels' 18.5 uA, and each logic
draws its own 3.08 uA on the window's busiest clk period. The active aim is
missed by 0.8 uA on that busiest period and is listed in ``signoff/pending``.
The four-channel count as transistors (``make column-record``) has not yet
given a count; it is on the pending list.

Main curves
-----------

The plots are generated by ``make datasheet`` from the runs named in
``doc/plots/captions.txt``, which also says which are the model, the
schematic (comparator extracted) or the extracted layout.

The transfer in low range, model lines and transistor points at the three
corners. The model's gain bends below 1 where the fixed time per period
(comparator, reset and lag) becomes a noticeable part of the period:

.. image:: transfer_low.png

The transfer in high range:

.. image:: transfer_high.png

The distance of each transistor point from its range's best-fit line, in
percent of the top frequency, against the limit of 3%:

.. image:: nonlinearity.png

One mismatch sample at 10 nA in low range: successive periods alternate
between the gap plus and minus the preamplifier's offset, and the pair
average carries none of it:

.. image:: mismatch_sample.png

Wake-up at 50 nA in low range: RST is held until the bias block raises
READY, and the first complete period ends before 5 us:

.. image:: wake.png

The preamplifier's common-mode loop gain by Tian's probe at the three
corners, extracted comparator, with the phase margin in the legend:

.. image:: cmfb_loop.png

The comparator as drawn, with the sense resistors on the left, the swap
switches and loads, the regenerative stage, the common-centroid input quad
with its dummies, and the tails:

.. image:: ormflux_comparator_layout.png
