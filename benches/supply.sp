ormflux active supply current: 50 nA, low range, whole periods after wake-up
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

* two pairs from the second falling edge of RST, less the photodiode's own current
.control
set num_threads=1
save i(vdd) v(vdd) i(v.xpd.vmeter) v(xdut.xcore.rst)
tran 1n 19u 0 20n
let half = mean(v(vdd)) / 2
meas tran m_start when v(xdut.xcore.rst)=$&half fall=2
meas tran m_stop when v(xdut.xcore.rst)=$&half fall=6
meas tran m_supply avg i(vdd) from=$&m_start to=$&m_stop
meas tran m_photo avg i(v.xpd.vmeter) from=$&m_start to=$&m_stop
let active = (-m_supply - m_photo) * 1e6
let photo = m_photo * 1e9
echo "photodiode_na = $&photo"
echo "active_ua = $&active"
.endc
.end
