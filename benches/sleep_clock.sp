ormflux sleep current with CLK left running: the whole IP between samples with the logic's supply off, dark, low range
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice
.include $ROOT/build/flow/ormflux_digital.spice

Vdd vdd 0 {vdd}
Vpower vpower 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph=0
Xdut pd vref en range pulse s vdd 0 ormflux
XCs s 0 cparasitic C=10f

* Host between samples: PWR low, CLK running at 2 MHz from 0.5 us, rst_n
* left high, no sample. The supply is read over the third CLK period.
Xpwr pwr 0 ormflux_step v0=0 v1=0
Xclock clk 0 ormflux_clock vhigh={vdd} period=500n td=0.5u
Xreset rst_n 0 ormflux_step v0={vdd} v1={vdd}
Xsample sample 0 ormflux_step v0=0 v1=0
Xrange range_select 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0={vdd} v1={vdd}

* Supply switch and logic
Xpower pwr pwr_ok vddl en range count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 done busy vpower 0 ormflux_power
Xlogic clk rst_n pwr_ok sample range_select window1 window0 pulse en range
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ done busy vddl 0 ormflux_digital
XCen en 0 cparasitic C=5f
XCrange range 0 cparasitic C=5f
XCpulse pulse 0 cparasitic C=10f

* Currents of tens of nA are read here, so the tolerances are eased to cut
* the points that each CLK edge costs in the logic's transistors.
.control
set num_threads=1
option reltol=1e-3 abstol=1e-10
save i(vdd) i(vpower) v(vddl)
tran 1n 2u 0 20n
meas tran m_analog avg i(vdd) from=1.5u to=2u
meas tran m_power avg i(vpower) from=1.5u to=2u
meas tran m_vddl max v(vddl) from=1.5u to=2u
let analog_na = -m_analog * 1e9
let power_na = -m_power * 1e9
let current = analog_na + power_na
let vddl_mv = m_vddl * 1e3
echo "analog_na = $&analog_na"
echo "power_na = $&power_na"
echo "vddl_mv = $&vddl_mv"
echo "current_na = $&current"
.endc
.end
