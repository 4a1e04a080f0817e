ormflux whole channel with its counter: 50 nA, low range, one 512-cycle window
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph=50n
Xen en 0 ormflux_step v1={vdd} td=0.2u
Xrange range 0 ormflux_step v0=0 v1=0
Xdut pd vref en range pulse s vdd 0 ormflux
XCpulse pulse 0 cparasitic C=10f
XCs s 0 cparasitic C=10f

* Clock, reset and window start
* CLK rises through VDD/2 at k x 500 ns. START rises at 6.2 us, after
* the wake-up period, so the window is taken at the CLK edge of 6.5 us and
* done rises 514 cycles later, at 263.5 us.
xclock clk_in 0 ormflux_clock_smooth vhigh={vdd} period=500n td=0
xreset rst_n_in 0 ormflux_step v1={vdd} td=100n
xstart start_in 0 ormflux_step v1={vdd} td=6.2u

* Counter on PULSE
abridge_in [clk_in rst_n_in start_in pulse] [clk rst_n start pulse_d] counter_in
.model counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

acounter [clk rst_n start pulse_d] [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter_rtl
.model counter_rtl d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/ormflux_counter_cosim.vvp"]

abridge_out [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [done_out c11_out c10_out c9_out c8_out c7_out c6_out c5_out c4_out c3_out c2_out c1_out c0_out] counter_out
.model counter_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* ideal count: 50 nA x 256 us / (0.5 pF x 0.30 V) = 85.33
.control
set num_threads=1
* A charge tolerance of 3e-15 C in place of 1e-16 C takes a third fewer points
* a reset. On 20 periods at typical it moved the 20th reset by 5 ns in 62 us.
option chgtol=3e-15
save done_out c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
tran 10n 265u 0 50n
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
  let count = count + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
if v(done_out)[last] lt 0.5
  echo "system: the window never closed"
  let count = -1
end
let ratio = count / (50e-9 * 256e-6 / (0.5e-12 * 0.30))
let frequency = count / 256e-6 / 1e3
echo "count = $&count"
echo "frequency_khz = $&frequency"
echo "count_ratio = $&ratio"
.endc
.end
