ormflux power-down current: the whole IP asleep between samples, dark, both ranges
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice
.include $ROOT/build/flow/ormflux_digital.spice

* One logic block and two channels, each on a supply source of its own. The
* logic drives the low-range channel's EN and RANGE; the high-range channel
* takes EN from the logic and RANGE from the bench, since the logic's RANGE
* is low while it is held in reset.
Vlow vlow 0 {vdd}
Vhigh vhigh 0 {vdd}
Vlogic vlogic 0 {vdd}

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

* Host: CLK stopped low, rst_n asserted, no sample
Xclock clk 0 ormflux_step v0=0 v1=0
Xreset rst_n 0 ormflux_step v0=0 v1=0
Xsample sample 0 ormflux_step v0=0 v1=0
Xrange range_select 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0={vdd} v1={vdd}
Xlogic clk rst_n sample range_select window1 window0 pulse en range
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ done busy vlogic 0 ormflux_digital
XCen en 0 cparasitic C=5f
XCrange range 0 cparasitic C=5f
XCpulse pulse 0 cparasitic C=10f

* The operating point serves here, because EN low clears the toggle and holds
* RST, and rst_n low clears every flop, so no latch is left undefined. A
* transient of 20 us with the logic released after four CLK cycles and the
* count held at zero read 2.6% more in the first flow's logic at fast_hot, and
* cost 300 s of CPU.
.control
set num_threads=1
op
let analog_low = -i(vlow) * 1e9
let analog_high = -i(vhigh) * 1e9
let logic_na = -i(vlogic) * 1e9
let current_low = analog_low + logic_na
let current_high = analog_high + logic_na
let current = current_low
if current_high > current_low
  let current = current_high
end
let analog_na = analog_low
if analog_high > analog_low
  let analog_na = analog_high
end
echo "current_low_na = $&current_low"
echo "current_high_na = $&current_high"
echo "current_na = $&current"
echo "analog_na = $&analog_na"
echo "logic_na = $&logic_na"
.endc
.end
