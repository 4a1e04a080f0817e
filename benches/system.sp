ormflux whole IP with its logic: the host's power sequence around one sample, 50 nA, low range, 512-cycle window
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph=50n
Xdut pd vref en range pulse s vdd 0 ormflux
XCs s 0 cparasitic C=10f

* Host: PWR, clock and one sample
* CLK rises through VDD/2 at k x 500 ns. PWR rises at 0.2 us and pwr_ok
* follows within 2 us. The reset synchronizer releases the logic on the
* second edge after pwr_ok, and the control's first edge after that must see
* sample low, so sample rises at 3.7 us and is taken on the edge of 4 us.
* EN rises on the edge of 4.5 us, the window opens 12 edges later (10.5 us)
* and closes 512 edges after that; done rises and EN falls two edges later,
* at 267.5 us. The host reads the count at 268.5 us and lowers sample and
* PWR at 269 us, and the outputs must then read 0.
xclock clk_in 0 ormflux_clock_smooth vhigh={vdd} period=500n td=0
xpwr pwr 0 ormflux_pulse v1={vdd} td=0.2u width=268.8u
xreset rst_n_in 0 ormflux_step v0={vdd} v1={vdd}
xsample sample_in 0 ormflux_pulse v1={vdd} td=3.7u width=265.3u
xrange range_in 0 ormflux_step v0=0 v1=0
xwindow1 window1_in 0 ormflux_step v0=0 v1=0
xwindow0 window0_in 0 ormflux_step v0={vdd} v1={vdd}

* Logic supply switch, power-good and clamps as transistors
Xpower pwr pwr_ok vddl en range count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 done busy vdd 0 ormflux_power

* Logic
* The logic runs in d_cosim behind the switch's clamps. Bridge delays stand
* for a standard-cell input buffer and the flops' clock-to-output time; every
* output reaches its clamped node through 2 kOhm, the output resistance of a
* small cell.
abridge_in [clk_in rst_n_in pwr_ok sample_in range_in window1_in window0_in pulse]
+ [clk rst_n pwr_ok_d sample range_select window1 window0 pulse_d] digital_in
.model digital_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

adigital [clk rst_n pwr_ok_d sample range_select window1 window0 pulse_d]
+ [en_d range_d busy_d done_d c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] digital_rtl
.model digital_rtl d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/ormflux_digital_cosim.vvp"]

abridge_drive [en_d range_d busy_d done_d c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [en_src range_src busy_src done_src c11_src c10_src c9_src c8_src c7_src c6_src
+ c5_src c4_src c3_src c2_src c1_src c0_src] digital_drive
.model digital_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
Ren en_src en 2k
Rrange range_src range 2k
Rbusy busy_src busy 2k
Rdone done_src done 2k
Rc11 c11_src count11 2k
Rc10 c10_src count10 2k
Rc9 c9_src count9 2k
Rc8 c8_src count8 2k
Rc7 c7_src count7 2k
Rc6 c6_src count6 2k
Rc5 c5_src count5 2k
Rc4 c4_src count4 2k
Rc3 c3_src count3 2k
Rc2 c2_src count2 2k
Rc1 c1_src count1 2k
Rc0 c0_src count0 2k

* Loads: the channel's inputs on EN and RANGE, the host's on the rest
XCen en 0 cparasitic C=5f
XCrange range 0 cparasitic C=5f
XCpulse pulse 0 cparasitic C=10f
XCbusy busy 0 cparasitic C=5f
XCdone done 0 cparasitic C=5f
XCc11 count11 0 cparasitic C=5f
XCc10 count10 0 cparasitic C=5f
XCc9 count9 0 cparasitic C=5f
XCc8 count8 0 cparasitic C=5f
XCc7 count7 0 cparasitic C=5f
XCc6 count6 0 cparasitic C=5f
XCc5 count5 0 cparasitic C=5f
XCc4 count4 0 cparasitic C=5f
XCc3 count3 0 cparasitic C=5f
XCc2 count2 0 cparasitic C=5f
XCc1 count1 0 cparasitic C=5f
XCc0 count0 0 cparasitic C=5f

* ideal count: 50 nA x 256 us / (0.5 pF x 0.30 V) = 85.33
.control
set num_threads=1
* A charge tolerance of 3e-15 C in place of 1e-16 C takes a third fewer points
* a reset. On 20 periods at typical it moved the 20th reset by 5 ns in 62 us.
option chgtol=3e-15
save v(vdd) v(pwr_ok) v(vddl) v(en) v(done) v(busy) v(count0) v(count1) v(count2) v(count3)
+ v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)
tran 10n 271u 0 50n

let half = v(vdd)[0] / 2
let read = 268.5u
let last = length(time) - 1

* A failed measure keeps its old value, so each starts at -1 and every one
* is checked below
let pwr_ok_rise = -1
let done_read = -1
let en_read = -1
let unread = 0

* power-up: pwr_ok before the synchronizer's first edge
meas tran pwr_ok_rise when v(pwr_ok)=$&half rise=1

* the host's read, while PWR is still high
let count = 0
let weight = 1
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
  let level = -1
  meas tran level find v($bit) at=$&read
  if level lt -0.5
    let unread = unread + 1
  end
  let count = count + weight * (level gt half)
  let weight = 2 * weight
end
meas tran done_read find v(done) at=$&read
meas tran en_read find v(en) at=$&read

* after PWR falls every output reads 0
let outputs_off = 1
foreach node en done busy count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11
  if v($node)[last] gt 0.1 * v(vdd)[0]
    let outputs_off = 0
  end
end
if v(pwr_ok)[last] gt 0.1 * v(vdd)[0]
  let outputs_off = 0
end

if pwr_ok_rise lt 0 or done_read lt -0.5 or en_read lt -0.5 or unread gt 0
  echo "system: a measure found nothing"
  let count = -1
end
if pwr_ok_rise > 2.2u
  echo "system: pwr_ok rose at $&pwr_ok_rise s, after the host's sequence assumes"
  let count = -1
end
if done_read lt half or en_read gt half
  echo "system: the sample never ended"
  let count = -1
end
if outputs_off lt 0.5
  echo "system: an output still reads high after PWR fell"
  let count = -1
end
let ratio = count / (50e-9 * 256e-6 / (0.5e-12 * 0.30))
let frequency = count / 256e-6 / 1e3
let pwr_ok_us = pwr_ok_rise * 1e6 - 0.2
echo "pwr_ok_us = $&pwr_ok_us"
echo "count = $&count"
echo "frequency_khz = $&frequency"
echo "count_ratio = $&ratio"
.endc
.end
