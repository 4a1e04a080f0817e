ormflux power-down current: the whole IP asleep between samples with the logic's supply off, dark, both ranges
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice
.include $ROOT/build/flow/ormflux_digital.spice

* Two channels, the supply switch and one logic block, each channel and the
* switch on a supply source of its own. The logic drives the low-range
* channel's EN and RANGE through the switch's clamps; the high-range channel
* takes EN from the same clamped line and RANGE from the bench.
Vlow vlow 0 {vdd}
Vhigh vhigh 0 {vdd}
Vpower vpower 0 {vdd}

Xref_low vref_low 0 ormflux_vref
Xpd_low pd_low 0 ormflux_photodiode iph=0
Xlow pd_low vref_low en range pulse s_low vlow 0 ormflux
XCs_low s_low 0 cparasitic C=10f

Xref_high vref_high 0 ormflux_vref
Xpd_high pd_high 0 ormflux_photodiode iph=0
Xrange_high range_high 0 ormflux_step v0={vdd} v1={vdd}
Xhigh pd_high vref_high en range_high pulse_high s_high vhigh 0 ormflux
XCs_high s_high 0 cparasitic C=10f
XCpulse_high pulse_high 0 cparasitic C=10f

* Host between samples: PWR low, CLK stopped low, rst_n left high, no sample
Xpwr pwr 0 ormflux_step v0=0 v1=0
Xclock clk 0 ormflux_step v0=0 v1=0
Xreset rst_n 0 ormflux_step v0={vdd} v1={vdd}
Xsample sample 0 ormflux_step v0=0 v1=0
Xrange range_select 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0={vdd} v1={vdd}

* Supply switch and logic; Vlogic reads what the off header lets through
Xpower pwr pwr_ok vddl en range count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 done busy vpower 0 ormflux_power
Vlogic vddl vddl_logic 0
Xlogic clk rst_n pwr_ok sample range_select window1 window0 pulse en range
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ done busy vddl_logic 0 ormflux_digital
XCen en 0 cparasitic C=5f
XCrange range 0 cparasitic C=5f
XCpulse pulse 0 cparasitic C=10f

* EN low clears the toggle and holds RST, and pwr_ok low holds the logic in
* reset, so no latch is left undefined at the operating point.
.control
set num_threads=1
op
let analog_low = -i(vlow) * 1e9
let analog_high = -i(vhigh) * 1e9
let power_na = -i(vpower) * 1e9
let logic_na = i(vlogic) * 1e9
let current_low = analog_low + power_na
let current_high = analog_high + power_na
let current = current_low
if current_high > current_low
  let current = current_high
end
let analog_na = analog_low
if analog_high > analog_low
  let analog_na = analog_high
end
let vddl_mv = v(vddl) * 1e3
echo "current_low_na = $&current_low"
echo "current_high_na = $&current_high"
echo "current_na = $&current"
echo "analog_na = $&analog_na"
echo "power_na = $&power_na"
echo "logic_na = $&logic_na"
echo "vddl_mv = $&vddl_mv"
.endc
.end
