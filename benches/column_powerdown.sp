ormflux column power-down current: four channels asleep on one bias block, each logic's supply switched off, dark
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice
.include $ROOT/build/flow/ormflux_digital.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd0 pd0 0 ormflux_photodiode iph=0
Xpd1 pd1 0 ormflux_photodiode iph=0
Xpd2 pd2 0 ormflux_photodiode iph=0
Xpd3 pd3 0 ormflux_photodiode iph=0

* Host between samples: PWR low, CLK stopped low, rst_n left high, no sample
Xpwr pwr 0 ormflux_step v0=0 v1=0
Xclock clk 0 ormflux_step v0=0 v1=0
Xreset rst_n 0 ormflux_step v0={vdd} v1={vdd}
Xsample sample 0 ormflux_step v0=0 v1=0
Xwindow1 window1 0 ormflux_step v0=0 v1=0
Xwindow0 window0 0 ormflux_step v0={vdd} v1={vdd}
Xrange range_select 0 ormflux_step v0=0 v1=0

Xcolumn pd0 pd1 pd2 pd3 vref pwr en0 range0 pulse0 s0 vddl0 pwr_ok0 count0_11
+ count0_10 count0_9 count0_8 count0_7 count0_6 count0_5 count0_4 count0_3
+ count0_2 count0_1 count0_0 done0 busy0 en1 range1 pulse1 s1 vddl1 pwr_ok1
+ count1_11 count1_10 count1_9 count1_8 count1_7 count1_6 count1_5 count1_4
+ count1_3 count1_2 count1_1 count1_0 done1 busy1 en2 range2 pulse2 s2 vddl2
+ pwr_ok2 count2_11 count2_10 count2_9 count2_8 count2_7 count2_6 count2_5
+ count2_4 count2_3 count2_2 count2_1 count2_0 done2 busy2 en3 range3 pulse3 s3
+ vddl3 pwr_ok3 count3_11 count3_10 count3_9 count3_8 count3_7 count3_6 count3_5
+ count3_4 count3_3 count3_2 count3_1 count3_0 done3 busy3 vdd 0 ormflux_column

* Logic of each channel on its own VDDL; Vlogic reads what its off header lets through
Vlogic0 vddl0 vddl_logic0 0
Xlogic0 clk rst_n pwr_ok0 sample range_select window1 window0 pulse0 en0 range0
+ count0_11 count0_10 count0_9 count0_8 count0_7 count0_6 count0_5 count0_4
+ count0_3 count0_2 count0_1 count0_0 done0 busy0 vddl_logic0 0 ormflux_digital
XCs0 s0 0 cparasitic C=10f
XCpulse0 pulse0 0 cparasitic C=10f
Vlogic1 vddl1 vddl_logic1 0
Xlogic1 clk rst_n pwr_ok1 sample range_select window1 window0 pulse1 en1 range1
+ count1_11 count1_10 count1_9 count1_8 count1_7 count1_6 count1_5 count1_4
+ count1_3 count1_2 count1_1 count1_0 done1 busy1 vddl_logic1 0 ormflux_digital
XCs1 s1 0 cparasitic C=10f
XCpulse1 pulse1 0 cparasitic C=10f
Vlogic2 vddl2 vddl_logic2 0
Xlogic2 clk rst_n pwr_ok2 sample range_select window1 window0 pulse2 en2 range2
+ count2_11 count2_10 count2_9 count2_8 count2_7 count2_6 count2_5 count2_4
+ count2_3 count2_2 count2_1 count2_0 done2 busy2 vddl_logic2 0 ormflux_digital
XCs2 s2 0 cparasitic C=10f
XCpulse2 pulse2 0 cparasitic C=10f
Vlogic3 vddl3 vddl_logic3 0
Xlogic3 clk rst_n pwr_ok3 sample range_select window1 window0 pulse3 en3 range3
+ count3_11 count3_10 count3_9 count3_8 count3_7 count3_6 count3_5 count3_4
+ count3_3 count3_2 count3_1 count3_0 done3 busy3 vddl_logic3 0 ormflux_digital
XCs3 s3 0 cparasitic C=10f
XCpulse3 pulse3 0 cparasitic C=10f

* EN low clears the toggles and holds RST, and pwr_ok low holds each logic in
* reset, so no latch is left undefined at the operating point.
.control
set num_threads=1
op
let current_na = -i(vdd) * 1e9
let logic_na = (i(vlogic0) + i(vlogic1) + i(vlogic2) + i(vlogic3)) * 1e9
let per_channel_na = current_na / 4
let vddl_mv = v(vddl0) * 1e3
if v(vddl1) > v(vddl0)
  let vddl_mv = v(vddl1) * 1e3
end
if v(vddl2) * 1e3 > vddl_mv
  let vddl_mv = v(vddl2) * 1e3
end
if v(vddl3) * 1e3 > vddl_mv
  let vddl_mv = v(vddl3) * 1e3
end
echo "current_na = $&current_na"
echo "per_channel_na = $&per_channel_na"
echo "logic_na = $&logic_na"
echo "vddl_mv = $&vddl_mv"
.endc
.end
