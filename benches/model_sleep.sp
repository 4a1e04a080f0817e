ormflux model: sleep current of the analog blocks and of the logic, apart
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ormflux.spice
.param range_level=0

Vdd vdd 0 {vdd}
Xref vref 0 ormflux_vref
Xpd pd 0 ormflux_photodiode iph=0
Xen en 0 ormflux_step v0=0 v1=0
Xrange range 0 ormflux_step v0={range_level * vdd} v1={range_level * vdd}
Xdut pd vref en range pulse s vdd 0 ormflux
XCpulse pulse 0 cparasitic C=10f
XCs s 0 cparasitic C=10f

* The channel's operating point fails at slow_cold in power-down (gmin and
* source stepping both fail), so it settles in a transient.
.control
set num_threads=1
save i(vdd)
compose analog values 0 0
foreach level 0 1
  alterparam range_level = $level
  reset
  tran 10n 20u 0 100n
  meas tran m_supply avg i(vdd) from=10u to=20u
  let analog[$level] = -m_supply * 1e9
  destroy all
end
let analog_na = vecmax(analog)
echo "analog_na = $&analog_na"
.endc
.end
