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
Pulse-Frequency Modulation CMOS Image Sensor, section 4.3).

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
     - 2 MHz window clock from the host, stopped between samples
   * - rst_n
     - in
     - asynchronous reset, released through a two-flop synchronizer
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
     - count valid, held until the next window opens
   * - busy
     - out
     - a sample is under way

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
     - 2 MHz while a sample runs, stopped by the host between samples
   * - RANGE
     - changed only while EN is low

The host stops clk between samples. With clk left running the logic's clock
tree and its clocked flops draw microamperes (row ``sleep_clock_running``).

Sampling
--------

A rising edge of sample is taken on a clk edge with RANGE loaded from
range_select, and EN rises one cycle later. The logic waits 12 cycles (6 us)
for the wake hold and the first period, which ends by 4.34 us at slow_cold,
opens the counter's window, and lowers EN two cycles after the window's last
edge, when done rises. The counter's clock is gated to the window, from one
cycle before its start to one cycle after done. The count and done hold until
the next window opens, with clk stopped. A 512-cycle window at 50 nA in low
range gives about 80 counts (row ``system_count``), and the count saturates
at 4095 above the top of a range.

Electrical characteristics
--------------------------

Every figure in the table comes from the whole ``signoff run`` of
``signoff/ormflux.toml`` and ``signoff/ormflux_comparator.toml`` in the CI
run of commit 3fd2a19 (``bash .ci/run`` on a clean clone), with least,
typical and greatest over the corners that each row names. The table is
generated by ``make datasheet`` from that run's ``spec/values.csv``.

.. include:: datasheet_table.rst

Each row is taken at the corners it names (typical: tt, 1.2 V, 27 C;
slow_cold: ss, 1.08 V, 0 C, passives wcs; fast_hot: ff, 1.32 V, 70 C,
passives bcs). Every row meets its limit except the two power-down rows and
the stretch rows ``dark_200pa`` and ``sleep_clock_running``, which are listed
in ``signoff/pending`` with their figures. In the channel's run "schematic" means the integrator, delay,
bias and toggle as schematics with the kit's junction areas and estimated
wire loads, and the comparator extracted from its layout (capacitance only).
"configured" marks a command bench with its own netlists: ``cmfb`` opens the
loop in the extracted comparator, ``model`` compares the real-number model
with the same channel, ``logic`` and ``counter`` run the RTL, and ``flow``
times the routed logic. "layout" is the comparator alone, extracted. The
``powerdown`` rows include the flowed logic as the kit's transistors and
miss their limit (see below).

Duty-cycled operation
---------------------

The channel draws its active current while EN is high and its sleep current
for the rest of each sample period. With a 512-cycle window EN is high for
263 us a sample (the 6 us wake wait, the 256 us window and two cycles of
synchronizer latency). The energy per sample below comes from the
real-number model with the parameters that the model bench read at each
corner (``make model-record``, recorded in ``doc/model_record.rst`` with its
run). It leaves out the photocurrent, and the logic's own current while CLK
runs during the sample: with CLK running and the counter's clock gated, the
logic draws 2.44 uA at fast_hot (row ``sleep_clock_running``, 2.47 uA for
the whole IP), which would add about 0.85 nJ a sample there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Active (uA)
     - Sleep (nA)
     - 1 sample/s (nJ)
     - 10 samples/s (nJ)
     - 100 samples/s (nJ)
   * - typical
     - 4.37
     - 35.3
     - 43.7
     - 5.6
     - 1.79
   * - slow_cold
     - 2.24
     - 2.9
     - 3.82
     - 0.954
     - 0.668
   * - fast_hot
     - 8.69
     - 1085
     - 1430
     - 146
     - 17

At fast_hot the sleep current of the flowed logic dominates every rate. The
specification's power-down limit of 100 nA is met by the analog blocks alone
(35.3 nA) but not by the whole IP (1085 nA), because the 44 flops and their
gates of the kit's standard cells leak about 1050 nA at 70 C with CLK
stopped. The design notes give the three attempts and why the limit cannot
be reached with those cells.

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
