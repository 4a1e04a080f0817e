ormflux counter in d_cosim against exact counts at two pulse rates

.include $ROOT/benches/fixtures.spice

* Clock, reset and window starts
* CLK rises through VDD/2 at 1 ns + k x 500 ns. START rises at 1.201 us and
* 281.201 us, so the windows are taken at the CLK edges of 1.501 us and
* 281.501 us and close 256 us later.
xclock clk_in 0 ormflux_clock vhigh={vdd} period=500n td=0
xreset rst_n_in 0 ormflux_step v1={vdd} td=100n
xstart start_in 0 ormflux_clock vhigh={vdd} period=280u td=1.2u

* Pulse train
* It rises every 3 us from 0.251 us, and 85 of those edges fall inside the
* first window. The control section then changes it to 40 ns pulses every
* 250 ns from 270.126 us, and 1024 of those fall inside the second window.
* Every edge is 125 ns or more from a CLK edge. The Icarus shim allows one
* d_cosim instance in a run, so both rates go through one counter in turn.
xpulse pulse_in 0 ormflux_clock vhigh={vdd} period=3u td=0.25u

* Counter
* Bridge delays stand for a standard-cell input buffer and the flops'
* clock-to-output time.
abridge_in [clk_in rst_n_in start_in pulse_in] [clk rst_n start pulse] counter_in
.model counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

acounter [clk rst_n start pulse] [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter_rtl
.model counter_rtl d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/ormflux_counter_cosim.vvp"]

abridge_out [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [done_out c11_out c10_out c9_out c8_out c7_out c6_out c5_out c4_out c3_out c2_out c1_out c0_out] counter_out
.model counter_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

.control
set num_threads=1
let expected_slow = 85
let expected_fast = 1024

* First window, read while the 3 us train is low and still running
stop when time gt 260.5u
tran 10n 540u 0 50n
delete all
let last = length(time) - 1
let count_slow = 0
let weight = 1
foreach bit c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
  let count_slow = count_slow + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let done_slow = v(done_out)[last] gt 0.5

* Second window
* The train is changed at 260.5 us while it is low, so its output never steps.
let shape = @v.xpulse.vsrc[pulse]
let high = shape[1]
alter @v.xpulse.vsrc[pulse] = [ 0 $&high 270.125u 2n 2n 38n 250n ]
resume
let last = length(time) - 1
let count_fast = 0
let weight = 1
foreach bit c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
  let count_fast = count_fast + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
let done_fast = v(done_out)[last] gt 0.5

* A window that never closed scores its full expected count as error
let error_slow = abs(count_slow - expected_slow)
let error_fast = abs(count_fast - expected_fast)
if done_slow eq 0
  echo first window never raised done
  let error_slow = expected_slow
end
if done_fast eq 0
  echo second window never raised done
  let error_fast = expected_fast
end

echo count = $&count_slow
echo expected = $&expected_slow
echo count_error = $&error_slow
echo count = $&count_fast
echo expected = $&expected_fast
echo count_error = $&error_fast
.endc

.end
