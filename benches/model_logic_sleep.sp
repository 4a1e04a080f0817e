ormflux model: sleep current of the supply switch with the flowed logic as the kit's transistors behind it, PWR low
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/flow/ormflux_digital.spice

Vpower vpower 0 {vdd}
Xpwr pwr 0 ormflux_step v0=0 v1=0
Xclock clk 0 ormflux_step v0=0 v1=0
Xreset rst_n 0 ormflux_step v0={vdd} v1={vdd}
Xsample sample 0 ormflux_step v0=0 v1=0
Xrange range_select 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0={vdd} v1={vdd}
Xpulse pulse 0 ormflux_step v0=0 v1=0
Xpower pwr pwr_ok vddl en range count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 done busy vpower 0 ormflux_power
Xlogic clk rst_n pwr_ok sample range_select window1 window0 pulse en range
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ done busy vddl 0 ormflux_digital
XCen en 0 cparasitic C=5f
XCrange range 0 cparasitic C=5f

* pwr_ok low holds the logic in reset (benches/powerdown.sp)
.control
set num_threads=1
op
let logic_na = -i(vpower) * 1e9
echo "logic_na = $&logic_na"
.endc
.end
