ormflux model: sleep current of the flowed logic as the kit's transistors, CLK stopped
.include $ROOT/benches/fixtures.spice
.include $ROOT/build/flow/ormflux_digital.spice

Vlogic vlogic 0 {vdd}
Xclock clk 0 ormflux_step v0=0 v1=0
Xreset rst_n 0 ormflux_step v0=0 v1=0
Xsample sample 0 ormflux_step v0=0 v1=0
Xrange range_select 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0={vdd} v1={vdd}
Xpulse pulse 0 ormflux_step v0=0 v1=0
Xlogic clk rst_n sample range_select window1 window0 pulse en range
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ done busy vlogic 0 ormflux_digital
XCen en 0 cparasitic C=5f
XCrange range 0 cparasitic C=5f

* rst_n low clears every flop, so the operating point has no latch left
* undefined (benches/powerdown.sp)
.control
set num_threads=1
op
let logic_na = -i(vlogic) * 1e9
echo "logic_na = $&logic_na"
.endc
.end
