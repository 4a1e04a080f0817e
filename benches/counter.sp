ormflux control logic in d_cosim against exact counts at three pulse rates

.include $ROOT/benches/fixtures.spice

* Clock, reset and samples
* CLK edge k rises through VDD/2 at 1 ns + k x 500 ns, and edge 3 is the first
* out of reset. The logic's copy of sample resets high, so SAMPLE is low on
* that edge. It rises at 1.7, 270.2 and 540.2 us and is taken on edges 4, 541
* and 1081. EN rises one edge later, the window opens 12 edges after that
* (edges 17, 554 and 1094, at 8.501, 277.001 and 547.001 us), and done rises
* two edges after the window.
xclock clk_in 0 ormflux_clock vhigh={vdd} period=500n td=0
xreset rst_n_in 0 ormflux_step v1={vdd} td=100n
xpwr_ok pwr_ok_in 0 ormflux_step v0={vdd} v1={vdd}
Vsample sample_src 0 pwl(0 0 1.7u 0 1.702u {vdd} 2.7u {vdd} 2.702u 0
+ 270.2u 0 270.202u {vdd} 271.2u {vdd} 271.202u 0
+ 540.2u 0 540.202u {vdd} 541.2u {vdd} 541.202u 0)
Rsample sample_src sample_in 1k

* Range and window
* High range for the second sample. The windows are 512, 512 and 1024 cycles.
Vrange range_src 0 pwl(0 0 268u 0 268.002u {vdd} 536u {vdd} 536.002u 0)
Rrange range_src range_in 1k
xwindow1 window1_in 0 ormflux_step v0=0 v1={vdd} td=535.5u
xwindow0 window0_in 0 ormflux_step v0={vdd} v1=0 td=535.5u

* Pulse train
* It rises every 3 us from 0.751 us, and 85 of those edges fall inside the
* first window. The control section then changes it to 40 ns pulses every
* 250 ns from 270.126 us, 1024 of them in the second window, and to 40 ns
* pulses every 125 ns from 538.0635 us, 4096 of them in the third, which
* must read 4095 and would read 0 if the count folded. Every edge is 62 ns
* or more from a CLK edge. The Icarus shim allows one d_cosim instance in a
* run, so every rate goes through one instance in turn.
xpulse pulse_in 0 ormflux_clock vhigh={vdd} period=3u td=0.75u

* Control logic
* Bridge delays stand for a standard-cell input buffer and the flops'
* clock-to-output time.
abridge_in [clk_in rst_n_in pwr_ok_in sample_in range_in window1_in window0_in pulse_in]
+ [clk rst_n pwr_ok sample range_select window1 window0 pulse] digital_in
.model digital_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

adigital [clk rst_n pwr_ok sample range_select window1 window0 pulse]
+ [en range busy done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] digital_rtl
.model digital_rtl d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/ormflux_digital_cosim.vvp"]

abridge_out [en range busy done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [en_out range_out busy_out done_out c11_out c10_out c9_out c8_out c7_out c6_out
+ c5_out c4_out c3_out c2_out c1_out c0_out] digital_out
.model digital_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.control
set num_threads=1

* Each sample is read after its done has risen, with the train low
stop when time gt 266.5u
tran 10n 1061u 0 50n
delete all
let last = length(time) - 1
let count1 = 0
let weight = 1
foreach bit c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
  let count1 = count1 + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let after1 = (v(en_out)[last] gt 0.5) + (v(busy_out)[last] gt 0.5) + (v(done_out)[last] lt 0.5)
let range1 = v(range_out)[last] gt 0.5

* Trains are changed while low, so the source never steps.
let shape = @v.xpulse.vsrc[pulse]
let high = shape[1]
alter @v.xpulse.vsrc[pulse] = [ 0 $&high 270.125u 2n 2n 38n 250n ]
stop when time gt 535u
resume
delete all
let last = length(time) - 1
let count2 = 0
let weight = 1
foreach bit c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
  let count2 = count2 + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let after2 = (v(en_out)[last] gt 0.5) + (v(busy_out)[last] gt 0.5) + (v(done_out)[last] lt 0.5)
let range2 = v(range_out)[last] gt 0.5

alter @v.xpulse.vsrc[pulse] = [ 0 $&high 538.0625u 2n 2n 38n 125n ]
resume
let last = length(time) - 1
let count3 = 0
let weight = 1
foreach bit c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
  let count3 = count3 + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let after3 = (v(en_out)[last] gt 0.5) + (v(busy_out)[last] gt 0.5) + (v(done_out)[last] lt 0.5)
let range3 = v(range_out)[last] gt 0.5

* en and busy must read 0 1 in the cycle before EN rises, en, busy and done
* 1 1 0 inside each window and 0 0 1 after it, and RANGE the sample's range
* in the window and after it. A sample whose outputs read wrong scores its
* full expected count as error.
compose expected values 85 1024 4095
compose ranges values 0 1 0
compose before values 2.3e-6 270.8e-6 540.8e-6
compose inside values 100e-6 400e-6 800e-6
compose counts values $&count1 $&count2 $&count3
compose after values $&after1 $&after2 $&after3
compose range_after values $&range1 $&range2 $&range3
foreach index 0 1 2
  let at = before[$index]
  meas tran en_before find v(en_out) at=$&at
  meas tran busy_before find v(busy_out) at=$&at
  let at = inside[$index]
  meas tran en_inside find v(en_out) at=$&at
  meas tran busy_inside find v(busy_out) at=$&at
  meas tran done_inside find v(done_out) at=$&at
  meas tran range_inside find v(range_out) at=$&at
  let wrong = (en_before gt 0.5) + (busy_before lt 0.5)
  let wrong = wrong + (en_inside lt 0.5) + (busy_inside lt 0.5) + (done_inside gt 0.5)
  let wrong = wrong + ((range_inside gt 0.5) ne ranges[$index])
  let wrong = wrong + after[$index] + (range_after[$index] ne ranges[$index])
  let value = counts[$index]
  let target = expected[$index]
  let error = abs(value - target)
  if wrong gt 0
    echo sample $index: control outputs read wrong $&wrong times
    let error = target
  end
  echo count = $&value
  echo expected = $&target
  echo count_error = $&error
end
.endc

.end
