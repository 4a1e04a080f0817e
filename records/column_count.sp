ormflux column count: four channels as transistors on one bias block, 2, 10 and 30 nA low and 500 nA high, one 512-cycle window
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd0 pd0 0 ormflux_photodiode iph=2n
Xpd1 pd1 0 ormflux_photodiode iph=10n
Xpd2 pd2 0 ormflux_photodiode iph=30n
Xpd3 pd3 0 ormflux_photodiode iph=500n

* Host: the sequence of the system bench, shared by the four logics, each
* with its own range_select
xclock clk_in 0 ormflux_clock_smooth vhigh={vdd} period=500n td=0
xpwr pwr 0 ormflux_pulse v1={vdd} td=0.2u width=268.8u
xreset rst_n_in 0 ormflux_step v0={vdd} v1={vdd}
xsample sample_in 0 ormflux_pulse v1={vdd} td=3.7u width=265.3u
xwindow1 window1_in 0 ormflux_step v0=0 v1=0
xwindow0 window0_in 0 ormflux_step v0={vdd} v1={vdd}
xrange0 range0_in 0 ormflux_step v0=0 v1=0
xrange1 range1_in 0 ormflux_step v0=0 v1=0
xrange2 range2_in 0 ormflux_step v0=0 v1=0
xrange3 range3_in 0 ormflux_step v0={vdd} v1={vdd}

Xcolumn pd0 pd1 pd2 pd3 vref pwr en0 range0 pulse0 s0 vddl0 pwr_ok0 count0_11
+ count0_10 count0_9 count0_8 count0_7 count0_6 count0_5 count0_4 count0_3 count0_2
+ count0_1 count0_0 done0 busy0 en1 range1 pulse1 s1 vddl1 pwr_ok1 count1_11
+ count1_10 count1_9 count1_8 count1_7 count1_6 count1_5 count1_4 count1_3 count1_2
+ count1_1 count1_0 done1 busy1 en2 range2 pulse2 s2 vddl2 pwr_ok2 count2_11
+ count2_10 count2_9 count2_8 count2_7 count2_6 count2_5 count2_4 count2_3 count2_2
+ count2_1 count2_0 done2 busy2 en3 range3 pulse3 s3 vddl3 pwr_ok3 count3_11
+ count3_10 count3_9 count3_8 count3_7 count3_6 count3_5 count3_4 count3_3 count3_2
+ count3_1 count3_0 done3 busy3 vdd 0 ormflux_column

* Logic: the four in one d_cosim instance behind their switches' clamps,
* bridged as in the system bench
abridge_in [ clk_in rst_n_in sample_in window1_in window0_in pwr_ok3 range3_in
+ pulse3 pwr_ok2 range2_in pulse2 pwr_ok1 range1_in pulse1 pwr_ok0 range0_in pulse0
+ ]
+ [ clk rst_n sample window1 window0 pwr_ok3_d range3_d pulse3_d pwr_ok2_d range2_d
+ pulse2_d pwr_ok1_d range1_d pulse1_d pwr_ok0_d range0_d pulse0_d ] digital_in
.model digital_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

adigital [ clk rst_n sample window1 window0 pwr_ok3_d range3_d pulse3_d pwr_ok2_d
+ range2_d pulse2_d pwr_ok1_d range1_d pulse1_d pwr_ok0_d range0_d pulse0_d ] [
+ en3_d range3_d2 busy3_d done3_d c3_11_d c3_10_d c3_9_d c3_8_d c3_7_d c3_6_d c3_5_d
+ c3_4_d c3_3_d c3_2_d c3_1_d c3_0_d en2_d range2_d2 busy2_d done2_d c2_11_d c2_10_d
+ c2_9_d c2_8_d c2_7_d c2_6_d c2_5_d c2_4_d c2_3_d c2_2_d c2_1_d c2_0_d en1_d
+ range1_d2 busy1_d done1_d c1_11_d c1_10_d c1_9_d c1_8_d c1_7_d c1_6_d c1_5_d
+ c1_4_d c1_3_d c1_2_d c1_1_d c1_0_d en0_d range0_d2 busy0_d done0_d c0_11_d c0_10_d
+ c0_9_d c0_8_d c0_7_d c0_6_d c0_5_d c0_4_d c0_3_d c0_2_d c0_1_d c0_0_d ]
+ digital_rtl
.model digital_rtl d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/ormflux_column_cosim.vvp"]

abridge_drive [ en3_d range3_d2 busy3_d done3_d c3_11_d c3_10_d c3_9_d c3_8_d c3_7_d
+ c3_6_d c3_5_d c3_4_d c3_3_d c3_2_d c3_1_d c3_0_d en2_d range2_d2 busy2_d done2_d
+ c2_11_d c2_10_d c2_9_d c2_8_d c2_7_d c2_6_d c2_5_d c2_4_d c2_3_d c2_2_d c2_1_d
+ c2_0_d en1_d range1_d2 busy1_d done1_d c1_11_d c1_10_d c1_9_d c1_8_d c1_7_d c1_6_d
+ c1_5_d c1_4_d c1_3_d c1_2_d c1_1_d c1_0_d en0_d range0_d2 busy0_d done0_d c0_11_d
+ c0_10_d c0_9_d c0_8_d c0_7_d c0_6_d c0_5_d c0_4_d c0_3_d c0_2_d c0_1_d c0_0_d ] [
+ en3_src range3_src busy3_src done3_src c3_11_src c3_10_src c3_9_src c3_8_src
+ c3_7_src c3_6_src c3_5_src c3_4_src c3_3_src c3_2_src c3_1_src c3_0_src en2_src
+ range2_src busy2_src done2_src c2_11_src c2_10_src c2_9_src c2_8_src c2_7_src
+ c2_6_src c2_5_src c2_4_src c2_3_src c2_2_src c2_1_src c2_0_src en1_src range1_src
+ busy1_src done1_src c1_11_src c1_10_src c1_9_src c1_8_src c1_7_src c1_6_src
+ c1_5_src c1_4_src c1_3_src c1_2_src c1_1_src c1_0_src en0_src range0_src busy0_src
+ done0_src c0_11_src c0_10_src c0_9_src c0_8_src c0_7_src c0_6_src c0_5_src
+ c0_4_src c0_3_src c0_2_src c0_1_src c0_0_src ] digital_drive
.model digital_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
Ren0 en0_src en0 2k
Rrange0 range0_src range0 2k
Rbusy0 busy0_src busy0 2k
Rdone0 done0_src done0 2k
Rc0_11 c0_11_src count0_11 2k
Rc0_10 c0_10_src count0_10 2k
Rc0_9 c0_9_src count0_9 2k
Rc0_8 c0_8_src count0_8 2k
Rc0_7 c0_7_src count0_7 2k
Rc0_6 c0_6_src count0_6 2k
Rc0_5 c0_5_src count0_5 2k
Rc0_4 c0_4_src count0_4 2k
Rc0_3 c0_3_src count0_3 2k
Rc0_2 c0_2_src count0_2 2k
Rc0_1 c0_1_src count0_1 2k
Rc0_0 c0_0_src count0_0 2k
Ren1 en1_src en1 2k
Rrange1 range1_src range1 2k
Rbusy1 busy1_src busy1 2k
Rdone1 done1_src done1 2k
Rc1_11 c1_11_src count1_11 2k
Rc1_10 c1_10_src count1_10 2k
Rc1_9 c1_9_src count1_9 2k
Rc1_8 c1_8_src count1_8 2k
Rc1_7 c1_7_src count1_7 2k
Rc1_6 c1_6_src count1_6 2k
Rc1_5 c1_5_src count1_5 2k
Rc1_4 c1_4_src count1_4 2k
Rc1_3 c1_3_src count1_3 2k
Rc1_2 c1_2_src count1_2 2k
Rc1_1 c1_1_src count1_1 2k
Rc1_0 c1_0_src count1_0 2k
Ren2 en2_src en2 2k
Rrange2 range2_src range2 2k
Rbusy2 busy2_src busy2 2k
Rdone2 done2_src done2 2k
Rc2_11 c2_11_src count2_11 2k
Rc2_10 c2_10_src count2_10 2k
Rc2_9 c2_9_src count2_9 2k
Rc2_8 c2_8_src count2_8 2k
Rc2_7 c2_7_src count2_7 2k
Rc2_6 c2_6_src count2_6 2k
Rc2_5 c2_5_src count2_5 2k
Rc2_4 c2_4_src count2_4 2k
Rc2_3 c2_3_src count2_3 2k
Rc2_2 c2_2_src count2_2 2k
Rc2_1 c2_1_src count2_1 2k
Rc2_0 c2_0_src count2_0 2k
Ren3 en3_src en3 2k
Rrange3 range3_src range3 2k
Rbusy3 busy3_src busy3 2k
Rdone3 done3_src done3 2k
Rc3_11 c3_11_src count3_11 2k
Rc3_10 c3_10_src count3_10 2k
Rc3_9 c3_9_src count3_9 2k
Rc3_8 c3_8_src count3_8 2k
Rc3_7 c3_7_src count3_7 2k
Rc3_6 c3_6_src count3_6 2k
Rc3_5 c3_5_src count3_5 2k
Rc3_4 c3_4_src count3_4 2k
Rc3_3 c3_3_src count3_3 2k
Rc3_2 c3_2_src count3_2 2k
Rc3_1 c3_1_src count3_1 2k
Rc3_0 c3_0_src count3_0 2k

* Loads: the host's on the outputs, the counter's on PULSE and S
XCbusy0 busy0 0 cparasitic C=5f
XCdone0 done0 0 cparasitic C=5f
XCcount0_0 count0_0 0 cparasitic C=5f
XCcount0_1 count0_1 0 cparasitic C=5f
XCcount0_2 count0_2 0 cparasitic C=5f
XCcount0_3 count0_3 0 cparasitic C=5f
XCcount0_4 count0_4 0 cparasitic C=5f
XCcount0_5 count0_5 0 cparasitic C=5f
XCcount0_6 count0_6 0 cparasitic C=5f
XCcount0_7 count0_7 0 cparasitic C=5f
XCcount0_8 count0_8 0 cparasitic C=5f
XCcount0_9 count0_9 0 cparasitic C=5f
XCcount0_10 count0_10 0 cparasitic C=5f
XCcount0_11 count0_11 0 cparasitic C=5f
XCpulse0 pulse0 0 cparasitic C=10f
XCs0 s0 0 cparasitic C=10f
XCbusy1 busy1 0 cparasitic C=5f
XCdone1 done1 0 cparasitic C=5f
XCcount1_0 count1_0 0 cparasitic C=5f
XCcount1_1 count1_1 0 cparasitic C=5f
XCcount1_2 count1_2 0 cparasitic C=5f
XCcount1_3 count1_3 0 cparasitic C=5f
XCcount1_4 count1_4 0 cparasitic C=5f
XCcount1_5 count1_5 0 cparasitic C=5f
XCcount1_6 count1_6 0 cparasitic C=5f
XCcount1_7 count1_7 0 cparasitic C=5f
XCcount1_8 count1_8 0 cparasitic C=5f
XCcount1_9 count1_9 0 cparasitic C=5f
XCcount1_10 count1_10 0 cparasitic C=5f
XCcount1_11 count1_11 0 cparasitic C=5f
XCpulse1 pulse1 0 cparasitic C=10f
XCs1 s1 0 cparasitic C=10f
XCbusy2 busy2 0 cparasitic C=5f
XCdone2 done2 0 cparasitic C=5f
XCcount2_0 count2_0 0 cparasitic C=5f
XCcount2_1 count2_1 0 cparasitic C=5f
XCcount2_2 count2_2 0 cparasitic C=5f
XCcount2_3 count2_3 0 cparasitic C=5f
XCcount2_4 count2_4 0 cparasitic C=5f
XCcount2_5 count2_5 0 cparasitic C=5f
XCcount2_6 count2_6 0 cparasitic C=5f
XCcount2_7 count2_7 0 cparasitic C=5f
XCcount2_8 count2_8 0 cparasitic C=5f
XCcount2_9 count2_9 0 cparasitic C=5f
XCcount2_10 count2_10 0 cparasitic C=5f
XCcount2_11 count2_11 0 cparasitic C=5f
XCpulse2 pulse2 0 cparasitic C=10f
XCs2 s2 0 cparasitic C=10f
XCbusy3 busy3 0 cparasitic C=5f
XCdone3 done3 0 cparasitic C=5f
XCcount3_0 count3_0 0 cparasitic C=5f
XCcount3_1 count3_1 0 cparasitic C=5f
XCcount3_2 count3_2 0 cparasitic C=5f
XCcount3_3 count3_3 0 cparasitic C=5f
XCcount3_4 count3_4 0 cparasitic C=5f
XCcount3_5 count3_5 0 cparasitic C=5f
XCcount3_6 count3_6 0 cparasitic C=5f
XCcount3_7 count3_7 0 cparasitic C=5f
XCcount3_8 count3_8 0 cparasitic C=5f
XCcount3_9 count3_9 0 cparasitic C=5f
XCcount3_10 count3_10 0 cparasitic C=5f
XCcount3_11 count3_11 0 cparasitic C=5f
XCpulse3 pulse3 0 cparasitic C=10f
XCs3 s3 0 cparasitic C=10f

* ideal counts: I x 256 us / (C_int x 0.30 V) = 3.413, 17.07, 51.20 (0.5 pF)
* and 106.7 (4 pF)
.control
set num_threads=1
option chgtol=3e-15
save v(vdd) v(done0) v(en0) v(count0_0) v(count0_1) v(count0_2) v(count0_3)
+ v(count0_4) v(count0_5) v(count0_6) v(count0_7) v(count0_8) v(count0_9)
+ v(count0_10) v(count0_11) v(done1) v(en1) v(count1_0) v(count1_1) v(count1_2)
+ v(count1_3) v(count1_4) v(count1_5) v(count1_6) v(count1_7) v(count1_8)
+ v(count1_9) v(count1_10) v(count1_11) v(done2) v(en2) v(count2_0) v(count2_1)
+ v(count2_2) v(count2_3) v(count2_4) v(count2_5) v(count2_6) v(count2_7)
+ v(count2_8) v(count2_9) v(count2_10) v(count2_11) v(done3) v(en3) v(count3_0)
+ v(count3_1) v(count3_2) v(count3_3) v(count3_4) v(count3_5) v(count3_6)
+ v(count3_7) v(count3_8) v(count3_9) v(count3_10) v(count3_11)
tran 10n 271u 0 50n

let half = v(vdd)[0] / 2
let read = 268.5u
let count = 0
let weight = 1
let unread = 0
foreach bit count0_0 count0_1 count0_2 count0_3 count0_4 count0_5 count0_6 count0_7 count0_8 count0_9 count0_10 count0_11
  let level = -1
  meas tran level find v($bit) at=$&read
  if level lt -0.5
    let unread = unread + 1
  end
  let count = count + weight * (level gt half)
  let weight = 2 * weight
end
let done_read = -1
meas tran done_read find v(done0) at=$&read
if unread gt 0 or done_read lt half
  echo "column_count: channel 0 was not read"
  let count = -1
end
let ratio = count / 3.413
echo "count0 = $&count"
echo "count_ratio0 = $&ratio"
let count = 0
let weight = 1
let unread = 0
foreach bit count1_0 count1_1 count1_2 count1_3 count1_4 count1_5 count1_6 count1_7 count1_8 count1_9 count1_10 count1_11
  let level = -1
  meas tran level find v($bit) at=$&read
  if level lt -0.5
    let unread = unread + 1
  end
  let count = count + weight * (level gt half)
  let weight = 2 * weight
end
let done_read = -1
meas tran done_read find v(done1) at=$&read
if unread gt 0 or done_read lt half
  echo "column_count: channel 1 was not read"
  let count = -1
end
let ratio = count / 17.07
echo "count1 = $&count"
echo "count_ratio1 = $&ratio"
let count = 0
let weight = 1
let unread = 0
foreach bit count2_0 count2_1 count2_2 count2_3 count2_4 count2_5 count2_6 count2_7 count2_8 count2_9 count2_10 count2_11
  let level = -1
  meas tran level find v($bit) at=$&read
  if level lt -0.5
    let unread = unread + 1
  end
  let count = count + weight * (level gt half)
  let weight = 2 * weight
end
let done_read = -1
meas tran done_read find v(done2) at=$&read
if unread gt 0 or done_read lt half
  echo "column_count: channel 2 was not read"
  let count = -1
end
let ratio = count / 51.2
echo "count2 = $&count"
echo "count_ratio2 = $&ratio"
let count = 0
let weight = 1
let unread = 0
foreach bit count3_0 count3_1 count3_2 count3_3 count3_4 count3_5 count3_6 count3_7 count3_8 count3_9 count3_10 count3_11
  let level = -1
  meas tran level find v($bit) at=$&read
  if level lt -0.5
    let unread = unread + 1
  end
  let count = count + weight * (level gt half)
  let weight = 2 * weight
end
let done_read = -1
meas tran done_read find v(done3) at=$&read
if unread gt 0 or done_read lt half
  echo "column_count: channel 3 was not read"
  let count = -1
end
let ratio = count / 106.7
echo "count3 = $&count"
echo "count_ratio3 = $&ratio"
.endc
.end
