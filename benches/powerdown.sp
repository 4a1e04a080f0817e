ormflux power-down current: EN low, dark, both ranges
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

* the operating point can leave latches undefined, so settle in a transient first
.control
set num_threads=1
save i(vdd)
let m_range = vector(2)
foreach level 0 1
  alterparam range_level = $level
  reset
  tran 10n 20u 0 100n
  meas tran m_supply avg i(vdd) from=10u to=20u
  let m_range[$level] = -m_supply * 1e9
  destroy tran1
end
let current_low = m_range[0]
let current_high = m_range[1]
let current = vecmax(m_range)
echo "current_low_na = $&current_low"
echo "current_high_na = $&current_high"
echo "current_na = $&current"
.endc
.end
