ormflux whole channel with its logic: 50 nA, low range, one sample of a 512-cycle window
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph=50n
Xdut pd vref en range pulse s vdd 0 ormflux
XCs s 0 cparasitic C=10f

* Host: clock, reset and one sample
* CLK rises through VDD/2 at k x 500 ns. SAMPLE rises at 1.2 us and is taken
* on the edge of 1.5 us, EN rises on the edge of 2 us, the window opens 12
* edges later (8 us) and closes 512 edges after that; done rises and EN falls
* two edges later, at 266 us.
xclock clk_in 0 ormflux_clock_smooth vhigh={vdd} period=500n td=0
xreset rst_n_in 0 ormflux_step v1={vdd} td=100n
xsample sample_in 0 ormflux_step v1={vdd} td=1.2u
xrange range_in 0 ormflux_step v0=0 v1=0
xwindow1 window1_in 0 ormflux_step v0=0 v1=0
xwindow0 window0_in 0 ormflux_step v0={vdd} v1={vdd}

* Logic
* Bridge delays stand for a standard-cell input buffer and the flops'
* clock-to-output time; EN and RANGE reach the channel through 2 kOhm, the
* output resistance of a small cell.
abridge_in [clk_in rst_n_in sample_in range_in window1_in window0_in pulse]
+ [clk rst_n sample range_select window1 window0 pulse_d] digital_in
.model digital_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

adigital [clk rst_n sample range_select window1 window0 pulse_d]
+ [en_d range_d busy done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] digital_rtl
.model digital_rtl d_cosim simulation="ivlng" delay=0.5n
+ sim_args=["$ROOT/build/cosim/ormflux_digital_cosim.vvp"]

abridge_drive [en_d range_d] [en_src range_src] digital_drive
.model digital_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
Ren en_src en 2k
Rrange range_src range 2k
XCen en 0 cparasitic C=5f
XCrange range 0 cparasitic C=5f
XCpulse pulse 0 cparasitic C=10f

abridge_out [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [done_out c11_out c10_out c9_out c8_out c7_out c6_out c5_out c4_out c3_out c2_out c1_out c0_out] digital_out
.model digital_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* ideal count: 50 nA x 256 us / (0.5 pF x 0.30 V) = 85.33
.control
set num_threads=1
* A charge tolerance of 3e-15 C in place of 1e-16 C takes a third fewer points
* a reset. On 20 periods at typical it moved the 20th reset by 5 ns in 62 us.
option chgtol=3e-15
save done_out c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out v(en)
tran 10n 267u 0 50n
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit c0_out c1_out c2_out c3_out c4_out c5_out c6_out c7_out c8_out c9_out c10_out c11_out
  let count = count + weight * (v($bit)[last] gt 0.5)
  let weight = 2 * weight
end
if v(done_out)[last] lt 0.5 or v(en)[last] gt 0.5
  echo "system: the sample never ended"
  let count = -1
end
let ratio = count / (50e-9 * 256e-6 / (0.5e-12 * 0.30))
let frequency = count / 256e-6 / 1e3
echo "count = $&count"
echo "frequency_khz = $&frequency"
echo "count_ratio = $&ratio"
.endc
.end
