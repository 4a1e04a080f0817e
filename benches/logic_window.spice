* ormflux logic window fixture: the supply switch with PWR held high and the
* flowed logic set inside an open window; Vmeter reads the logic's supply pin

* Supplies: the cell, the output loads, and a meter into the logic's supply pin
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vmeter vddl vddl_logic 0

Xpwr pwr 0 ormflux_step v0={vdd} v1={vdd}
Xpower pwr pwr_ok vddl en range count11 count10 count9 count8 count7 count6 count5 count4
+ count3 count2 count1 count0 done busy vdd 0 ormflux_power

* Host: CLK at 2 MHz, rising at 0.25 us, sample held high, low range, a
* 256-cycle window. PULSE rises at 0.15 us, the tenth pulse of the window.
Xclock clk 0 ormflux_clock vhigh={vdd} period=500n td=0.25u
Xreset rst_n 0 ormflux_step v0={vdd} v1={vdd}
Xsample sample 0 ormflux_step v0={vdd} v1={vdd}
Xrange range_select 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0=0 v1=0
Xpulse pulse 0 ormflux_step v0=0 v1={vdd} td=0.15u

Xlogic clk rst_n pwr_ok sample range_select window1 window0 pulse en range
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ done busy vddl_logic 0 ormflux_digital

* Loads: each clamped output sees 5 fF and an inverter on VDD, as EN does in the channel
Xloads en range count11 count10 count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 done busy vload 0 ormflux_logic_loads

* Start inside a window
*
* Running up to a window would take 17 CLK cycles from reset, some ten minutes
* of CPU with the logic as transistors, so the run starts at cycle 15 of an open
* window instead. Each flop's slave latch (net5 = Q, net2 = !Q) is set at the
* operating point, where CLK is low and the master follows D. The state is
* chosen so that the rising edge carries the cycle counter from 15 to 16 and
* the count from 7 to 8 while both synchronizer stages take a new pulse,
* which switches the most flops at once.

* reset synchronizer released
.ic v(xlogic.xflowed.xreset_sync\[0\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xreset_sync\[0\]$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.xreset_sync\[1\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xreset_sync\[1\]$_dff_pn0_.net2)=0
* control: busy, EN high, low range, window open, sample held high (its copy is stored inverted)
.ic v(xlogic.xflowed.xcontrol.busy$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcontrol.busy$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.xcontrol.en$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcontrol.en$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcontrol.range$_dffe_pn0n_.net5)=0 v(xlogic.xflowed.xcontrol.range$_dffe_pn0n_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.enable$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcontrol.enable$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.xcontrol.sample_previous$_dff_pn1_.net5)=0 v(xlogic.xflowed.xcontrol.sample_previous$_dff_pn1_.net2)={vdd}
* cycle counter at 15
.ic v(xlogic.xflowed.xcontrol.cycle\[0\]$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcontrol.cycle\[0\]$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcontrol.cycle\[1\]$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcontrol.cycle\[1\]$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcontrol.cycle\[2\]$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcontrol.cycle\[2\]$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcontrol.cycle\[3\]$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcontrol.cycle\[3\]$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcontrol.cycle\[4\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[4\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.cycle\[5\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[5\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.cycle\[6\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[6\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.cycle\[7\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[7\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.cycle\[8\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[8\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.cycle\[9\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[9\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.cycle\[10\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[10\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcontrol.cycle\[11\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcontrol.cycle\[11\]$_dffe_pn0p_.net2)={vdd}
* Gray pulse counter and first synchronizer stage at 9 (Gray 1101), second stage at 8 (Gray 1100)
.ic v(xlogic.xflowed.xcounter.pulse_gray\[0\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcounter.pulse_gray\[0\]$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.x_375_.net5)=0 v(xlogic.xflowed.x_375_.net2)={vdd}
.ic v(xlogic.xflowed.x_376_.net5)={vdd} v(xlogic.xflowed.x_376_.net2)=0
.ic v(xlogic.xflowed.x_374_.net5)={vdd} v(xlogic.xflowed.x_374_.net2)=0
.ic v(xlogic.xflowed.xcounter.sync_first\[0\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcounter.sync_first\[0\]$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.xcounter.sync_first\[1\]$_dff_pn0_.net5)=0 v(xlogic.xflowed.xcounter.sync_first\[1\]$_dff_pn0_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.sync_first\[2\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcounter.sync_first\[2\]$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.xcounter.sync_first\[3\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcounter.sync_first\[3\]$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.xcounter.sync_second\[0\]$_dff_pn0_.net5)=0 v(xlogic.xflowed.xcounter.sync_second\[0\]$_dff_pn0_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.sync_second\[1\]$_dff_pn0_.net5)=0 v(xlogic.xflowed.xcounter.sync_second\[1\]$_dff_pn0_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.sync_second\[2\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcounter.sync_second\[2\]$_dff_pn0_.net2)=0
.ic v(xlogic.xflowed.xcounter.sync_second\[3\]$_dff_pn0_.net5)={vdd} v(xlogic.xflowed.xcounter.sync_second\[3\]$_dff_pn0_.net2)=0
* count at 7, not done
.ic v(xlogic.xflowed.xcounter.count\[0\]$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcounter.count\[0\]$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcounter.count\[1\]$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcounter.count\[1\]$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcounter.count\[2\]$_dffe_pn0p_.net5)={vdd} v(xlogic.xflowed.xcounter.count\[2\]$_dffe_pn0p_.net2)=0
.ic v(xlogic.xflowed.xcounter.count\[3\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[3\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[4\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[4\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[5\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[5\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[6\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[6\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[7\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[7\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[8\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[8\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[9\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[9\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[10\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[10\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.count\[11\]$_dffe_pn0p_.net5)=0 v(xlogic.xflowed.xcounter.count\[11\]$_dffe_pn0p_.net2)={vdd}
.ic v(xlogic.xflowed.xcounter.done$_dff_pn0_.net5)=0 v(xlogic.xflowed.xcounter.done$_dff_pn0_.net2)={vdd}

* The configuration's gear integration and tolerances are kept: trapezoidal
* integration, and gear with eased tolerances, both stop on VDDL with
* "timestep too small" at the CLK edge.
*
* At typical and fast_hot the operating point is found by source stepping,
* because gmin stepping with the latches set took about three times as long
* at fast_hot and reached the same state. At slow_cold source stepping fails
* and the latches lose their state, so gmin stepping stays there, started at
* once: the plain Newton solve before it never converges with the flops set,
* and skipping it cut the droop run at slow_cold from about 300 to 116 s of
* CPU with the same droop (at typical, skipping it lost the state). Each deck
* checks the state after the edge, which catches either failure. A control
* section can't read a parameter, so the corner's supply is carried by a
* resistor of {vdd} Ohm on a node of its own.
Rcorner corner 0 {vdd}
