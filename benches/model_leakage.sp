ormflux model: leakage into PD over the ramp from VDD to VREF, both ranges, both states of S
.include $ROOT/benches/fixtures.spice
.include $ROOT/benches/model_fixtures.spice

Vdd vdd 0 {vdd}

* PD held at the midpoints of five equal steps from VDD to VDD - 0.30 V for
* 3 us each. The bank behind the range switch settles within 2 us of a step
* at slow_cold, so each level is read from 2 to 2.9 us into its step.
Vforce force 0 pwl(0 {vdd - 0.03} 2.998u {vdd - 0.03} 3u {vdd - 0.09} 5.998u {vdd - 0.09}
+ 6u {vdd - 0.15} 8.998u {vdd - 0.15} 9u {vdd - 0.21} 11.998u {vdd - 0.21} 12u {vdd - 0.27})
Xls0 force pls0 vdd 0 model_forced_cell sel=0 rng=0
Xls1 force pls1 vdd 0 model_forced_cell sel=1 rng=0
Xhs0 force phs0 vdd 0 model_forced_cell sel=0 rng=1
Xhs1 force phs1 vdd 0 model_forced_cell sel=1 rng=1

.control
set num_threads=1
save i(v.xls0.vmeter) i(v.xls1.vmeter) i(v.xhs0.vmeter) i(v.xhs1.vmeter)
tran 10n 15u 0 50n
foreach cell ls0 ls1 hs0 hs1
  foreach step 1 2 3 4 5
    let from = 3e-6 * $step - 1e-6
    let to = from + 0.9e-6
    meas tran m_leak avg i(v.x{$cell}.vmeter) from=$&from to=$&to
    let leak_pa = m_leak * 1e12
    echo "leak_{$cell}_{$step}_pa = $&leak_pa"
  end
end
.endc
.end
